kedgegain core_cmdm: common-mode to differential conversion of the drawn core, +12 dB
* The whole amplifier, with the drawn core kg_core as its extracted netlist (the configuration's
* layout) and its neighbours kg_insel, kg_dec, kg_bias and kg_cmrep from their schematics, which
* this deck includes itself (they are not cells of signoff/kg_core.toml). Both inputs carry the
* same AC signal (the TIA's 1 kOhm on each); any differential output comes from an imbalance
* between the core's a and b sides (its layout: tap lines, fb, A, d, n3 and the outputs), so
* cmdm_db = 20 log10 |(OUTP - OUTN) / v_in| at 2 kHz and at 100 kHz judges the core's symmetry.
.include ../circuit/kg_insel.spice
.include ../circuit/kg_dec.spice
.include ../circuit/kg_bias.spice
.include ../circuit/kg_cmrep.spice
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param code=7
Vinp inp_s 0 dc 0.32 ac 1
Vinn inn_s 0 dc 0.32 ac 1
.control
ac lin 1 2000 2000
let c2k = db(mag((v(outp)-v(outn))/v(inp)))
echo "cmdm_db = $&c2k"
ac lin 1 100000 100000
let c100k = db(mag((v(outp)-v(outn))/v(inp)))
echo "cmdm_db = $&c100k"
.endc
.end
