kedgegain offset: differential output offset at +12 dB, one mismatch sample per run
* Both inputs at the common mode 0.32 V; vos_mv is OUTP - OUTN in mV (signed: the row takes the
* sigma over the fixed-seed samples).
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param code=7
Vinp inp_s 0 dc 0.32
Vinn inn_s 0 dc 0.32
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.control
op
let vos_mv = (v(outp)-v(outn))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
