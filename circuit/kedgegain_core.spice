* kedgegain_core: the leaves of kedgegain wired together, with each loop's break point brought out
* as a pair of ports: n3a/g3a, n3b/g3b (boost loops: M1 drain with I2 and Cc | gates of Mg, Mc)
* cgoa/cga, cgob/cgb (active-cascode amplifier output | cascode gates) and vrepo/vrep (common-mode
* replica amplifier output | I_cm gate line). kedgegain.spice ties
* every pair; the loop bench breaks them. No element of its own: wiring only.
.subckt kedgegain_core VDD VSS INP INN TIN TSEL G2 G1 G0 IBIAS OUTP OUTN n3a g3a n3b g3b cgoa cga cgob cgb vrepo vrep
Xinsel INP INN TIN TSEL vip vin VDD VSS kg_insel
Xdec G2 G1 G0 s0 s1 s2 s3 s4 s5 s6 s7 VDD VSS kg_dec
Xls VDD vip vin Aa Ab n3a n3b vbpl vbpc VSS kg_lshift
Xboost VDD n3a n3b fba fbb xa xb xca xcb OUTP OUTN cgoa cgob cga cgb IBIAS vbpc vbn2 VSS kg_boost
Xmir g3a g3b xa xb xca xcb VSS kg_mirror
Xsw Aa ta1 ta2 ta3 ta4 ta5 ta6 ta7 Ab tb1 tb2 tb3 tb4 tb5 tb6 tb7 fba fbb s0 s1 s2 s3 s4 s5 s6 s7 VSS kg_switch
Xdeg Aa Ab ta1 ta2 ta3 ta4 ta5 ta6 ta7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 VDD OUTP OUTN VSS kg_degen
Xbias VDD VSS IBIAS vbn vbpc vbn2 vbpl vrep OUTP OUTN kg_bias
Xcmrep VDD VSS vbn vbn2 vrepo vrep kg_cmrep
.ends kedgegain_core
