* kg_switch: the 2 x 8 selector switches of kedgegain, tap T_c -> fb, gates s0..s7 (one-hot).
* Each switch sits in series with the current-feedback path (inside the boost loop), so its
* on-resistance is out of the conversion impedance; it only has to conduct both ways at every
* tap voltage (0.35 to 1.3 V) and leak little when off.
* Ports: ta0..ta7 (side a taps, ta0 = Aa) | tb0..tb7 | fba fbb | s0..s7 | VSS
.subckt kg_switch ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 fba fbb s0 s1 s2 s3 s4 s5 s6 s7 VSS
* Native nfet_03v3_nvt (V_T near 0 at every corner): the only flavour that still conducts with
*   its gate at 1.62 V and a tap at 1.3 V (sf cold); bulk is the substrate. W/L 1/0.9: the
*   longest legal L and a narrow W to keep the off-leakage conductance (which puts the wrong
*   tap on fb) far below the string's, at the price of a higher on-resistance inside the loop.
XSa0 fba s0 ta0 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa1 fba s1 ta1 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa2 fba s2 ta2 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa3 fba s3 ta3 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa4 fba s4 ta4 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa5 fba s5 ta5 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa6 fba s6 ta6 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa7 fba s7 ta7 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb0 fbb s0 tb0 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb1 fbb s1 tb1 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb2 fbb s2 tb2 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb3 fbb s3 tb3 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb4 fbb s4 tb4 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb5 fbb s5 tb5 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb6 fbb s6 tb6 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb7 fbb s7 tb7 VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kg_switch
