kedgegain offset: differential output offset at +12 dB, one mismatch sample per run
* Both inputs at the common mode 0.32 V; vos_mv is OUTP - OUTN in mV (signed: the row takes the
* sigma over the fixed-seed samples).
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 IBIAS OUTP OUTN kedgegain
Vdd VDD 0 {vdd}
Ibias IBIAS 0 1u
.param code=7
Vinp inp_s 0 dc 0.32
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vg2 g2_s 0 {vdd*b2}
Vg1 g1_s 0 {vdd*b1}
Vg0 g0_s 0 {vdd*b0}
.control
op
let vos_mv = (v(outp)-v(outn))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
