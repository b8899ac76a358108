kedgegain headroom: saturation margins of the devices the node-A window rests on, whole circuit
* Two operating points: both inputs at the lowest input voltage, 0.165 V (common mode 0.29 V less
* the 0.125 V peak), at code 7; both at the highest, 0.475 V, at code 0 (the top tap at A, I1 and
* the I_f feed nearest VDD). The IP is probed by node voltages only (its devices may be renumbered
* in an extracted netlist): each listed device has a probe copy here, outside the IP, of the same
* model and finger size as drawn, whose four terminals are set to the voltages of the device's nodes, so the copy
* carries the same current and its [vdsat] is the device's. For each: <name>_sat_mv = |V_DS| -
* |V_DSsat|, in mV. M1's intrinsic gain m1_gain_lo / m1_gain_hi is g_m/g_ds of a copy of the
* self-cascode pair (gate and drain driven in two AC runs, source held), at both inputs. The
* switch drive at the top tap: sw_drive_mv = V_GS - V_T of the code-0 switch (native, in triode).
* margin_mv, the least of the saturation margins, is judged by the row headroom_margin. The probes
* use nets of kg_core itself (the inner nets a bench needs are named there), so that they read the
* same in the schematic and in the extracted core; Mg's source is read at the Mc unit's, the same
* unit at the same current (the two Mg units of a side are interchangeable and the extraction
* names neither).
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param code=7
Vinp inp_s 0 dc 0.165
Vinn inn_s 0 dc 0.165
* probe copies: terminals on their own sources, set from the IP's node voltages below
XR_m1l r_m1l_d r_m1l_g r_m1l_s r_m1l_b sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 $ M1 lower (cascode) device, side a
Vr_m1l_d r_m1l_d 0 dc 0
Vr_m1l_g r_m1l_g 0 dc 0
Vr_m1l_s r_m1l_s 0 dc 0
Vr_m1l_b r_m1l_b 0 dc 0
XR_m1lb r_m1lb_d r_m1lb_g r_m1lb_s r_m1lb_b sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 $ M1 lower device, side b
Vr_m1lb_d r_m1lb_d 0 dc 0
Vr_m1lb_g r_m1lb_g 0 dc 0
Vr_m1lb_s r_m1lb_s 0 dc 0
Vr_m1lb_b r_m1lb_b 0 dc 0
XR_mf r_mf_d r_mf_g r_mf_s r_mf_b sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 $ Mf (folded input, lower)
Vr_mf_d r_mf_d 0 dc 0
Vr_mf_g r_mf_g 0 dc 0
Vr_mf_s r_mf_s 0 dc 0
Vr_mf_b r_mf_b 0 dc 0
XR_mf2 r_mf2_d r_mf2_g r_mf2_s r_mf2_b sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 $ Mf2 (folded input, upper)
Vr_mf2_d r_mf2_d 0 dc 0
Vr_mf2_g r_mf2_g 0 dc 0
Vr_mf2_s r_mf2_s 0 dc 0
Vr_mf2_b r_mf2_b 0 dc 0
XR_mcas r_mcas_d r_mcas_g r_mcas_s r_mcas_b sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 $ Mcas
Vr_mcas_d r_mcas_d 0 dc 0
Vr_mcas_g r_mcas_g 0 dc 0
Vr_mcas_s r_mcas_s 0 dc 0
Vr_mcas_b r_mcas_b 0 dc 0
XR_mg r_mg_d r_mg_g r_mg_s r_mg_b sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 $ Mg (source probed at the Mc unit, the same unit at the same current)
Vr_mg_d r_mg_d 0 dc 0
Vr_mg_g r_mg_g 0 dc 0
Vr_mg_s r_mg_s 0 dc 0
Vr_mg_b r_mg_b 0 dc 0
XR_mc r_mc_d r_mc_g r_mc_s r_mc_b sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 $ Mc
Vr_mc_d r_mc_d 0 dc 0
Vr_mc_g r_mc_g 0 dc 0
Vr_mc_s r_mc_s 0 dc 0
Vr_mc_b r_mc_b 0 dc 0
XR_mccas r_mccas_d r_mccas_g r_mccas_s r_mccas_b sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 $ Mc_cas
Vr_mccas_d r_mccas_d 0 dc 0
Vr_mccas_g r_mccas_g 0 dc 0
Vr_mccas_s r_mccas_s 0 dc 0
Vr_mccas_b r_mccas_b 0 dc 0
XR_ma r_ma_d r_ma_g r_ma_s r_ma_b sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 $ MA (active-cascode amplifier)
Vr_ma_d r_ma_d 0 dc 0
Vr_ma_g r_ma_g 0 dc 0
Vr_ma_s r_ma_s 0 dc 0
Vr_ma_b r_ma_b 0 dc 0
XR_mal r_mal_d r_mal_g r_mal_s r_mal_b sky130_fd_pr__pfet_01v8 W=0.8 L=4 nf=1 $ MAL (its load)
Vr_mal_d r_mal_d 0 dc 0
Vr_mal_g r_mal_g 0 dc 0
Vr_mal_s r_mal_s 0 dc 0
Vr_mal_b r_mal_b 0 dc 0
XR_p3 r_p3_d r_p3_g r_p3_s r_p3_b sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ I3, the device at n3
Vr_p3_d r_p3_d 0 dc 0
Vr_p3_g r_p3_g 0 dc 0
Vr_p3_s r_p3_s 0 dc 0
Vr_p3_b r_p3_b 0 dc 0
XR_icm r_icm_d r_icm_g r_icm_s r_icm_b sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 $ I_cm sink unit
Vr_icm_d r_icm_d 0 dc 0
Vr_icm_g r_icm_g 0 dc 0
Vr_icm_s r_icm_s 0 dc 0
Vr_icm_b r_icm_b 0 dc 0
XR_p1 r_p1_d r_p1_g r_p1_s r_p1_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 $ I1 (source into A)
Vr_p1_d r_p1_d 0 dc 0
Vr_p1_g r_p1_g 0 dc 0
Vr_p1_s r_p1_s 0 dc 0
Vr_p1_b r_p1_b 0 dc 0
XR_pfc r_pfc_d r_pfc_g r_pfc_s r_pfc_b sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 $ I_f cascode
Vr_pfc_d r_pfc_d 0 dc 0
Vr_pfc_g r_pfc_g 0 dc 0
Vr_pfc_s r_pfc_s 0 dc 0
Vr_pfc_b r_pfc_b 0 dc 0
XR_pf r_pf_d r_pf_g r_pf_s r_pf_b sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 $ I_f source
Vr_pf_d r_pf_d 0 dc 0
Vr_pf_g r_pf_g 0 dc 0
Vr_pf_s r_pf_s 0 dc 0
Vr_pf_b r_pf_b 0 dc 0
XR_mcas_hi r_mcas_hi_d r_mcas_hi_g r_mcas_hi_s r_mcas_hi_b sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 $ Mcas
Vr_mcas_hi_d r_mcas_hi_d 0 dc 0
Vr_mcas_hi_g r_mcas_hi_g 0 dc 0
Vr_mcas_hi_s r_mcas_hi_s 0 dc 0
Vr_mcas_hi_b r_mcas_hi_b 0 dc 0
XR_p3_hi r_p3_hi_d r_p3_hi_g r_p3_hi_s r_p3_hi_b sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ I3
Vr_p3_hi_d r_p3_hi_d 0 dc 0
Vr_p3_hi_g r_p3_hi_g 0 dc 0
Vr_p3_hi_s r_p3_hi_s 0 dc 0
Vr_p3_hi_b r_p3_hi_b 0 dc 0
XR_mrep r_mrep_d r_mrep_g r_mrep_s r_mrep_b sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 $ replica sink Mrep
Vr_mrep_d r_mrep_d 0 dc 0
Vr_mrep_g r_mrep_g 0 dc 0
Vr_mrep_s r_mrep_s 0 dc 0
Vr_mrep_b r_mrep_b 0 dc 0
XR_mmcc r_mmcc_d r_mmcc_g r_mmcc_s r_mmcc_b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 $ replica I_Mc cascode
Vr_mmcc_d r_mmcc_d 0 dc 0
Vr_mmcc_g r_mmcc_g 0 dc 0
Vr_mmcc_s r_mmcc_s 0 dc 0
Vr_mmcc_b r_mmcc_b 0 dc 0
XR_mmc r_mmc_d r_mmc_g r_mmc_s r_mmc_b sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ replica I_Mc unit
Vr_mmc_d r_mmc_d 0 dc 0
Vr_mmc_g r_mmc_g 0 dc 0
Vr_mmc_s r_mmc_s 0 dc 0
Vr_mmc_b r_mmc_b 0 dc 0
XR_m1pu r_m1_m r_m1_g r_m1_a r_m1_a sky130_fd_pr__pfet_01v8_lvt W=5 L=4 nf=1 $ M1 pair copy, upper
XR_m1pl r_m1_d r_m1_g r_m1_m r_m1_a sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 $ M1 pair copy, lower (the pair at half scale:
XR_m1pl2 r_m1_d r_m1_g r_m1_m r_m1_a sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1 $ one upper finger over three lower)
XR_m1pl3 r_m1_d r_m1_g r_m1_m r_m1_a sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 nf=1
Vr_m1_g r_m1_g 0 dc 0 ac 0
Vr_m1_a r_m1_a 0 dc 0
Vr_m1_d r_m1_d 0 dc 0 ac 0
XR_sw r_sw_d r_sw_g r_sw_s r_sw_b sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 $ code-0 switch copy
Vr_sw_d r_sw_d 0 dc 0
Vr_sw_g r_sw_g 0 dc 0
Vr_sw_s r_sw_s 0 dc 0
Vr_sw_b r_sw_b 0 dc 0
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.control
* ---- lowest input, code 7
op
set mmin = 1e9
let t_ = v(xdut.xcore.xkg.da)
alter vr_m1l_d dc = $&t_
let t_ = v(xdut.xcore.vip)
alter vr_m1l_g dc = $&t_
let t_ = v(xdut.xcore.xkg.m1a)
alter vr_m1l_s dc = $&t_
let t_ = v(xdut.xcore.xkg.aa)
alter vr_m1l_b dc = $&t_
let t_ = v(xdut.xcore.xkg.db)
alter vr_m1lb_d dc = $&t_
let t_ = v(xdut.xcore.vin)
alter vr_m1lb_g dc = $&t_
let t_ = v(xdut.xcore.xkg.m1b)
alter vr_m1lb_s dc = $&t_
let t_ = v(xdut.xcore.xkg.ab)
alter vr_m1lb_b dc = $&t_
let t_ = v(xdut.xcore.xkg.mfa)
alter vr_mf_d dc = $&t_
let t_ = v(xdut.xcore.vcf)
alter vr_mf_g dc = $&t_
let t_ = v(xdut.xcore.xkg.da)
alter vr_mf_s dc = $&t_
let t_ = 0
alter vr_mf_b dc = $&t_
let t_ = v(xdut.n3a)
alter vr_mf2_d dc = $&t_
let t_ = v(xdut.xcore.vcf2)
alter vr_mf2_g dc = $&t_
let t_ = v(xdut.xcore.xkg.mfa)
alter vr_mf2_s dc = $&t_
let t_ = 0
alter vr_mf2_b dc = $&t_
let t_ = v(xdut.xcore.xkg.fba)
alter vr_mcas_d dc = $&t_
let t_ = v(xdut.cga)
alter vr_mcas_g dc = $&t_
let t_ = v(xdut.xcore.xkg.xa)
alter vr_mcas_s dc = $&t_
let t_ = 0
alter vr_mcas_b dc = $&t_
let t_ = v(xdut.xcore.xkg.xa)
alter vr_mg_d dc = $&t_
let t_ = v(xdut.n3a)
alter vr_mg_g dc = $&t_
let t_ = v(xdut.xcore.xkg.sca1)
alter vr_mg_s dc = $&t_
let t_ = 0
alter vr_mg_b dc = $&t_
let t_ = v(xdut.xcore.xkg.xca)
alter vr_mc_d dc = $&t_
let t_ = v(xdut.n3a)
alter vr_mc_g dc = $&t_
let t_ = v(xdut.xcore.xkg.sca1)
alter vr_mc_s dc = $&t_
let t_ = 0
alter vr_mc_b dc = $&t_
let t_ = v(outp)
alter vr_mccas_d dc = $&t_
let t_ = v(xdut.cga)
alter vr_mccas_g dc = $&t_
let t_ = v(xdut.xcore.xkg.xca)
alter vr_mccas_s dc = $&t_
let t_ = 0
alter vr_mccas_b dc = $&t_
let t_ = v(xdut.cga)
alter vr_ma_d dc = $&t_
let t_ = v(xdut.xcore.xkg.xa)
alter vr_ma_g dc = $&t_
let t_ = 0
alter vr_ma_s dc = $&t_
let t_ = 0
alter vr_ma_b dc = $&t_
let t_ = v(xdut.cga)
alter vr_mal_d dc = $&t_
let t_ = v(ibias)
alter vr_mal_g dc = $&t_
let t_ = v(vdd)
alter vr_mal_s dc = $&t_
let t_ = v(vdd)
alter vr_mal_b dc = $&t_
let t_ = v(xdut.n3a)
alter vr_p3_d dc = $&t_
let t_ = v(xdut.xcore.vb3)
alter vr_p3_g dc = $&t_
let t_ = v(xdut.xcore.xkg.p3a1)
alter vr_p3_s dc = $&t_
let t_ = v(vdd)
alter vr_p3_b dc = $&t_
let t_ = v(outp)
alter vr_icm_d dc = $&t_
let t_ = v(xdut.vrep)
alter vr_icm_g dc = $&t_
let t_ = v(xdut.xcore.xbias.scmp1)
alter vr_icm_s dc = $&t_
let t_ = 0
alter vr_icm_b dc = $&t_
let t_ = v(xdut.xcore.vip)
alter vr_m1_g dc = $&t_
let t_ = v(xdut.xcore.xkg.aa)
alter vr_m1_a dc = $&t_
let t_ = v(xdut.xcore.xkg.da)
alter vr_m1_d dc = $&t_
alter vr_m1_g acmag = 1
alter vr_m1_d acmag = 0
ac lin 1 1k 1k
let ig_ = mag(i(vr_m1_a))
set igv = "$&ig_"
alter vr_m1_g acmag = 0
alter vr_m1_d acmag = 1
ac lin 1 1k 1k
let id_ = mag(i(vr_m1_a))
alter vr_m1_d acmag = 0
let m1_gain_lo = $igv/id_
echo "m1_gain_lo = $&m1_gain_lo"
op
let m1l_sat_mv = (abs(v(xdut.xcore.xkg.da) - v(xdut.xcore.xkg.m1a)) - abs(@m.xr_m1l.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "m1l_sat_mv = $&m1l_sat_mv"
let t_ = ($mmin + m1l_sat_mv - abs($mmin - m1l_sat_mv))/2
set mmin = "$&t_"
let m1lb_sat_mv = (abs(v(xdut.xcore.xkg.db) - v(xdut.xcore.xkg.m1b)) - abs(@m.xr_m1lb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "m1lb_sat_mv = $&m1lb_sat_mv"
let t_ = ($mmin + m1lb_sat_mv - abs($mmin - m1lb_sat_mv))/2
set mmin = "$&t_"
let mf_sat_mv = (abs(v(xdut.xcore.xkg.mfa) - v(xdut.xcore.xkg.da)) - abs(@m.xr_mf.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "mf_sat_mv = $&mf_sat_mv"
let t_ = ($mmin + mf_sat_mv - abs($mmin - mf_sat_mv))/2
set mmin = "$&t_"
let mf2_sat_mv = (abs(v(xdut.n3a) - v(xdut.xcore.xkg.mfa)) - abs(@m.xr_mf2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "mf2_sat_mv = $&mf2_sat_mv"
let t_ = ($mmin + mf2_sat_mv - abs($mmin - mf2_sat_mv))/2
set mmin = "$&t_"
let mcas_sat_mv = (abs(v(xdut.xcore.xkg.fba) - v(xdut.xcore.xkg.xa)) - abs(@m.xr_mcas.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "mcas_sat_mv = $&mcas_sat_mv"
let t_ = ($mmin + mcas_sat_mv - abs($mmin - mcas_sat_mv))/2
set mmin = "$&t_"
let mg_sat_mv = (abs(v(xdut.xcore.xkg.xa) - v(xdut.xcore.xkg.sca1)) - abs(@m.xr_mg.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "mg_sat_mv = $&mg_sat_mv"
let t_ = ($mmin + mg_sat_mv - abs($mmin - mg_sat_mv))/2
set mmin = "$&t_"
let mc_sat_mv = (abs(v(xdut.xcore.xkg.xca) - v(xdut.xcore.xkg.sca1)) - abs(@m.xr_mc.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "mc_sat_mv = $&mc_sat_mv"
let t_ = ($mmin + mc_sat_mv - abs($mmin - mc_sat_mv))/2
set mmin = "$&t_"
let mccas_sat_mv = (abs(v(outp) - v(xdut.xcore.xkg.xca)) - abs(@m.xr_mccas.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "mccas_sat_mv = $&mccas_sat_mv"
let t_ = ($mmin + mccas_sat_mv - abs($mmin - mccas_sat_mv))/2
set mmin = "$&t_"
let ma_sat_mv = (abs(v(xdut.cga) - 0) - abs(@m.xr_ma.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "ma_sat_mv = $&ma_sat_mv"
let t_ = ($mmin + ma_sat_mv - abs($mmin - ma_sat_mv))/2
set mmin = "$&t_"
let mal_sat_mv = (abs(v(xdut.cga) - v(vdd)) - abs(@m.xr_mal.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "mal_sat_mv = $&mal_sat_mv"
let t_ = ($mmin + mal_sat_mv - abs($mmin - mal_sat_mv))/2
set mmin = "$&t_"
let p3_sat_mv = (abs(v(xdut.n3a) - v(xdut.xcore.xkg.p3a1)) - abs(@m.xr_p3.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "p3_sat_mv = $&p3_sat_mv"
let t_ = ($mmin + p3_sat_mv - abs($mmin - p3_sat_mv))/2
set mmin = "$&t_"
let icm_sat_mv = (abs(v(outp) - v(xdut.xcore.xbias.scmp1)) - abs(@m.xr_icm.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "icm_sat_mv = $&icm_sat_mv"
let t_ = ($mmin + icm_sat_mv - abs($mmin - icm_sat_mv))/2
set mmin = "$&t_"
let a_lo_v = v(xdut.xcore.xkg.aa)
echo "a_lo_v = $&a_lo_v"
let d_lo_v = v(xdut.xcore.xkg.da)
echo "d_lo_v = $&d_lo_v"
let n3_lo_v = v(xdut.n3a)
echo "n3_lo_v = $&n3_lo_v"
let x_lo_v = v(xdut.xcore.xkg.xa)
echo "x_lo_v = $&x_lo_v"
* ---- highest input, code 0
alterparam code=0
reset
alter vinp dc=0.475
alter vinn dc=0.475
op
let t_ = v(xdut.xcore.xkg.aa)
alter vr_p1_d dc = $&t_
let t_ = v(xdut.xcore.vg1)
alter vr_p1_g dc = $&t_
let t_ = v(xdut.xcore.xkg.p1a)
alter vr_p1_s dc = $&t_
let t_ = v(vdd)
alter vr_p1_b dc = $&t_
let t_ = v(xdut.xcore.xkg.fba)
alter vr_pfc_d dc = $&t_
let t_ = v(xdut.xcore.vbpc)
alter vr_pfc_g dc = $&t_
let t_ = v(xdut.xcore.xkg.pfa)
alter vr_pfc_s dc = $&t_
let t_ = v(vdd)
alter vr_pfc_b dc = $&t_
let t_ = v(xdut.xcore.xkg.pfa)
alter vr_pf_d dc = $&t_
let t_ = v(ibias)
alter vr_pf_g dc = $&t_
let t_ = v(vdd)
alter vr_pf_s dc = $&t_
let t_ = v(vdd)
alter vr_pf_b dc = $&t_
let t_ = v(xdut.xcore.xkg.fba)
alter vr_mcas_hi_d dc = $&t_
let t_ = v(xdut.cga)
alter vr_mcas_hi_g dc = $&t_
let t_ = v(xdut.xcore.xkg.xa)
alter vr_mcas_hi_s dc = $&t_
let t_ = 0
alter vr_mcas_hi_b dc = $&t_
let t_ = v(xdut.n3a)
alter vr_p3_hi_d dc = $&t_
let t_ = v(xdut.xcore.vb3)
alter vr_p3_hi_g dc = $&t_
let t_ = v(xdut.xcore.xkg.p3a1)
alter vr_p3_hi_s dc = $&t_
let t_ = v(vdd)
alter vr_p3_hi_b dc = $&t_
let t_ = v(xdut.xcore.xcmrep.rep)
alter vr_mrep_d dc = $&t_
let t_ = v(xdut.vrep)
alter vr_mrep_g dc = $&t_
let t_ = v(xdut.xcore.xcmrep.sr1)
alter vr_mrep_s dc = $&t_
let t_ = 0
alter vr_mrep_b dc = $&t_
let t_ = v(xdut.xcore.xcmrep.rep)
alter vr_mmcc_d dc = $&t_
let t_ = v(xdut.xcore.vbn2)
alter vr_mmcc_g dc = $&t_
let t_ = v(xdut.xcore.xcmrep.qm)
alter vr_mmcc_s dc = $&t_
let t_ = 0
alter vr_mmcc_b dc = $&t_
let t_ = v(xdut.xcore.xcmrep.qm)
alter vr_mmc_d dc = $&t_
let t_ = v(xdut.xcore.vbn)
alter vr_mmc_g dc = $&t_
let t_ = 0
alter vr_mmc_s dc = $&t_
let t_ = 0
alter vr_mmc_b dc = $&t_
let t_ = v(xdut.xcore.xkg.fba)
alter vr_sw_d dc = $&t_
let t_ = v(xdut.xcore.s0)
alter vr_sw_g dc = $&t_
let t_ = v(xdut.xcore.xkg.aa)
alter vr_sw_s dc = $&t_
let t_ = 0
alter vr_sw_b dc = $&t_
let t_ = v(xdut.xcore.vip)
alter vr_m1_g dc = $&t_
let t_ = v(xdut.xcore.xkg.aa)
alter vr_m1_a dc = $&t_
let t_ = v(xdut.xcore.xkg.da)
alter vr_m1_d dc = $&t_
alter vr_m1_g acmag = 1
alter vr_m1_d acmag = 0
ac lin 1 1k 1k
let ig_ = mag(i(vr_m1_a))
set igv = "$&ig_"
alter vr_m1_g acmag = 0
alter vr_m1_d acmag = 1
ac lin 1 1k 1k
let id_ = mag(i(vr_m1_a))
alter vr_m1_d acmag = 0
let m1_gain_hi = $igv/id_
echo "m1_gain_hi = $&m1_gain_hi"
op
let p1_sat_mv = (abs(v(xdut.xcore.xkg.aa) - v(xdut.xcore.xkg.p1a)) - abs(@m.xr_p1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "p1_sat_mv = $&p1_sat_mv"
let t_ = ($mmin + p1_sat_mv - abs($mmin - p1_sat_mv))/2
set mmin = "$&t_"
let pfc_sat_mv = (abs(v(xdut.xcore.xkg.fba) - v(xdut.xcore.xkg.pfa)) - abs(@m.xr_pfc.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "pfc_sat_mv = $&pfc_sat_mv"
let t_ = ($mmin + pfc_sat_mv - abs($mmin - pfc_sat_mv))/2
set mmin = "$&t_"
let pf_sat_mv = (abs(v(xdut.xcore.xkg.pfa) - v(vdd)) - abs(@m.xr_pf.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "pf_sat_mv = $&pf_sat_mv"
let t_ = ($mmin + pf_sat_mv - abs($mmin - pf_sat_mv))/2
set mmin = "$&t_"
let mcas_hi_sat_mv = (abs(v(xdut.xcore.xkg.fba) - v(xdut.xcore.xkg.xa)) - abs(@m.xr_mcas_hi.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "mcas_hi_sat_mv = $&mcas_hi_sat_mv"
let t_ = ($mmin + mcas_hi_sat_mv - abs($mmin - mcas_hi_sat_mv))/2
set mmin = "$&t_"
let p3_hi_sat_mv = (abs(v(xdut.n3a) - v(xdut.xcore.xkg.p3a1)) - abs(@m.xr_p3_hi.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "p3_hi_sat_mv = $&p3_hi_sat_mv"
let t_ = ($mmin + p3_hi_sat_mv - abs($mmin - p3_hi_sat_mv))/2
set mmin = "$&t_"
let mrep_sat_mv = (abs(v(xdut.xcore.xcmrep.rep) - v(xdut.xcore.xcmrep.sr1)) - abs(@m.xr_mrep.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "mrep_sat_mv = $&mrep_sat_mv"
let t_ = ($mmin + mrep_sat_mv - abs($mmin - mrep_sat_mv))/2
set mmin = "$&t_"
let mmcc_sat_mv = (abs(v(xdut.xcore.xcmrep.rep) - v(xdut.xcore.xcmrep.qm)) - abs(@m.xr_mmcc.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "mmcc_sat_mv = $&mmcc_sat_mv"
let t_ = ($mmin + mmcc_sat_mv - abs($mmin - mmcc_sat_mv))/2
set mmin = "$&t_"
let mmc_sat_mv = (abs(v(xdut.xcore.xcmrep.qm) - 0) - abs(@m.xr_mmc.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "mmc_sat_mv = $&mmc_sat_mv"
let t_ = ($mmin + mmc_sat_mv - abs($mmin - mmc_sat_mv))/2
set mmin = "$&t_"
let sw_drive_mv = (v(xdut.xcore.s0) - v(xdut.xcore.xkg.aa) - @m.xr_sw.msky130_fd_pr__nfet_03v3_nvt[vth])*1e3
echo "sw_drive_mv = $&sw_drive_mv"
let vdd_a_hi_v = v(vdd) - v(xdut.xcore.xkg.aa)
echo "vdd_a_hi_v = $&vdd_a_hi_v"
let out_cm_v = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm_v"
let margin_mv = $mmin
echo "margin_mv = $&margin_mv"
.endc
.end
