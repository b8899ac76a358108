* kg_boost: the gm-boost stages of kedgegain, per side a and b.
* Per side: the I2 sink (0.5 uA, cascoded) and Cc at n3; the I_f feed (4 uA, cascoded PMOS) into fb,
* which carries Mg's DC current so the string carries almost none; Mcas (fb -> x) and Mc_cas
* (OUT -> xc) sharing one gate cg, driven by the active-cascode amplifier MA/MAL that holds
* x (Mg's drain) low and equal to xc (Mc's drain) for an exact copy.
* Ports: VDD | n3a n3b (M1 drain node: I2 sink and Cc) | fba fbb (switch common node) |
*   xa xb (Mg drains) | xca xcb (Mc drains) | OUTP OUTN | cgoa cgob (amplifier outputs) |
*   cga cgb (cascode gates; cgo/cg is the active-cascode loop break) | vbp vbpc vbn vbnc | VSS
.subckt kg_boost VDD n3a n3b fba fbb xa xb xca xcb OUTP OUTN cgoa cgob cga cgb vbp vbpc vbn vbnc VSS
* ---- side a
* I2: NMOS unit 2/4 at 0.5 uA (moderate inversion, V_DSsat ~ 0.1 V) plus cascode 2/4: fits under
*   n3 = V_GS(Mg) >= 0.3 V; r_out >> 1/(2 pi 2 kHz Cc) keeps the loop gain set by Cc.
XN2a q2a vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2ca n3a vbnc q2a VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cc: MIM 20 x 20 um (about 0.8 pF) beside the Mg/Mc gate capacitance (about 5 pF): sets the
*   boost loop's unity gain at -2 dB; +12 dB keeps >= 50 dB loop gain at 2 kHz (R2).
XCca n3a VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* I_f: eight PMOS units 4/2 (0.5 uA each, same density as the reference) and eight cascodes:
*   4 uA into fb within VDD - fb >= 0.25 V.
XPfa1 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfa2 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfa3 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfa4 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfa5 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfa6 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfa7 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfa8 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfca1 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfca2 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfca3 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfca4 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfca5 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfca6 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfca7 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfca8 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mcas: nfet_01v8_lvt 20/1 at 4 uA (weak inversion, V_GS ~ 0.3 V): cg = x + V_GS stays below
*   fb - V_DSsat; boosted by the amplifier, fb sees gm*ro*A_amp * ro(Mg).
XNcasa fba cga xa VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mc_cas: half of Mcas (10/1) at 2 uA: same density, so xc = x and Mc copies Mg exactly.
XNccasa OUTP cga xca VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Active-cascode amplifier: MA nfet_01v8_lvt 10/2 at 0.5 uA in weak inversion: x = V_GS(MA)
*   ~ 0.25 V; MAL one PMOS unit (0.5 uA) as its load: gain ~ 40 dB.
XNAa cgoa xa VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPALa cgoa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- side b (same sizes, same reasons)
XN2b q2b vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2cb n3b vbnc q2b VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCcb n3b VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XPfb1 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfb2 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfb3 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfb4 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfb5 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfb6 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfb7 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfb8 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfcb1 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfcb2 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfcb3 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfcb4 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfcb5 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfcb6 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfcb7 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfcb8 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcasb fbb cgb xb VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNccasb OUTN cgb xcb VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNAb cgob xb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPALb cgob vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire loads
Cw_fba fba VSS 20f
Cw_fbb fbb VSS 20f
Cw_pfa pfa VSS 10f
Cw_pfb pfb VSS 10f
Cw_cga cga VSS 10f
Cw_cgb cgb VSS 10f
Cw_q2a q2a VSS 2f
Cw_q2b q2b VSS 2f
.ends kg_boost
