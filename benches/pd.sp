kedgegain pd: power-down current, outputs and input currents
* Powered up at the operating point (PD low, the reference on), code 7, both inputs and the tester
* input at 0.32 V. At 20 us PD rises (5 ns edge through the tester's 50 Ohm) and the reference
* current stops at the same edge (a chip's reference generator is off in power-down, so nothing
* may need it then). The run goes on to 400 us; over its last 100 us:
*   pd_idd_na        mean current from VDD, in nA (the reference source carries none)
*   pd_out_diff_mv   the largest |OUTP - OUTN|, in mV: both outputs defined and together
*   pd_out_rail_mv   the least of OUTP, OUTN above VSS and below VDD, in mV: inside the rails
*   pd_in_na         the largest mean |current| drawn from the INP, INN or TIN source, in nA
*   pd_outp_v        OUTP's mean level, a note for the datasheet (judged by no row)
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param code=7
Vdd VDD 0 {vdd}
Ibias IBIAS 0 dc 1u pwl(0 1u 20u 1u {20u+5n} 0)
Vinp inp_s 0 dc 0.32
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vpd pd_s 0 dc 0 pwl(0 0 20u 0 {20u+5n} {vdd})
Vg2 g2_s 0 {vdd*b2}
Vg1 g1_s 0 {vdd*b1}
Vg0 g0_s 0 {vdd*b0}
.save v(vdd) v(outp) v(outn) i(vdd) i(vinp) i(vinn) i(vtin)
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.control
tran 0.5u 400u
meas tran idd_pd avg i(vdd) from=300u to=400u
let pd_idd_na = abs(idd_pd)*1e9
echo "pd_idd_na = $&pd_idd_na"
let dout = abs(v(outp) - v(outn))
meas tran dmax max dout from=300u to=400u
let pd_out_diff_mv = dmax*1e3
echo "pd_out_diff_mv = $&pd_out_diff_mv"
let lo_ = v(outp)
let hi_ = v(vdd) - v(outp)
meas tran m1 min lo_ from=300u to=400u
meas tran m2 min hi_ from=300u to=400u
let lo_ = v(outn)
let hi_ = v(vdd) - v(outn)
meas tran m3 min lo_ from=300u to=400u
meas tran m4 min hi_ from=300u to=400u
let a_ = (m1 + m2 - abs(m1 - m2))/2
let b_ = (m3 + m4 - abs(m3 - m4))/2
let pd_out_rail_mv = 1e3*(a_ + b_ - abs(a_ - b_))/2
echo "pd_out_rail_mv = $&pd_out_rail_mv"
meas tran ip avg i(vinp) from=300u to=400u
meas tran in avg i(vinn) from=300u to=400u
meas tran it avg i(vtin) from=300u to=400u
let ip_ = abs(ip)
let in_ = abs(in)
let it_ = abs(it)
let x_ = (ip_ + in_ + abs(ip_ - in_))/2
let pd_in_na = 1e9*(x_ + it_ + abs(x_ - it_))/2
echo "pd_in_na = $&pd_in_na"
meas tran pd_outp_v avg v(outp) from=300u to=400u
echo "pd_outp_v = $&pd_outp_v"
.endc
.end
