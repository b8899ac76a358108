* kg_bias: bias distribution of kedgegain from the bench reference current.
* IBIAS: the bench pulls 1.0 uA out of this pin through a PMOS diode at VDD; that node is vbp,
* the gate of every PMOS source (I1, I_f, amplifier loads, bias branches). Each further bias is
* made by an unrepeated chain from vbp (no loop among the bias branches: no second stable state,
* nothing to start up): vbp -> NMOS diode vbn -> PMOS diode vbpc; vbp -> NMOS diode vbnc.
* It also holds the two I_cm output sinks (2 uA each) that set the output common mode.
* Ports: VDD VSS | IBIAS (= vbp) | vbpc vbn vbnc (to kg_lshift, kg_boost) | OUTP OUTN (I_cm)
.subckt kg_bias VDD VSS IBIAS vbpc vbn vbnc OUTP OUTN
* Reference: two PMOS units 4/2 (the unit of every PMOS source: 0.5 uA, moderate inversion,
*   V_DSsat ~ 0.1 V) as one diode at 1.0 uA.
XPr1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPr2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbn: one PMOS unit (0.5 uA) into an NMOS unit diode 2/4 (the unit of every NMOS sink).
XPn vbn IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNd vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbnc: one PMOS unit (0.5 uA) into an NMOS diode of 1/6 the unit's W/L (0.5/6): its V_GS
*   exceeds the unit's by about V_DSsat + 50 mV (0.16 V at tt), the low-voltage cascode gate of
*   every sink. (1/16 gave 0.31 V: too much, it ate the n3 and OUT headroom.)
XPnc vbnc IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNbc vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=6 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* vbpc: one NMOS unit (0.5 uA from vbn) out of a PMOS diode of 1/8 the unit's W/L (1/4): the
*   low-voltage cascode gate of every PMOS source (VDD - vbpc = V_SG(unit) + ~0.13 V at tt;
*   1/16 gave +0.24 V, which left too little of VDD - A for the cascoded I1 and I_f).
XNpc vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPbc vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I_cm sinks: four NMOS units and four cascodes per output (2 uA): R_L * (I_Mc + I_cm) = 0.8 V
*   puts OUT near 1.0 V at tt; the cascode keeps r_out >> R_L (gain and THD).
XNcmp1 qcmp vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmp2 qcmp vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmp3 qcmp vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmp4 qcmp vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmcp1 OUTP vbnc qcmp VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmcp2 OUTP vbnc qcmp VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmcp3 OUTP vbnc qcmp VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmcp4 OUTP vbnc qcmp VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmn1 qcmn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmn2 qcmn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmn3 qcmn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmn4 qcmn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmcn1 OUTN vbnc qcmn VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmcn2 OUTN vbnc qcmn VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmcn3 OUTN vbnc qcmn VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcmcn4 OUTN vbnc qcmn VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads: bias lines run across the core
Cw_IBIAS IBIAS VSS 40f
Cw_vbpc vbpc VSS 30f
Cw_vbn vbn VSS 30f
Cw_vbnc vbnc VSS 30f
Cw_qcmp qcmp VSS 3f
Cw_qcmn qcmn VSS 3f
.ends kg_bias
