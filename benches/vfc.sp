VFC transfer, reset timing, ramp and phase outputs
.option method=gear reltol=1e-4

* f1 and the time unit follow the speed pin
.param f1={250k + 750k*speed}
.param unit={(4 - 3*speed)*1u}

* VIN steps, in units of one f1 period, each long enough for three F2 periods
.param t1={3*unit} t2={t1 + 1.6*unit} t3={t2 + 1.6*unit} t4={t3 + 2.2*unit}
.param t5={t4 + 2.6*unit} t6={t5 + 4.5*unit} t7={t6 + 5*unit} t8={t7 + 10*unit}
.param t9={t8 + 22*unit}

* hold test after the sweep, VIN back at VCM
.param th={t9 + 0.2u} tdroop={1.05*unit} tsw={th + tdroop + 0.05u} tp0={tsw + 0.85u}
.param tq={tp0 + 0.3u + 1.5*unit} tend={tq + 0.6u}

* supply, bias enable and speed
vdd vdd 0 {vdd}
vvfc vdd vdd_vfc 0
ven_src en_src 0 {vdd}
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vspeed_src speed_src 0 {speed*vdd}
xspeed_buf speed_src 0 0 vdd vdd speed_pin sky130_fd_sc_hd__buf_1
vspeed_value speed_value 0 {speed}

* VCM and VIN through 1 kOhm, VIN held on CH
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 1k
vin_src vin_src 0 pwl(0 {vdd/2+0.4} {t2} {vdd/2+0.4} {t2+2n} {vdd/2+0.1}
+ {t3} {vdd/2+0.1} {t3+2n} {vdd/2+0.06} {t4} {vdd/2+0.06} {t4+2n} {vdd/2+0.03}
+ {t5} {vdd/2+0.03} {t5+2n} {vdd/2} {t6} {vdd/2} {t6+2n} {vdd/2-0.03}
+ {t7} {vdd/2-0.03} {t7+2n} {vdd/2-0.06} {t8} {vdd/2-0.06} {t8+2n} {vdd/2-0.1}
+ {t9} {vdd/2-0.1} {t9+2n} {vdd/2})
rin vin_src vin 1k
xch vin 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* bias cell, with its other outputs on diode loads
xbias vdd 0 en speed_pin iota1 iota2 iota3 ivi_out icmp_out ipsi_out ios bias
xd1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3 iota3 iota3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd7 ios ios 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
vivi ivi_out ivi 0
vicmp icmp_out icmp 0
vipsi ipsi_out ipsi 0

* hold control
vfh_src fh_src 0 pwl(0 0 {th} 0 {th+2n} {vdd} {tsw+0.8u} {vdd} {tsw+0.8u+2n} 0
+ {tq} 0 {tq+2n} {vdd} {tq+0.5u} {vdd} {tq+0.5u+2n} 0)
xfh_buf fh_src 0 0 vdd vdd fh sky130_fd_sc_hd__buf_1

xvfc vdd_vfc 0 vin vcm speed_pin ivi icmp ipsi fh f2 vb vr vfc

* F2 drives a clockgen input
xf2_load f2 0 0 vdd vdd f2_load sky130_fd_sc_hd__inv_1

