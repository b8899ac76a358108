kedgegain gain: AC at 2 kHz, each of the eight codes
* Each code: the operating point (printed: outputs, node A, n3, fb, x, xc, cg and the bias
* lines, for the headroom reading), then AC at 2 kHz written to gain_<code>.raw;
* kedgegain.post gain prints gain_db and gain_err_db (gain minus -2 + 2*code dB) per code.
* The code is set by altering the gain-pin sources (static.spice's Vg2..Vg0, at VDD or 0), so the
* circuit is parsed once; KLU is the linear solver.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
* both inputs at the common mode {vcm}: 0.32 V, and 0.29 / 0.35 V for the rows that set it
.param vcm=0.32
Vinp inp_s 0 dc {vcm} ac 1
Vinn inn_s 0 dc {vcm}
.options klu
.control
foreach c 0 1 2 3 4 5 6 7
  let vdd_ = @vdd[dc]
  let c_ = $c
  let b2_ = vdd_*floor(c_/4)
  let b1_ = vdd_*(floor(c_/2)-2*floor(c_/4))
  let b0_ = vdd_*(c_-2*floor(c_/2))
  alter vg2 dc=$&b2_
  alter vg1 dc=$&b1_
  alter vg0 dc=$&b0_
  op
  print v(outp) v(outn) v(xdut.xcore.xkg.aa) v(xdut.n3a) v(xdut.xcore.xkg.fba) v(xdut.xcore.xkg.xa) v(xdut.xcore.xkg.xca) v(xdut.cga) v(xdut.xcore.vbpc) v(xdut.xcore.vbn2) v(xdut.xcore.vg1) v(xdut.xcore.vcf) v(xdut.xcore.xkg.da) v(ibias)
  ac lin 1 2000 2000
  write gain_{$c}.raw v(outp) v(outn) v(inp) v(inn)
end
.endc
.end
