* static.spice: the static sources shared by the benches that hold one gain code at a time
* (gain, bw, noise, idd, offset, thd, loop, headroom). The supply at {vdd}; the reference
* current of 1.0 uA pulled out of IBIAS; the tester input at the common mode and TSEL low, so
* the signal gate is selected; the gain pins at the code of .param code (b2 b1 b0 from
* fixture.spice), at VDD level; PD low (powered up). Each drives its pin through fixture.spice's
* 50 Ohm.
Vdd VDD 0 {vdd}
Ibias IBIAS 0 1u
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vg2 g2_s 0 {vdd*b2}
Vg1 g1_s 0 {vdd*b1}
Vg0 g0_s 0 {vdd*b0}
Vpd pd_s 0 dc 0
