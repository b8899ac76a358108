kedgegain psrr: supply to differential output, every code, 1 kHz and 100 kHz
* An AC source of 1 on the supply Vdd (static.spice's, at its DC {vdd}); IBIAS's reference stays
* the ideal 1.0 uA, both inputs sit at 0.32 V through the TIA's 1 kOhm with no AC, the gain pins
* and PD keep their DC levels. The supply_rejection row runs it nominal (no mismatch), so any
* OUTP - OUTN comes from how the circuit's two sides share what follows VDD (I1 and I3 into the
* string's ends, design review X2); `make psrr-samples` runs it on mismatch samples at tt.
* For each code 0..7 (the gain-pin sources altered, as the gain bench steps codes; KLU solves):
*   op                   the gain pins read back: the code that G2..G0 carry must be the code set
*                        (and OUTP - OUTN at DC, a note: a mismatch sample's offset)
*   ac, Vdd's AC = 1     psrr = 20 log10 |OUTP - OUTN| at 1 kHz and at 100 kHz, in dB re 1 V/V
*   ac, Vinp's AC = 1    the gain at 1 kHz, which must be the code's -2 + 2 code within 0.5 dB
* Printed a code: psrr_c<code>_1k_db and psrr_c<code>_100k_db (for the datasheet) and psrr_db
* twice (the row's figure, judged at its worst). A code whose pins or gain do not read back
* prints a 'psrr: ...' line and no figure, so the row fails; an AC run that fails is an ngspice
* error, which voids the run.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param code=0
Vinp inp_s 0 dc 0.32 ac 0
Vinn inn_s 0 dc 0.32
.save v(vdd) v(inp) v(outp) v(outn) v(g2) v(g1) v(g0)
.options klu
.control
foreach c 0 1 2 3 4 5 6 7
  destroy all
  let vdd_ = @vdd[dc]
  let c_ = $c
  let b2_ = vdd_*floor(c_/4)
  let b1_ = vdd_*(floor(c_/2)-2*floor(c_/4))
  let b0_ = vdd_*(c_-2*floor(c_/2))
  alter vg2 dc=$&b2_
  alter vg1 dc=$&b1_
  alter vg0 dc=$&b0_
  set code_v = none vos_v = none p1_v = none p100_v = none g_v = none gerr_v = none
  op
  let half_ = v(vdd)/2
  let code_ = 4*(v(g2) gt half_) + 2*(v(g1) gt half_) + (v(g0) gt half_)
  let vos_ = (v(outp)-v(outn))*1e3
  set code_v = "$&code_"
  set vos_v = "$&vos_"
  alter @vdd[acmag]=1
  ac lin 1 1000 1000
  let p1_ = db(mag(v(outp)-v(outn)))
  set p1_v = "$&p1_"
  ac lin 1 100000 100000
  let p100_ = db(mag(v(outp)-v(outn)))
  set p100_v = "$&p100_"
  alter @vdd[acmag]=0
  alter @vinp[acmag]=1
  ac lin 1 1000 1000
  alter @vinp[acmag]=0
  let g_ = db(mag((v(outp)-v(outn))/v(inp)))
  let gerr_ = abs(g_ - (-2 + 2*$c))
  set g_v = "$&g_"
  set gerr_v = "$&gerr_"
  if $code_v ne $c
    echo "psrr: code $c set, the gain pins carry code $code_v: no figure"
  else
    if $gerr_v gt 0.5
      echo "psrr: code $c set, gain at 1 kHz $g_v dB: no figure"
    else
      echo "psrr code $c: pins read code $code_v, gain at 1 kHz $g_v dB, OUTP - OUTN at DC $vos_v mV"
      echo "psrr_c{$c}_1k_db = $p1_v"
      echo "psrr_c{$c}_100k_db = $p100_v"
      echo "psrr_db = $p1_v"
      echo "psrr_db = $p100_v"
    end
  end
end
.endc
.end
