* kg_mirror: the current-feedback transistors Mg and their output copies Mc, both sides, one array.
* Mg carries I_f (4 uA) plus the signal current from the string; Mc = k * Mg with k = 1/2 drives
* R_L. All devices are repeated units of one size (no m=), each with its own source resistor, so
* the copy ratio is set by count: Mg two units, Mc one unit, per side.
* Ports: g3a g3b (gates, loop break side of n3) | xa xb (Mg drains) | xca xcb (Mc drains) | VSS |
*   sga1 sgb1 sca1 scb1 (source nodes of one Mg and the Mc unit a side, named in the parent for the
*   benches' probes)
.subckt kg_mirror g3a g3b xa xb xca xcb VSS sga1 sgb1 sca1 scb1
* Unit: nfet_01v8_lvt 10/2 (2 x 5/2, as drawn) at 2 uA (weak inversion, g_m ~ 55 uS) over R_s = 75 kOhm
*   (res_high_po_0p69, 0.15 V): g_m R_s ~ 4, so the unit's output noise current is near 4kT/R_s
*   and its own thermal and flicker parts are divided by (1 + g_m R_s)^2 ~ 25; Mc's noise lands on
*   R_L directly (Mc with R_s: 30 uV at fs_hot, noise bench). The degeneration also divides the
*   units' V_T mismatch in the copy ratio by (1 + g_m R_s), which lets the unit be small (20 um2:
*   the gates load n3, the boost loops' dominant node). It lifts n3 to ~0.65 V, which the folded
*   input (kg_boost) leaves room for; 50 kOhm gave 6 uV more noise at fs_hot.
XMga1_1 xa g3a sga1 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMga1_2 xa g3a sga1 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRga1 sga1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=158
XMga2_1 xa g3a sga2 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMga2_2 xa g3a sga2 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRga2 sga2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=158
XMca1_1 xca g3a sca1 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMca1_2 xca g3a sca1 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRca1 sca1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=158
XMgb1_1 xb g3b sgb1 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMgb1_2 xb g3b sgb1 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRgb1 sgb1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=158
XMgb2_1 xb g3b sgb2 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMgb2_2 xb g3b sgb2 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRgb2 sgb2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=158
XMcb1_1 xcb g3b scb1 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcb1_2 xcb g3b scb1 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRcb1 scb1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=158
.ends kg_mirror
