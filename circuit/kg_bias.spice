* kg_bias: bias distribution of kedgegain from the bench reference current.
* IBIAS: the bench pulls 1.0 uA out of this pin through a PMOS diode at VDD; that node is vbp,
* the gate of every 4/2 PMOS source (I_f, amplifier loads, bias branches). Each further bias is
* made by an unrepeated chain from vbp (no loop among the bias branches: no second stable state,
* nothing to start up): vbp -> NMOS diode vbn -> PMOS diodes vbpc and vbpl; vbp -> NMOS diode vbn2.
* It also holds the two I_cm output sinks (2 uA each) that set the output common mode.
* Ports: VDD VSS | IBIAS (= vbp) | vbpc vbn2 vbpl (to kg_lshift, kg_boost) | OUTP OUTN (I_cm)
.subckt kg_bias VDD VSS IBIAS vbpc vbn2 vbpl OUTP OUTN
* Reference: two PMOS units 4/2 (the unit of the PMOS sources: 0.5 uA, moderate inversion,
*   V_DSsat ~ 0.1 V) as one diode at 1.0 uA.
XPr1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPr2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbn: one PMOS unit (0.5 uA) into an NMOS diode 2/4; vbn only feeds the two branches below.
XPn vbn IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNd vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbpc: one NMOS 2/4 (0.5 uA from vbn) out of a PMOS diode of 1/6 um (1/8 the unit's W/L):
*   the low-voltage cascode gate of the PMOS sources (VDD - vbpc = V_SG(unit) + ~0.14 V at tt,
*   so the 4/2 units under the I_f cascodes keep V_SD ~ 0.16 V; L = 4 left them 17 mV of margin).
XNpc vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPbc vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbpl: one NMOS 2/4 (0.5 uA from vbn) out of a long PMOS diode 1/16, the gate of the I1 units
*   (same size): low g_m sources for A, whose noise current reaches the output.
XNpl vbpl vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdl vbpl vbpl VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbn2: one PMOS unit (0.5 uA) into a long NMOS diode 0.7/20 (gm/ID ~ 5), the gate of the I2
*   and I_cm units (same size): low-g_m sinks on n3 and on the outputs.
XPn2 vbn2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNd2 vbn2 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
* I_cm sinks: four long units 0.7/20 (2 uA) per output, each under an nfet_01v8_lvt 4/1 cascode
*   whose gate is vbn2 itself (V_GS ~ 0.5 V leaves the long device V_DS ~ 0.42 V > V_DSsat ~ 0.33):
*   R_L * (I_Mc + I_cm) ~ 0.75 V puts OUT near 1.03 V at tt; the cascode keeps r_out >> R_L
*   (gain: an uncascoded sink cost 0.07 dB). Long devices: their noise current lands on R_L.
XNcmp1 qcmp vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmp2 qcmp vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmp3 qcmp vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmp4 qcmp vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmcp1 OUTP vbn2 qcmp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcp2 OUTP vbn2 qcmp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcp3 OUTP vbn2 qcmp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcp4 OUTP vbn2 qcmp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmn1 qcmn vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmn2 qcmn vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmn3 qcmn vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmn4 qcmn vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmcn1 OUTN vbn2 qcmn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcn2 OUTN vbn2 qcmn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcn3 OUTN vbn2 qcmn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcn4 OUTN vbn2 qcmn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire loads: bias lines run across the core
Cw_IBIAS IBIAS VSS 40f
Cw_vbn vbn VSS 5f
Cw_vbpc vbpc VSS 30f
Cw_vbpl vbpl VSS 20f
Cw_vbn2 vbn2 VSS 30f
Cw_qcmp qcmp VSS 3f
Cw_qcmn qcmn VSS 3f
.ends kg_bias
