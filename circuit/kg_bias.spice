* kg_bias: bias distribution of kedgegain from the bench reference current.
* IBIAS: the bench pulls 1.0 uA out of this pin through a PMOS diode at VDD; that node is vbp,
* the gate of every 4/2 PMOS source (I_f, amplifier loads, bias branches). The other biases:
* vbp -> NMOS diode vbn -> PMOS diodes vbpc and vbpl; vbp -> NMOS diode vbn2. The reference diode
* and the vbn branch are cascoded on vbpc so that every PMOS unit copies 0.5 uA at the V_SD it
* sees under its own cascode (uncascoded, they ran 4 % apart and moved the output common mode by
* 20 mV); that closes one loop, vbpc -> vbn -> vbpc, so start-up applies (startup bench).
* It also holds the two I_cm output sinks that set the output common mode; their gate line vrep
* comes from the replica kg_cmrep, which holds OUT at VDD/2.
* Ports: VDD VSS | IBIAS (= vbp) | vbn vbpc vbn2 vbpl (to kg_lshift, kg_boost, kg_cmrep) |
*   vrep (I_cm gate line from kg_cmrep) | OUTP OUTN (I_cm)
.subckt kg_bias VDD VSS IBIAS vbn vbpc vbn2 vbpl vrep OUTP OUTN
* Reference: two PMOS units 4/2 (the unit of the PMOS sources: 0.5 uA, moderate inversion,
*   V_DSsat ~ 0.1 V) under two cascodes on vbpc, diode-connected from the top (low-voltage
*   cascode mirror input) at 1.0 uA.
XPr1 pr IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPr2 pr IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPrc1 IBIAS vbpc pr VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPrc2 IBIAS vbpc pr VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbn: one cascoded PMOS unit (0.5 uA) into an NMOS diode 2/8 (L = 8 for a small channel-length
*   error where its copies sit at other V_DS): the branches below and the I_Mc replica.
XPn pn IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPnc vbn vbpc pn VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNd vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbpc: one NMOS 2/8 (0.5 uA from vbn) out of a PMOS diode of 1/6 um (1/12 the unit's W/L):
*   the low-voltage cascode gate of the PMOS sources (VDD - vbpc = V_SG(unit) + ~0.14 V at tt,
*   so the 4/2 units under the I_f cascodes keep V_SD ~ 0.16 V; L = 4 left them 17 mV of margin).
XNpc vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPbc vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbpl: one NMOS 2/8 (0.5 uA from vbn) out of a long PMOS diode 1/16, the gate of the I1 units
*   (same size): low g_m sources for A, whose noise current reaches the output.
XNpl vbpl vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdl vbpl vbpl VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbn2: one PMOS unit (0.5 uA) into a long NMOS diode 0.7/20 (gm/ID ~ 5), the gate of the I2
*   and I_cm units (same size): low-g_m sinks on n3 and on the outputs.
XPn2 vbn2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNd2 vbn2 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
* I_cm sinks: four long units 0.7/20 per output on vrep (twice kg_cmrep's Mrep, so I_cm brings
*   OUT to VDD/2: about 2.5 uA at tt), each under an nfet_01v8_lvt 4/1 cascode whose gate is vbn2
*   (V_GS ~ 0.5 V leaves the long device V_DS ~ 0.42 V > V_DSsat ~ 0.33); the cascode keeps
*   r_out >> R_L (an uncascoded sink cost 0.07 dB of gain). Long devices: their noise current
*   lands on R_L.
XNcmp1 qcmp vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmp2 qcmp vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmp3 qcmp vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmp4 qcmp vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmcp1 OUTP vbn2 qcmp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcp2 OUTP vbn2 qcmp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcp3 OUTP vbn2 qcmp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcp4 OUTP vbn2 qcmp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmn1 qcmn vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmn2 qcmn vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmn3 qcmn vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmn4 qcmn vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNcmcn1 OUTN vbn2 qcmn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcn2 OUTN vbn2 qcmn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcn3 OUTN vbn2 qcmn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcmcn4 OUTN vbn2 qcmn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire loads: bias lines run across the core
Cw_IBIAS IBIAS VSS 40f
Cw_vbn vbn VSS 5f
Cw_pr pr VSS 2f
Cw_pn pn VSS 2f
Cw_vbpc vbpc VSS 30f
Cw_vbpl vbpl VSS 20f
Cw_vbn2 vbn2 VSS 30f
Cw_qcmp qcmp VSS 3f
Cw_qcmn qcmn VSS 3f
.ends kg_bias
