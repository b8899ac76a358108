* kg_dec: static CMOS 3-to-8 decoder for the gain code.
* G2 G1 G0 (binary, G2 the MSB; code c = 4*G2 + 2*G1 + G0) -> one-hot s0..s7 at VDD level,
* s_c high when the code is c. Each s_c drives the gates of two selector switches (side a and
* side b, about 5 fF each) plus the route to them (estimated 8 fF).
* Inputs come from the pins (through 50 ohm) or from the test sequencer, both rail to rail.
* Sizes: near-minimum nfet_01v8 at L = 0.15 um and pfet_01v8 at L = 0.35 um. The codes change
* at the tester clock (hundreds of hertz) or by hand, so ns edges are plenty and area and leakage
* set the sizes. The PMOS are longer than the minimum for leakage: at ff, 70 C an off
* pfet_01v8 0.84/0.15 leaks ~21 nA (0.84/0.35: ~0.04 pA; an off nfet_01v8 0.42/0.15 ~6 pA), so
* the decoder's eleven inverters drew ~0.23 uA, above the power-down current's 100 nA (pd bench).
* True inputs feed the NAND3 gates directly and complements come from one inverter each, so a
* code change may show a one-gate-delay (tens of ps) glitch or overlap on the outputs; the
* selector loop tolerates ns of that (break-before-make is not needed).
* Decodes at every locked corner, 1.62 V (ss, -10 C) to 1.98 V (ff, 70 C): the func bench steps
* all eight codes on the G pins at each of them.
* Junction areas from W: ad = as = W*0.29 um^2, pd = ps = 2*(W + 0.29) um.
.subckt kg_dec G2 G1 G0 s0 s1 s2 s3 s4 s5 s6 s7 VDD VSS

Cw_G2 G2 VSS 2f $ estimated wire load
Cw_G1 G1 VSS 2f $ estimated wire load
Cw_G0 G0 VSS 2f $ estimated wire load

* input inverters: complements of the code bits
XMPI2  g2b G2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for hole mobility; drives 4 NAND3 gates (~8 fF)
XMNI2  g2b G2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: 8 fF load, ns edges are enough
Cw_g2b g2b VSS 2f $ estimated wire load
XMPI1  g1b G1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for hole mobility; drives 4 NAND3 gates (~8 fF)
XMNI1  g1b G1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: 8 fF load, ns edges are enough
Cw_g1b g1b VSS 2f $ estimated wire load
XMPI0  g0b G0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for hole mobility; drives 4 NAND3 gates (~8 fF)
XMNI0  g0b G0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: 8 fF load, ns edges are enough
Cw_g0b g0b VSS 2f $ estimated wire load

* s0: code 0 = 000: NAND3(g2b, g1b, g0b), then inverter
XMP00  n0  g2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP01  n0  g1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP02  n0  g0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMN00  n0  g2b x0a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN01  x0a g1b x0b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN02  x0b g0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMPO0  s0  n0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise: 2x the NMOS for hole mobility; ~20 fF load, ns edges
XMNO0  s0  n0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output fall: minimum width, ~20 fF load, ns edges
Cw_s0 s0 VSS 8f $ estimated wire load

* s1: code 1 = 001: NAND3(g2b, g1b, G0), then inverter
XMP10  n1  g2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP11  n1  g1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP12  n1  G0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMN10  n1  g2b x1a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN11  x1a g1b x1b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN12  x1b G0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMPO1  s1  n1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise: 2x the NMOS for hole mobility; ~20 fF load, ns edges
XMNO1  s1  n1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output fall: minimum width, ~20 fF load, ns edges
Cw_s1 s1 VSS 8f $ estimated wire load

* s2: code 2 = 010: NAND3(g2b, G1, g0b), then inverter
XMP20  n2  g2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP21  n2  G1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP22  n2  g0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMN20  n2  g2b x2a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN21  x2a G1  x2b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN22  x2b g0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMPO2  s2  n2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise: 2x the NMOS for hole mobility; ~20 fF load, ns edges
XMNO2  s2  n2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output fall: minimum width, ~20 fF load, ns edges
Cw_s2 s2 VSS 8f $ estimated wire load

* s3: code 3 = 011: NAND3(g2b, G1, G0), then inverter
XMP30  n3  g2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP31  n3  G1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP32  n3  G0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMN30  n3  g2b x3a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN31  x3a G1  x3b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN32  x3b G0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMPO3  s3  n3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise: 2x the NMOS for hole mobility; ~20 fF load, ns edges
XMNO3  s3  n3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output fall: minimum width, ~20 fF load, ns edges
Cw_s3 s3 VSS 8f $ estimated wire load

* s4: code 4 = 100: NAND3(G2, g1b, g0b), then inverter
XMP40  n4  G2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP41  n4  g1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP42  n4  g0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMN40  n4  G2  x4a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN41  x4a g1b x4b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN42  x4b g0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMPO4  s4  n4  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise: 2x the NMOS for hole mobility; ~20 fF load, ns edges
XMNO4  s4  n4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output fall: minimum width, ~20 fF load, ns edges
Cw_s4 s4 VSS 8f $ estimated wire load

* s5: code 5 = 101: NAND3(G2, g1b, G0), then inverter
XMP50  n5  G2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP51  n5  g1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP52  n5  G0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMN50  n5  G2  x5a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN51  x5a g1b x5b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN52  x5b G0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMPO5  s5  n5  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise: 2x the NMOS for hole mobility; ~20 fF load, ns edges
XMNO5  s5  n5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output fall: minimum width, ~20 fF load, ns edges
Cw_s5 s5 VSS 8f $ estimated wire load

* s6: code 6 = 110: NAND3(G2, G1, g0b), then inverter
XMP60  n6  G2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP61  n6  G1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP62  n6  g0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMN60  n6  G2  x6a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN61  x6a G1  x6b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN62  x6b g0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMPO6  s6  n6  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise: 2x the NMOS for hole mobility; ~20 fF load, ns edges
XMNO6  s6  n6  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output fall: minimum width, ~20 fF load, ns edges
Cw_s6 s6 VSS 8f $ estimated wire load

* s7: code 7 = 111: NAND3(G2, G1, G0), then inverter
XMP70  n7  G2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP71  n7  G1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMP72  n7  G0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up leg: minimum width, load is one inverter gate (~2 fF)
XMN70  n7  G2  x7a VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN71  x7a G1  x7b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMN72  x7b G0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3: 2x minimum so the fall keeps pace with the rise
XMPO7  s7  n7  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise: 2x the NMOS for hole mobility; ~20 fF load, ns edges
XMNO7  s7  n7  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output fall: minimum width, ~20 fF load, ns edges
Cw_s7 s7 VSS 8f $ estimated wire load

.ends kg_dec
