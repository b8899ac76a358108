kedgegain bias: the bias after a normal power-up, with its start-up released
* The supply, the reference current and the gain pins ramp together from zero in 10 us (a normal
* power-up, PD low), code 7, both inputs at 0.32 V; the run goes on to 200 us. No operating point
* comes first: the bias starts from no current, as on a chip. At the run's end:
*   su_na            the drain current of the start-up device (Xsu in kg_bias, from vbpc to VSS,
*                    gate st), in nA, from a probe copy outside the IP (same model and size)
*                    whose terminals are set to the voltages of Xsu's nodes; |I|, so a current
*                    of either sign counts
*   cascode_margin_mv  the least V_SD - V_DSsat of the I_f feed's source unit and its cascode on
*                    vbpc (side a), the PMOS pair with the least room under vbpc, from probe copies
*                    the same way: vbpc stuck low (the start-up held on) drives the cascode into
*                    triode, vbpc too high starves the unit
*   idd_ua           the mean supply current over the last 50 us (everything from VDD, the
*                    reference's 1 uA included), as the idd bench reads it
*   st_mv, vbpc_from_vdd_mv  notes for the design notes (printed, judged by no row)
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
Ibias IBIAS 0 dc 1u pwl(0 0 10u 1u)
.param code=7
Vinp inp_s 0 dc 0.32
Vinn inn_s 0 dc 0.32
Vtin tin_s 0 dc 0.32
Vtsel tsel_s 0 dc 0
Vpd pd_s 0 dc 0
Vg2 g2_s 0 dc {vdd*b2} pwl(0 0 10u {vdd*b2})
Vg1 g1_s 0 dc {vdd*b1} pwl(0 0 10u {vdd*b1})
Vg0 g0_s 0 dc {vdd*b0} pwl(0 0 10u {vdd*b0})
* probe copies: terminals on their own sources, set from the IP's node voltages after the run
XR_su r_su_d r_su_g r_su_s r_su_b sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 $ Xsu, the start-up device
Vr_su_d r_su_d 0 dc 0
Vr_su_g r_su_g 0 dc 0
Vr_su_s r_su_s 0 dc 0
Vr_su_b r_su_b 0 dc 0
XR_pf r_pf_d r_pf_g r_pf_s r_pf_b sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 $ I_f source unit
Vr_pf_d r_pf_d 0 dc 0
Vr_pf_g r_pf_g 0 dc 0
Vr_pf_s r_pf_s 0 dc 0
Vr_pf_b r_pf_b 0 dc 0
XR_pfc r_pfc_d r_pfc_g r_pfc_s r_pfc_b sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 $ I_f cascode
Vr_pfc_d r_pfc_d 0 dc 0
Vr_pfc_g r_pfc_g 0 dc 0
Vr_pfc_s r_pfc_s 0 dc 0
Vr_pfc_b r_pfc_b 0 dc 0
.save v(vdd) v(ibias) v(outp) v(outn) i(vdd) v(xdut.xcore.vbpc) v(xdut.xcore.xbias.st)
+ v(xdut.xcore.xkg.pfa) v(xdut.xcore.xkg.fba) i(vr_su_d) v(r_pf_s) v(r_pf_d) v(r_pfc_s) v(r_pfc_d)
+ @m.xr_pf.msky130_fd_pr__pfet_01v8[vdsat] @m.xr_pfc.msky130_fd_pr__pfet_01v8[vdsat]
* KLU as the linear solver (this bench has no .noise, which KLU breaks)
.options klu
.control
tran 0.2u 200u
meas tran idd_avg avg i(vdd) from=150u to=200u
let idd_ua = abs(idd_avg)*1e6
echo "idd_ua = $&idd_ua"
let n_ = length(time) - 1
let vdd_ = v(vdd)[n_]
let st_ = v(xdut.xcore.xbias.st)[n_]
let vbpc_ = v(xdut.xcore.vbpc)[n_]
let vbp_ = v(ibias)[n_]
let pfa_ = v(xdut.xcore.xkg.pfa)[n_]
let fba_ = v(xdut.xcore.xkg.fba)[n_]
let st_mv = st_*1e3
echo "st_mv = $&st_mv"
let vbpc_from_vdd_mv = (vdd_ - vbpc_)*1e3
echo "vbpc_from_vdd_mv = $&vbpc_from_vdd_mv"
alter vr_su_d dc = $&vbpc_
alter vr_su_g dc = $&st_
alter vr_pf_d dc = $&pfa_
alter vr_pf_g dc = $&vbp_
alter vr_pf_s dc = $&vdd_
alter vr_pf_b dc = $&vdd_
alter vr_pfc_d dc = $&fba_
alter vr_pfc_g dc = $&vbpc_
alter vr_pfc_s dc = $&pfa_
alter vr_pfc_b dc = $&vdd_
op
let su_na = abs(i(vr_su_d))*1e9
echo "su_na = $&su_na"
let m_pf = (abs(v(r_pf_s) - v(r_pf_d)) - abs(@m.xr_pf.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m_pfc = (abs(v(r_pfc_s) - v(r_pfc_d)) - abs(@m.xr_pfc.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "# I_f unit margin $&m_pf mV, cascode margin $&m_pfc mV"
let cascode_margin_mv = (m_pf + m_pfc - abs(m_pf - m_pfc))/2
echo "cascode_margin_mv = $&cascode_margin_mv"
.endc
.end
