* kg_boost: the gm-boost stages of kedgegain, per side a and b.
* Per side: the I2 sink (1 uA) and the compensation Cc + Rz at n3; the I_f feed (4 uA, cascoded
* PMOS) into fb, which carries Mg's DC current so the string carries almost none; Mcas (fb -> x)
* and Mc_cas (OUT -> xc) sharing one gate cg, driven by the active-cascode amplifier MA/MAL that
* holds x (Mg's drain) and so makes xc (Mc's drain) equal to it for an exact copy.
* Ports: VDD | n3a n3b (M1 drain node: I2 sink and Cc) | fba fbb (switch common node) |
*   xa xb (Mg drains) | xca xcb (Mc drains) | OUTP OUTN | cgoa cgob (amplifier outputs) |
*   cga cgb (cascode gates; cgo/cg is the active-cascode loop break) | vbp vbpc vbn2 | VSS
.subckt kg_boost VDD n3a n3b fba fbb xa xb xca xcb OUTP OUTN cgoa cgob cga cgb vbp vbpc vbn2 VSS
* ---- side a
* I2: two long NMOS units 0.7/20 at 0.5 uA each (gm/ID ~ 5, V_DSsat ~ 0.33 V), no cascode.
*   I2's noise current has to pass through M1 and lands on the output amplified (noise
*   breakdown): a low g_m is what counts here, so strong inversion, with n3 = V_GS(Mg) ~ 0.43 V
*   leaving ~0.1 V of margin at tt. L = 20 um gives r_out ~ 100 MOhm, far above 1/(2 pi 2 kHz Cc).
XN2a n3a vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XN2a2 n3a vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
* Cc + Rz: MIM 45 x 45 um (about 4 pF) beside the Mg/Mc gates (about 2.5 pF) sets the boost
*   loops' unity gain: the common-mode loop (whole Mg current into A) crosses at ~2.8 MHz, the
*   differential loop at +12 dB at ~0.3 MHz (bandwidth). Rz = 9 string units (16.7 kOhm) puts a
*   zero at ~2.4 MHz under the common-mode crossover: +19 deg of margin at +12 dB (loop bench).
XRza1 n3a nza1 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRza2 nza1 nza2 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRza3 nza2 nza3 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRza4 nza3 nza4 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRza5 nza4 nza5 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRza6 nza5 nza6 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRza7 nza6 nza7 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRza8 nza7 nza8 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRza9 nza8 nza9 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XCca nza9 VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45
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
* Mcas: nfet_01v8_lvt 20/1 at 4 uA (weak inversion, V_GS ~ 0.53 V over x): cg = x + V_GS stays
*   below fb - V_DSsat; boosted by the amplifier, fb sees gm*ro*A_amp * ro(Mg).
XNcasa fba cga xa VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mc_cas: half of Mcas (10/1) at 2 uA: same density, so xc = x and Mc copies Mg exactly.
XNccasa OUTP cga xca VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Active-cascode amplifier: MA nfet_01v8_lvt 10/2 at 0.5 uA in weak inversion: x = V_GS(MA)
*   ~ 0.40 V; MAL one PMOS unit (0.5 uA) as its load: gain ~ 40 dB.
XNAa cgoa xa VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPALa cgoa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Ccg: MIM 8 x 8 um (about 0.13 pF) on the cascode gates: the active-cascode loop crossed at
*   23 MHz with 42-46 deg; with Ccg it crosses at ~8 MHz with ~75 deg (loop bench).
XCcga cga VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
* ---- side b (same sizes, same reasons)
XN2b n3b vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XN2b2 n3b vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XRzb1 n3b nzb1 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRzb2 nzb1 nzb2 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRzb3 nzb2 nzb3 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRzb4 nzb3 nzb4 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRzb5 nzb4 nzb5 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRzb6 nzb5 nzb6 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRzb7 nzb6 nzb7 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRzb8 nzb7 nzb8 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRzb9 nzb8 nzb9 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XCcb nzb9 VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45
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
XCcgb cgb VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
* estimated wire loads
Cw_fba fba VSS 20f
Cw_fbb fbb VSS 20f
Cw_pfa pfa VSS 10f
Cw_pfb pfb VSS 10f
Cw_cga cga VSS 10f
Cw_cgb cgb VSS 10f
Cw_nza nza9 VSS 5f
Cw_nzb nzb9 VSS 5f
.ends kg_boost
