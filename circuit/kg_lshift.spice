* kg_lshift: PMOS level-shifter pair of kedgegain (M1a, M1b) with their cascoded I1 sources.
* Per side: I1 (1 uA) flows VDD -> A; M1 carries I2 = I1 from A into n3, so the string between
* A and the selected tap carries only |I1 - I2| at DC. The boost loop holds V(A) = vip + V_SG(M1).
* Ports: VDD | vipa vipb (gates, from kg_insel) | Aa Ab (string ends) | n3a n3b (M1 drains: I2 sink,
* Cc, loop break) | vbpl vbpc (long-PMOS source gate and cascode gate from kg_bias) | VSS
.subckt kg_lshift VDD vipa vipb Aa Ab n3a n3b vbpl vbpc VSS
* M1: pfet_01v8_lvt 20/4, bulk at A in its own n-well (no body effect: A follows vip 1:1, R5).
*   At 1 uA: gm/ID ~ 14 (gm ~ 14 uS), V_DSsat ~ 0.1 V. 1/gm1 and the gate area on A set the pole
*   at A that the common-mode boost loop meets (8/8 at 0.5 uA put it at ~1.4 MHz and left 27 deg);
*   L = 4 for g_m1*r_o1 (with it the gain error at tt is -0.07 to -0.11 dB, gain bench); 80 um2
*   against flicker and V_T mismatch.
XM1a n3a vipa Aa Aa sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1b n3b vipb Ab Ab sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* I1: two long PMOS units 1/16 at 0.5 uA each (gm/ID ~ 4, V_SDsat ~ 0.42 V): I1's noise current
*   flows into the string and out through Mg to the output, so its g_m is kept low. Each under a
*   pfet_01v8_lvt 4/2 cascode on vbpc (V_SG ~ 0.65 V, so the long device keeps V_SD ~ 0.6 V):
*   r_out > 1 GOhm at 2 kHz so A carries no AC current (THD budget).
XP1a p1a vbpl VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1a2 p1a vbpl VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1ca Aa vbpc p1a VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1ca2 Aa vbpc p1a VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1b p1b vbpl VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1b2 p1b vbpl VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1cb Ab vbpc p1b VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1cb2 Ab vbpc p1b VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated n-well-to-substrate load of each M1 well (about 24 x 8 um; the kit has no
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
