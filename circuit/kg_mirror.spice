* kg_mirror: the current-feedback transistors Mg and their output copies Mc, both sides, one array.
* Mg carries I_f (4 uA) plus the signal current from the string; Mc = k * Mg with k = 1/2 drives
* R_L. All devices are repeated units of one size (no m=), so the copy ratio is set by count:
* Mg two units, Mc one unit, per side.
* Ports: g3a g3b (gates, loop break side of n3) | xa xb (Mg drains) | xca xcb (Mc drains) | VSS
.subckt kg_mirror g3a g3b xa xb xca xcb VSS
* Unit: nfet_01v8_lvt 30/4 at 2 uA: weak inversion (gm/ID ~ 22/V) keeps n3 = V_GS ~ 0.43 V low
*   for the A - n3 window. 120 um2 per unit (Mg 240, Mc 120 um2 a side): 30/10 (300 um2) put
*   ~7 pF on n3, which held the boost loops too slow for the bandwidth row; the noise breakdown
*   shows Mg and Mc flicker well under their thermal share at this area (design notes, R2).
*   L = 4 um for r_o and copy accuracy at V_DS = x ~ 0.40 V (x held by the active cascode).
XMga1 xa g3a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMga2 xa g3a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMca1 xca g3a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMgb1 xb g3b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMgb2 xb g3b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMcb1 xcb g3b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* estimated wire loads (common-centroid array routing)
Cw_g3a g3a VSS 20f
Cw_g3b g3b VSS 20f
Cw_xa xa VSS 15f
Cw_xb xb VSS 15f
Cw_xca xca VSS 15f
Cw_xcb xcb VSS 15f
.ends kg_mirror
