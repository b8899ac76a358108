kedgegain idd: supply current from a transient
* The circuit runs 300 us at +12 dB with its input at the common mode; idd_ua is the mean current
* from VDD (the reference current flows from VDD through the IBIAS diode, so it is included) over
* the last 100 us. A transient, since a failed operating point can pass silently.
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
tran 1u 300u
meas tran idd_avg avg i(vdd) from=200u to=300u
let idd_ua = abs(idd_avg)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
