kedgegain wakegain: the gain right after each wake-up from power-down, codes 0 to 7
* A 2 kHz sine of 0.125 Vpp (0.0625 V peak) on INP through the TIA's 1 kOhm at every code, so
* that +12 dB (0.5 Vpp differential out) does not clip and all codes share one input; INN at
* 0.32 V, the signal gate selected (TSEL = 0). The circuit starts powered down: PD high and the
* reference off, the operating point of that state. Three times, PD falls (5 ns edge through the
* tester's 50 Ohm) and the reference current starts at the same edge, 0 to 1 uA in 5 ns; after
* the first two wake-ups PD rises again 150 us later and the reference stops at that edge. The
* edges fall at 10, 350 and 690 us: 7, 252 and 137 deg of the tone, so the three reading
* windows (50 to 100 us after each edge: 43-79, 288-324 and 173-209 deg) see 18.6 to 37.9 mV
* of input swing. The last awake stretch runs 950 us, to 1640 us, and holds the settled
* windows: for each wake-up the same fit a whole number of tone periods later, at least 400 us
* after the last edge. The step is capped at 0.25 us (2000 points a period, 200 in a window).
* Gear integration: with the trapezoidal rule each wake-up left the input pins (1 kOhm into
* the pin's capacitance, a time constant far under the step) ringing from point to point by up
* to 0.4 mV for tens of microseconds, a numerical mode that the fit read as up to 0.0013 dB
* (code 0); with Gear it is gone, and the settled gains move by under 0.0001 dB.
* Each code is its own run (alterparam, reset), written to wakegain_<code>.raw with PD, the G
* pins, both inputs and both outputs; kedgegain.post wakegain fits OUTP - OUTN against
* INP - INN in each window and prints wake_gain_err_db, the largest |20 log10(g_wake /
* g_settled)| over the three wake-ups, once per code.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
* wake-up edges (PD falls, reference starts), awake time of the first two, edge time
.param tw1=10u tw2=350u tw3=690u ton=150u ted=5n
Vdd VDD 0 {vdd}
Ibias IBIAS 0 dc 0 pwl(0 0 {tw1} 0 {tw1+ted} 1u {tw1+ton} 1u {tw1+ton+ted} 0
+ {tw2} 0 {tw2+ted} 1u {tw2+ton} 1u {tw2+ton+ted} 0 {tw3} 0 {tw3+ted} 1u)
Vinp inp_s 0 dc 0.32 sin(0.32 0.0625 2k)
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vpd pd_s 0 dc {vdd} pwl(0 {vdd} {tw1} {vdd} {tw1+ted} 0 {tw1+ton} 0 {tw1+ton+ted} {vdd}
+ {tw2} {vdd} {tw2+ted} 0 {tw2+ton} 0 {tw2+ton+ted} {vdd} {tw3} {vdd} {tw3+ted} 0)
Vg2 g2_s 0 {vdd*b2}
Vg1 g1_s 0 {vdd*b1}
Vg0 g0_s 0 {vdd*b0}
.option method=gear
.save v(pd) v(g2) v(g1) v(g0) v(inp) v(inn) v(outp) v(outn)
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.control
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  tran 0.25u 1640u
  write wakegain_{$c}.raw v(pd) v(g2) v(g1) v(g0) v(inp) v(inn) v(outp) v(outn)
  destroy all
end
.endc
.end
