* kg_insel: input selector.
* vip = INP when TSEL = 0 (signal), vip = TIN when TSEL = 1 (tester); vin = INN always.
* Three CMOS transmission gates of one size: the INP and TIN gates share node vip, and an
* always-on gate INN -> vin (NMOS gate at VDD, PMOS gate at VSS) is built the same as the
* signal gate, so both inputs of the pair see the same on-resistance, the same junction
* capacitance and the same channel charge.
* Signals are 0.165 to 0.475 V (0.32 V +- 30 mV common mode +- 0.125 V). There the NMOS
* carries the current: V_GS = VDD - v >= 1.145 V at 1.62 V, while the PMOS has V_SG <= 0.475 V,
* below its threshold. The PMOS stays so that charge pushed in at a TSEL edge roughly cancels
* and the gate still passes a signal that drifts upward; plain nfet_01v8 / pfet_01v8 are enough
* (on-resistance check below), so no _lvt device is needed and leakage stays low.
* Load: vip and vin drive only the gates of the PMOS level shifters (about 0.3 pF each); no DC
* current flows through the gates, so they add no flicker noise and no offset.
* On-resistance target <= 5 kohm over 0.165..0.475 V at 1.62 V, ss, -10 C (its thermal noise
* adds to the input: 6 nV/rtHz at 2.4 kohm, against ~65 nV/rtHz of the 252 kohm string).
* The gates' on-resistance and off-leakage are not yet measured by a bench of this cell; the
* gain, func and thd benches pass the signal through it at every corner.
* vip carries the junctions of two gates and vin of one: ~2 fF against 0.3 pF of load.
* Junction areas from W: ad = as = W*0.29 um^2, pd = ps = 2*(W + 0.29) um.
.subckt kg_insel INP INN TIN TSEL vip vin VDD VSS

* TSEL inverter: TSELb = not TSEL (rail to rail from the sequencer)
XMPT tselb TSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for hole mobility; load is two 1 um gates (~4 fF); L = 0.35: off at ff 70 C a 0.84/0.15 PMOS leaks ~21 nA (as in kg_dec)
XMNT tselb TSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: ~4 fF load, a mode change needs no speed

* signal gate INP -> vip, on when TSEL = 0
XMNP vip tselb INP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized for on-resistance <= 5 kohm at 0.165..0.475 V with the gate at 1.62 V; small, so its junctions are ~2 fF
XMPP vip TSEL INP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W as the NMOS so the gate charges at a TSEL edge roughly cancel; conducts little at 0.165..0.475 V

* tester gate TIN -> vip, on when TSEL = 1
XMNT1 vip TSEL TIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the signal gate: equal on-resistance, so a tester reading equals a signal reading
XMPT1 vip tselb TIN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the signal gate PMOS, charge balance at the TSEL edge

* always-on gate INN -> vin, a copy of the signal gate
XMNN vin VDD INN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMNP: matched on-resistance and channel charge on the reference input
XMPN vin VSS INN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMPP: matched on-resistance and channel charge on the reference input

Cw_INP INP VSS 3f $ estimated wire load
Cw_INN INN VSS 3f $ estimated wire load
Cw_TIN TIN VSS 3f $ estimated wire load
Cw_TSEL TSEL VSS 2f $ estimated wire load
Cw_tselb tselb VSS 2f $ estimated wire load
Cw_vip vip VSS 5f $ estimated wire load
Cw_vin vin VSS 5f $ estimated wire load
.ends kg_insel
