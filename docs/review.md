# Review table: findings R1–R10

The findings of the plan's design review and what closes each. Figures are schematic
(transistor netlists with estimated wire loads), from `signoff run signoff/kedgegain.toml` of
2026-12-23 (the run that `make check` makes) unless another run is named; the core is not drawn,
so no figure here is extracted. Corners belong to the next stage of the work: a row met at tt and
missed at a corner stays pending.

| finding | shown by | figure at tt now | status |
|---|---|---|---|
| R1 noise: the whole string and I1/I2 are in series with the input | noise bench (`benches/noise.sp`), per-device breakdown at +12 dB in its run log (the string's units and the loads appear in it) | 255 µVrms (fs_hot 285, ff_hot 235); of it, per side: I2 sinks 96 µV thermal and 82 µV flicker, the string 78 µV thermal (both sides), Mc 63 µV | pending (noise row); the resistors-only .noise run was not made |
| R2 flicker of Mg/Mc against the compensation | noise breakdown (1/f parts); loop bench at −2 and +12 dB | Mc flicker 19 µV a side, Mg less (noise bench at tt, same run); loop gain at 2 kHz at +12 dB 36.5–38.5 dB (loop bench notes) | pending: the ≥ 50 dB target at +12 dB is not met (gain rows still met at tt); Mg and Mc are 240 and 120 µm², under the ≥ 300 µm² of the finding, since their flicker is small in the breakdown and the larger gates held the loops too slow (design notes, item 3) |
| R3 selector switches at low supply and cold | native nfet_03v3_nvt 1/0.9 (`circuit/kg_switch.spice`); headroom bench at ss_cold and sf_cold, code 0, vip 0.475 V; thd row there; off-leakage in the device facts | switch drive VDD − tap 0.47 V (ss_cold) and 0.42 V (sf_cold) against V_T 0.29 and 0.19 V; THD −60 and −56 dBc there; off current ≤ 27 pA at ff 70 °C | met at the locked corners (schematic); the crossings are not run |
| R4 the node-A window | headroom table in `docs/design-notes.md`; func and thd rows at sf_cold and fs_hot | A − n3 at 0.165 V: 0.26 V at tt, 0.08 V at fs_hot; func met at sf_cold (−0.05 dB), missed at fs_hot (−0.98 dB) | pending: the window is short at fs_hot/ff_hot (M1) and at ss_cold/sf_cold (I1 room) |
| R5 M1's bulk | M1 in its own n-well tied to A (`circuit/kg_lshift.spice`); gain row | gain error −0.11 to −0.07 dB | met at tt |
| R6 one probe per side hides the common-mode loop | loop bench: two probes, differential and common mode, every code, vip 0.165/0.32/0.475 V, boost and active-cascode loops (96 margins a corner) | boost loops ≥ 66°, active cascodes ≥ 73°; over the five corners ≥ 64° and ≥ 72° | met (loop_phase_margin, cascode_phase_margin) |
| R7 output common mode at slow, low-supply corners | func row at every corner with out_dc_v; output common-mode replica (`circuit/kg_cmrep.spice`) and the project row output_common_mode | OUT 0.903 V (0.813 to 0.990 V over the corners) | met for OUT (≥ 0.7 V, ≤ 1.3 V, and within 0.8–1.0 V); the function row itself is pending at fs_hot and ff_hot for R4's reason |
| R8 a short but well-formed raw file | `tests/test_rawfile.py::test_short_but_well_formed_fails_require_stop`, `tests/test_measure.py::test_swapped_code_order_from_raw_file_fails`, NaN and truncation cases in the same files | pytest passes | met |
| R9 test-mode timing | the test-pass bench at the datasheet's TCK | — | pending: the sequencer and its bench are not built |
| R10 offset from I1/I2 and the copies (stretch) | offset bench, 30 fixed-seed samples at tt | σ 10.3 mV at +12 dB (stretch limit 5) | pending (stretch, gates nothing) |
