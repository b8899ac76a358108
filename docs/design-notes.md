# kedgegain design notes

Each design failure met on the way, with its cause and fix, and the headroom table that the
sizes rest on. Figures are from the schematic (transistor netlists with junction areas and
estimated wire loads) unless marked otherwise; each names the run that made it. Nothing here is
extracted: the core is not drawn yet.

## Headroom table (R4)

### Device facts, before sizing

Run: `make gmid` (kedgegain.gmid, then kedgegain.headroom), 2026-12-23: one operating point per
device at each of the five process libraries at −10 and 70 °C and tt at 27 °C, written to
build/gmid/headroom.md (not committed). The lines the window rests on (V_GS or V_SG in V,
|V_DS| = 0.3 V, bulk at source):

| corner | M1 (pfet_01v8_lvt 10/4, 0.5 µA; the density of 20/4 at 1 µA) | V_DSsat M1 | Mg (nfet_01v8_lvt 80/4, 4 µA; about the density of 30/4 at 2 µA) |
|---|---|---|---|
| tt 27 °C | 0.525 | 0.098 | 0.419 |
| tt −10 °C | 0.592 | 0.089 | 0.447 |
| tt 70 °C | 0.450 | 0.109 | 0.389 |
| ss −10 °C | 0.672 | 0.084 | 0.466 |
| ss 70 °C | 0.531 | 0.104 | 0.409 |
| ff −10 °C | 0.511 | 0.094 | 0.428 |
| ff 70 °C | 0.369 | 0.114 | 0.370 |
| sf −10 °C | 0.725 | 0.081 | 0.420 |
| sf 70 °C | 0.583 | 0.100 | 0.362 |
| fs −10 °C | 0.454 | 0.099 | 0.474 |
| fs 70 °C | 0.312 | 0.119 | 0.417 |

The native switch nfet_03v3_nvt 1/0.9 (the longest legal L): V_T 0.12 to 0.33 V at V_SB = 1.3 V
over all eleven lines, R_on 23 to 137 kΩ with the gate at 1.62 V and the channel at 1.3 V, off
current below 0.1 nA at 0.35/0.45 V even at sf and ff 70 °C (same run).

### The windows these facts give

A = vip + V_SG(M1) and n3 = V_GS(Mg). The window A − n3 at vip = 0.165 V must be at least
V_DSsat(M1) + 50 mV; VDD − A at vip = 0.475 V must hold the cascoded I1 (a long 1/16 PMOS with
V_SDsat ≈ 0.42 V under an lvt cascode: about 0.57 V) and the I_f source (4/2 units under 4/2
cascodes: about 0.25 V at fb ≈ A); the top switch's drive is VDD − A − V_T(native).
Computed from the table above (VDD 1.62 V except tt 1.8 V and ff 70 °C 1.98 V):

| corner | A − n3 at 0.165 V | needed | VDD − A at 0.475 V | needed by I1 | switch drive at 0.475 V |
|---|---|---|---|---|---|
| tt 27 °C | 0.271 | 0.148 | 0.800 | 0.57 | ≥ 0.57 |
| ss −10 °C | 0.371 | 0.134 | 0.473 | 0.57: **short** | 0.18 |
| sf −10 °C | 0.470 | 0.131 | 0.420 | 0.57: **short** | 0.23 |
| fs 70 °C | 0.060 | 0.169: **short** | 0.833 | 0.57 | ≥ 0.57 |
| ff 70 °C | 0.164 | 0.164: **no margin** | 1.136 | 0.57 | ≥ 0.9 |
| fs −10 °C | 0.145 | 0.149: **short** | 0.691 | 0.57 | 0.36 |
| sf 70 °C | 0.386 | 0.150 | 0.562 | 0.57: short by 8 mV | 0.45 |

So the window is not closed: at the fast-PMOS hot corners M1 loses saturation at the lowest
input, and at the cold slow-PMOS corners the low-noise I1 loses its room at the highest input.
These are the gain_error, function and thd misses at fs_hot and ff_hot in signoff/pending; the
cold-side shortfall shows as THD −56 dBc at sf_cold. The switch drive holds (≥ 0.15 V) on every
line, which is why the native switch was kept (R3).

