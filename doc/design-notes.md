# kedgegain design notes

Each design decision that a figure forced, each design failure met on the way with its cause and
fix, and the tables that the sizes rest on. Figures are from the schematic (transistor netlists
with junction areas and estimated wire loads) unless marked extracted; each names the bench and
corner of the run that made it (`signoff sim signoff/kedgegain.toml BENCH --corner C`, or the
whole `signoff run signoff/kedgegain.toml`, of 2026-12-23). Where a figure is from a circuit as
it then was, on the way to the present one, the note says so.

## 1. The node-A window at 1.62 V (review R4, W1, W2, W5)

### Why the first circuit could not close it

In the first circuit M1 (pfet_01v8_lvt 20/4) drove n3, the gates of Mg and Mc, directly: A − n3
was M1's V_SD, and n3 = V_GS(Mg). At the fast-PMOS, slow-NMOS hot corner (fs 70 °C) at the
lowest input (vip = 0.165 V) that left M1 79 mV of V_SD against ~0.12 V of V_DSsat (headroom
bench, fs_hot, first circuit): gain error −0.53 dB, THD −27 dBc. The window's sum (design review,
W1): 1.62 V less the input range (0.31 V) less the spread of M1's V_SG between sf −10 °C and
fs 70 °C (0.34–0.41 V, by density) leaves ~0.9 V for the top (I1 and I_f), M1 and the floor
under n3; as drawn it was 0.1–0.2 V short.

Device runs of candidate M1s (scratch decks on the kit at each process/temperature line, a forced
1 µA into the source, drain held; results below) showed that no single device or self-cascode
fits while n3 = V_GS(Mg) ties M1's drain to the NMOS corner: a wide, short Mg (240/0.5) brings n3
to 0.33 V at fs 70 °C but 0.23 V at sf 70 °C, where the sink under n3 then has no room, and M1
needs its drain at or below ~0.30 V at fs 70 °C for a loss under 0.1 dB.

| M1 (pfet_01v8_lvt, 1 µA) | A at fs 70 °C, vip 0.165 | loss there, drain 0.25 V | drain 0.30 V | A at sf −10 °C, vip 0.475 |
|---|---|---|---|---|
| single 20/4 | 0.478 V | −0.21 dB | −0.49 dB | 1.196 V |
| single 10/8 | 0.629 | −0.06 | −0.11 | 1.312 |
| single 20/8 | 0.552 | −0.07 | −0.15 | 1.255 |
| self-cascode 10/4 over 40/1 | 0.547 | −0.09 | −0.24 | 1.252 |
| self-cascode 10/4 over 30/1.5 (chosen) | 0.555 | −0.08 | — | 1.257 |
| self-cascode 20/4 over 60/1.5 | 0.489 | −0.12 | — | 1.207 |

### The fix: a folded input (kg_boost), so that M1's drain no longer sits at V_GS(Mg)

