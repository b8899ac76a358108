kedgegain core_cmdm: common-mode to differential conversion of the drawn core, every code
* The whole amplifier, with the drawn core kg_core as its extracted netlist (the configuration's
* layout) and its neighbours kg_insel, kg_dec, kg_bias and kg_cmrep from their schematics, which
* this deck includes itself (they are not cells of signoff/kg_core.toml). Both inputs carry the
* same AC signal (the TIA's 1 kOhm on each); any differential output comes from an imbalance
* between the core's a and b sides (its layout: tap lines, fb, A, d, n3 and the outputs), so
* cmdm_db = 20 log10 |(OUTP - OUTN) / v_in| at 2 kHz and at 100 kHz judges the core's symmetry.
* Every code 0..7 (alterparam and reset): each code selects its
* own pair of taps and switches, whose balance the row judges. A code: op, the gain pins read
* back (G2..G0 must carry the code set), the two common-mode AC runs, then INN's AC set to 0 for
* the gain at 2 kHz, which must be the code's -2 + 2 code within 0.5 dB. Printed a code:
* cmdm_c<code>_2k_db and cmdm_c<code>_100k_db (for the datasheet) and cmdm_db twice (the row's
* figure, judged at its worst); a code whose pins or gain do not read back prints a
* 'core_cmdm: ...' line and no figure, so the row fails.
.include ../circuit/kg_insel.spice
.include ../circuit/kg_dec.spice
.include ../circuit/kg_bias.spice
.include ../circuit/kg_cmrep.spice
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param code=0
Vinp inp_s 0 dc 0.32 ac 1
Vinn inn_s 0 dc 0.32 ac 1
.save v(vdd) v(inp) v(outp) v(outn) v(g2) v(g1) v(g0)
.control
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  destroy all
  set code_v = none c2k_v = none c100k_v = none g_v = none gerr_v = none
  op
  let half_ = v(vdd)/2
  let code_ = 4*(v(g2) gt half_) + 2*(v(g1) gt half_) + (v(g0) gt half_)
  set code_v = "$&code_"
  ac lin 1 2000 2000
  let c2k_ = db(mag((v(outp)-v(outn))/v(inp)))
  set c2k_v = "$&c2k_"
  ac lin 1 100000 100000
  let c100k_ = db(mag((v(outp)-v(outn))/v(inp)))
  set c100k_v = "$&c100k_"
  alter @vinn[acmag]=0
  ac lin 1 2000 2000
  let g_ = db(mag((v(outp)-v(outn))/v(inp)))
  let gerr_ = abs(g_ - (-2 + 2*$c))
  set g_v = "$&g_"
  set gerr_v = "$&gerr_"
  if $code_v ne $c
    echo "core_cmdm: code $c set, the gain pins carry code $code_v: no figure"
  else
    if $gerr_v gt 0.5
      echo "core_cmdm: code $c set, gain at 2 kHz $g_v dB: no figure"
    else
      echo "core_cmdm code $c: pins read code $code_v, gain at 2 kHz $g_v dB"
      echo "cmdm_c{$c}_2k_db = $c2k_v"
      echo "cmdm_c{$c}_100k_db = $c100k_v"
      echo "cmdm_db = $c2k_v"
      echo "cmdm_db = $c100k_v"
    end
  end
end
.endc
.end