* fraction capacitor, first from VR onto VB, then from VB at the trip level onto VR
* The capacitor tracks VB until the next F2 edge, so it leaves VB near the top of
* the ramp and gives VR the largest kick that the fraction branch can give.
vfar_src far_src 0 pwl(0 0 {tsw} 0 {tsw+2n} {vdd} {tsw+0.3u} {vdd} {tsw+0.3u+2n} 0
+ {tq+0.05u} 0 {tq+0.05u+2n} {vdd} {tq+0.45u} {vdd} {tq+0.45u+2n} 0)
vfab_src fab_src 0 pwl(0 0 {tsw+0.35u} 0 {tsw+0.35u+2n} {vdd} {tsw+0.75u} {vdd}
+ {tsw+0.75u+2n} 0)
vpre_src pre_src 0 pwl(0 {vdd} {tp0} {vdd} {tp0+2n} 0 {tq} 0 {tq+2n} {vdd})
varm_src arm_src 0 pwl(0 0 {tp0+0.3u} 0 {tp0+0.3u+2n} {vdd})
vclr_src clr_src 0 pwl(0 0 1u 0 1.002u {vdd})
xfar_buf far_src 0 0 vdd vdd far sky130_fd_sc_hd__buf_1
xfar_inv far 0 0 vdd vdd farb sky130_fd_sc_hd__inv_1
xfab_buf fab_src 0 0 vdd vdd fab sky130_fd_sc_hd__buf_1
xfab_inv fab 0 0 vdd vdd fabb sky130_fd_sc_hd__inv_1
xpre_buf pre_src 0 0 vdd vdd preb sky130_fd_sc_hd__buf_1
xarm_buf arm_src 0 0 vdd vdd arm sky130_fd_sc_hd__buf_1
xclr_buf clr_src 0 0 vdd vdd clrb sky130_fd_sc_hd__buf_1
xarm_ff f2 arm clrb 0 0 vdd vdd armed sky130_fd_sc_hd__dfrtp_1
xtrack_nor armed preb 0 0 vdd vdd track sky130_fd_sc_hd__nor2_1
xtrack_inv track 0 0 vdd vdd trackb sky130_fd_sc_hd__inv_1
xsw_vr vr pa far farb vdd 0 tgate
xsw_vb vb pa fab fabb vdd 0 tgate
xsw_track vb pa track trackb vdd 0 tgate
xcp pa 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

.ic v(xvfc.ct)=0

.control
set num_threads=1
save v(f2) v(xvfc.ct) v(xvfc.vtrip) v(vb) v(vr) v(pa) v(vdd) v(speed_value)
+ i(vvfc) i(vivi) i(vicmp) i(vipsi)

* read the operating conditions from the sources
op
let supply = v(vdd)
let speed = v(speed_value)
let unit = (4 - 3*speed)*1e-6
let tend = 55.05*unit + 2.0e-6
let tstep = 0.5e-9*(4 - 3*speed)
set tend = "$&tend"
set tstep = "$&tstep"

* run the sweep and the hold test
tran $tstep $tend 0 $tstep
let supply = v(vdd)[0]
let speed = v(speed_value)[0]
let f1 = 250e3 + 750e3*speed
let unit = (4 - 3*speed)*1e-6
let half = supply/2
let t1 = 3*unit
let t2 = t1 + 1.6*unit
let t3 = t2 + 1.6*unit
let t4 = t3 + 2.2*unit
let t5 = t4 + 2.6*unit
let t6 = t5 + 4.5*unit
let t7 = t6 + 5*unit
let t8 = t7 + 10*unit
let t9 = t8 + 22*unit
let th = t9 + 0.2e-6
let tdroop = 1.05*unit
let tsw = th + tdroop + 0.05e-6
let tp0 = tsw + 0.85e-6
let tq = tp0 + 0.3e-6 + 1.5*unit
compose starts values $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7 $&t8 $&t9
compose dv_offset values 1.4 1.1 1.06 1.03 1 0.97 0.94 0.9
let dvs = dv_offset - 1
let fail = 0

* measure F2 over two whole periods in each VIN step
let k = 0
while k < 8
  let seg_start = starts[k]
  let seg_end = starts[k+1]
  let dv = dvs[k]
  let first_edge = -1
  let third_edge = -1
  meas tran first_edge when v(f2)=half rise=1 from=$&seg_start to=$&seg_end
  meas tran third_edge when v(f2)=half rise=3 from=$&seg_start to=$&seg_end
  if first_edge < 0 | third_edge < 0
    echo "no two whole F2 periods at dv = $&dv V"
    let fail = 1
  else
    let ratio = 2/(third_edge - first_edge)/f1
    let r{$&k} = ratio
    echo "dv = $&dv V: f2/f1 = $&ratio"
  end
  let k = k + 1
end
if fail = 1
  quit 1
end

* report the transfer
let f2_max_ratio = r0
let f2_high_ratio = r1
let f2_mid_ratio = r4
let f2_low_ratio = r7
echo "f2_low_ratio = $&f2_low_ratio"
echo "f2_mid_ratio = $&f2_mid_ratio"
echo "f2_high_ratio = $&f2_high_ratio"
echo "f2_max_ratio = $&f2_max_ratio"

