* kg_lshift: PMOS level-shifter pair of kedgegain (M1a, M1b) with their cascoded I1 sources.
* Per side: I1 (0.5 uA) flows VDD -> A; M1 carries I2 = I1 from A into n3, so the string between
* A and the selected tap carries only |I1 - I2| at DC. The boost loop holds V(A) = vip + V_SG(M1).
* Ports: VDD | vipa vipb (gates, from kg_insel) | Aa Ab (string ends) | n3a n3b (M1 drains: I2 sink,
* Cc, loop break) | vbp vbpc (PMOS mirror and cascode gates from kg_bias) | VSS (wire loads)
.subckt kg_lshift VDD vipa vipb Aa Ab n3a n3b vbp vbpc VSS
* M1: pfet_01v8_lvt, bulk at A in its own n-well (no body effect: A follows vip 1:1, R5).
*   W/L 8/8 at 0.5 uA: weak inversion (gm/ID ~ 22/V, gm ~ 11 uS); V_SG spans about 0.35 V (fs hot)
*   to 0.75 V (sf cold), the only size that keeps A - n3 >= V_DSsat + 50 mV at fs hot and
*   VDD - A >= 0.25 V at sf cold (headroom table, design notes). 64 um2 against flicker and
*   V_T mismatch (input-referred, offset budget R10).
XM1a n3a vipa Aa Aa sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1b n3b vipb Ab Ab sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* I1: one PMOS unit (4/2, 0.5 uA, moderate inversion, V_DSsat ~ 0.1 V) copies the reference unit;
*   the cascode (4/2) gives r_out > 1 GOhm at 2 kHz so A carries no AC current (THD budget) and
*   both fit in VDD - A >= 0.25 V.
XP1a p1a vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1ca Aa vbpc p1a VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1b p1b vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1cb Ab vbpc p1b VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated n-well-to-substrate load of each M1 well (about 12 x 12 um; the kit has no
* n-well diode model), and estimated wire loads
Cnw_Aa Aa VSS 25f
Cnw_Ab Ab VSS 25f
Cw_Aa Aa VSS 15f
Cw_Ab Ab VSS 15f
Cw_n3a n3a VSS 10f
Cw_n3b n3b VSS 10f
Cw_p1a p1a VSS 2f
Cw_p1b p1b VSS 2f
.ends kg_lshift
