kedgegain testpass: test mode, the sequencer's transistor netlist stepping codes 0 to 7
* kg_seq (rtl/kedgegain_seq.sv synthesised onto sky130_fd_sc_hd by rtl/synth_seq.py; its cells
* at transistor level from the kit's library, which signoff supplies for the cells the netlist
* names) drives the IP's TSEL and G pins with TEST high. The tester: a 2 kHz sine of 0.25 Vpp
* around 0.32 V on TIN through the fixture's 50 Ohm; TCK with 5 ns edges through 50 Ohm; TEST
* high; RST_N low at the operating point and released at 1 us; GAIN at code 7 (the normal-mode
* code before the pass, so the pass's first step is the largest, 7 to 0). INP and INN stay at
* 0.32 V through the TIA's 1 kOhm. The sequencer's outputs reach the IP's pins through the
* fixture's 50 Ohm (its nodes tsel_s, g2_s, g1_s, g0_s).
* The first rising TCK edge, at td, starts the pass; the run stops at td + 8 T, where the ninth
* edge begins, so the record holds one whole pass: codes 0..7, one TCK period T each.
* kedgegain.post testpass labels each period's code from the G pins, checks TSEL and STROBE,
* measures each code step's settling, skips 40 us after each step and takes each code's gain
* from the two whole periods of the tone before the next step: gain_err_db for codes 0..7.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include ../circuit/kg_seq.spice
.include fixture.spice
* The flip-flops regenerate in tens of picoseconds inside the 5 ns clock edges, on nodes of
* about 2 fC, below ngspice's default charge tolerance (chgtol=1e-14), so its truncation-error
* control did not see them. With the defaults, and with trtol=1 alone, it stepped over TCK
* edges in 1-3 ns steps and a latch settled in the wrong state (the pass not started, a code
* skipped, STROBE lost at a falling edge), which a run of the sequencer alone with 5 ps steps
* does not show. chgtol=1e-16 with trtol=1 brings the steps at each edge down to tens of
* picoseconds. TCK is a PWL: a periodic pulse source lost the breakpoint of some of its
* rising edges (4.52 and 9.02 ms at T = 1.5 ms).
.option trtol=1 chgtol=1e-16
* T, the TCK period: the test-mode timing. A code step settles to 0.1 % of the tone within
* 4.6 us at tt (the post measures it in this run and prints it for each code, and fails if
* it exceeds the skip). T = 40 us skipped (about nine times that) + two whole periods of the
* 2 kHz tone (1 ms, the least the coherent reading takes) + 10 us for the reading window's
* alignment.
.param T=1.05m td=20u
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
Xseq VDD 0 TCK RST_N TEST GAIN2 GAIN1 GAIN0 g2_s g1_s g0_s tsel_s STROBE kg_seq
Vdd VDD 0 {vdd}
Ibias IBIAS 0 1u
Vinp inp_s 0 dc 0.32
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32 sin(0.32 0.125 2k)
Vtck tck_s 0 pwl(0 0
+ {td+0*T} 0 {td+0*T+5n} {vdd} {td+0*T+T/2} {vdd} {td+0*T+T/2+5n} 0
+ {td+1*T} 0 {td+1*T+5n} {vdd} {td+1*T+T/2} {vdd} {td+1*T+T/2+5n} 0
+ {td+2*T} 0 {td+2*T+5n} {vdd} {td+2*T+T/2} {vdd} {td+2*T+T/2+5n} 0
+ {td+3*T} 0 {td+3*T+5n} {vdd} {td+3*T+T/2} {vdd} {td+3*T+T/2+5n} 0
+ {td+4*T} 0 {td+4*T+5n} {vdd} {td+4*T+T/2} {vdd} {td+4*T+T/2+5n} 0
+ {td+5*T} 0 {td+5*T+5n} {vdd} {td+5*T+T/2} {vdd} {td+5*T+T/2+5n} 0
+ {td+6*T} 0 {td+6*T+5n} {vdd} {td+6*T+T/2} {vdd} {td+6*T+T/2+5n} 0
+ {td+7*T} 0 {td+7*T+5n} {vdd} {td+7*T+T/2} {vdd} {td+7*T+T/2+5n} 0)
Rtck tck_s TCK 50
Vrst rst_s 0 pwl(0 0 1u 0 {1u+5n} {vdd})
Rrst rst_s RST_N 50
Vtest test_s 0 {vdd}
Rtest test_s TEST 50
Vgain gain_s 0 {vdd}
* PD low: in test mode the IP is powered up (the sequencer does not drive PD)
Vpd pd_s 0 dc 0
Rgain2 gain_s GAIN2 50
Rgain1 gain_s GAIN1 50
Rgain0 gain_s GAIN0 50
.save v(tck) v(g2) v(g1) v(g0) v(tsel) v(strobe) v(tin) v(inn) v(outp) v(outn)
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.control
* stop = td + 8 T
tran 2u 8.42m
write testpass.raw v(tck) v(g2) v(g1) v(g0) v(tsel) v(strobe) v(tin) v(inn) v(outp) v(outn)
.endc
.end
