* fixture.spice: the board around kedgegain that every bench shares (the bench places the IP
* itself, XDUT, as kedgegain or, for the loop bench, as kedgegain_core with its breaks).
* The bench places the supply Vdd ({vdd}) and Ibias, which pulls 1.0 uA out of IBIAS (the
* static ones from static.spice).
* Each output carries the ADC's 2 pF;
* every driven pin sees a real source impedance: the TIA's 1 kOhm on INP and INN, the tester's
* 50 Ohm on TIN, TSEL, the gain pins and PD. The bench itself places the ideal sources on the
* far side of those resistors (nodes inp_s, inn_s, tin_s, tsel_s, g2_s, g1_s, g0_s, pd_s), with
* 5 ns edges.
Rinp inp_s INP 1k
Rinn inn_s INN 1k
Rtin tin_s TIN 50
Rtsel tsel_s TSEL 50
Rg2 g2_s G2 50
Rg1 g1_s G1 50
Rg0 g0_s G0 50
Rpd pd_s PD 50
Cloadp OUTP 0 2p
Cloadn OUTN 0 2p
* Gain code: .param code selects G2..G0 (binary), at VDD level through the tester's 50 Ohm.
.param code=0
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
