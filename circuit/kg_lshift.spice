* kg_lshift: PMOS level-shifter pair of kedgegain (M1a, M1b) with their I1 sources.
* Per side: I1 (~1 uA) flows VDD -> A; M1 carries about the same current from A into its drain
* d, the folded input of the boost stage (kg_boost), which holds d at ~0.24 V whatever the
* input. The boost loop holds V(A) = vip + V_SG(M1); the string between A and the selected tap
* carries only the small difference between I1 and M1's current.
* Ports: VDD | vipa vipb (gates, from kg_insel) | Aa Ab (string ends) | da db (M1 drains, to the
*   folded input) | vg1 (I1 gate line from kg_bias) | VSS | m1a m1b p1a p1b (the self-cascode
*   midpoints and the I1 source nodes, inner nets named in the parent so that benches can probe
*   them in the extracted core too)
.subckt kg_lshift VDD vipa vipb Aa Ab da db vg1 VSS m1a m1b p1a p1b
* M1: a self-cascode of pfet_01v8_lvt, 10/4 (2 x 5/4) from A to m over 30/1.5 (6 x 5/1.5) from m to
*   d, fingers as drawn, both gates at
*   vip, both in one n-well tied to A (no body effect on the upper device: A follows vip 1:1, R5).
*   The narrow upper device runs near triode and sets the pair's V_SG; the wide lower one stays
*   saturated and holds the upper one's V_SD, so the pair's output conductance is that of a
*   cascode. The window at 1.62 V: at fs 70 C and vip = 0.165 V the lower device keeps ~57 mV
*   above V_DSsat with d at 0.29 V and the pair's g_m/g_ds is ~55 (headroom bench, extracted
*   core), where a single
*   20/4 lost saturation; at sf -10 C and vip = 0.475 V, A ~ 1.26 V leaves ~0.36 V for I1 and
*   I_f. 85 um2 of gate at ~1 uA (g_m ~ 11 uS): the pole at A sits near 8 MHz, above the
*   common-mode boost loop's crossover (a 20/8 single device put it at 3.5 MHz).
XM1ua_1 m1a vipa Aa Aa sky130_fd_pr__pfet_01v8_lvt W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1ua_2 m1a vipa Aa Aa sky130_fd_pr__pfet_01v8_lvt W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1la_1 da vipa m1a Aa sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1la_2 da vipa m1a Aa sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1la_3 da vipa m1a Aa sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1la_4 da vipa m1a Aa sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1la_5 da vipa m1a Aa sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1la_6 da vipa m1a Aa sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1ub_1 m1b vipb Ab Ab sky130_fd_pr__pfet_01v8_lvt W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1ub_2 m1b vipb Ab Ab sky130_fd_pr__pfet_01v8_lvt W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1lb_1 db vipb m1b Ab sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1lb_2 db vipb m1b Ab sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1lb_3 db vipb m1b Ab sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1lb_4 db vipb m1b Ab sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1lb_5 db vipb m1b Ab sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1lb_6 db vipb m1b Ab sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* I1: resistor-degenerated PMOS source: R1 = 180 kOhm (res_high_po_0p35) from VDD, 0.17 V at
*   0.94 uA, under a pfet_01v8 8/4 (2 x 4/4) in weak inversion: fits in ~0.3 V of VDD - A (the cascoded
*   long source it replaces needed 0.57 V), and its noise current, which reaches the output like
*   M1's current does (through the outer string sections), is near 4kT/R1 with the MOS's share
*   divided by (1 + g_m R1)^2 (~20). 8/4 rather than 4/2 halves the flicker that remains.
XR1a VDD p1a VSS sky130_fd_pr__res_high_po_0p35 l=180
XP1a_1 Aa vg1 p1a VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1a_2 Aa vg1 p1a VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1b VDD p1b VSS sky130_fd_pr__res_high_po_0p35 l=180
XP1b_1 Ab vg1 p1b VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1b_2 Ab vg1 p1b VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kg_lshift