### The windows on the whole circuit

Run: `signoff sim signoff/kedgegain.toml headroom --corner C` for each locked corner,
2026-12-23, schematic (benches/headroom.sp; code 7 at the lowest input, code 0 at the highest):

| corner | A − n3 at 0.165 V | fb − x at 0.165 V (Mcas) | VDD − A at 0.475 V | VDD − fb at 0.475 V | OUT common mode |
|---|---|---|---|---|---|
| tt | 0.261 | 0.291 | 0.800 | 0.800 | 0.903 |
| ss_cold | 0.362 | 0.398 | 0.473 | 0.472 | 0.821 |
| sf_cold | 0.460 | 0.501 | 0.421 | 0.419 | 0.825 |
| fs_hot | 0.079 | 0.111 | 0.832 | 0.832 | 0.813 |
| ff_hot | 0.156 | 0.187 | 1.136 | 1.136 | 0.990 |

They follow the device-fact table within 20 mV. x sits at 0.35–0.45 V (V_GS of the active-
cascode amplifier MA), above the plan's 0.25 V; it costs Mcas its margin at fs_hot (fb − x =
0.11 V at V_DSsat 0.07 V).

## Design failures, causes and fixes

1. **Bias cascode gates too far from the rails.** First cut: the vbnc diode 0.5/16 and the vbpc
   diode 1/8 gave 0.31 V and 0.24 V of cascode drive beyond the unit's V_GS, eating the n3 and
   OUT headroom. Cause: W/L ratios chosen for a square-law device; the units run in moderate
   inversion. Fix: 0.5/6 and 1/4, later 1/6 when the probe showed the 4/2 PMOS units under the
   I_f cascodes with 17 mV of V_SD margin (now 64 mV at tt).
2. **Output noise 521 µVrms at +12 dB** (noise bench, tt, first cut; limit 250). Cause, from the
   per-device breakdown: the I2 sink (2/4 at 0.5 µA, gm 7.9 µS) supplied 79 % of the power (flicker
   and thermal parts together): an AC current into n3 must be carried by M1, so it appears at A as
   i/g_m1 and goes out through the gain (transimpedance from n3 to the output 1.26 MΩ, against
   the 0.1 MΩ a current into the string would see). The I_cm sinks came next. Fix: I2, I_cm and
   I1 as long low-g_m devices in strong inversion (nfet 0.7/20, gm/ID ≈ 5; pfet 1/16) from their
   own bias diodes, M1 at 1 µA; 255 µVrms at tt, 285 at fs_hot after the later changes (still
   pending). Trade: I2's V_DSsat (0.33 V) now sits close under n3 (0.10 V margin at tt).
3. **Common-mode boost loop at 27° phase margin** (loop bench, tt; differential 74–87°). Causes:
   the pole at A, where M1's gate area (8/8, 0.6 pF) meets 1/g_m1 (190 kΩ at 0.5 µA), and n3
   loaded by 7 pF of Mg/Mc gates, so Cc could not shape the loop. The common-mode loop carries all
   of Mg's current into A, the differential one only the share that crosses R_conv (0.12 at
   +12 dB), so it crosses 9× higher. Fixes, in order: M1 20/4 at 1 µA (27° → 44°); mirror units
   30/4 (120 µm² each, flicker still small in the breakdown) and Cc 45 × 45 µm MIM with Rz = 9
   string units in series, a zero at about 2.4 MHz (→ 66° worst at tt, 64° worst over the five
   corners). Three recorded attempts before the zero: M1 16/2, 12/1, 8/1 (44–47°).
4. **Active-cascode loops at 42–46°** (loop bench, tt). Cause: nothing but the cascode gates'
   own capacitance set the amplifier's pole; the crossover (23 MHz) met the pole at x. Fix: an
   8 × 8 µm MIM on each cascode gate: 72–79° over the five corners.
