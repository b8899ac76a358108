* kg_boost: the gm-boost stages of kedgegain, per side a and b.
* Per side: the folded input (M1's drain d held by the stacked common-gate pair Mf/Mf2; the sink
* R_d from d carries M1's current plus I3's, so M1 sees a fixed drain voltage whatever Mg's V_GS
* does: the node-A window no longer depends on Mg), the high-impedance node n3 (I3 from VDD, Mf2's
* drain, Cc + Rz) that drives Mg and Mc; the I_f feed (4 uA, cascoded PMOS) into fb, which
* carries Mg's DC current so the string carries almost none; Mcas (fb -> x) and Mc_cas (OUT -> xc)
* sharing one gate cg, driven by the active-cascode amplifier MA/MAL that holds x (Mg's drain)
* and so makes xc (Mc's drain) equal to it for an exact copy.
* Ports: VDD | n3a n3b (high-impedance node: loop break) | da db (M1 drains) | fba fbb (switch
*   common node) | xa xb (Mg drains) | xca xcb (Mc drains) | OUTP OUTN | cgoa cgob (amplifier
*   outputs) | cga cgb (cascode gates; cgo/cg is the active-cascode loop break) | vbp vbpc vcf
*   vcf2 vb3 (bias lines from kg_bias) | VSS | mfa mfb pfa pfb p3a1 p3b1 (inner nets named in
*   the parent for the benches' probes)
.subckt kg_boost VDD n3a n3b da db fba fbb xa xb xca xcb OUTP OUTN cgoa cgob cga cgb vbp vbpc vcf vcf2 vb3 VSS mfa mfb pfa pfb p3a1 p3b1
* ---- side a
* Folded input. R_d (res_high_po_0p35, 202 kOhm) from d to VSS carries M1's current and I3's,
*   about 1.15 uA at d ~ 0.24 V (tt; 0.25-0.29 V at res high). vcf's replica in kg_bias sets
*   d = I_r R_r with R_r of the same sheet, so M1's current follows IBIAS, not the sheet. A
*   resistor is the quietest sink that fits under d (4kT/R_d, no flicker term); its noise
*   current reaches the output through M1 like I1's (noise bench: the largest share with Mf).
XRda da VSS VSS sky130_fd_pr__res_high_po_0p35 l=202
* Mf: nfet_01v8_lvt 8/2 (2 x 4/2, as drawn) at I3 = 0.2 uA (weak inversion), common gate from mf to d: holds d at
*   vcf - V_GS(Mf). L = 2: its gate capacitance sits on d and on the vcf line, and L = 8 cost the
*   boost loops 20 deg (loop bench); W = 8 halves the flicker of 4/2. Its V_GS noise reaches
*   M1 divided by g_m R_d ~ 1.3, as much as R_d's own.
XNfa_1 mfa vcf da VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfa_2 mfa vcf da VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mf2: nfet_01v8_lvt 4/2 stacked on Mf (gate vcf2: mf ~ 0.1 V above Mf's saturation edge):
*   n3's resistance to d rises from ~60 MOhm to several hundred, which lifts the boost loops'
*   gain at 2 kHz by ~4 dB (40.0-41.8 dB at +12 dB over the corners, loop bench on the extracted
*   core) for the gain error.
XNf2a n3a vcf2 mfa VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cxn, Cxd: MIM 7 x 7 um (~0.1 pF) from n3 and from d to the shared vcf line, which kg_bias feeds
*   through ~2 MOhm. For the common mode of the two sides vcf then follows n3 and d above a few
*   hundred kHz, so Mf stops passing the common-mode part of M1's current and the common-mode
*   loop is lagged (crossing ~1.9 MHz with 60-70 deg, loop bench); for the differential mode vcf
*   stays still and the caps are only a small extra Cc.
XCxna n3a vcf sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCxda da vcf sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* I3: two pfet_01v8 1/20 in series (1/40) at 0.2 uA on vb3, in strong inversion: the current Mf
*   carries. Its noise current reaches M1 too, so its g_m is kept low: one 1/20 gave 80 uV of
*   output noise at fs_hot, 1/40 gives ~57. A longer stack (1/80, 48 uV) needs V_SG ~ 1.58 V at
*   ss -10 C in its replica diode, which left kg_bias's 0.5 uA sink in triode and I3 at 0.12 uA.
XP3a1 n3a vb3 p3a1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3a2 p3a1 vb3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cc + Rz: MIM 13 x 13 um (~0.35 pF) under Rz = 200 kOhm (res_high_po_0p35) at n3, beside the
*   Mg/Mc gates: the boost loops' dominant pole. The differential loop at +12 dB crosses near
*   0.3 MHz, the one at -2 dB near 1.3 MHz; the zero (~2.3 MHz) gives the common-mode loop its
*   margin. The extracted core sets the size: the string's joints (0.9 fF to VSS each, 687 of
*   them with the half-length units) and the n3/g3 wiring cost the common-mode loop ~10 deg
*   and the bandwidth ~10 % against the schematic; 14 x 14 with 150 kOhm left 151.8 kHz at
*   fs_hot and 59.9 deg at ff_hot, 12 x 12 172 kHz and 52.5 deg, 13 x 13 with 200 kOhm
*   159.7 kHz and 58.4 deg (decks on the extracted core, design notes section 6).
XRza n3a nza VSS sky130_fd_pr__res_high_po_0p35 l=200
XCca nza VSS sky130_fd_pr__cap_mim_m3_1 W=13 L=13
* I_f: eight PMOS reference units 8/4 on vbp (0.5 uA each; 8/4 has half the flicker of 4/2),
*   drawn as four 16/4 fingers, under eight 4/2 cascodes on vbpc, drawn as two 16/2 fingers:
*   4 uA into fb with ~0.25 V of VDD - fb.
XPfa1 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfa2 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfa3 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfa4 pfa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfca1 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfca2 fba vbpc pfa VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Mcas: nfet_01v8_lvt 20/1 (4 x 5/1) at 4 uA (weak inversion): cg = x + V_GS stays below fb - V_DSsat;
*   boosted by the amplifier, fb sees gm*ro*A_amp * ro(Mg).
XNcasa_1 fba cga xa VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNcasa_2 fba cga xa VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNcasa_3 fba cga xa VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNcasa_4 fba cga xa VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Mc_cas: half of Mcas (10/1, 2 x 5/1) at 2 uA: same density, so xc = x and Mc copies Mg exactly.
XNccasa_1 OUTP cga xca VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNccasa_2 OUTP cga xca VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Active-cascode amplifier: MA nfet_01v8_lvt 3 x 5/1 at about 0.7 uA, deep in weak inversion
*   (gm/ID ~ 22/V), so that x = V_GS(MA) is as low as it goes: 0.39 V at tt and fs_hot, 0.45 V
*   at ss_cold (headroom bench x_lo_v). x - with Mcas's V_DSsat - is the floor under fb
*   (review W5): 2 x 5/1 left Mcas 49 mV at fs_hot (extracted core), 3 x 5/1 70 mV (schematic).
*   MAL 4 x 0.42/4 pfet_01v8 on vbp (~0.07 uA a finger, 0.3 uA a side) as its load: gain ~ 40 dB
*   (weak inversion: g_m r_o does not fall with the current). 4 x 0.8/4 drew 0.5 uA a side; the
*   narrower fingers save 0.4 uA in all. x at fs_hot: 0.380 V now, 0.388 V at 01b2df3 (headroom bench,
*   schematic, both with every change of the margins, not MAL alone).
XNAa_1 cgoa xa VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNAa_2 cgoa xa VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNAa_3 cgoa xa VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPALa_1 cgoa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPALa_2 cgoa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPALa_3 cgoa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPALa_4 cgoa vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Ccg: MIM 8 x 8 um (about 0.13 pF) on the cascode gates: the active-cascode loop crossed at
*   23 MHz with 42-46 deg; with Ccg it crosses at ~8 MHz with ~75 deg (loop bench).
XCcga cga VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
* ---- side b (same sizes, same reasons)
XRdb db VSS VSS sky130_fd_pr__res_high_po_0p35 l=202
XNfb_1 mfb vcf db VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfb_2 mfb vcf db VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNf2b n3b vcf2 mfb VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCxnb n3b vcf sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCxdb db vcf sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XP3b1 n3b vb3 p3b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3b2 p3b1 vb3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRzb n3b nzb VSS sky130_fd_pr__res_high_po_0p35 l=200
XCcb nzb VSS sky130_fd_pr__cap_mim_m3_1 W=13 L=13
XPfb1 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfb2 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfb3 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfb4 pfb vbp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfcb1 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfcb2 fbb vbpc pfb VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNcasb_1 fbb cgb xb VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNcasb_2 fbb cgb xb VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNcasb_3 fbb cgb xb VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNcasb_4 fbb cgb xb VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNccasb_1 OUTN cgb xcb VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNccasb_2 OUTN cgb xcb VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNAb_1 cgob xb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNAb_2 cgob xb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNAb_3 cgob xb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPALb_1 cgob vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPALb_2 cgob vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPALb_3 cgob vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPALb_4 cgob vbp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCcgb cgb VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
.ends kg_boost
