kedgegain step: the error of one 2 dB gain step, one mismatch sample per run
* AC at 2 kHz at code {step} and at code {step}-1; kedgegain.post step prints step_err_db =
* gain(step) - gain(step-1) - 2 dB, signed (the row takes the sigma over the samples).
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
Vdd VDD 0 {vdd}
Ibias IBIAS 0 1u
Vinp inp_s 0 dc 0.32 ac 1
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vpd pd_s 0 dc 0
* the code is {step} - lo: lo = 0 for the upper code of the step, 1 for the lower one
.param lo=0
Vg2 g2_s 0 {vdd*floor((step-lo)/4)}
Vg1 g1_s 0 {vdd*(floor((step-lo)/2)-2*floor((step-lo)/4))}
Vg0 g0_s 0 {vdd*((step-lo)-2*floor((step-lo)/2))}
.control
ac lin 1 2000 2000
let hd = v(outp)-v(outn)
let hi = v(inp)-v(inn)
write step_hi.raw hd hi
alterparam lo=1
reset
ac lin 1 2000 2000
let hd = v(outp)-v(outn)
let hi = v(inp)-v(inn)
write step_lo.raw hd hi
.endc
.end
