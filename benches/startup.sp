kedgegain startup: outputs settle after the supply ramp
* First the intended operating point at the full supply (the one the gain bench uses): its
* OUTP and OUTN are the final values, saved to startup_op.raw. Then the supply and the reference
* current ramp together from zero in 10 us, and the run goes on for 300 us at code 7 (the
* slowest loop). kedgegain.post startup prints t_on_us, the time from the ramp's end until
* both outputs are within 10 mV of the intended values and stay there; if they never get there,
* it prints nothing (a bias that stays stuck is not a pass).
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
Ibias IBIAS 0 dc 1u pwl(0 0 10u 1u)
.param code=7
Vinp inp_s 0 dc 0.32
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vpd pd_s 0 dc 0
Vg2 g2_s 0 dc {vdd*b2} pwl(0 0 10u {vdd*b2})
Vg1 g1_s 0 dc {vdd*b1} pwl(0 0 10u {vdd*b1})
Vg0 g0_s 0 dc {vdd*b0} pwl(0 0 10u {vdd*b0})
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.control
op
write startup_op.raw v(outp) v(outn)
tran 0.2u 300u
write startup.raw v(vdd) v(outp) v(outn)
.endc
.end