* fit KVFC over the five steps within VCM +/- 0.06 V
let sum_xy = 0
let sum_xx = 0
let mean_f = (r2 + r3 + r4 + r5 + r6)/5
let k = 2
while k <= 6
  let dv = dvs[k]
  let sum_xy = sum_xy + dv*(r{$&k} - mean_f)
  let sum_xx = sum_xx + dv*dv
  let k = k + 1
end
let kvfc_per_v = sum_xy/sum_xx
echo "kvfc_per_v = $&kvfc_per_v"

* pick the second whole ramp in the VIN = VCM step, clear of the step
let seg_start = t5
let seg_end = t6
let edge_a = -1
let ramp_start = -1
let edge_b = -1
let edge_c = -1
meas tran edge_a when v(f2)=half rise=2 from=$&seg_start to=$&seg_end
meas tran ramp_start when v(f2)=half fall=1 from=$&edge_a to=$&seg_end
meas tran edge_b when v(f2)=half rise=3 from=$&seg_start to=$&seg_end
meas tran edge_c when v(f2)=half rise=4 from=$&seg_start to=$&seg_end
if edge_a < 0 | ramp_start < 0 | edge_b < 0 | edge_c < 0
  echo "no whole ramp at VIN = VCM"
  quit 1
end

* trip and reset levels
let vtrip_v = -1
let vreset = 10
meas tran vtrip_v avg v(xvfc.vtrip) from=$&edge_a to=$&edge_c
meas tran vreset min v(xvfc.ct) from=$&edge_a to=$&edge_b
if vtrip_v < 0 | vreset > 1
  echo "no trip or reset level"
  quit 1
end
let span = vtrip_v - vreset
echo "vtrip_v = $&vtrip_v"
echo "reset level $&vreset V, span $&span V"

* comparator delay, reset and pulse width
let crossing = -1
let back = -1
let f2_fall = -1
let back_level = vreset + 0.01*span
meas tran crossing when v(xvfc.ct)=vtrip_v rise=1 from=$&ramp_start to=$&edge_c
meas tran back when v(xvfc.ct)=back_level fall=1 from=$&edge_b to=$&edge_c
meas tran f2_fall when v(f2)=half fall=1 from=$&edge_b to=$&edge_c
if crossing < 0 | back < 0 | f2_fall < 0
  echo "no trip crossing or reset"
  quit 1
end
if crossing > edge_b | back < edge_b
  echo "F2 rose before CT reached the trip level"
  quit 1
end
let delay_ns = (back - crossing)*1e9
let comparator_ns = (edge_b - crossing)*1e9
let f2_width_ns = (f2_fall - edge_b)*1e9
let dead_ns = (f2_fall - crossing)*1e9
echo "delay_ns = $&delay_ns"
echo "comparator delay $&comparator_ns ns, F2 width $&f2_width_ns ns, ramp stopped $&dead_ns ns"
echo "f2_width_ns = $&f2_width_ns"

* ramp between 10% and 90% against its chord
let t10 = -1
let t90 = -1
let level10 = vreset + 0.1*span
let level90 = vreset + 0.9*span
meas tran t10 when v(xvfc.ct)=level10 rise=1 from=$&ramp_start to=$&edge_b
meas tran t90 when v(xvfc.ct)=level90 rise=1 from=$&ramp_start to=$&edge_b
if t10 < 0 | t90 < 0
  echo "no 10% or 90% point on the ramp"
  quit 1
end
let v10 = -1
let v90 = -1
meas tran v10 find v(xvfc.ct) at=$&t10
meas tran v90 find v(xvfc.ct) at=$&t90
if v10 = -1 | v90 = -1
  echo "no ramp end points"
  quit 1
end
let worst = 0
let k = 1
while k < 16
  let tk = t10 + k*(t90 - t10)/16
  let vk = -1
  meas tran vk find v(xvfc.ct) at=$&tk
  if vk = -1
    echo "no ramp sample"
    quit 1
  end
  let deviation = abs(vk - v10 - k*(v90 - v10)/16)
  if deviation > worst
    let worst = deviation
  end
  let k = k + 1
