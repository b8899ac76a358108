* kg_core: the drawn core of kedgegain: the level-shifter pair (kg_lshift), the boost stages
* (kg_boost), the selector switches (kg_switch), the degeneration string with its loads
* (kg_degen) and the current-feedback array (kg_mirror), with the wiring between them: the tap
* lines (ta1..ta7, tb1..tb7 and the string ends Aa, Ab), fb, d, x, xc and the outputs. It is
* drawn, DRC- and LVS-checked and extracted as one cell (layout/kg_core.py), so that netgen
* compares the routing between the blocks. Its loop-break pairs stay ports: n3a/g3a, n3b/g3b
* (boost node | Mg and Mc gates) and cgoa/cga, cgob/cgb (active-cascode amplifier output |
* cascode gates); kedgegain.spice joins them. No element of its own: wiring only.
* Ports: VDD VSS | vip vin (from kg_insel) | s0..s7 (from kg_dec) | vbp vbpc vg1 vcf vcf2 vb3
*   (from kg_bias; vbp is the IBIAS line) | n3a g3a n3b g3b cgoa cga cgob cgb | OUTP OUTN
.subckt kg_core VDD VSS vip vin s0 s1 s2 s3 s4 s5 s6 s7 vbp vbpc vg1 vcf vcf2 vb3 n3a g3a n3b g3b cgoa cga cgob cgb OUTP OUTN
Xls VDD vip vin Aa Ab da db vg1 VSS m1a m1b p1a p1b kg_lshift
Xboost VDD n3a n3b da db fba fbb xa xb xca xcb OUTP OUTN cgoa cgob cga cgb vbp vbpc vcf vcf2 vb3 VSS mfa mfb pfa pfb p3a1 p3b1 kg_boost
Xmir g3a g3b xa xb xca xcb VSS sga1 sgb1 sca1 scb1 kg_mirror
Xsw Aa ta1 ta2 ta3 ta4 ta5 ta6 ta7 Ab tb1 tb2 tb3 tb4 tb5 tb6 tb7 fba fbb s0 s1 s2 s3 s4 s5 s6 s7 VSS kg_switch
Xdeg Aa Ab ta1 ta2 ta3 ta4 ta5 ta6 ta7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 VDD OUTP OUTN VSS kg_degen
.ends kg_core
