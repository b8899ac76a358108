* kedgegain_core: the drawn core kg_core wired with the input selector, the decoder, the bias and
* the output common-mode replica, with each loop's break point brought out as a pair of ports:
* n3a/g3a, n3b/g3b (boost loops: the boost node with Cc | gates of Mg, Mc), cgoa/cga, cgob/cgb
* (active-cascode amplifier output | cascode gates) and vrepo/vrep (common-mode replica
* amplifier output | I_cm gate line). kedgegain.spice ties every pair; the loop bench breaks them.
* No element of its own: wiring only.
.subckt kedgegain_core VDD VSS INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN n3a g3a n3b g3b cgoa cga cgob cgb vrepo vrep
Xinsel INP INN TIN TSEL vip vin VDD VSS kg_insel
Xdec G2 G1 G0 s0 s1 s2 s3 s4 s5 s6 s7 VDD VSS kg_dec
Xkg VDD VSS vip vin s0 s1 s2 s3 s4 s5 s6 s7 IBIAS vbpc vg1 vcf vcf2 vb3 n3a g3a n3b g3b cgoa cga cgob cgb OUTP OUTN kg_core
Xbias VDD VSS PD IBIAS vbn vbpc vbn2 vg1 vcf vcf2 vb3 vrep OUTP OUTN g3a g3b kg_bias
Xcmrep VDD VSS PD vbn vbn2 vrepo vrep kg_cmrep
.ends kedgegain_core
