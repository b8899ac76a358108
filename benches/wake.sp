kedgegain wake: wake-up from power-down, codes 0 and 7
* The circuit starts powered down: PD high and the reference off, the operating point of that
* state (the steady state of a long power-down). At 10 us PD falls (5 ns edge through the
* tester's 50 Ohm) and the reference current starts at the same edge, 0 to 1 uA in 5 ns (the
* worst case a chip gives: its reference generator wakes with the IP). Both inputs at 0.32 V.
* The run goes on to 160 us, 150 us after the edge, for code 0 and then code 7, each written to
* wake_<code>.raw. kedgegain.post wake takes each output's settled value from the last 10 us of
* the same run (not from an operating point) and prints wake_us, the time from the PD edge until
* both outputs are within 1 mV of their settled values and stay there, once per code.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
Vdd VDD 0 {vdd}
Ibias IBIAS 0 dc 0 pwl(0 0 10u 0 {10u+5n} 1u)
Vinp inp_s 0 dc 0.32
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vpd pd_s 0 dc {vdd} pwl(0 {vdd} 10u {vdd} {10u+5n} 0)
Vg2 g2_s 0 {vdd*b2}
Vg1 g1_s 0 {vdd*b1}
Vg0 g0_s 0 {vdd*b0}
.save v(pd) v(outp) v(outn)
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.control
foreach c 0 7
  alterparam code=$c
  reset
  tran 0.1u 160u
  write wake_{$c}.raw v(pd) v(outp) v(outn)
  destroy all
end
.endc
.end
