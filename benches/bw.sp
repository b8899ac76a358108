kedgegain bw: -3 dB bandwidth at +12 dB, 2 pF on each output
* AC sweep of OUTP - OUTN over INP - INN; the post script (kedgegain.post bw) finds the -3 dB
* point against the low-frequency gain.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param code=7
Vinp inp_s 0 dc 0.32 ac 1
Vinn inn_s 0 dc 0.32
.control
* the row's run: +12 dB (code 7), bw.raw, which kedgegain.post bw reads
ac dec 40 100 100meg
let hd = (v(outp)-v(outn))/(v(inp)-v(inn))
write bw.raw hd
* the other codes' responses, bw_<code>.raw, for the datasheet's curves only (no figure)
foreach c 0 1 2 3 4 5 6
  let vdd_ = @vdd[dc]
  let c_ = $c
  let b2_ = vdd_*floor(c_/4)
  let b1_ = vdd_*(floor(c_/2)-2*floor(c_/4))
  let b0_ = vdd_*(c_-2*floor(c_/2))
  alter vg2 dc=$&b2_
  alter vg1 dc=$&b1_
  alter vg0 dc=$&b0_
  ac dec 20 100 100meg
  let hd = (v(outp)-v(outn))/(v(inp)-v(inn))
  write bw_{$c}.raw hd
end
.endc
.end
