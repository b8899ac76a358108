kedgegain headroom: the operating-point windows of the headroom table, on the whole circuit
* Node voltages only (no device parameters): at the lowest input (both inputs at 0.165 V) and
* code 7, the window A - n3 that M1 needs (>= V_DSsat(M1) + 50 mV); at the highest input
* (0.475 V) and code 0, the room VDD - A left to the cascoded I1 and I_f, and the drive of the
* top switch, VDD - V(tap), with the native switch's V_T near 0 (device facts in the design
* notes); x (Mg's drain) and the output common mode. Printed for the design notes; no row judges
* them.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 IBIAS OUTP OUTN kedgegain
.param code=7
Vinp inp_s 0 dc 0.165
Vinn inn_s 0 dc 0.165
.control
op
let a_n3_lo_v = v(xdut.xcore.aa) - v(xdut.n3a)
let a_lo_v = v(xdut.xcore.aa)
let n3_lo_v = v(xdut.n3a)
let x_lo_v = v(xdut.xcore.xa)
let fb_x_lo_v = v(xdut.xcore.fba) - v(xdut.xcore.xa)
echo "a_lo_v = $&a_lo_v"
echo "n3_lo_v = $&n3_lo_v"
echo "a_n3_lo_v = $&a_n3_lo_v"
echo "x_lo_v = $&x_lo_v"
echo "fb_x_lo_v = $&fb_x_lo_v"
alterparam code=0
reset
alter vinp dc=0.475
alter vinn dc=0.475
op
let vdd_a_hi_v = v(vdd) - v(xdut.xcore.aa)
let sw_drive_hi_v = v(vdd) - v(xdut.xcore.fba)
let out_cm_v = (v(outp) + v(outn))/2
echo "vdd_a_hi_v = $&vdd_a_hi_v"
echo "sw_drive_hi_v = $&sw_drive_hi_v"
echo "out_cm_v = $&out_cm_v"
.endc
.end
