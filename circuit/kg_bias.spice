* kg_bias: bias distribution of kedgegain from the bench reference current.
* IBIAS: the bench pulls 1.0 uA out of this pin through a PMOS diode at VDD; that node is vbp,
* the gate of every 8/4 PMOS unit (I_f, bias branches: 0.5 uA each; the active-cascode
* amplifiers' loads MAL in kg_boost are narrower, 0.8/4 fingers at ~0.18 uA). The other
* biases: vbp -> NMOS diode vbn -> PMOS diode vbpc (the units' cascode gate) and the I1 and I3
* gate diodes; vbp -> the folded input's replica (vcf, vcf2); vbp -> NMOS diode vbn2. The
* reference diode and the vbn branch are cascoded on vbpc so that every PMOS unit copies 0.5 uA
* at the V_SD it sees under its own cascode (uncascoded, they ran 4 % apart and moved the output
* common mode by 20 mV); that closes one loop, vbpc -> vbn -> vbpc, so start-up applies (startup
* bench). It also holds the two I_cm output sinks that set the output common mode; their gate
* line vrep comes from the replica kg_cmrep, which holds OUT at VDD/2.
* Every PMOS current unit on vbp has the reference's size and density, 8/4 at 0.5 uA (kg_boost
* draws I_f's eight units as four 16/4 fingers, the same length and density): an 8/4 source
* under a 4/2 reference ran 30 % low (the I_f current, and with it Mg and Mc, design notes).
* Power-down (PD = 1): every bias line is pulled to the rail that turns its devices off (the PMOS
*   gate lines IBIAS, vbpc, vg1, vb3 to VDD; the NMOS gate lines vbn, vbn2, vcfr, vcf, vcf2 and
*   the I_cm gate line vrep to VSS), which also leaves every diode without current, and st is held
*   at VSS so the start-up stays off. The reference may be off then: IBIAS is held at VDD (a
*   reference left running draws its 1 uA from VDD through XSpr). No switch is in series with a
*   signal or bias path: each is a shunt to a rail, off when PD = 0. The gates of Mg and Mc (g3a,
*   g3b, the boost nodes) are clamped to VSS too: between the off I3 and Mf2 they would keep
*   their charge on Cc, and Mc its current through R_L (1 uA a side, pd bench before the clamps).
*   kg_cmrep opens its vmid divider on PD itself.
* Ports: VDD VSS | PD (1 = power down, VDD-level logic) | IBIAS (= vbp) | vbn vbpc vbn2 vg1 vcf
*   vcf2 vb3 (to kg_lshift, kg_boost, kg_cmrep) | vrep (I_cm gate line from kg_cmrep) | OUTP OUTN
*   (I_cm) | g3a g3b (gates of Mg and Mc, clamped in power-down)
.subckt kg_bias VDD VSS PD IBIAS vbn vbpc vbn2 vg1 vcf vcf2 vb3 vrep OUTP OUTN g3a g3b
* Reference: two PMOS units 8/4 (0.5 uA each, moderate inversion, V_DSsat ~ 0.1 V) under two
*   cascodes 4/2 on vbpc, diode-connected from the top (low-voltage cascode mirror input).
XPr1 pr IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPr2 pr IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPrc1 IBIAS vbpc pr VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPrc2 IBIAS vbpc pr VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbn: one cascoded PMOS unit (0.5 uA) into an NMOS diode 2/8 (L = 8 for a small channel-length
*   error where its copies sit at other V_DS): the branches below and the I_Mc replica.
XPn pn IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPnc vbn vbpc pn VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNd vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Start-up: the loop vbpc -> vbn -> vbpc has a state with no current (vbpc near VDD holds every
*   cascode off, so vbn stays at 0 and nothing pulls vbpc down); a transient at ss_cold stayed in
*   it (IBIAS pin at -19 V). Xsu pulls vbpc down while st is high. st is pulled up by Pq, an
*   uncascoded copy of the reference at 1/16 of a unit, and pulled down by Nq, a copy of the vbn
*   diode. With no current, the reference pulls IBIAS low (nothing supplies it), so Pq conducts
*   while vbn is 0: st rises and Xsu starts the bias. Once the bias runs, Pq and Nq are both
*   copies of the same reference, 84-90 nA against ~0.5 uA at every corner, temperature and
*   supply, so Nq holds st at 11-15 mV (triode) and Xsu is off (bias bench: its current, read on
*   a probe copy, 0.2-1.9 pA). The pull-up it replaces, two pfet_01v8 0.5/20 with gates at VSS, set its
*   own current: in strong inversion at ff, -10 C, 1.98 V it out-drove the 0.5 uA pull-down and
*   held Xsu on (st 1.17 V, vbpc 24 mV, 3.9 uA through Xsu; design notes).
* Pq: pfet_01v8 1/8 on IBIAS (W/L 1/16 of the 8/4 unit, but uncascoded at V_SD ~ VDD and
*   narrow): 84-90 nA when running (operating point, tt 70 C, ff -10 C, ss -10 C), which is all
*   the start-up costs; with IBIAS pulled low it gives tens of uA.
XPq st IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Nq: nfet_01v8 2/8 on vbn, the vbn diode's size: sinks up to ~0.5 uA, ~6 times Pq's current.
XNq st vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Xsu: nfet_01v8 1/4 from vbpc: with st at VDD it sinks tens of uA, far above the vbpc diode's
*   current at no bias; L = 4 keeps its off current (st a few mV, drain ~1.1 V) in the pA.
XNsu vbpc st VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbpc: one NMOS 1/8 (half the vbn diode's W: 0.25 uA) out of a PMOS diode of 0.5/8 um: the
*   low-voltage cascode gate of the PMOS units. The diode's density is that of the first cut's
*   1/8 at 0.5 uA (the 8/4 units under the I_f cascodes kept 89-101 mV above V_DSsat at every
*   corner, headroom bench on the extracted core; 48-57 mV with a 1/6 diode); half the current
*   saves 0.25 uA, and only gates hang on the line.
XNpc vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPbc vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vg1: the gate of the I1 sources (kg_lshift: R1 = 180 kOhm under a pfet_01v8 8/4). A replica at
*   quarter current: R1r = 720 kOhm under a pfet_01v8 2/4 diode, fed ~0.235 uA by an NMOS 1/8 on
*   vbn, so the I1 devices sit at the replica's density and drop: I1 ~ 0.94 uA. (At half current,
*   360 kOhm under 4/4 from a 2/8 sink, it cost 0.235 uA more; only gates hang on vg1.)
XR1r VDD p1r VSS sky130_fd_pr__res_high_po_0p35 l=720
XP1r vg1 vg1 p1r VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNg1 vg1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcf, vcf2: the gates of the folded input's stacked common-gate devices Mf (8/2) and Mf2 (4/2) at
*   0.2 uA (kg_boost). One cascoded PMOS unit (0.5 uA) into a replica diode Mfr 16/2 (1.25 times
*   Mf's current density: d sits ~7 mV above d_r) whose source is d_r, and one (0.5 uA) into a
*   replica diode Mf2r 8/2 (Mf2's density within the same factor) whose source is m_r; R_r
*   (232.5 kOhm) carries both, 1.0 uA, so d_r ~ 0.23 V, and R_x (250 kOhm) puts m_r 0.125 V
*   above, where Mf's drain sits with 58-97 mV above V_DSsat (headroom bench). R_d (202 kOhm,
*   the same sheet) then carries ~1.15 uA, M1's current and I3's, whatever the sheet. Whole
*   units only: a half unit (8/8 under a 4/4 cascode) ran ~14 % under half a unit at fs_hot and
*   moved d by 12 mV. The first cut fed Mf2r 16/2 from two units (1.5 uA in all); this one
*   saves 0.5 uA for the same voltages.
XPc1 pc IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPcc1 vcfr vbpc pc VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfr vcfr vcfr dr VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPc2 pc2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPcc2 vcf2 vbpc pc2 VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNf2r vcf2 vcf2 mr VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRx mr dr VSS sky130_fd_pr__res_high_po_0p35 l=250
XRr dr VSS VSS sky130_fd_pr__res_high_po_0p35 l=232.5
* The vcf line is fed from the replica through ~1-2 MOhm (three nfet_01v8 0.5/20 in series, gates
*   at VDD, in triode; no DC current flows: only gates hang on vcf). With the couplings Cxn, Cxd
*   from each n3 and d to vcf in kg_boost, the line follows the common mode of the two sides
*   above a few hundred kHz: a lag on the common-mode boost loop alone (loop bench). 0.42/20 is
*   refused by the kit's ss model (Pclm not positive, a fatal BSIM4 parameter check): 0.5/20.
XNv1 vcfr VDD nv1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNv2 nv1 VDD nv2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNv3 nv2 VDD vcf VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* vb3: the gate of the I3 sources (kg_boost: two pfet_01v8 1/20 in series at 0.2 uA): two
*   pfet_01v8 1.25/20 in series as a diode at VDD (I3's density), fed 0.25 uA by an NMOS 2/16
*   (half the vbn diode's W/L) on vbn (V_SG ~ 1.4 V at ss -10 C, which leaves the sink ~0.2 V).
*   The first cut ran this branch at 0.5 uA (2.5/20 pair, 2/8 sink); only gates hang on vb3.
XP3r1 vb3 vb3 p3r1 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XP3r2 p3r1 vb3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XNb3 vb3 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn2: a half PMOS unit (4/4, 0.25 uA; no cascode, as before) into a long NMOS diode, two
*   0.7/20 in series (0.7/40; the kit bins nfet_01v8 only to L = 20): the tail of kg_cmrep's
*   amplifier (the same stack, 0.25 uA) and the gate of the cascode under its I_Mc replica unit.
*   Half the first cut's 0.5 uA in each (one 0.7/20 as diode and as tail): 0.5 uA less.
XPn2 vbn2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNd2a vbn2 vbn2 nd2 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNd2b nd2 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
* I_cm sinks: four resistor-degenerated units per output on vrep (four times kg_cmrep's Mrep, so I_cm
*   brings OUT to VDD/2: about 3 uA at tt with R_L = 180 kOhm). Unit: nfet_01v8 4/8 over R_cm = 320 kOhm
*   (res_high_po_0p35, 0.2 V at 0.63 uA): I_cm's noise current lands on R_L directly; a
*   resistor-degenerated source is near 4kT/R_cm with the MOS's share divided by
*   (1 + g_m R_cm)^2 (the long cascoded units it replaces gave 49 uV at fs_hot, these 22);
*   r_out ~ r_o (1 + g_m R_cm) is far above R_L, so no cascode is needed, and OUT keeps ~0.3 V
*   of floor.
XNcmp1 OUTP vrep scmp1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcmp1 scmp1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=320
XNcmp2 OUTP vrep scmp2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcmp2 scmp2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=320
XNcmp3 OUTP vrep scmp3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcmp3 scmp3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=320
XNcmp4 OUTP vrep scmp4 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcmp4 scmp4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=320
XNcmn1 OUTN vrep scmn1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcmn1 scmn1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=320
XNcmn2 OUTN vrep scmn2 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcmn2 scmn2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=320
XNcmn3 OUTN vrep scmn3 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcmn3 scmn3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=320
XNcmn4 OUTN vrep scmn4 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcmn4 scmn4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=320
* ---- Power-down switches (PD = 1). PD comes rail to rail through 50 Ohm; pdb = not PD.
* Inverter: near-minimum devices, the PMOS at L = 0.35 for its off leakage (as in kg_dec); a mode
*   change needs no speed (its load is six 0.42/1 gates, ~10 fF).
XMPpd pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNpd pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Pull-ups to VDD, gate pdb: pfet_01v8 0.42/1, off with 0 V of V_SG in normal use (leakage in the
*   pA beside 0.5 uA lines); on, they hold a line at VDD against junction leakage only, and
*   XSpr against the 1 uA of a reference left running (~30 mV across it).
XSpr IBIAS pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpc vbpc pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpg1 vg1 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpb3 vb3 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Pull-downs to VSS, gate PD: nfet_01v8 0.42/1, the same reasons.
XSnn vbn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSnn2 vbn2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSncr vcfr PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSncf vcf PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSnc2 vcf2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSnrp vrep PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSnst st PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Clamps on the boost nodes (Mg and Mc gates): nfet_01v8 0.42/1, off in normal use (~pA into a
*   node the loop holds; ~1 fF beside its 0.4 pF of Cc).
XSng3a g3a PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSng3b g3b PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads: bias lines run across the core
Cw_IBIAS IBIAS VSS 40f
Cw_vbn vbn VSS 5f
Cw_pr pr VSS 2f
Cw_pn pn VSS 2f
Cw_vbpc vbpc VSS 30f
Cw_vg1 vg1 VSS 20f
Cw_vcf vcf VSS 20f
Cw_vcfr vcfr VSS 5f
Cw_vcf2 vcf2 VSS 20f
Cw_vb3 vb3 VSS 20f
Cw_pc pc VSS 2f
Cw_pc2 pc2 VSS 2f
Cw_dr dr VSS 2f
Cw_mr mr VSS 2f
Cw_vbn2 vbn2 VSS 30f
Cw_st st VSS 2f
Cw_pdb pdb VSS 3f
Cw_PD PD VSS 3f
.ends kg_bias