M1's drain is now the node d of a folded input: a resistor R_d to VSS carries M1's current and
I3's, and the stacked common-gate pair Mf/Mf2 (gates vcf, vcf2) holds d at vcf − V_GS(Mf) and
passes the change of M1's current up to n3, which I3 feeds from VDD. d is set by a replica in
kg_bias (d = I_r R_r with R_r on R_d's sheet), ~0.24 V at tt and 0.25–0.29 V at res high, the
same at every NMOS corner; n3 is free, so Mg and Mc are source-degenerated (a 75 kΩ resistor a
unit) and sit at n3 ~ 0.6 V. M1 became a self-cascode (10/4 over 30/1.5 in one well at A, drawn as 2 × 5/4 over 6 × 5/1.5), whose
lower device needs only saturation at the trough. I1 went from a cascoded long PMOS (0.57 V of
room) to a resistor-degenerated one (R1 = 180 kΩ under a pfet 8/4, ~0.3 V). The I2 sink under n3
is gone: R_d takes its place, with 4kT/R_d noise and no flicker term.

The window on the whole circuit (headroom bench, every locked corner, the whole
`signoff run signoff/kedgegain.toml` of 2026-12-23 with the extracted core): each listed device's
V_DS − V_DSsat, read from a probe copy of the device whose terminals are set to the IP's node
voltages, at the lowest input (code 7) and at the highest (code 0). The least of them is the
figure of the project row headroom_margin (≥ 50 mV).

| corner | least margin | where | M1 lower device at 0.165 V | M1 pair g_m/g_ds at 0.165 V / 0.475 V | I1 (P1) at 0.475 V | I_f source | Mcas | x | switch drive at 0.475 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 80.3 mV | Mf | 330 mV | 397 / 503 | 455 mV | 95 mV | 273 mV | 0.394 V | 559 mV |
| ss_cold | 91.3 | I_f source | 475 | 431 / 501 | 127 | 91 | 376 | 0.450 | 148 |
| sf_cold | 69.9 | I1 (P1) | 520 | 436 / 504 | 70 | 89 | 488 | 0.396 | 194 |
| fs_hot | 57.4 | M1 lower | 57 | 55 / 433 | 440 | 100 | 68 | 0.388 | 577 |
| ff_hot | 62.0 | Mf | 176 | 244 / 485 | 792 | 101 | 174 | 0.334 | 983 |

The two ends of the window are fs_hot at the lowest input (M1's lower device, 57 mV) and sf_cold
at the highest (I1's PMOS, 70 mV). Mcas keeps 68 mV at fs_hot with x = V_GS(MA) = 0.388 V (W5:
MA is 3 × 5/1 at ~0.7 µA, so x sits lower than with the first 10/2 and the floor under fb keeps
its margin at every corner). M1's g_m/g_ds at the trough falls to 55 at fs_hot (W1 asked for
more than saturation); the gain error there is −0.090 dB, inside the ±0.3 dB row (and the 0.1 dB of W1's aim), because the
boost loop's gain and the folded node d, not M1 alone, set it. The device facts of the window at
all eleven process and temperature lines (1.62 V, and 1.98 V for ff) are in § 1.1, from
`make gmid`.

The same table for the present circuit (the margins of § 6: 272-unit string, R_L 180 kΩ, the
current cuts), from the whole `signoff run signoff/kedgegain.toml` of 2026-12-24 (circuit of
6a349fb) with the extracted core; the clean-clone CI run of 62d6baa wrote the same values:

| corner | least margin | where | M1 lower device at 0.165 V | M1 pair g_m/g_ds at 0.165 V / 0.475 V | I1 (P1) at 0.475 V | I_f source | Mcas | x | switch drive at 0.475 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 80.7 mV | Mf | 329 mV | 394 / 499 | 465 mV | 98 mV | 294 mV | 0.387 V | 555 mV |
| ss_cold | 93.9 | I_f source | 474 | 429 / 499 | 137 | 94 | 392 | 0.443 | 146 |
| sf_cold | 79.8 | I1 (P1) | 519 | 435 / 502 | 80 | 90 | 502 | 0.389 | 192 |
| fs_hot | 56.4 | M1 lower | 56 | 54 / 429 | 451 | 104 | 90 | 0.380 | 573 |
| ff_hot | 62.3 | Mf | 175 | 240 / 480 | 802 | 103 | 198 | 0.326 | 978 |

fs_hot at the lowest input stays the binding end (56.4 mV, 57.4 before); I1 at sf_cold reads
79.8 mV (69.9 before) and Mcas 90 mV at fs_hot (68 before). These are the readings of the two runs;
the changes of § 6 were not run one at a time here, so no single change is named as their cause.

### 1.1 Device facts at the eleven lines

`make gmid` (kedgegain/headroom.py) prints them into build/gmid/headroom.md; the tables are copied
here from its run of 2026-12-23. Each device is simulated as one finger of its total width (M1
10/4 over 30/1.5, the Mg/Mc unit 10/2, MA 15/1, Mf 8/2); the netlists draw them as fingers of 5 µm
(4 µm for Mf), whose model bin can differ, so these are design facts and the whole-circuit
headroom bench above is the signed figure (at fs_hot it reads M1's lower device at 57 mV, this
table 97 mV at d = 0.24 V: d there is 0.27–0.29 V at res high).

#### M1 pair: the lower device's V_SD − V_DSsat at the lowest input, and the pair's g_m/g_ds (A held)

| corner | margin (mV) vip 0.165, d 0.21 | margin (mV) vip 0.165, d 0.24 | margin (mV) vip 0.165, d 0.29 | g_m/g_ds vip 0.165, d 0.21 | g_m/g_ds vip 0.165, d 0.24 | g_m/g_ds vip 0.165, d 0.29 | g_m/g_ds vip 0.475, d 0.21 | g_m/g_ds vip 0.475, d 0.24 | g_m/g_ds vip 0.475, d 0.29 |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 359 | 329 | 279 | 372 | 360 | 336 | 442 | 437 | 427 |
| tt -10 °C | 436 | 406 | 357 | 383 | 375 | 360 | 442 | 437 | 428 |
| tt 70 °C | 271 | 242 | 192 | 338 | 316 | 267 | 435 | 430 | 419 |
| ss -10 °C | 521 | 491 | 441 | 403 | 397 | 384 | 461 | 456 | 447 |
| ss 70 °C | 356 | 326 | 277 | 381 | 369 | 342 | 454 | 449 | 439 |
| ff -10 °C | 352 | 322 | 272 | 357 | 346 | 322 | 424 | 419 | 410 |
| ff 70 °C | 187 | 157 | 108 | 258 | 218 | 139 | 414 | 407 | 395 |
| sf -10 °C | 576 | 546 | 496 | 413 | 407 | 396 | 473 | 467 | 458 |
| sf 70 °C | 411 | 382 | 332 | 397 | 387 | 368 | 463 | 458 | 449 |
| fs -10 °C | 292 | 262 | 212 | 334 | 317 | 280 | 414 | 409 | 399 |
| fs 70 °C | 126 | 97 | 48 | 170 | 121 | 53 | 400 | 392 | 376 |

#### Mg/Mc unit nfet_01v8_lvt 10/2 over R_s (res_high_po_0p69, l = 158, 75 kΩ), drain at x; MA and Mf

| corner | n3 at 0.75 µA | n3 at 2 µA | n3 at 3.25 µA | V_GS at 2 µA | V_S at 2 µA | MA 15/1, 0.7 µA (x): V_GS / V_DSsat | Mf 8/2, 0.2 µA, V_SB = d: V_GS / V_DSsat |
|---|---|---|---|---|---|---|---|
| tt 27 °C | 0.494 | 0.650 | 0.785 | 0.500 | 0.150 | 0.396 / 0.043 | 0.430 / 0.045 |
| tt -10 °C | 0.519 | 0.670 | 0.801 | 0.522 | 0.147 | 0.427 / 0.038 | 0.460 / 0.040 |
| tt 70 °C | 0.466 | 0.629 | 0.771 | 0.475 | 0.153 | 0.362 / 0.049 | 0.397 / 0.051 |
| ss -10 °C | 0.538 | 0.687 | 0.817 | 0.542 | 0.145 | 0.448 / 0.038 | 0.480 / 0.040 |
| ss 70 °C | 0.485 | 0.646 | 0.786 | 0.495 | 0.151 | 0.383 / 0.049 | 0.417 / 0.051 |
| ff -10 °C | 0.500 | 0.652 | 0.786 | 0.503 | 0.150 | 0.405 / 0.038 | 0.439 / 0.040 |
| ff 70 °C | 0.447 | 0.612 | 0.759 | 0.456 | 0.156 | 0.340 / 0.049 | 0.376 / 0.051 |
| sf -10 °C | 0.491 | 0.642 | 0.773 | 0.494 | 0.147 | 0.396 / 0.038 | 0.431 / 0.040 |
| sf 70 °C | 0.438 | 0.601 | 0.748 | 0.447 | 0.153 | 0.331 / 0.049 | 0.368 / 0.051 |
| fs -10 °C | 0.547 | 0.698 | 0.829 | 0.551 | 0.147 | 0.457 / 0.038 | 0.488 / 0.040 |
| fs 70 °C | 0.494 | 0.657 | 0.798 | 0.504 | 0.153 | 0.392 / 0.049 | 0.425 / 0.051 |

#### Window

A = vip + V_SG(M1) with d = 0.24 V; the switch drive is VDD − A − V_T of the native switch (1/0.9)
with its source at A; n3 is the Mg/Mc unit's gate at 2 µA; x = V_GS(MA).

| corner | A at 0.165 | A at 0.475 | M1 lower margin at 0.165 (mV) | VDD − A at 0.475 | n3 | x | V_T native at A(0.475) | switch drive |
|---|---|---|---|---|---|---|---|---|
| tt 27 °C, 1.62 V | 0.757 | 1.066 | 329 | 0.554 | 0.650 | 0.396 | 0.198 | 0.356 |
| tt -10 °C, 1.62 V | 0.818 | 1.127 | 406 | 0.493 | 0.670 | 0.427 | 0.239 | 0.253 |
| tt 70 °C, 1.62 V | 0.686 | 0.996 | 242 | 0.624 | 0.629 | 0.362 | 0.149 | 0.475 |
| ss -10 °C, 1.62 V | 0.897 | 1.206 | 491 | 0.414 | 0.687 | 0.448 | 0.282 | 0.132 |
| ss 70 °C, 1.62 V | 0.765 | 1.074 | 326 | 0.546 | 0.646 | 0.383 | 0.193 | 0.353 |
| ff -10 °C, 1.62 V | 0.740 | 1.050 | 322 | 0.570 | 0.652 | 0.405 | 0.196 | 0.374 |
| ff 70 °C, 1.98 V | 0.609 | 0.918 | 157 | 1.062 | 0.612 | 0.340 | 0.106 | 0.957 |
| ff 70 °C, 1.62 V | 0.609 | 0.918 | 157 | 0.702 | 0.612 | 0.340 | 0.106 | 0.597 |
| sf -10 °C, 1.62 V | 0.948 | 1.257 | 546 | 0.363 | 0.642 | 0.396 | 0.183 | 0.180 |
| sf 70 °C, 1.62 V | 0.816 | 1.125 | 382 | 0.495 | 0.601 | 0.331 | 0.094 | 0.401 |
| fs -10 °C, 1.62 V | 0.686 | 0.995 | 262 | 0.625 | 0.698 | 0.457 | 0.295 | 0.330 |
| fs 70 °C, 1.62 V | 0.554 | 0.863 | 97 | 0.757 | 0.657 | 0.392 | 0.204 | 0.553 |

## 2. Noise (review R1, W4)

This section is the record of the circuit as signed off at 01b2df3 (R_L = 200 kΩ, 136 string
units); the present circuit's shares, the moves since and their figures are in § 6.

Run: noise bench at +12 dB, the whole `signoff run signoff/kedgegain.toml` of 2026-12-23 with the
extracted core: 214.1 µVrms at tt, 242.6 at fs_hot (limit 250), 195.6–242.6 over the five
corners. The shares below are from schematic runs of the same bench (`signoff sim
signoff/kedgegain.toml noise --corner tt` and `--corner fs_hot`, with `--schematic`: totals 216.6
and 245.8 µVrms), because the extracted netlist's devices carry flat names; the bench prints every
device's share (ngspice `noise ... 1`, `print all` in the integrated plot) and the groups below
add both sides.

| share (µVrms, both sides, schematic) | tt | fs_hot |
|---|---|---|
| R_d, the folded input's sink | 112 | 126 |
| Mf (its V_GS noise moves d) | 96 | 108 |
| the string (R_tot = 136 units, in series with the input) | 79 | 90 |
| I3 | 73 | 84 |
| M1 upper devices (lower devices) | 59 (8) | 68 (10) |
| R1 (I1's resistor) and P1 | 49 and 30 | 56 and 33 |
| I_f | 42 | 49 |
| Mc's R_s and Mc | 33 and 23 | 38 and 26 |
| Mg's R_s and Mg | 23 and 16 | 26 and 18 |
| R_L | 25 | 29 |
| I_cm (MOS and R_cm) | 28 and 32 | 31 and 34 |
| the rest | 10 | 13 |

The sources that set M1's current reach the output through transimpedances of one family
(kedgegain/model.py, whose transfers reproduce the noise bench within about 1 %): a current
injected at d through k R_L (1 + 2 (R_outer + 1/g_m1) / R_conv) ≈ 0.88 MΩ at +12 dB at tt (AC at
1 kHz; 1.02 MΩ at fs_hot), of which the 1/g_m1 part is ~40 %, so raising g_m1 removes at most
that; I1, a current into A, through k R_L (1 + 2 R_outer / R_conv), without the 1/g_m1 term;
Mf's V_GS noise through that transimpedance over g_mf R_d; I3 through it times
(1 + 1/(g_mf R_d)). The first circuit had the same structure of budget with its I2 sinks
(126 µV a side with 82 µV of flicker) and I1 (40 µV). Steps taken, each measured at fs_hot on the
circuit as it then was:

1. I2 (long NMOS sinks) replaced by R_d under a folded input: the sink's noise becomes 4kT/R_d
   with no flicker term; the fold adds Mf's and I3's noise (the first folded cut read 284 µVrms).
2. I3 from one pfet 1/20 to two in series (1/40): 80 → 58 µV a side. Four in series (48 µV) left
   the replica's sink in triode at ss −10 °C (I3 0.12 µA there), so two.
3. Mf 4/2 → 8/2: its flicker halves (31 → 19 µV a side).
4. I_cm from long cascoded sinks to resistor-degenerated units: 49 → 22 µV a side.
5. I_f and every PMOS unit on vbp from 4/2 to 8/4 (flicker of I_f 33 → 18 µV a side); Mg/Mc
   degeneration from 50 to 75 kΩ: 245.6 → 239.4 µVrms.
6. d raised by 20 mV at fs_hot (R_r 147 → 159 kΩ, later 155): R_d's noise goes as 1/d and Mf's
   as 1/d², bounded by M1's margin at fs_hot (headroom_margin ≥ 50 mV).

What is left is structural: R_d + Mf ≈ 4kT/R_d (1 + n² U_T / (2 I3 R_d)) with R_d = d / I_d and d
bounded by the window at fs_hot. The noise row is met on the extracted core with 7.4 µV (3 %) to
spare at fs_hot; the aim of 225 µVrms there is not reached.

### 2.1 The resistors' 1/f noise (an estimate, not part of the signed figure)

The kit's res_high_po model has no flicker term, so .noise leaves out the 1/f noise of every
resistor that carries DC. Bound on it, from Hooge's relation S_R/R² = α_H / (N f), N = the
resistor's free carriers (sheet carrier density 1/(q µ R_sh) times area, µ taken as 20 cm²/Vs;
R_sh ~ 330–350 Ω/□), with α_H between 1.26·10⁻⁶ (S. L. Jang, "A model of 1/f noise in
polysilicon resistors", Solid-State Electronics, 1990) and 1.45·10⁻³ (the value derived for low to
moderately doped films in "An analytical model for 1/f noise in polycrystalline silicon thin
films", 1990). Each resistor's 1/f output is its thermal output (noise bench, tt) times
√(V I α_H ln(10⁴) / (4kT N · 10⁵ Hz)):

| resistor (each side) | V, I | area | 1/f at α_H = 1.26·10⁻⁶ | at 1.45·10⁻³ |
|---|---|---|---|---|
| R_d | 0.24 V, 1.1 µA | 73 µm² | 0.1 µV | 4.5 µV |
| R1 | 0.17 V, 0.94 µA | 63 µm² | < 0.1 | 1.7 |
| Mc's R_s | 0.15 V, 2 µA | 109 µm² | < 0.1 | 1.1 |
| R_L | 0.9 V, 4.5 µA | 1041 µm² | < 0.1 | 1.0 |

Together 0.2–7 µVrms at the differential output (tt), against 214 µVrms of .noise: under 0.1 %
of the noise power at the upper bound. Halving µ raises it by √2.

## 3. The boost loops' stability and gain at 2 kHz (R2, R6)

The figures of this section are of the circuit of 01b2df3 unless § 6 is named: the present
Cc (13 × 13 under 200 kΩ) and the extracted core's common-mode margin are in § 6 and item 56.

The differential loop at +12 dB carries only the share of Mg's current that crosses R_conv; the
common-mode loop carries all of it into A, and sees the outer string sections' RC on the way:
at code 7 its loop gain is ~19 dB above the differential one's, and with Cc set for the
bandwidth (the differential crossover at +12 dB must be ~0.3 MHz) it crossed at ~2.5 MHz with
15–35° (loop bench, first folded cut). Fixes, in order (loop bench at tt and ff_hot, the worst):

1. Rz in series with Cc (150 kΩ, res_high_po_0p35 with little parasitic): a zero near 2.7 MHz.
2. Mf from 4/8 to 4/2 (the gate capacitance on d and on the vcf line): +20° on both modes.
3. A lag on the common mode alone: the vcf line (Mf's gates, shared by both sides) is fed from
   its replica through ~1–2 MΩ (three nfet 0.5/20 in triode) and coupled to both n3 and both d by
   0.1 pF MIMs (Cxn, Cxd). For the common mode vcf then follows the two sides above a few hundred
   kHz and Mf stops passing the common-mode part of M1's current; for the differential mode vcf
   stays still. CM crossover ~1.9 MHz with 61–79°, differential at +12 dB 0.27 MHz with 88°.
4. Mf stacked under Mf2 (gate vcf2): n3's resistance to d from ~60 MΩ to several hundred, the
   loop gain at 2 kHz at +12 dB from 37.7 to ~42.5 dB on the circuit as it then was (gain error
   −0.02 to −0.09 dB over the corners). The review's target of 50 dB is not met: at that crossover an integrator gives
   ~43 dB at 2 kHz, and a faster loop breaks the common-mode margin.

Result (loop, replica and bw benches, the whole `signoff run` of 2026-12-23 with the extracted
core): loop gain at 2 kHz at +12 dB 40.0 dB (fs_hot) to 41.8 dB (tt); boost loops ≥ 60.55° (ff_hot), active cascodes ≥ 79.1°, replica ≥ 65.1° (sf_cold);
bandwidth 157.5 kHz (fs_hot) to 196.0 kHz. On the schematic the bandwidth was 173–219 kHz; the
drawn core's wiring capacitance costs about 10 %, and 157.5 kHz leaves 5 % above the row.

## 4. Mismatch

Step error sigma (30 samples at tt, step bench, the sign-off run of 2026-12-23 with the extracted core): ≤ 0.0070 dB
(limit 0.1). Offset sigma at +12 dB (offset bench, 30 samples at tt, same run): 8.06 mV against the
stretch limit of 5 mV, so the stretch row stays unmet. The circuit has changed since (string of 272
half-length units, replica at quarter scale, bias branches at half current): on the schematic
(`signoff sim signoff/kedgegain.toml offset --corner tt --schematic`, 2026-12-24) the row reads
10.76 mV over its 30 seeds and 11.52 mV over 300 samples (95 % interval 10.66–12.52 mV); its shares
are in § 4.1, with a quadrature sum of 11.29 mV on the same netlists.

The sum of the shares and the bench agree; the old gap (a sum of 12.09 mV against 8.06 mV) came
from comparing two different things, plus a low set of 30 draws. The circuit was not the cause.
- *Different netlists.* The 8.06 mV came from the extracted core, and the sum came from the
  schematic. signoff renumbers the extracted devices, and ngspice draws each device's mismatch in netlist
  order. So a given seed gives every device a different value in the two netlists, and the same
  seeds 1–30 are 30 different samples. The same netlists (netlist sha256 4abf24d458a0, commit
  606eb01; kg_core drawn by `layout/kg_core.py` and extracted by signoff) read 11.73 mV on the
  schematic and 8.06 mV extracted over seeds 1–30.
- *A low draw.* Over 300 samples that extracted core reads 12.27 mV, which matches the sum. Its ten
  blocks of 30 seeds read 8.06 (seeds 1–30), 10.01, 13.39, 14.39, 13.03, 10.53, 14.74, 11.62,
  10.44 and 11.01 mV; on this branch's schematic they read 8.47–14.89 mV. The "±13 %" was one
  standard error, not a bound: a 30-sample sigma's 95 % interval is 0.80–1.34 times the figure
  (chi-square, 29 degrees of freedom), 6.42–10.84 mV around 8.06. 12.09 mV lay outside it, an
  event with a chance of about 0.4 %, and 8.06 mV was also the lowest of the figures recorded
  over the design's steps.
- *Checks that ruled out the other causes.* These were scratch runs of signoff's own sample
  decks and `.spiceinit`, with a copy of the kit's device models in which a per-instance switch
  multiplies the mismatch term. The AGAUSS call stays in place, so every device keeps its own
  draw in every sample. With all switches on, the copy reproduces the bench's 30 values exactly.
  - Independent draws: delvto of 400 instances of nfet_01v8_lvt 4/2 over seeds 1–30 has σ 1.928 mV
    (the kit's 5.456 mV/√(W·L): 1.929 mV). The correlation between seeds is 0.002 ± 0.048 and
    between instances 0.000 ± 0.186; independent draws would give ± 0.050 and ± 0.183. Every
    finger of M1 and Mf is an instance of its own in both netlists, with no m=.
  - No large-signal effect: the bench run with mismatch in one group alone, group by group (this
    branch, schematic, seeds 1–30), reads close to each group's share. M1 pair 6.88 mV against a
    share of 6.82; Mf 6.63 against 6.35; R_d 3.55 against 3.44; Mg/Mc 3.52 against 3.23; I1: P1
    2.58 against 2.16; I_f units 2.27 against 2.58; I3 1.79 against 1.68. Each of these shares
    lies within the 95 % interval of 30 samples. Of the eleven groups above 0.5 mV, only I1: R1
    (1.15 against 0.90 mV) lies just outside it, which about one group in twenty does by
    chance. The group-alone offsets add up to the full bench sample by sample within 0.32 mV, on
    offsets of up to 25 mV.
  - The shares' set-up: ngspice's hsa mode, which signoff sets, only reorders the draws. The
    nominal offset matches the script's plain runs to 10⁻⁷ mV. A MOS's V_GS at forced current
    moves by less than its delvto (0.87 times for pfet_01v8_lvt 5/4). The script's copies measure
    V_GS, so they include that factor, and the group runs agree.

Fix: `make offset-shares` runs the bench on the schematics with 300 samples. offset_shares.py
stops on a bench run whose netlists/ holds an extracted block. It also prints the bench figure's
95 % interval and whether the sum lies inside it. The stretch row is still judged on the 30-sample
figure of the sign-off run. The two largest groups, the M1 pair and Mf, are each about a third of
the variance. Halving the offset would need both at about four times their gate area, and the A
window (Mf's V_GS, M1's V_SG spread) and the boost loops' speed do not leave room for that.

Run: the two steps of `make offset-shares` of 2026-12-24 on this branch's schematic netlists
(circuit/*.spice, sha256 f798368ca286). First `signoff sim signoff/kedgegain.toml offset --corner
tt --schematic --samples 300 -j 2`, then `python3 -m kedgegain.offset_shares --bench
build/offset_shares/bench/spec/values.csv`. Its printed table is copied here.

### 4.1 Offset shares at tt (27 °C, 1.8 V, code 7, both inputs at 0.32 V)

Share of a device = |S| × σ. S: the output offset's sensitivity (ngspice `sens` at the offset bench's operating point: mV out per mV in series with the gate, or per % of resistance). σ: the device's own mismatch from the kit (tt_mm, seeds 1, 2, …, one a deck of 1 class(es); 1000 copies of a MOS alone at its operating point: σ of V_GS at its current; 1000 copies of a resistor: σ of R). Groups and the total add in quadrature (independent draws). MOS devices under 10 nA carry no DC current: σ taken as 0.

| group | devices | S (magnitude) | σ of one device | share (mV) | share of σ² | largest device |
|---|---|---|---|---|---|---|
| M1 pair (upper and lower devices) | 16 MOS 5/1.5, 5/4 | 0.116–1.64 mV/mV | 2.03–3.58 mV | 6.82 | 36.5 % | xkg.xls.xm1ua_1 (3.33 mV) |
| Mf | 4 MOS 4/2 | 1.68 mV/mV | 1.89 mV | 6.35 | 31.6 % | xkg.xboost.xnfb_1 (3.17 mV) |
| R_d | 2 R l=202 | 10.1 mV/% | 0.24 % | 3.44 | 9.3 % | xkg.xboost.xrdb (2.43 mV) |
| Mg/Mc units | 12 MOS 5/2 | 0.385–0.77 mV/mV | 1.71 mV | 3.23 | 8.2 % | xkg.xmir.xmcb1_2 (1.32 mV) |
| I_f units | 8 MOS 16/4 | 1.22 mV/mV | 0.75 mV | 2.58 | 5.2 % | xkg.xboost.xpfa1 (0.91 mV) |
| I1: P1 | 4 MOS 4/4 | 0.714 mV/mV | 1.51 mV | 2.16 | 3.7 % | xkg.xls.xp1b_1 (1.08 mV) |
| I3 | 4 MOS 1/20 | 0.354–0.807 mV/mV | 1.34–1.39 mV | 1.68 | 2.2 % | xkg.xboost.xp3b1 (1.08 mV) |
| loads R_L | 432 R l=2.41 | 0.0396 mV/% | 1.66 % | 1.37 | 1.5 % | xkg.xdeg.xrln036 (0.07 mV) |
| I1: R1 | 2 R l=180 | 2.47 mV/% | 0.258 % | 0.90 | 0.6 % | xkg.xls.xr1b (0.64 mV) |
| I_cm units (MOS and R_cm) | 8 MOS 4/8; 8 R l=320 | 0.376 mV/mV; 1.1 mV/% | 0.63 mV; 0.188 % | 0.89 | 0.6 % | xbias.xncmp1 (0.24 mV) |
| Mg/Mc R_s | 6 R l=158 | 1.22–2.43 mV/% | 0.195 % | 0.82 | 0.5 % | xkg.xmir.xrcb1 (0.47 mV) |
| I_f cascodes | 4 MOS 16/2 | 0.109 mV/mV | 1.06 mV | 0.23 | 0.0 % | xkg.xboost.xpfca1 (0.12 mV) |
| string | 272 R l=2.41 | 1.94e-09–0.0079 mV/% | 1.66 % | 0.19 | 0.0 % | xkg.xdeg.xrs170 (0.01 mV) |
| Mf2 | 2 MOS 4/2 | 0.068 mV/mV | 1.96 mV | 0.19 | 0.0 % | xkg.xboost.xnf2a (0.13 mV) |
| Mc_cas | 4 MOS 5/1 | 0.00688 mV/mV | 2.52 mV | 0.03 | 0.0 % | xkg.xboost.xnccasb_2 (0.02 mV) |
| Mcas | 8 MOS 5/1 | 0.00344 mV/mV | 2.52 mV | 0.02 | 0.0 % | xkg.xboost.xncasb_2 (0.01 mV) |
| active-cascode amplifier MA, MAL | 14 MOS 0.8/4, 5/1 | 1.13e-06–3.58e-06 mV/mV | 2.39–3.33 mV | 0.00 | 0.0 % | xkg.xboost.xnaa_3 (0.00 mV) |
| selector switches | 16 MOS 1/0.9 | 2.06e-18–7.93e-07 mV/mV | 15.5 mV | 0.00 | 0.0 % | xkg.xsw.xsa7 (0.00 mV) |
| bias (shared lines) | 44 MOS; 3 R l=250, l=310, l=720 | 4.59e-26–2.72e-06 mV/mV; 9.61e-12–1.99e-10 mV/% | 0.854–2.87 mV; 0.133–0.213 % | 0.00 | 0.0 % | xbias.xpn (0.00 mV) |
| cmrep replica | 16 MOS; 865 R l=2.41, l=320 | 1.12e-28–2.19e-10 mV/mV; 4.66e-13–1.99e-10 mV/% | 0.63–7.41 mV; 0.188–1.66 % | 0.00 | 0.0 % | xcmrep.xnmc1 (0.00 mV) |
| input selector | 8 MOS 0.42/0.15, 0.84/0.35, 1/0.15 | 1.08e-20–1.13e-08 mV/mV | no current | 0.00 | 0.0 % | xinsel.xmpt (0.00 mV) |
| decoder | 70 MOS | 1.83e-52 mV/mV | no current | 0.00 | 0.0 % | xdec.xmpi2 (0.00 mV) |
| Rz | 2 R l=150 | 0 mV/% | 0.293 % | 0.00 | 0.0 % | xkg.xboost.xrza (0.00 mV) |

- Sum over all 1834 devices (quadrature): **11.29 mV**.
- Offset with the nominal models (no mismatch): 0.000 mV.
- The offset bench itself (signoff sim --schematic, tt, sigma of 300 samples): 11.52 mV, 95 % interval 10.66–12.52 mV for 300 samples; the sum 11.29 mV lies inside it.
- Netlists: circuit/*.spice as read, sha256 f798368ca286.

#### The 10 largest device shares, with a finite-difference check of S

| device | model, W/L or l | I (µA) | S (sens) | S (±1 mV / ±1 %) | σ | share (mV) |
|---|---|---|---|---|---|---|
| xkg.xls.xm1ua_1 | pfet_01v8_lvt 5/4 | 0.507 | +1.638 mV/mV | +1.638 mV/mV | 2.03 mV | 3.33 |
| xkg.xls.xm1ua_2 | pfet_01v8_lvt 5/4 | 0.507 | +1.638 mV/mV | +1.638 mV/mV | 2.03 mV | 3.33 |
| xkg.xls.xm1ub_1 | pfet_01v8_lvt 5/4 | 0.507 | -1.638 mV/mV | -1.638 mV/mV | 2.03 mV | 3.33 |
| xkg.xls.xm1ub_2 | pfet_01v8_lvt 5/4 | 0.507 | -1.638 mV/mV | -1.638 mV/mV | 2.03 mV | 3.33 |
| xkg.xboost.xnfb_1 | nfet_01v8_lvt 4/2 | 0.117 | -1.682 mV/mV | -1.682 mV/mV | 1.89 mV | 3.17 |
| xkg.xboost.xnfb_2 | nfet_01v8_lvt 4/2 | 0.117 | -1.682 mV/mV | -1.682 mV/mV | 1.89 mV | 3.17 |
| xkg.xboost.xnfa_2 | nfet_01v8_lvt 4/2 | 0.117 | +1.682 mV/mV | +1.682 mV/mV | 1.89 mV | 3.17 |
| xkg.xboost.xnfa_1 | nfet_01v8_lvt 4/2 | 0.117 | +1.682 mV/mV | +1.682 mV/mV | 1.89 mV | 3.17 |
| xkg.xboost.xrdb | res_high_po_0p35 l=202 | 1.25 | +10.13 mV/% | +10.15 mV/% | 0.24 % | 2.43 |
| xkg.xboost.xrda | res_high_po_0p35 l=202 | 1.25 | -10.13 mV/% | -10.15 mV/% | 0.24 % | 2.43 |

Mismatch classes whose copies' mean V_GS is off the circuit's (their devices' S is in the group table):

- xkg.xsw.xsa7 (nfet_03v3_nvt 1/0.9, V_DS 1.52 mV): the copies' mean V_GS 0.8913 V against the circuit's 0.8716 V
- xcmrep.xsm (pfet_01v8 2/0.5, V_DS 0.429 mV): the copies' mean V_GS 1.8515 V against the circuit's 1.8000 V

## 5. Design failures, causes and fixes

Items 1–15 are from the first landing (circuit as it then was); 16 onwards from this stage.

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
   own bias diodes, M1 at 1 µA; 255 µVrms at tt, 285 at fs_hot after the later changes. Trade:
   I2's V_DSsat (0.33 V) sat close under n3 (0.10 V margin at tt). Superseded by the folded input
   (§ 1, § 2): I2 is gone.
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
   ff_hot; gain error −0.53 and −0.39 dB, THD −27 and −45 dBc). Cause: M1's drain sat at
   V_GS(Mg), an NMOS voltage, while A follows the PMOS corner. Fixed by the folded input (§ 1):
   gain error within −0.09 dB and THD ≤ −65 dBc at every corner now.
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
16. **The first folded cut's noise read low for the wrong reason.** 203 µVrms at tt and 220 at
    fs_hot (noise bench, circuit as it then was), because the degenerated Mg had cut the boost
    loops' gain and the old 4 pF Cc left the differential loop at +12 dB crossing at ~50 kHz:
    the loop, not the circuit, cut the noise band. With Cc resized for the bandwidth it read 251
    and 284 µVrms; § 2 has what brought it down.
17. **Common-mode boost loop at 15–35°** once Cc was resized (loop bench, tt). Causes and fixes
    in § 3: Rz's zero, Mf's gate area, a common-mode lag through the vcf line.
18. **I_f 30 % low.** I_f's units went to 8/4 while the reference diode stayed 4/2: Mg and Mc ran
    at 1.41 µA a unit instead of 2, and OUT sat at 1.015 V at tt (output_common_mode missed).
    Cause: same W/L, other L, other V_T. Fix: every PMOS unit on vbp is 8/4.
19. **The kit refuses nfet_01v8 0.42/20 at ss** (BSIM4 parameter check: Pclm not positive,
    fatal; the operating point of every ss run failed). The vcf line's resistor chain is 0.5/20.
20. **Loop bench: T's phase at its lowest frequency.** With Mf stacked, the boost loop's DC pole
    fell below 10 Hz and the post script refused the run (−58° at 10 Hz, "positive feedback or a
    flipped probe"). The loop bench now sweeps from 0.1 Hz.
21. **A bias that may not start.** The loop vbpc → vbn → vbpc has a state with no current (vbpc
    near VDD holds every cascode off). A transient at ss_cold with a 0.5 µs step stayed in it (the
    IBIAS pin at −19 V), and the startup bench's outputs ended 11 mV from the operating point at
    ss_cold and sf_cold (no figure: the post script refuses that). Fix: a start-up device in
    kg_bias (Xst pulls vbpc down until the vbn branch runs); the transients now end on the
    operating point at all five corners, and the start-up row reads 1.3–3.5 µs.
22. **I3 0.12 µA at the cold corners.** Four pfet 1/20 in series as I3 (for its noise) needed
    ~1.58 V across their replica diode at ss −10 °C, which left the replica's 0.5 µA sink in
    triode (zop probe, ss_cold and sf_cold). Fix: two in series (0.20–0.23 µA at every corner),
    at +3 µV of noise at fs_hot.
23. **headroom_margin 48 mV at fs_hot** after R_d was trimmed to balance M1's current with I1's
    (a lower V_SG moves M1's lower device nearer saturation): R_r 159 → 155 kΩ (d 7 mV lower),
    63 mV since.
24. **Rules missed by the first cuts of the block scripts** (layout/*.py), each found by the DRC
    of `signoff run signoff/kg_core.toml` (the kit's KLayout deck and Magic's full rules):
    met2 and met3 enclosure of via2 (via2.4_a, m3.4) where a via sat at a line's end; a poly
    contact too near the diffusion (licon.14) and p-implant pieces under the minimum width
    (psdm.1) between the I1 and M1 diffusions; in kg_boost, contact spacing (ct.2) and a met3
    line inside the MIM keep-out (capm.2b_a, and Magic's capm.11 at 1.34 µm). Fix: every rule a
    script uses is a named constant beside its rule number (layout/mos.py, layout/passives.py),
    implants are merged across a row, and met3 keeps 1.34 µm from every capm.
25. **LVS opens and extra devices in the first cuts.** kg_boost's Rz–Cc node nz was open in
    netgen's match (the first cut's wiring did not join Rz's head to Cc's top plate);
    kg_lshift's dummy fingers were not shorted whole, so Magic extracted them as devices that
    the schematic lacks. Fix: nz wired through; each dummy's gate and both stripes on one net,
    which netgen then drops.
26. **The drawn core's two sides coupled unequally** (extracted netlist, capacitances read
    between the sides' nets): OUTP and OUTN, parallel on met4 over 49 µm 0.8 µm apart, coupled
    4.9 fF; the x, xc and g3 verticals beside kg_lshift at a 0.8 µm pitch added 3.6 fF between
    g3a (the boost loop's output) and xa. Fix: OUTP/OUTN 2.4 µm apart (1.9 fF), the verticals at
    a 2.0 µm pitch (1.0 fF). The core's balance is the row core_symmetry of signoff/kg_core.toml
    (common-mode input to differential output ≤ −40 dB; −54.6 dB at ss_cold, 100 kHz).
27. **Schematic and layout in different model bins.** sky130's MOS models are binned by the
    width of one finger; a schematic device of the summed width and the same device drawn as
    narrower fingers fall in different bins. In the first full run on the extracted core MAL (one
    device in the schematic, fingers in the layout) ran 0.85 µA and x sat ~30 mV higher than on
    the schematic: Mcas kept 21 mV at fs_hot (headroom bench). Fix: every device of the five core blocks is written
    in its schematic finger by finger, as drawn (one line a finger, nf = 1), so that the LVS
    match and the simulations use the same bins.
28. **Mcas 49.5 mV at fs_hot on the extracted core** (headroom_margin, full run, limit 50; the
    schematic read 51.7 mV). Cause: x = V_GS(MA) at 0.405 V at fs_hot with MA 2 × 5/1. Fix: MA 3 × 5/1 at the same current (deeper in weak inversion):
    x 0.388 V, Mcas 70 mV at fs_hot (schematic); the extracted figure is in § 1.
29. **vbpc left the I_f sources short.** With the vbpc diode at 1/6 µm the 8/4 units under the
    I_f cascodes kept 48–57 mV above V_DSsat at the five corners (headroom bench, first full run
    on the extracted core; 48 mV at sf_cold and ss_cold, under the row's 50). Fix: the diode at
    1/8 µm, vbpc lower by the extra V_SG: the sources keep 89–101 mV, the cascodes above them
    0.3 V or more (§ 1).
30. **The sequencer's power grid did not fit its core.** Sizing the core by utilisation gave a
    core about 27 µm wide, and the sky130hd platform's met4 straps (27.1 µm pitch, 13.6 µm
    offset) need about 29 µm: the flow's power-grid step failed (flow/run.py, first run). Cause:
    the die sized by the cells, not by the grid. Fix: a fixed core of 76 sites by 12 rows
    (35.0 × 32.6 µm) in a 45 µm die (flow/config.mk).
31. **Delay cells as port buffers.** Left to itself, the flow's port buffering chose the
    smallest buffer by area, clkdlybuf4s15_1, for all ten ports of the sequencer. Fix:
    BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2 (flow/config.mk).
32. **The model bench read the wrong noise plot.** After other analyses in the same deck the
    noise-spectrum plot is not named noise1, so every noise block run wrote another plot's
    vectors (kedgegain/model_bench.py, first runs). Fix: `setplot previous` after `noise`.
33. **Values lost between analyses.** A vector made with `let` in the op plot is gone after the
    next AC analysis, so the model bench's block runs read nothing. Fix: keep them in string
    variables (`set x = "$&v"`).
34. **Resistor noise missed.** ngspice names a resistor's share onoise_r.… and a MOS's
    onoise.m.…; the first reader of the block runs looked for the second form only and found
    no R_d entry. Fix: both prefixes.
35. **Flicker fitted with the wrong exponent.** The kit's flicker exponent of nfet_01v8_lvt is
    1.2, so a white + K/f fit missed Mf's integrated noise by 8 %. Fix: white + K/f^a, and the
    fit must integrate within 5 % of the simulated spectrum.
36. **`ac lin 2 2000 1meg` gave one point**, so the model bench's two-frequency read failed.
    Fix: two separate AC runs.
37. **The largest gain-error term was missing from the budget.** The model's block runs show the
    I_cm sinks' output conductance (about 25 nS, 0.53 % of R_L's conductance) costing −0.046 dB
    on every code, ahead of M1's g_m/g_ds (−0.019 dB) and the boost loop's finite gain
    (−0.007 dB at +12 dB, tt). It is now a term of the model (R_L' = R_L / (1 + g_out R_L));
    the gain rows hold with it (worst −0.090 dB), so the circuit is left as it is.
38. **The sequencer's flip-flops mis-simulated at the TCK edges.** In the test-pass run, with the
    IP in the same deck, the flip-flops' internal nodes carry about 2 fC, below ngspice's
    default charge tolerance (chgtol 1e-14): ngspice took 1–3 ns steps through the 5 ns clock
    edges and latches resolved wrong (the pass started late, a code was skipped, STROBE dropped
    at a falling edge). The sequencer alone with 5 ps steps behaved correctly, so the fault was
    in the simulation, not the cells. Fix: `.option trtol=1 chgtol=1e-16` in benches/testpass.sp;
    the post script checks the code order, TSEL and STROBE, so a run with such a fault fails.
39. **A periodic pulse lost its edges' breakpoints.** At T = 1.5 ms ngspice stepped over the
    4.52 and 9.02 ms rising edges of a PULSE source in one step. Fix: TCK is a PWL with every
    corner written out.
40. **STROBE read at the next code's edge.** The first test-pass reader included the sample at
    the clock edge that ends the code-0 period. Fix: STROBE is checked away from both edges and
    each reading window leaves out its stop point.
41. **The sequencer's outputs unknown in normal use** (review X3). With TEST low from power-up,
    RST_N pulsed and TCK not running, G, TSEL and STROBE stayed X in RTL simulation. Cause: the
    flip-flops' asynchronous clear (RST_N & TEST) is low from time 0 and never sees an edge, so
    they stay unknown, and the outputs came from them (TSEL = active_q, STROBE = strobe_q,
    G = active_q ? cnt_q : GAIN). Silicon clears on the level, but a chip-level simulation got
    an unknown gain code. Fix: the outputs gated by the same condition (TSEL = clr_n & active_q,
    STROBE = clr_n & strobe_q, G = GAIN unless clr_n & active_q), so normal mode does not depend
    on the flip-flops' state; in test mode RST_N and TEST are steady high, so TSEL and STROBE
    still change only with their flip-flops (rtl/kedgegain_seq.sv, header). The seq bench has a
    power-up case on a second instance (TEST low from time 0, no TCK edge, RST_N pulsed, GAIN
    through the eight codes; 29 checks): 174 failures on the old RTL, `failures = 0` on the new
    (bash benches/seq/run.sh; the seq_strobe_late fault still gives 5847). Routed (signoff sim
    flow): setup slack 58.30 ns, hold slack 0.292 ns (fast corner), 0 route and 0 antenna
    violations. Test pass at tt on the regenerated circuit/kg_seq.spice (20 cells): gain errors
    −0.084 to −0.029 dB over the eight codes.
42. **The bias start-up never released at ff, −10 °C, 1.98 V** (review X1). After a normal
    power-up st sat at 1.17 V, vbpc at 24 mV (every PMOS cascode gate near ground) and 3.9 µA
    ran through the start-up device; the supply read 35.7 µA (`make crossings`, ff_cold, which
    blamed the output branches). Cause: st's pull-up, two pfet_01v8 0.5/20 in series with their
    gates at VSS, set its own current, and in strong inversion at cold and high supply it gave
    more than the ≈ 0.5 µA that the 2/8 pull-down on vbn can sink; the startup bench compares
    with an operating point that lands in the same state, so no row saw it. Fix (kg_bias): st's
    pull-up is Pq, an uncascoded copy of the reference at 1/16 of a unit's W/L (pfet_01v8 1/8
    on IBIAS; 84–90 nA once the bias runs, with its V_SD near VDD), against Nq, a copy of the
    vbn diode (2/8, ≈ 0.5 µA):
    both follow the same reference, so the ratio holds at every corner, temperature and supply.
    With no current the reference pulls IBIAS low, so Pq conducts while vbn is 0 and Xsu starts
    the bias. New bench `bias` (supply and reference ramped from zero, no operating point
    first) and two project rows at every corner at −10 and 70 °C (`signoff sim … bias --at
    temp=-10,70`, schematic kg_bias around the extracted core): the start-up device's current
    0.24–1.9 pA (row startup_release, ≤ 1 nA), st 10.6–14.5 mV, and the least V_SD − V_DSsat of
    the I_f unit and its cascode on vbpc 84.4–106 mV (row bias_cascode_margin, ≥ 50 mV).
    Supply 31.8 µA at ff −10 °C 1.98 V, 28.15 µA at tt (idd bench; was 28.38, the old pull-up's
    current). With Xsu's gate tied to VSS in a copy, the same bench found the bias without
    current at nine of its ten points (cascode margin far negative), so the start-up is what
    starts it.
43. **Power-down: Mc kept its current from the charge on Cc** (pd bench, first cut, every
    corner: 1.2–2.5 µA, OUT 0.1–0.24 V under VDD). Cause: with I3 and Mf2 both off, the boost
    node n3 (Mg's and Mc's gates) floats and holds its operating-point charge on Cc, so Mc keeps
    pulling through R_L. Fix: clamps on g3a and g3b to VSS in kg_bias, outside kg_core (the
    loop-break nets are the core's ports), off in normal use.
44. **Power-down: the replica's mirror output fed its clamped gate line** (pd bench, sf_cold
    −10 °C: 1.24, 0.53, 0.22 µA at 0.1, 0.35 and 1 ms). Cause: with the tail off, kg_cmrep's
    mirror diode dm1 and the tail node only drift up through Pa1 and Na1, so Pa2 stayed on for a
    millisecond into vrep against kg_bias's clamp; after that fix ≈ 20 nA still ran from dm1
    through Na1, the tail node and Na2 (gate vmid, the divider node, which floats down slowly)
    into the clamped vrepo. Fix: XSd pulls dm1 to VDD and XSv pulls vmid to VSS in
    power-down (kg_cmrep, with an inverter of its own).
45. **Power-down current 0.23 µA at ff, 70 °C from the decoder** (pd bench; 30 nA at tt 70 °C,
    106 nA at fs 70 °C; operating point with PD high: every minimum inverter 20.8 nA). Cause: an
    off pfet_01v8 0.84/0.15 leaks ≈ 21 nA at ff, 70 °C (0.84/0.35: ≈ 0.04 pA; an off
    nfet_01v8 0.42/0.15 ≈ 6 pA; one operating point each), and kg_dec has eleven inverters. Fix:
    every PMOS of the static logic (kg_dec, the TSEL inverter of kg_insel, the power-down
    inverters) at L = 0.35 µm. The power-down current is now 0.15–0.43 nA at every corner at −10
    and 70 °C (row pd_current, ≤ 100 nA), and the same leakage no longer adds to the supply in
    normal use at the fast corners.
46. **Trapezoidal ringing on the input pins after each wake-up** (wakegain bench, tt, first run).
    INP and INN (1 kΩ into the pin's capacitance, a time constant far under the 0.25 µs step)
    alternated from point to point by up to 0.4 mV for tens of microseconds after a PD edge:
    the trapezoidal rule's undamped mode of a stiff node, not the circuit (the outputs, filtered,
    did not show it). The fit read it as up to 0.0013 dB of wake-up gain error (code 0, second
    wake-up) and raised the window's residual from 9 to 56 µV. Fix: `.option method=gear` in
    benches/wakegain.sp; every code then reads under 10⁻⁷ dB.
47. **A fit over part of a tone period reads the output's phase lag as gain.** At 2 kHz the
    output lags the input by a fraction of a degree (the output pole and the boost loop); a
    least-squares fit of output against input over 50 µs (36° of the tone) reads
    g·(cos φ + sin φ·tan θ), θ the window's phase: the settled gains at the three wake-up phases
    of the wakegain bench spread 0.19 dB (code 0) to 0.36 dB (code 7), seven times the 0.05 dB
    row. Fix: each settled window is the wake window moved by a whole number of tone periods
    (kedgegain.post wakegain), so both fits see the same phase and the lag cancels in their
    ratio.
48. **The track bench's first sampling switch had a hole at mid-rail.** A transmission gate of
    standard-V_T nfet_01v8 4/0.15 and pfet_01v8 8/0.15 measured 61 kΩ at about 0.9 V (DC sweep
    of the pair at ss, −10 °C, 1.62 V; 127 kΩ at 2/0.15 with 4/0.15), where the outputs sit: both
    devices are near cut-off there with the body effect, so the switch's resistance would be a
    third of R_L and read as the IP's drive. Fix: nfet_01v8_lvt 4/0.42 with pfet_01v8_lvt
    8/0.35, at most 2.1 kΩ over 0 to 1.4 V at that corner (benches/track.sp).
49. **The outputs ran 240 µm of met4 through the drawn core** (extracted kg_core, `signoff
    extract signoff/kg_core.toml kg_core`, the core with the string of 136 units): OUTP 27.7 fF
    and OUTN 29.2 fF of wiring capacitance, g3a/g3b 28.4/28.7 fF and n3a/n3b 16.9 fF (the drawn
    core cost about 10 % of the bandwidth, § 3). Cause: both loads ended at kg_degen's north
    edge, so each output climbed from channel A over kg_degen's dummy column to the top and
    crossed the other in channel A; kg_degen (139.5 µm) set the core's width, so n3 and g3 ran
    32 µm to the side edges. Fix, with the string of 272 half-length units (layout/degen.py):
    one unit a slot, 72 slots a column, so kg_degen is 86.4 × 149.2 µm and the core 86.4 ×
    278.3 µm (24 050 µm², was 29 919); both loads start (VDD) and end (OUT) at kg_degen's south
    edge, OUTP's in the west column and OUTN's in the east one, and each output runs on met4 in
    a lane beside kg_boost, with the VDD trunk between it and the string end's line A. Extracted
    now: OUTP 13.8 fF, OUTN 13.7 fF, g3a 25.2 fF, g3b 25.5 fF, n3a and n3b 13.8 fF.
50. **OUTN carried 1.2 fF more than OUTP** (the same extraction, first cut of the new array:
    15.0 against 16.3 fF). Cause: the two loads were not mirror images. OUTP's load (track O,
    ends on the left head) left column 0 from slot 0; OUTN's (track I, ends on the right head)
    left column 9 from slot 1, and its riser ran one slot beside the other load's strap. Fix:
    the load columns right of the centre line are the mirror images of those left of it (OUTN's
    load at slots 0, 3, 4, 7, … on track O with its ends on the right head), so both outputs
    leave from slot 0 on track O and every strap, link and riser of one load is the mirror of
    the other's. Moving the VDD trunks from 0.55 to 1.2 µm beside the output lanes (and from 1.0
    to 0.5 µm wide) took each output's coupling to VDD from 2.6 to 1.3 fF: 15.0/14.9 → 13.8/13.7 fF.
51. **Odd outer sections turned the supply into differential output** (review X2). The psrr
    bench (an AC volt on VDD, the reference current ideal, OUTP − OUTN at 1 kHz and 100 kHz,
    every code, nominal; `signoff sim signoff/kedgegain.toml psrr --corner sf_cold --schematic`
    of 2026-12-23) on the circuit of the old string (136 units, taps of codes 5 and 7 at 46/47
    and 54/55 units from the two ends) read code 7 −40.8 dB and code 5 −44.9 dB at 1 kHz (−43.3
    and −47.0 dB at 100 kHz), every other code under −156 dB at 1 kHz; the old kg_degen alone in the
    present circuit read −42.8 dB at code 7. Cause: I1 and I3 follow VDD and enter the string
    at its two ends; with outer sections one unit apart, their common-mode current sees two
    different resistances to the selected section and lands differentially. Fix
    (circuit/gen_kg_degen.py): 272 units of half the length, equal outer sections at every code.
    The same bench on the present schematic: at most −146.8 dB at 1 kHz and −111.3 dB at
    100 kHz at every code and corner (row supply_rejection, ≤ −60 dB; the rest scales 2 dB a
    code, an input-side term); core_cmdm at every code at most −102.2 dB (ss_cold, code 7,
    100 kHz). The old drawn core, extracted, under the present kg_bias and kg_cmrep at tt read
    code 7 −67.2 dB at 1 kHz (the review's −67) and −64 to −70 dB at 100 kHz even at the codes
    with equal sections: the layout's own imbalance of capacitance, which the redrawn core's
    extracted run will show as its own. On mismatch (30 fixed-seed samples at tt, schematic,
    `make psrr-samples SIM_FLAGS=--schematic`): mean −65 dB at 1 kHz at every code, worst
    −52.5 dB; at 100 kHz worst −47.3 dB (code 7 at both). The row judges the nominal balance; the
    datasheet gives the spread.
52. **Two control-language traps in the psrr bench** (first runs). `>` in a `let` expression is
    an output redirect in ngspice's control language ("ambiguous output redirect", the run
    void): compare with `gt`. `ac lin 2 1000 100000` gave one point, as in item 36: one AC run
    per frequency.
53. **Bias branches at half current from narrow or half-size devices moved the folded input and
    the cascode gate** (first cut of the current cuts, headroom bench at fs_hot, schematic of
    2026-12-23): the least margin fell from 59.0 to 27.4 mV. The vbpc diode at 0.5/8 (for
    0.25 µA at the 1/8 diode's density) ran ~70 mV lower in V_SG than the 1/8 (narrow-width
    effect), which took the I_f source unit's V_SD from 100 to 27 mV; a half PMOS unit 4/4
    under a 2/2 cascode fed the vcf replica more than half a unit, and d rose 27 mV, so M1's
    lower device kept 38 mV. Fix: half-current branches from the unit's width at twice its
    length (vbpc 1/16, NMOS sinks 2/16), the vcf replica from whole units only (one unit a
    diode; a half unit 8/8 under 4/4 then ran ~14 % under half a unit at fs_hot and d sat 12 mV
    low), and the vg1 replica diode at the I1 devices' length (2/4; a 4/8 diode put I1 5 % high,
    2/4 puts it 5 % low, which leaves the string's DC current smaller than before).
54. **nfet_01v8 at L = 40 has no model** ("could not find a valid modelname", idd bench): the
    kit bins it to L = 20. Fix: the long vbn2 diode and kg_cmrep's tail are two 0.7/20 in series.
55. **The narrower MAL broke kg_boost's drawing** (make layout): with 0.42 µm fingers the PMOS
    band was 0.38 µm lower, Cc no longer fitted under I_f (the script's own check), and the
    resistor bars of Rz and R_d lost room, so they took more bars and kg_boost grew from 75.2 to
    78.5 µm, past the lanes beside it in kg_core. Fix: MAL's row keeps the 0.8 µm fingers'
    height (layout/boost.py MAL_ROW), and Cc's side is read from the netlist.
56. **The drawn string's joints cost the common-mode boost loop 6.5 deg and the bandwidth 3.6 %**
    (decks on the extracted core, the loop bench's common-mode case at code 7 and the bw bench
    at fs_hot, with chosen extracted capacitances removed): 687 joints between half-length
    units, 0.9 fF each to VSS (0.61 pF in all, twice the 136-unit string's), load the outer
    string sections' RC, which the common-mode loop crosses near; the n3/g3 wiring cost another
    3.4 % of bandwidth. With Cc 14 × 14 the extracted core read 151.8 kHz at fs_hot (1 % over
    the row) and 59.9 deg at ff_hot. Fix: Cc 13 × 13 under Rz = 200 kΩ (section 6); the joints
    themselves are the heads' poly and contacts, which the unit needs.
57. **The offset's shares and its bench disagreed, and the cause was not found** (§ 4: a sum of
    12.09 mV against 8.06 mV). Cause: `make offset-shares` ran the bench without `--schematic`,
    so it used the extracted core, whose devices draw other values at every seed than the
    schematic's on which the shares are computed. Its 30 seeds also happened to draw low: 300
    samples of the same extracted core read 12.27 mV. Fix: the make target runs the bench on the
    schematics with 300 samples; offset_shares.py refuses an extracted bench and prints the
    figure's chi-square interval with the sum's place in it (tests/test_offset_shares.py).
58. **The output common mode rose over the row's 1.0 V at ff_hot** (func bench, the signoff run
    of 2026-12-24 before this fix: 1.0027 V, 5 corners 0.830–1.003 V). Cause: the replica sets
    OUT = VDD/2 + R_L (4 I_Mc/4 − I_Mc), and Mc ran ~3.5 % under the four vbn units its quarter-
    scale copy assumed; with I1 5 % lower than before (failure 53's vg1 replica), the string's
    small DC current into fb, and with it Mg's and Mc's, fell, and OUT rose ~8 mV against the
    previous 0.995 V. The window is narrow by nature: VDD/2 is 0.81–0.99 V over the supply range,
    10 mV inside each end of the row. Fix: the replica's I_Mc copy at 1.93/8 (operating points at
    the five corners and ff −10 °C: OUT − VDD/2 = +0.6 to +9.4 mV; func at ff_hot 0.9907 V).
59. **The loop bench ran out of time at ss_cold** (clean-clone CI run of 8eb597e: the tool's
    30-minute time-out stopped it at level 0.475, code 5, so loop_phase_margin,
    cascode_phase_margin and replica_phase_margin had no value there and the run failed). Cause:
    the bench makes 198 AC analyses a corner, and each starts its operating point afresh; on the
    extracted netlist at ss_cold that point needs dynamic gmin stepping, so the corner takes an
    estimated 34 minutes while the other benches share the machine (21.5 of its 24 level-code
    steps in 30 minutes; the clean-clone CI run of 62d6baa had finished it within the time-out). Fix: `patience = 3` in signoff/kedgegain.toml. No row or figure changes.
60. **CI ran past its 7200 s** (the landing CI of bdabebd, a change to words only: it was stopped
    inside the kedgegain spec check). Cause: the sign-off cost. On this 8-core machine the
    clean-clone CI of bdabebd spent 7977 s in `signoff run signoff/kedgegain.toml` and 255 s in
    `signoff run signoff/kg_core.toml`; its benches' runs added up to 56,062 s, the loop bench
    16,448 s and the thd bench 13,438 s of it. Each code change reparsed the whole netlist
    (alterparam and reset), and every analysis ran on Sparse, ngspice's default solver. The
    landing CI of 922ae8c had taken 4294 s of the 7200, so a slower or busier machine went past. Fix: section 7. KLU in every bench without
    .noise; the gain code set by altering the gain-pin sources instead of alterparam and reset;
    `.save` of what the post reads. Both runs together then took 3473 s and 4284 s in two runs here. No row, corner,
    code, level, sample or fault changed, and the figures are the same (section 7).

## 6. Margins: the trade table and the attempts

The three rows that bound the design at the sign-off of 01b2df3 (extracted core): noise 242.6 µVrms
at fs_hot against 250 (3 %), bandwidth 157.5 kHz at fs_hot against 150 (5 %), supply 28.15 µA at
tt against 30 (6 %); and 31.75 µA at ff, −10 °C, 1.98 V (a crossing). The aims: 10 % on each
(noise ≤ 225 µVrms, bandwidth ≥ 165 kHz, supply ≤ 27 µA at tt) and the supply ≤ 30 µA at every
corner at both temperature ends (row supply_every_corner).

### 6.1 Where the noise comes from (noise bench, +12 dB, schematic, µVrms at the output, both sides)

Grouped from the bench's per-device output (`signoff sim signoff/kedgegain.toml noise --corner C
--schematic`, 2026-12-23/24); "before" is the circuit of 01b2df3, "now" the present one.

| source | tt before | tt now | fs_hot before | fs_hot now | what sets it |
|---|---|---|---|---|---|
| R_d, the folded input's sink | 111.8 | 104.1 | 126.2 | 117.3 | 4kT/R_d, R_d = d/(I_M1 + I3); d is held by M1's margin at fs_hot |
| Mf | 96.0 | 93.1 | 108.4 | 104.5 | its thermal V_GS noise over R_d (6 % flicker at fs_hot): 1/(g_mf R_d²), g_mf ∝ I3 |
| the string | 78.8 | 74.7 | 89.6 | 84.6 | √(4kT R_outer-to-R_conv): falls as √R |
| I3 | 73.1 | 68.9 | 84.1 | 79.1 | 4kTγ g_m3 (8 % flicker), through Z_d (1 + 1/(g_mf R_d)) |
| M1 | 59.7 | 59.0 | 68.6 | 67.9 | input-referred: through the gain, not R_L |
| R1 and P1 (I1) | 49.0, 30.3 | 43.5, 27.2 | 56.5, 33.3 | 50.0, 29.8 | currents into A: ∝ R_L |
| I_cm | 42.5 | 38.8 | 46.2 | 42.4 | on R_L directly |
| I_f | 42.2 | 38.0 | 48.5 | 43.4 | on R_L through Mc |
| Mc, Mg and their R_s | 23.0, 16.0; 32.5, 22.5 | 20.7, 14.4; 29.2, 20.2 | 25.7, 17.8; 37.7, 25.9 | 23.1, 15.9; 33.7, 23.0 | ~4kT/R_s on R_L |
| R_L | 25.3 | 24.1 | 29.1 | 27.6 | √(4kT R_L) |
| total | 216.6 | 203.7 | 245.8 | 230.6 | |

The transfers (kedgegain/model.py): a current into d reaches the output through
Z_d = k R_L (1 + 2 (R_outer + 1/g_m1)/R_conv) (0.88 MΩ at tt before), a current into A through
the same without 1/g_m1, a current on OUT through R_L. Every term but the 1/g_m1 one (about 40 %
of Z_d) scales with the impedance level; M1's own noise does not.

### 6.2 What each move buys and costs (runs named; schematic unless marked extracted)

| move | noise (fs_hot) | bandwidth (fs_hot) | supply | other rows |
|---|---|---|---|---|
| R_L and the string × 0.9 (200 → 180 kΩ; units of 6.03 µm in a test, 2.41 µm half-units as built) | 245.8 → 231.4 µVrms (−5.9 %) | 172.6 → 173.3 kHz (the boost loop, not the output pole, sets it) | loads +0.5 µA a side at tt (VDD/(2 R_L)), +0.6 at ff −10 °C | track time shorter (R_out) |
| d + 27 mV (a half-size vcf replica unit, first cut) | 230.6 → 223.9 (−2.9 %) | — | — | M1's lower device 59 → 38 mV at fs_hot: the headroom row (≥ 50 mV) leaves no room |
| output common-mode replica at quarter scale (R_rep = 4 R_L, 864 units) | none | none | −1.1 µA | replica loop 73° at ff_hot |
| vcf replica 1.5 → 1.0 µA (whole units), vbn2 and kg_cmrep's tail 0.5 → 0.25 µA each, vbpc and vb3 0.5 → 0.25, vg1 0.47 → 0.235, MAL 0.5 → 0.3 µA a side | none: the bias lines are common to both sides | −3 % (170.0 against ~175 kHz before MAL and vb3) | −2.3 µA | x at fs_hot 0.388 → 0.380 V and Mcas's margin 70 → 92 mV (headroom bench, schematic: 01b2df3 against the present circuit, every change together) |
| Cc 14 × 14 → 13 × 13 with Rz 150 → 200 kΩ (extracted decks) | not run alone (the whole run reads 228.2 against 227.1 at 14 × 14) | 151.8 → 159.7 kHz (+5 %) | — | common-mode boost loop 59.9 → 58.4° at ff_hot |
| Cc 14 → 12 (extracted decks) | | 151.8 → 172.1 kHz (+13 %) | — | 59.9 → 52.5°: under the 55° row |
| Cxn, Cxd 7 × 7 → 10 × 10 (the common-mode lag, extracted decks) | | −8.7 % | — | +10° on the common-mode loop |
| I_f 4 → 3 µA a side (not taken; estimates, not run) | I_f's share −13 % | −3 to −5 % (G_m of Mg −6 %) | −2 µA | the replica's I_Mc copy and the I_cm units no longer integer ratios; THD at the signal's trough |
| I1 and M1's current halved (not taken; an estimate from the transfers, not run) | Z_d's 1/g_m1 part doubles, R_d's noise current falls by √2: +18 % on the folded input's share | | −1 µA | |

Moves that gain on one row without spending another's: the bias branches and the replica's
scale (current only); a higher impedance of the string against the loads is not one (the −2 dB
code fixes R_tot = 1.26 R_L, so R_outer at +12 dB is ~0.5 R_L whatever the level). The moves that
trade: the impedance level (noise against current), d (noise against M1's headroom at fs_hot),
Cc and the common-mode lag (bandwidth against the common-mode loop's margin), I3 (Mf's noise
against I3's own and R_d's), the drawn string's joints (every joint 0.9 fF to VSS: finer units
cost the common-mode loop's margin and with it bandwidth).

### 6.3 Attempts, in order (figures at the row's worst corner)

1. R_L × 0.9 alone (full units of 6.03 µm, schematic): noise 231.4 µVrms, bandwidth 173.3 kHz,
   supply +1 µA. The bandwidth does not move: the differential boost loop at +12 dB (crossing
   ~0.27 MHz) sets it, not the output pole.
2. The string of 272 half-length units at R_L = 180 kΩ, the replica at quarter scale and every
   bias branch at half current from narrow or half-size devices (schematic): noise 223.9,
   bandwidth 175.0, supply 25.81 µA at tt and 29.48 µA at ff −10 °C; headroom 27.4 mV at fs_hot
   (failure 53).
3. Whole-unit vcf replica and long half-current devices (schematic): headroom 59.4 mV, noise
   230.6 (d back at 0.265 V), supply 26.55 and 30.03 µA at ff −10 °C (over).
4. MAL at 0.42/4 and the vb3 branch at half current (schematic): supply 26.00 and 29.60 µA,
   headroom 58.0 mV (fs_hot) and 93.9 (ss_cold), noise 230.6, bandwidth 170.0.
5. The same on the redrawn core, extracted (Cc 14 × 14): noise 227.1, bandwidth 151.8 kHz,
   common-mode loop 59.8° at ff_hot (failure 56).
6. I3 as three 1/20 in series (1/60) with its replica diode likewise (schematic, not taken):
   noise 230.6 → 228.8 µVrms at fs_hot, the I3 rows one longer in kg_boost; too little to
   reach the aim.
7. Cc 13 × 13 under Rz 200 kΩ, and the replica's I_Mc copy at 1.93/8 (failure 58): the
   sign-off run below.

### 6.4 Where the margins stand (the whole `signoff run signoff/kedgegain.toml` of 2026-12-24, extracted core)

| row | limit | worst | where | margin | aim |
|---|---|---|---|---|---|
| noise | ≤ 250 µVrms | 228.2 | fs_hot | 8.7 % (3.0 % at 01b2df3) | 225: short by 3.2 µVrms |
| bandwidth | ≥ 150 kHz | 159.9 | fs_hot | 6.6 % (5.0 %) | 165: short by 5.1 kHz |
| supply at tt | ≤ 30 µA | 26.08 | tt | 13.1 % (6.2 %) | 27: met |
| supply at every corner, both temperature ends | ≤ 30 µA | 29.66 | ff, −10 °C, 1.98 V | 1.1 % (was 31.75 µA, over) | row met |
| boost loops' phase margin (binds the bandwidth) | ≥ 55° | 58.05 | ff_hot | 5.5 % (10.1 %) | |
| supply rejection (new row) | ≤ −60 dB | −62.1 | fs_hot, code 7, 100 kHz | 2.1 dB | at 1 kHz ≤ −102.7 dB |

The least of the three fractional margins went from 3 % to 6.6 %, and it is now the bandwidth.
The bandwidth aim stays short because the extracted core's common-mode boost loop, not the
noise or the current, sets Cc: the string's joints and the n3/g3 wiring take 10° of that loop's
margin and ~7 % of the bandwidth (failure 56), and 12 × 12 (172 kHz) leaves 52.5°. The noise aim
stays 1.4 % short: its next steps trade against rows already at their edge (d against M1's
headroom at fs_hot, R_L × 0.9 again against the every-corner supply at ff −10 °C, 1.1 %
left). The supply at tt has room (13 %), but it cannot be spent on R_L: the same µA appear at
ff −10 °C, 1.98 V, where the row is at 29.7 µA.

## 7. Sign-off cost

Both `signoff run`s, the sum of their checks' seconds in report.json, on this machine (8 cores,
AMD EPYC, eight simulations at a time):

| run | kedgegain spec | kedgegain faults | kg_core, all checks | sum |
|---|---|---|---|---|
| before: clean-clone CI of bdabebd, 2026-12-25 | 7659 s | 319 s | 255 s | 8232 s (137 min) |
| after: `make` on the circuits and benches of b4241b1, 2026-12-25 | 3075 s | 135 s | 263 s | 3473 s (57.9 min) |
| after: clean-clone CI of b4241b1, 2026-12-25 | 3791 s | 175 s | 318 s | 4284 s (71.4 min) |

The two runs after the change gave the same figures in every digit but took 23 % apart: the
machine's speed varies from run to run (the benches' run folders add up to 21,808 s and 26,627 s).
The aim is 1800 s on 8 cores. It is not met on this machine, and it stands in signoff/pending
as aim-signoff_cost. This machine ran the same runs about twice as slowly as the landing CI did
(4294 s there for the whole CI of 922ae8c).

Each bench's time, from the same two runs: the time from a run folder's first file to its last,
summed over the bench's runs (corners, `at` values, samples). This is wall time while eight runs
shared the machine, so it is close to the bench's CPU time.

| bench | runs | before (s) | after (s) | × | what bought it |
|---|---|---|---|---|---|
| loop | 5 | 16,448 | 5548 | 3.0 | KLU; codes and levels by `alter` (one parse a corner, not 27); `.save` of the probes |
| thd | 15 | 13,438 | 5410 | 2.5 | KLU; `.save` of the four nodes the post reads |
| step | 210 | 6459 | 3157 | 2.0 | KLU; the lower code by `alter` (one parse a run, not two) |
| gain | 15 | 3015 | 1071 | 2.8 | KLU; codes by `alter` |
| track | 5 | 3024 | 1017 | 3.0 | KLU |
| func | 5 | 2114 | 925 | 2.3 | KLU; `.save` |
| wakegain | 1 | 1452 | 643 | 2.3 | KLU |
| model | 5 | 2123 | 616 | 3.4 | KLU and codes by `alter` in its two whole-circuit decks (its block decks run .noise: Sparse) |
| bw | 5 | 695 | 512 | 1.4 | KLU; codes by `alter` |
| bias | 10 | 1263 | 472 | 2.7 | KLU |
| startup | 5 | 1099 | 440 | 2.5 | KLU |
| psrr | 5 | 1458 | 437 | 3.3 | KLU; codes by `alter` |
| wake | 5 | 687 | 299 | 2.3 | KLU |
| offset | 30 | 559 | 284 | 2.0 | KLU |
| testpass | 1 | 530 | 209 | 2.5 | KLU |
| headroom | 5 | 606 | 193 | 3.1 | KLU |
| pd | 10 | 499 | 192 | 2.6 | KLU |
| idd | 11 | 313 | 150 | 2.1 | KLU |
| flow | 1 | 188 | 146 | 1.3 | none (OpenROAD flow) |
| noise | 5 | 89 | 88 | 1.0 | none: KLU breaks .noise |
| seq | 1 | 2 | 0 | | none |
| all | | 56,062 | 21,808 | 2.6 | |

The figures: values.csv of the two runs, value by value (928 values under 35 rows). 25 rows are
equal in every digit, among them the three phase-margin rows (495 values), gain, bandwidth, noise,
supply and supply rejection. Where they differ, the greatest differences are:

- thd, thd_cm, thd_typical: 4.3e-5 dB;
- wake_time: 16.5 ns (fs_hot, code 0: 14.815 to 14.798 µs; ss_cold 15.952 to 15.955 µs);
- startup: 0.85 ns;
- pd_current: 4e-6 nA; pd_outputs: 2.6e-8 mV; pd_outputs_in_rails: 1e-7 mV;
  pd_input_current: 1e-7 nA;
- offset_sigma: 7e-11 mV.

These come from the transient's time steps, which KLU's slightly different round-off moves. The
datasheet prints each of them with fewer digits than the difference reaches.

What was weighed and not done:

- **Operating points reused.** An AC analysis always solves its own operating point in ngspice;
  the noopac option skips it only in a linear circuit. With a loop bench AC at ss_cold, the point
  takes about 2.0 s of 2.9 s (KLU), about 800 Newton iterations through dynamic gmin stepping,
  at tt too. Trials at ss_cold, code 5, level 0.475, on the extracted netlist:
  - nodesets on every node, from the solved point (`wrnodev`), brought it to 7 iterations, with
    the same outputs;
  - nodesets on the 47 top-level nodes, or on the 1798 nodes of the schematic blocks, did not
    help (804 and 806 iterations);
  - itl1 = 400 or 1000, gminfactor = 100, noopiter, and rshunt all still took 654 to 1701
    iterations. rshunt = 1e12 moved OUTP by 0.7 mV, and source stepping and the transient
    operating point ended on other solutions (OUTP 0.412 V against 0.817 V).
  A deck cannot set nodesets from its .control section, so a plain deck cannot reuse a point.
- **The AC span** of the loop bench (0.1 Hz to 1 GHz, 201 points): the sweep is about 0.9 s of
  an analysis's 2.9 s. It was left as it was.
- **Transient stop times and steps** (thd: 5 periods, 0.5 µs, reltol 1e-5): shortening them
  moves the THD figures, and this change keeps every figure. They were left as they were.
- **Parallel `at` sweeps**: the locked loop and thd rows name one bench each and carry no `at`,
  so their runs cannot be split. The rows that add `at` (vcm, temp, step) already run in
  parallel.
