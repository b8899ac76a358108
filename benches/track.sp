kedgegain track: a SAR ADC's sampling capacitor switched onto each output, and R_out
* The next stage is a 10-bit SAR ADC: after a conversion its sampling capacitor C_s is reset to
* VSS, then switched onto the output for the track phase. This bench places such a sampler on
* each output (the fixture's 2 pF ADC load stays there too) and measures how long the track
* phase must last.
*
* Drive: +12 dB (code 7) at full swing. A DC differential input at the top of the input range,
* INP = 0.32 + 0.125 V and INN = 0.32 V, each through the fixture's 1 kOhm (the TIA's source
* impedance), so OUTP - OUTN sits at the top of its range, about +0.5 V.
* Full scale: the differential output spans 2 x 4 x 0.125 V = 1.0 V (+/- 0.125 V of input at
* +12 dB, a gain of 3.98), so one LSB of the 10-bit converter is 1.0 V / 1024 = 0.977 mV and the settling
* band is half of it, +/- 0.488 mV.
*
* Sampler, per output: a bank of four 1 pF kit MIM units (sky130_fd_pr__cap_mim_m3_1, each
* 22.21 x 22.21 um: (22.21 + 0.15 um dw)^2 x 2 fF/um2 = 1.0 pF at nominal; the kit's cap corner
* moves it, as it moves the fixture's wiring). Each unit has its own reset switch to VSS and its
* own transmission gate to the output, as a SAR's unit array does. .param nu sets how many units
* are switched in (1, 2 or 4: C_s = 1, 2, 4 pF); the others stay in reset, their gates off, and
* load the output only with their switches' junctions (as an idle part of the array would).
* Timing (bench pulse sources at VDD level, 5 ns edges; the ADC's own clock drivers):
*   0 to 1.0 us     reset: every unit's top plate held at VSS, every gate to the output off
*   1.0 us          reset falls on the units in use (non-overlap of 100 ns)
*   1.1 us          track: the gates of the units in use turn on and stay on to the end, 41.1 us
* The run starts from the operating point of the reset state, so the output before 1.1 us is the
* undisturbed output at full scale (the true value, read in the same run).
* kedgegain.post track reads track_<n>p.raw for C_s = 1, 2, 4 pF: the least track time after
* which (v(sp1) - v(sn1)), the sampled differential voltage, stays within half an LSB of the
* true value, counted from the track gate's crossing of VDD/2, printed as track_1p_us,
* track_2p_us, track_4p_us (the track_time row reads the 2 pF figure).
*
* Output resistance, for the datasheet: at the operating point of the reset state (samplers off,
* the fixture's 2 pF on), an AC current of 1 A injected into one output at a time through a 0 V
* sense source, rout_p.raw and rout_n.raw; kedgegain.post track prints rout_kohm, the larger
* |v(out)/i(inj)| of the two at 1 kHz, in kOhm.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param code=7
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
* the top of the input range at +12 dB: full-scale differential output
Vinp inp_s 0 dc 0.445
Vinn inn_s 0 dc 0.32

* ---- One sampler unit: a 1 pF kit MIM, its reset switch and its track gate.
* Track gate: nfet_01v8_lvt 4/0.42 with pfet_01v8_lvt 8/0.35 (the shortest lvt lengths with a
*   model), at most 2.1 kOhm over 0 to 1.4 V at ss, -10 C, 1.62 V (a DC sweep of the pair): 1 %
*   of R_L, and R_on x 1 pF = 2 ns against R_L x C ~ 1 us. lvt devices, since the standard
*   ones leave a gap at mid-rail, where the outputs sit (4/0.15 with 8/0.15: 61 kOhm there).
* Reset: nfet_01v8 2/0.15 to VSS; only an NMOS conducts at VSS (a PMOS beside it would be off
*   below |V_T,p| and add only its charge), about 1 kOhm there, so a unit is empty in ns.
.subckt sar_unit out top trk trkb rst VDD VSS
XC top VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XTn out trk top VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.42 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTp out trkb top VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR top rst VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sar_unit
* Units 1..4 on each output; unit 1 is always in use and is the one read (sp1, sn1).
Xup1 OUTP sp1 trk1 trkb1 rst1 VDD 0 sar_unit
Xup2 OUTP sp2 trk2 trkb2 rst2 VDD 0 sar_unit
Xup3 OUTP sp3 trk3 trkb3 rst3 VDD 0 sar_unit
Xup4 OUTP sp4 trk4 trkb4 rst4 VDD 0 sar_unit
Xun1 OUTN sn1 trk1 trkb1 rst1 VDD 0 sar_unit
Xun2 OUTN sn2 trk2 trkb2 rst2 VDD 0 sar_unit
Xun3 OUTN sn3 trk3 trkb3 rst3 VDD 0 sar_unit
Xun4 OUTN sn4 trk4 trkb4 rst4 VDD 0 sar_unit
* Unit k is in use when nu >= k: on_k = min(floor(nu/k), 1).
.param nu=2
.param on1=1 on2={min(floor(nu/2),1)} on3={min(floor(nu/3),1)} on4={min(floor(nu/4),1)}
.param trst=1u ttrk=1.1u tedge=5n
Vrst1 rst1 0 pulse({vdd} {vdd*(1-on1)} {trst} {tedge} {tedge} 1 2)
Vrst2 rst2 0 pulse({vdd} {vdd*(1-on2)} {trst} {tedge} {tedge} 1 2)
Vrst3 rst3 0 pulse({vdd} {vdd*(1-on3)} {trst} {tedge} {tedge} 1 2)
Vrst4 rst4 0 pulse({vdd} {vdd*(1-on4)} {trst} {tedge} {tedge} 1 2)
Vtrk1 trk1 0 pulse(0 {vdd*on1} {ttrk} {tedge} {tedge} 1 2)
Vtrk2 trk2 0 pulse(0 {vdd*on2} {ttrk} {tedge} {tedge} 1 2)
Vtrk3 trk3 0 pulse(0 {vdd*on3} {ttrk} {tedge} {tedge} 1 2)
Vtrk4 trk4 0 pulse(0 {vdd*on4} {ttrk} {tedge} {tedge} 1 2)
Vtrkb1 trkb1 0 pulse({vdd} {vdd*(1-on1)} {ttrk} {tedge} {tedge} 1 2)
Vtrkb2 trkb2 0 pulse({vdd} {vdd*(1-on2)} {ttrk} {tedge} {tedge} 1 2)
Vtrkb3 trkb3 0 pulse({vdd} {vdd*(1-on3)} {ttrk} {tedge} {tedge} 1 2)
Vtrkb4 trkb4 0 pulse({vdd} {vdd*(1-on4)} {ttrk} {tedge} {tedge} 1 2)

* ---- AC current injection for R_out (zero in the transients): 1 A into OUTP or OUTN.
.param injp=0 injn=0
Iinjp 0 ijp dc 0 ac {injp}
Vinjp ijp OUTP 0
Iinjn 0 ijn dc 0 ac {injn}
Vinjn ijn OUTN 0

* Saved: what kedgegain.post reads, and the nodes a designer reads the kick by: the copy
* cascodes' sources xca/xcb and their gates cga/cgb, the copies' degeneration nodes sca1/scb1,
* one I_cm sink unit's degeneration node a side (scmp1/scmn1) and the sinks' shared gate vrep.
.save v(rst1) v(trk1) v(outp) v(outn) v(sp1) v(sn1) i(vinjp) i(vinjn)
.save v(xdut.xcore.xkg.xca) v(xdut.xcore.xkg.xcb) v(xdut.cga) v(xdut.cgb)
.save v(xdut.xcore.xkg.sca1) v(xdut.xcore.xkg.scb1)
.save v(xdut.xcore.xbias.scmp1) v(xdut.xcore.xbias.scmn1) v(xdut.vrep)
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.control
alterparam injp=1
reset
ac lin 1 1k 1k
write rout_p.raw v(outp) i(vinjp)
alterparam injp=0
alterparam injn=1
reset
ac lin 1 1k 1k
write rout_n.raw v(outn) i(vinjn)
alterparam injn=0
foreach n 1 2 4
  alterparam nu=$n
  reset
  tran 10n 41.1u
  write track_{$n}p.raw v(rst1) v(trk1) v(outp) v(outn) v(sp1) v(sn1) v(xdut.xcore.xkg.xca) v(xdut.xcore.xkg.xcb) v(xdut.cga) v(xdut.cgb) v(xdut.xcore.xkg.sca1) v(xdut.xcore.xkg.scb1) v(xdut.xcore.xbias.scmp1) v(xdut.xcore.xbias.scmn1) v(xdut.vrep)
  destroy all
end
.endc
.end
