kedgegain func: the whole circuit doing its job, codes 0 to 7 stepped on the gain pins
* A 2 kHz sine of 0.25 Vpp on INP through the signal gate (TSEL = 0), INN at 0.32 V. The gain
* pins step through codes 0..7, 2 ms (four periods) each, with 5 ns edges through 50 Ohm: the
* decoder and the selector switches act during the run. kedgegain.post func labels each code
* window from the G pins saved in the raw file, takes each code's gain from whole periods after
* settling, prints gain_err_db once per code and out_dc_v (output common mode) once.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
Vdd VDD 0 {vdd}
Ibias IBIAS 0 1u
Vinp inp_s 0 dc 0.32 sin(0.32 0.125 2k)
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vpd pd_s 0 dc 0
Vg0 g0_s 0 pulse(0 {vdd} 2m 5n 5n {2m-5n} 4m)
Vg1 g1_s 0 pulse(0 {vdd} 4m 5n 5n {4m-5n} 8m)
Vg2 g2_s 0 pulse(0 {vdd} 8m 5n 5n {8m-5n} 16m)
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.save v(g2) v(g1) v(g0) v(inp) v(inn) v(outp) v(outn)
.control
tran 2u 16m
write func.raw v(g2) v(g1) v(g0) v(inp) v(inn) v(outp) v(outn)
.endc
.end
