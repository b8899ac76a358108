kedgegain step: the error of one 2 dB gain step, one mismatch sample per run
* AC at 2 kHz at code {step} and at code {step}-1; kedgegain.post step prints step_err_db =
* gain(step) - gain(step-1) - 2 dB, signed (the row takes the sigma over the samples).
* The lower code is set by altering the gain-pin sources (the code read back from their levels,
* less one), so the circuit is parsed once; KLU is the linear solver.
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
* the gain pins at code {step}, the upper code of the step
Vg2 g2_s 0 {vdd*floor(step/4)}
Vg1 g1_s 0 {vdd*(floor(step/2)-2*floor(step/4))}
Vg0 g0_s 0 {vdd*(step-2*floor(step/2))}
.options klu
.control
ac lin 1 2000 2000
let hd = v(outp)-v(outn)
let hi = v(inp)-v(inn)
write step_hi.raw hd hi
let vdd_ = @vdd[dc]
let c_ = 4*(@vg2[dc] gt vdd_/2) + 2*(@vg1[dc] gt vdd_/2) + (@vg0[dc] gt vdd_/2) - 1
let b2_ = vdd_*floor(c_/4)
let b1_ = vdd_*(floor(c_/2)-2*floor(c_/4))
let b0_ = vdd_*(c_-2*floor(c_/2))
alter vg2 dc=$&b2_
alter vg1 dc=$&b1_
alter vg0 dc=$&b0_
ac lin 1 2000 2000
let hd = v(outp)-v(outn)
let hi = v(inp)-v(inn)
write step_lo.raw hd hi
.endc
.end