end
let ramp_nonlin_pct = 100*worst/span
echo "ramp_nonlin_pct = $&ramp_nonlin_pct"

* phase gain from the tracking chains over the same ramp
let vb10 = -1
let vb90 = -1
let vr10 = -1
let vr90 = -1
meas tran vb10 find v(vb) at=$&t10
meas tran vb90 find v(vb) at=$&t90
meas tran vr10 find v(vr) at=$&t10
meas tran vr90 find v(vr) at=$&t90
if vb10 = -1 | vb90 = -1 | vr10 = -1 | vr90 = -1
  echo "no VB or VR sample"
  quit 1
end
let gain = ((vb90 - vr90) - (vb10 - vr10))/(v90 - v10)
let psi_span_v = gain*span
echo "phase gain G = $&gain"
echo "psi_span_v = $&psi_span_v"

* current of the VFC and of the bias currents that it takes, over two periods
let i_vfc = -1
let i_vi = -1
let i_cmp = -1
let i_psi = -1
meas tran i_vfc avg i(vvfc) from=$&edge_a to=$&edge_c
meas tran i_vi avg i(vivi) from=$&edge_a to=$&edge_c
meas tran i_cmp avg i(vicmp) from=$&edge_a to=$&edge_c
meas tran i_psi avg i(vipsi) from=$&edge_a to=$&edge_c
if i_vfc < 0 | i_vi < 0 | i_cmp < 0 | i_psi < 0
  echo "no supply current"
  quit 1
end
let idd_ua = (i_vfc + i_vi + i_cmp + i_psi)*1e6
echo "bias currents IVI $&i_vi A, ICMP $&i_cmp A, IPSI $&i_psi A"
echo "idd_ua = $&idd_ua"

* VB droop while FH is high, then the fraction capacitor on VB and on VR
let vb_a = -1
let vb_b = -1
let t_a = th + 50e-9
let t_b = t_a + tdroop - 50e-9
meas tran vb_a find v(vb) at=$&t_a
meas tran vb_b find v(vb) at=$&t_b
if vb_a = -1 | vb_b = -1
  echo "no held VB"
  quit 1
end
let droop_pct = 100*abs(vb_b - vb_a)/psi_span_v
echo "droop over $&tdroop s: vb_droop_pct = $&droop_pct"
echo "vb_droop_pct = $&droop_pct"

let tol = 0.001*psi_span_v
let on_vb = tsw + 0.35e-6
let end_vb = tsw + 0.74e-6
let on_vr = tq + 0.05e-6
let end_vr = tq + 0.44e-6
let vb_final = -1
let vr_final = -1
let pa_level = -1
let vr_level = -1
meas tran vb_final find v(vb) at=$&end_vb
meas tran vr_final find v(vr) at=$&end_vr
meas tran pa_level find v(pa) at=$&tq
meas tran vr_level find v(vr) at=$&tq
if vb_final = -1 | vr_final = -1 | pa_level = -1 | vr_level = -1
  echo "no settled VB or VR"
  quit 1
end
let kick_share = (pa_level - vr_level)/psi_span_v
echo "fraction capacitor left VB at VR + $&kick_share of the phase span"
if kick_share < 0.8
  echo "the fraction capacitor did not leave VB near the trip level"
  quit 1
end
let vb_error = abs(v(vb) - vb_final)
let vr_error = abs(v(vr) - vr_final)
let vb_settled = -1
let vr_settled = -1
meas tran vb_settled when vb_error=tol fall=last from=$&on_vb to=$&end_vb
meas tran vr_settled when vr_error=tol fall=last from=$&on_vr to=$&end_vr
if vb_settled < 0 | vr_settled < 0
  echo "VB or VR never leaves or reaches its band"
  quit 1
end
let vb_ns = (vb_settled - on_vb)*1e9
let vr_ns = (vr_settled - on_vr)*1e9
let settle_ns = vb_ns
if vr_ns > vb_ns
  let settle_ns = vr_ns
end
echo "0.4 pF settling to 0.1% of the phase span: VB $&vb_ns ns, VR $&vr_ns ns"
echo "vb_settle_ns = $&settle_ns"
quit 0
.endc
.end