5. **Bandwidth 150.7 kHz at tt, 131 kHz at ff_hot** (bw bench). Cause: the closed-loop gain at
   +12 dB followed the differential boost loop's crossover (166 kHz), not the output pole. Fixed
   by the loop changes of item 3: 185–221 kHz over the corners.
6. **An uncascoded I_cm sink cost 0.07 dB of gain** (gain bench, tt): its r_out (about 20 MΩ)
   loads R_L. Fix: an nfet_01v8_lvt 4/1 cascode per unit with its gate on vbn2 itself.
7. **Output common mode from 0.72 V (fs_hot) to 1.29 V (ff_hot)** (func bench, out_dc_v, all
   five corners). Cause: OUT = VDD − R_L (I_Mc + I_cm) with currents fixed by IBIAS follows VDD
   and the sheet resistance. Fix: kg_cmrep, a replica load of 216 string units carrying half the
   copy current and a replica sink, with an amplifier holding the replica at VDD/2 (a pair of
   matched PMOS diodes in their own wells); the I_cm sinks share its gate. First result 21–37 mV
   above VDD/2. Causes: the PMOS units copied the uncascoded reference diode 4 % low, and the
   replica's I_Mc units sat at another V_DS than their diode. Fix: cascoded reference and vbn
   branch, cascoded replica units, vbn-line NMOS at L = 8: within 13 mV of VDD/2 at every corner
   (output_common_mode row, 0.813–0.990 V). The reference cascode closes a loop in the bias
   (vbpc → vbn → vbpc); the start-up bench shows it starting at every corner (≤ 1.5 µs).
   Cost: supply current 21.4 → 25.8 µA at tt (idd bench), the replica branch (about 2.2 µA),
   its amplifier (0.5 µA), the VDD/2 divider (0.09 µA) and I_cm now at VDD/2 (2.4 µA a side, was
   2.0); under the 30 µA limit, over the plan's 24 µA target.
8. **M1 out of saturation at the fast-PMOS hot corners** (headroom and gain benches, fs_hot and
   ff_hot; gain error −0.53 and −0.39 dB, THD −27 and −45 dBc). Cause: the window of the table
   above. Not fixed yet: it belongs with the corners; the candidates are an M1 with a larger
   V_SG that tracks Mg's V_GS, a lower n3 (Mg deeper in weak inversion, at a noise cost), and an
   I1 with less V_SDsat for the cold side.
9. **Loop bench: ngspice control-language traps.** `if $lp eq boost` compares vectors, not
   strings (use `strcmp`), and `$p1.tv` reads a variable named "p1.tv" (use `{$p1}.tv`); both
   made every probe write fail, which failed the bench, as it should.
10. **Noise bench gave no per-device shares.** Cause: ngspice keeps device contributions only
    with a points-per-summary argument. Fix: `noise ... dec 20 10 100k 1`; the breakdown is then
    in the integrated plot, thermal and 1/f parts apart. The figure was also printed twice
    (once by `print all`); the bench now prints the breakdown before the figure is made.
11. **Gain bench probed nets of the wrong level** (`xdut.xcore.n3a`): the loop-break nets n3a and
    cga are nets of the top `kedgegain`, not of the core.
12. **Measurement code** (pytest cases): a wrapped code sequence was reported as "out of order"
    with a misleading message (fixed message); a synthetic test generator switched the gain
    before the G pins crossed VDD/2 (generator fixed, so the test checks the labelling as the
    circuit does it).
13. **Two `signoff sim` runs of one bench at once collide** on the run folder (the second stops
    with an error): give each its own `--out`.
14. **Native switch length.** nfet_03v3_nvt has model bins only for 0.5 ≤ L < 0.908 µm; the
    planned "long" switch is therefore 1/0.9, and the off-leakage stays under 0.1 nA
    (device facts above) without a longer device.
15. **`make gmid` stopped in the headroom script**: ngspice writes a saved device current as
    `i(@m...[ibd])`, not `@m...[ibd]`, so the off-leakage correction was "missing from the raw
    file" and the script failed, as it should. It now reads the current by that name (run of
    2026-12-23: 55 tables in 59 s, headroom facts in 9 s).
