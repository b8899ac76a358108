# Review table: findings R1–R10, W1–W5 and X1–X5

The findings of the plan's design review (R1–R10), of the review of the first landing
(W1–W5) and of the review of the drawn, signed-off circuit (X1–X5), and what closes each. Unless another run is named, figures are from the whole
`signoff run signoff/kedgegain.toml` of 2026-12-24 at the five locked corners (the present circuit, at 6a349fb; the clean-clone CI run of 62d6baa wrote the same values), with the core
(kg_core: the level shifter, boost, mirror, switches and string of both sides) as extracted from
its layout (C only) and the rest (input selector, decoder, bias, output common-mode replica) on
the schematic; the run's table marks every row "schematic" because those blocks are not drawn.
The core's own checks are from `signoff run signoff/kg_core.toml` of the same day. A figure marked "01b2df3" is of the circuit signed off before the margins (136-unit string, R_L 200 kΩ), from the run of 2026-12-23.

| finding | shown by | figure now | status |
|---|---|---|---|
| R1 noise: the whole string and I1/I2 in series with the input | noise bench (`benches/noise.sp`) at +12 dB, per-device breakdown in its log; the breakdown by group in `doc/design-notes.md` § 6.1 (schematic runs, tt and fs_hot) | 201.7 µVrms at tt, 228.2 at fs_hot (limit 250), 183.5–228.2 over the corners; the string 74.7–84.6 µV (both sides, tt–fs_hot, schematic), R_d 104.1–117.3, Mf 93.1–104.5 | met (noise row), with 8.7 % to spare at fs_hot; the 10 % aim (225 µVrms) is short, in `signoff/pending`; the resistors-only .noise run was not made, the string's and the loads' shares are read from the breakdown instead |
| R2 flicker of Mg/Mc against the compensation | noise breakdown (Mg, Mc and their R_s); loop bench at every code | Mc 20.7–23.1 µV and Mg 14.4–15.9 µV (both sides, tt–fs_hot, schematic, design notes § 6.1); loop gain at 2 kHz at +12 dB 40.0 dB (fs_hot) to 41.8 dB (tt) (loop bench, post logs of the same run) | the flicker share is small; the ≥ 50 dB loop-gain target is not met (design notes § 3); the gain rows hold at every corner (worst −0.089 dB at fs_hot). Mg/Mc are 10/2 a unit, under R2's 300 µm², for the reason of § 3 |
| R3 selector switches at low supply and cold | native nfet_03v3_nvt 1/0.9 (`circuit/kg_switch.spice`); headroom bench, code 0, vip 0.475 V; thd row; off-leakage in `make gmid` | switch drive 146 mV (ss_cold), 192 mV (sf_cold); THD −76.9 and −71.3 dBc there; off current ≤ 84 pA (sf 70 °C, 1/0.9; `make gmid`, a device table) | met at the locked corners; the crossings of the ranges are in `doc/crossings.md` |
| R4 the node-A window | headroom bench (project row headroom_margin ≥ 50 mV) and the window table in the design notes § 1; func and thd rows at sf_cold and fs_hot | least margin 56.4 mV (fs_hot, M1's lower device); 79.8 mV at sf_cold (I1); func −0.094 dB at fs_hot, THD −62.3 dBc at fs_hot (limit −55) | met at every locked corner |
| R5 M1's bulk | M1 in its own n-well tied to A (`circuit/kg_lshift.spice`, drawn in `layout/`); gain row | gain error −0.089 to −0.021 dB over the corners | met |
| R6 one probe per side hides the common-mode loop | loop bench: differential and common-mode probes, every code, vip 0.165/0.32/0.475 V, boost and active-cascode loops | boost loops ≥ 58.05° (ff_hot), active cascodes ≥ 79.8° | met (loop_phase_margin, cascode_phase_margin) |
| R7 output common mode at slow, low-supply corners | func row at every corner with out_dc_v; the replica kg_cmrep and the project row output_common_mode | OUT 0.813 V (fs_hot) to 0.991 V (ff_hot); replica loop ≥ 62.6° | met (0.8–1.0 V); 9 mV from the upper end at ff_hot |
| R8 a short but well-formed raw file | `tests/test_rawfile.py`, `tests/test_measure.py` (short file, swapped code order, NaN, truncation) | pytest passes | met |
| R9 test-mode timing | the test-pass bench (`benches/testpass.sp`): the sequencer's synthesised netlist (kit standard cells at transistor level) drives the IP with TEST high, a 2 kHz tone on TIN, TCK at the datasheet's shortest period | TCK period 1.05 ms (≤ 952 Hz): 40 µs skipped after each code step (settling ≤ 4.7 µs to 0.1 % of the tone) plus two whole tone periods; the pass reads codes 0..7 at −0.083 to −0.028 dB | met (test_pass) |
| R10 offset from I1/I2 and the copies (stretch) | offset bench, 30 fixed-seed samples at tt; shares by device in the design notes § 4.1 (`make offset-shares`, schematic) | σ 12.11 mV at +12 dB (stretch limit 5); 8.09 mV at 01b2df3 was a low draw of seeds 1–30 (300 samples of that extracted core: 12.27 mV; design notes § 5 item 57); Mf and the M1 pair each about a third of the variance | unmet stretch row, in `signoff/pending`; gates nothing |
| W1 M1's intrinsic gain, not saturation | M1 as a self-cascode (10/4 over 30/1.5, drawn as 2 × 5/4 over 6 × 5/1.5) under a folded input; headroom bench prints the pair's g_m/g_ds at both input ends | g_m/g_ds at vip 0.165 V: 54 (fs_hot) to 435 (sf_cold); at 0.475 V 429–502; gain error −0.089 dB, THD −62.3 dBc at fs_hot | gain and THD rows met; the g_m/g_ds of ≥ 200 that R5 names is not reached at fs_hot (54; 240 at ff_hot), where the boost loop carries the rest |
| W2 I2 near triode under n3 | I2 removed: R_d to VSS under the folded input (`circuit/kg_boost.spice`); Mg/Mc source-degenerated, n3 ~ 0.6 V | n3 0.58–0.71 V at the lowest input over the five corners (headroom bench); 0.60–0.70 V at 2 µA over the eleven lines (`make gmid`, a device table); the floor under n3 is now Mg/Mc and R_s, not a sink | closed by the change of circuit; the gain error at ff_hot is −0.084 dB (was −0.39) |
| W3 the benches never reach the input common-mode range | gain and THD benches also at input common mode 0.29 and 0.35 V (project rows gain_error_cm, thd_cm) | gain error −0.095 dB worst (fs_hot, vcm 0.29); THD −57.4 dBc worst (fs_hot, vcm 0.29) | met |
| W4 noise paths misread or missing | the budget with the outer-section term (design notes § 2: transimpedance ≈ 0.88 MΩ at tt, 1.02 MΩ at fs_hot, 01b2df3); a cited Hooge estimate of the poly resistors' 1/f noise (§ 2.1), kept out of the signed figure | 0.2–7 µVrms of resistor 1/f at tt against 214 µVrms (01b2df3; not redone for the present string) | done as asked; the estimate is a bound, not a simulation |
| W5 a second floor under fb | MA as 3 × nfet_01v8_lvt 5/1 at ~0.7 µA; headroom bench prints Mcas and x | x 0.326–0.443 V; Mcas margin 90 mV at fs_hot (least), 198–502 mV elsewhere | met with margin; x stays above W5's 0.15–0.2 V, which would need a level shift that the window at sf_cold has no room for |
| X1 the bias start-up never released at ff, −10 °C, 1.98 V | bias bench (`benches/bias.sp`: supply and reference ramped from zero, no operating point first; the start-up device's current and the vbpc cascodes' room read on probe copies), rows startup_release and bias_cascode_margin at every corner at −10 and 70 °C; design notes § 5 item 42 | the start-up device's current 0.24–1.86 pA (limit 1 nA); the vbpc cascodes' least margin 87.3 mV (ff_hot, −10 °C; limit 50 mV); supply at ff −10 °C 1.98 V 29.66 µA (bias bench, row supply_every_corner; 31.75 µA at 01b2df3, 35.7 µA before the repair) and 29.66 µA at the ff_cold crossing (`make crossings` of 6ee4eef, 91 runs) | met (startup_release, bias_cascode_margin, supply_every_corner) |
| X2 odd outer sections at codes 5 and 7 turn supply and common mode into differential output | psrr bench (`benches/psrr.sp`: an AC volt on VDD, OUTP − OUTN at 1 kHz and 100 kHz, every code, nominal), project row supply_rejection (≤ −60 dB, every corner); core_cmdm at every code (row core_symmetry); design notes § 5 item 51 | the old string at sf_cold (schematic): code 7 −40.8 dB at 1 kHz (the review's −41); the string of 272 half-length units (equal outer sections at every code) on the redrawn core, extracted, `signoff run` of 2026-12-24: at most −102.7 dB at 1 kHz and −62.1 dB at 100 kHz (fs_hot, code 7: the drawn core's own balance of capacitance) over the five corners; core_symmetry at every code at most −56.4 dB (ss_cold); 30 mismatch samples at tt in the datasheet | met: closed |
| X3 the sequencer's outputs unknown in normal use | seq bench (`benches/seq/`): a power-up case on a second instance, TEST low from time 0, no TCK edge, RST_N pulsed, GAIN through the eight codes; design notes § 5 item 41 | 0 failures with the power-up case (174 on the old RTL, all from that case); routed: setup slack 58.30 ns, hold 0.292 ns, 0 route and antenna violations; test pass −0.083 to −0.028 dB | met (sequencer_bench, the flow rows, test_pass) |
| X4 the output's drive not stated | track bench (`benches/track.sp`): a sampler of 1, 2 and 4 pF reset to VSS and switched onto each output at +12 dB and full swing; R_out by AC; row track_time | R_out 158 (ff_hot) to 207 kΩ (fs_hot); track time to half an LSB of 10 bits with 2 pF: 4.14–6.14 µs (limit 10 µs); 1 pF 2.98–4.32 µs; 4 pF 6.29–9.71 µs (4.36–6.58, 3.12–4.57 and 6.72–10.57 µs at 01b2df3) | met (track_time) |
| X5 replicas drawn differently from their originals | the review's estimate (R_d ≈ 3 % and R1 ≈ 6 % above their single-piece replicas R_r and R1r; not simulated) | kg_bias is not drawn yet | open: later work (kg_bias drawn, each replica from the same pieces as its original), in `signoff/pending` as review-X5 |
| INN's level not stated: a DC difference between INP and INN is amplified with the signal | README and datasheet: the INN pin row and the input rows of the operating conditions | none (words only) | stated |

Further checks made with the drawn core:

| check | shown by | figure | status |
|---|---|---|---|
| crossings of the ranges not held by the locked corners | `make crossings` of 2026-12-24 at 6ee4eef (not part of CI; 91 runs on the present circuit with the extracted core, the bias, power-down, wake-up and supply-rejection benches included), `doc/crossings.md` | every binding row met at all seven crossings; least headroom 58.5 mV (sf 70 °C), least bandwidth 159.3 kHz (sf 70 °C), most noise 223.4 µVrms (ff 70 °C res high), least loop margin 58.4° (ff −10 °C), worst THD −62.9 dBc (sf 70 °C), OUT 0.810–0.995 V, wake-up at most 17.2 µs (fs −10 °C), supply at most 29.66 µA (ff −10 °C 1.98 V res low), supply rejection at most −62.6 dB | met; the stretch row thd_typical (−65 dBc, bound at tt) reads −62.9 dBc at sf 70 °C, printed as a stretch miss in `doc/crossings.md` |
| kg_core drawn: DRC, LVS (netgen), extraction | `signoff run signoff/kg_core.toml` | DRC clean, LVS match, area 24 050 µm² (29 919 at 01b2df3) | met |
| the two sides' symmetry on the extracted core | project row core_symmetry (kg_core.toml), every code | −56.4 dB worst (ss_cold) | met |
| the model against the transistors | the model bench (`kedgegain/model_bench.py`: block runs of the listed cells at each corner fit kedgegain/model.py; the whole circuit's +12 dB gain on transistors is the reference) | model − transistors −0.0022 (ff_hot) to −0.0074 dB (sf_cold) | met (model_agreement, ±0.1 dB); the model's noise and bandwidth are within +1.3 % and +0.7 % of the noise and bw benches at each corner (model bench notes against the same run's benches) |
| the model's Monte Carlo against the transistors' 30 samples | `doc/montecarlo.md` of 2026-12-24: kedgegain/montecarlo.py on the model and step benches of the signoff run above (its command is in the file) | step σ within the 30-sample range around the model's at every step; the transistors' 0.0040–0.0106 dB against the model's 0.0044–0.0087 (step 7, 0.0106, near the range's top 0.0109); the same 30 samples' string resistances alone give the transistors' figure within 0.2 % at every step; yield 100 % of 10 000 model samples at every corner | met; nothing tuned (at 01b2df3 step 4 had read outside, 0.00235 against 0.00465, a low 30-sample draw) |
| the test sequencer | `benches/seq/` (Icarus, self-checking against a reference model, 20 000 seeded random cycles and directed cases, reset test, and a power-up case with TEST low and no clock); `flow/run.py` (OpenROAD-flow-scripts, sky130hd, 100 ns TCK) | 0 failures; setup slack 58.30 ns, hold 0.292 ns (slow and fast Liberty, 5 % derate); 0 route and antenna violations | met (sequencer_bench, sequencer_setup_slack, sequencer_hold_slack, sequencer_route) |
| planted faults | `tests/faults/`: vcf_replica_size (a circuit slip, headroom_margin), pd_vrep_unclamped (a power-down slip: the I_cm gate line left without its clamp, pd_current), swap_tap_straps (a layout slip in kg_core, LVS), taps_on_pair_bounds (every tap drawn at an even unit count from its end, so codes 5 and 7 select 88 and 56 units instead of 86 and 54, gain_error: −0.32 dB at +12 dB), seq_strobe_late (a logic slip, sequencer_bench) | each caught by signoff's fault runs in CI | met |
