kedgegain bw: -3 dB bandwidth at +12 dB, 2 pF on each output
* AC sweep of OUTP - OUTN over INP - INN; the post script (kedgegain.post bw) finds the -3 dB
* point against the low-frequency gain.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 IBIAS OUTP OUTN kedgegain
Vdd VDD 0 {vdd}
Ibias IBIAS 0 1u
.param code=7
Vinp inp_s 0 dc 0.32 ac 1
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vg2 g2_s 0 {vdd*b2}
Vg1 g1_s 0 {vdd*b1}
Vg0 g0_s 0 {vdd*b0}
.control
ac dec 40 100 100meg
let hd = (v(outp)-v(outn))/(v(inp)-v(inn))
write bw.raw hd
.endc
.end
