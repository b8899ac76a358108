kedgegain thd: total harmonic distortion at 2 kHz, transient
* 0.25 Vpp on INP at -2 dB (code 0) and +6 dB (code 4), 0.125 Vpp at +12 dB (code 7), INN at
* the common mode {vcm} (0.32 V, and 0.29 / 0.35 V for the rows that set it: the ends of the
* input common-mode range). Each run covers 5 periods; kedgegain.post thd takes the last whole
* periods of v(outp) - v(outn) for a coherent FFT and prints thd_dbc once per code. The three
* records are appended to thd.raw in code order.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param amp=0.125
.param vcm=0.32
Vinp inp_s 0 dc {vcm} sin({vcm} {amp} 2k)
Vinn inn_s 0 dc {vcm}
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.save v(outp) v(outn) v(inp) v(inn)
.control
set appendwrite
foreach c 0 4 7
  alterparam code=$c
  if $c eq 7
    alterparam amp=0.0625
  else
    alterparam amp=0.125
  end
  reset
  tran 0.5u 2.5m
  write thd.raw v(outp) v(outn) v(inp) v(inn)
  destroy all
end
.endc
.end
