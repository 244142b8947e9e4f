VFC transfer, restart, phase readout and hold

* A charge tolerance of 0.1 fC, as in the whole-circuit decks, brings the
* standard cells' internal nodes under the truncation-error control; the steps
* are also bounded by tmax in each run below (design notes).
.option klu chgtol=1e-16

* one f1 period, and the schedule that the control script sets per run
* Hold times are split into whole microseconds and a remainder, because alterparam
* receives numbers printed to six digits and the swap cases need picoseconds.
.param tunit={(4 - 3*speed)*1u}
.param tseg=1 trst=1
.param h1c=1 h2c=2 h3c=3 h4c=4 h5c=5 h6c=6 h1f=0 h2f=0 h3f=0 h4f=0 h5f=0 h6f=0
.param h1={h1c+h1f} h2={h2c+h2f} h3={h3c+h3f} h4={h4c+h4f} h5={h5c+h5f} h6={h6c+h6f}
.param hw=0.4u hwl=6.3u sdel=5n swin=250n

* supply and logic inputs through hd buffers
vdd vdd 0 {vdd}
vvfc vdd vdd_vfc 0
ven_src en_src 0 {vdd}
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vspeed_src speed_src 0 {speed*vdd}
xspeed_buf speed_src 0 0 vdd vdd speed_pin sky130_fd_sc_hd__buf_1
vspeed_value speed_value 0 {speed}
vrst_src rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd} {trst+2*tunit} {vdd} {trst+2*tunit+1n} 0)
xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
vrb_src rb_src 0 {vdd}
xrb_buf rb_src 0 0 vdd vdd rb sky130_fd_sc_hd__buf_1

* VCM and VIN through 1 kOhm, VIN held on 2 pF
* The transfer run steps VIN from tseg on to -0.05 V, -0.1 V, VSS, +0.05 V, +0.1 V, VDD and back to VCM.
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 1k
vin_src vin_src 0 pwl(0 {vdd/2} {tseg+3*tunit} {vdd/2}
+ {tseg+3*tunit+10n} {vdd/2-0.05} {tseg+8*tunit} {vdd/2-0.05}
+ {tseg+8*tunit+10n} {vdd/2-0.1} {tseg+24*tunit} {vdd/2-0.1}
+ {tseg+24*tunit+10n} 0 {tseg+40*tunit} 0
+ {tseg+40*tunit+10n} {vdd/2+0.05} {tseg+43*tunit} {vdd/2+0.05}
+ {tseg+43*tunit+10n} {vdd/2+0.1} {tseg+45.5*tunit} {vdd/2+0.1}
+ {tseg+45.5*tunit+10n} {vdd} {tseg+48*tunit} {vdd}
+ {tseg+48*tunit+10n} {vdd/2})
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

* hold pulses, each followed by a fraction sample window
vfh_src fh_src 0 pwl(0 0 {h1} 0 {h1+0.1n} {vdd} {h1+hw} {vdd} {h1+hw+0.1n} 0
+ {h2} 0 {h2+0.1n} {vdd} {h2+hw} {vdd} {h2+hw+0.1n} 0
+ {h3} 0 {h3+0.1n} {vdd} {h3+hw} {vdd} {h3+hw+0.1n} 0
+ {h4} 0 {h4+0.1n} {vdd} {h4+hw} {vdd} {h4+hw+0.1n} 0
+ {h5} 0 {h5+0.1n} {vdd} {h5+hw} {vdd} {h5+hw+0.1n} 0
+ {h6} 0 {h6+0.1n} {vdd} {h6+hwl} {vdd} {h6+hwl+0.1n} 0)
xfh_buf fh_src 0 0 vdd vdd fh sky130_fd_sc_hd__buf_1
vsmp_src smp_src 0 pwl(0 0 {h1+sdel} 0 {h1+sdel+0.1n} {vdd} {h1+sdel+swin} {vdd} {h1+sdel+swin+0.1n} 0
+ {h2+sdel} 0 {h2+sdel+0.1n} {vdd} {h2+sdel+swin} {vdd} {h2+sdel+swin+0.1n} 0
+ {h3+sdel} 0 {h3+sdel+0.1n} {vdd} {h3+sdel+swin} {vdd} {h3+sdel+swin+0.1n} 0
+ {h4+sdel} 0 {h4+sdel+0.1n} {vdd} {h4+sdel+swin} {vdd} {h4+sdel+swin+0.1n} 0
+ {h5+sdel} 0 {h5+sdel+0.1n} {vdd} {h5+sdel+swin} {vdd} {h5+sdel+swin+0.1n} 0
+ {h6+sdel} 0 {h6+sdel+0.1n} {vdd} {h6+sdel+swin} {vdd} {h6+sdel+swin+0.1n} 0)
xsmp_buf smp_src 0 0 vdd vdd smp sky130_fd_sc_hd__buf_1
xsmp_inv smp 0 0 vdd vdd smpb sky130_fd_sc_hd__inv_1

* FSEL flop, clocked a few ns after FH as in clockgen
xclk_dly1 fh 0 0 vdd vdd fh_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xclk_dly2 fh_dly1 0 0 vdd vdd fh_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xclk_dly3 fh_dly2 0 0 vdd vdd fh_dly3 sky130_fd_sc_hd__dlygate4sd3_1
xclk_dly4 fh_dly3 0 0 vdd vdd fclk sky130_fd_sc_hd__dlygate4sd3_1
xfsel_ff fclk q rb 0 0 vdd vdd fsel sky130_fd_sc_hd__dfrtp_1

xvfc vdd_vfc 0 vin vcm speed_pin rst ivi icmp ipsi fh fsel f2 q vb vr vfc

* F2 drives a clockgen input, Q drives the flop
xf2_load f2 0 0 vdd vdd f2_load sky130_fd_sc_hd__inv_1

* fraction capacitors, precharged to VDD between samples
xsw_vb vb pb smp smpb vdd 0 tgate
xpre_vb pb vdd smpb smp vdd 0 tgate
xcf_vb pb 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xsw_vr vr pr smp smpb vdd 0 tgate
xpre_vr pr vdd smpb smp vdd 0 tgate
xcf_vr pr 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* every run starts with both timing capacitors at VDD
.ic v(xvfc.ca)={vdd} v(xvfc.cb)={vdd}

.control
set num_threads=1
save v(f2) v(q) v(fh) v(fh_src) v(fclk) v(fsel) v(smp) v(vb) v(vr) v(vdd) v(speed_value)
+ v(xvfc.ca) v(xvfc.cb) v(xvfc.vtrip)
+ i(vvfc) i(vivi) i(vicmp) i(vipsi)

* read the operating conditions from a short run, since a plain op finds no DC
* solution for the floating timing capacitors
tran 1n 2n
let supply = v(vdd)[0]
let speed = v(speed_value)[0]
let unit = (4 - 3*speed)*1e-6
let tmax = unit/2000
* Run long enough for nine swaps at f2/f1 near 1.0, the VCM rate at slow
* transistors, high passives and 85 C.
let tend = 11*unit
set tmax = "$&tmax"
set free_end = "$&tend"

* free run at VCM from both capacitors at VDD
* Reset first, so that this run and the swap cases start from the same solution.
reset
tran $tmax $free_end 0 $tmax
set free_plot = "$curplot"
let supply = v(vdd)[0]
let speed = v(speed_value)[0]
let unit = (4 - 3*speed)*1e-6
let half = supply/2

* F2 edges in the first four f1 periods
let window = time lt 4*unit
let high = (v(f2) gt half)*window
let n = length(high)
let rises = high[1,n-1] - high[0,n-2]
let restart_edges = mean(rises gt 0.5)*(n - 1)
echo "restart_edges = $&restart_edges"
if restart_edges < 3
  echo "the VFC did not restart from both capacitors at VDD"
  quit 1
end

* swap times, the Q edges
let k = 1
while k <= 9
  let s{$&k} = -1
  meas tran s{$&k} when v(q)=half cross=$&k
  let swap_time = s{$&k}
  if swap_time < 0
    echo "no swap $&k in the free run"
    quit 1
  end
  let k = k + 1
end
let pair = s8 - s6

* residue, the ramp time less the trip level over the slope, for swaps 6 to 8
let worst_residue = 0
let k = 6
while k <= 7
  let kn = k + 1
  let ts = s{$&k}
  let te = s{$&kn}
  let tm = ts + 0.5*(te - ts)
  let t30 = ts + 0.3*(te - ts)
  let t70 = ts + 0.7*(te - ts)
  let qmid = -99
  let v30 = -1
  let v70 = -1
  let vt = -1
  meas tran qmid find v(q) at=$&tm
  if qmid < half
    meas tran v30 find v(xvfc.ca) at=$&t30
    meas tran v70 find v(xvfc.ca) at=$&t70
  else
    meas tran v30 find v(xvfc.cb) at=$&t30
    meas tran v70 find v(xvfc.cb) at=$&t70
  end
  meas tran vt avg v(xvfc.vtrip) from=$&ts to=$&te
  if qmid < -1 | v30 < 0 | v70 <= v30 | vt < 0
    echo "no clean ramp from swap $&k to $&kn"
    quit 1
  end
  let slope = (v70 - v30)/(t70 - t30)
  let residue = (te - ts) - vt/slope
  echo "ramp from swap $&k: $&ts to $&te s, slope $&slope V/s, trip level $&vt V, residue $&residue s"
  if abs(residue) > abs(worst_residue)
    let worst_residue = residue
  end
  let k = k + 1
end
let psi_residue_ns = worst_residue*1e9
echo "vtrip_v = $&vt"
echo "psi_residue_ns = $&psi_residue_ns"

* supply current over one pair of ramps, with the bias currents that the VFC takes
let i_vfc = -1
let i_vi = -1
let i_cmp = -1
let i_psi = -1
meas tran i_vfc avg i(vvfc) from=$&s6 to=$&s8
meas tran i_vi avg i(vivi) from=$&s6 to=$&s8
meas tran i_cmp avg i(vicmp) from=$&s6 to=$&s8
meas tran i_psi avg i(vipsi) from=$&s6 to=$&s8
if i_vfc < 0 | i_vi < 0 | i_cmp < 0 | i_psi < 0
  echo "no supply current"
  quit 1
end
let idd_ua = (i_vfc + i_vi + i_cmp + i_psi)*1e6
echo "bias currents IVI $&i_vi A, ICMP $&i_cmp A, IPSI $&i_psi A"
echo "idd_ua = $&idd_ua"

* F2 pulse width
let f2_rise = -1
let f2_fall = -1
meas tran f2_rise when v(f2)=half rise=1 from=$&s6
meas tran f2_fall when v(f2)=half fall=1 from=$&f2_rise
if f2_rise < 0 | f2_fall < f2_rise
  echo "no F2 pulse"
  quit 1
end
let f2_width_ns = (f2_fall - f2_rise)*1e9
echo "f2_width_ns = $&f2_width_ns"

* transfer run, VIN steps after four f1 periods at VCM
let tseg = unit
let trst = tseg + 49*unit
let tend = trst + 5*unit
set tseg = "$&tseg"
set trst = "$&trst"
set tend = "$&tend"
alterparam tseg = $tseg
alterparam trst = $trst
reset
tran $tmax $tend 0 $tmax
let supply = v(vdd)[0]
let speed = v(speed_value)[0]
let unit = (4 - 3*speed)*1e-6
let half = supply/2
let tseg = unit
let trst = tseg + 49*unit

* one whole F2 period in each VIN segment, between its first two rises, so
* that f2/f1 down to 0.13 fits into the 16-unit segments at slow, hot corners
compose seg_start values 0 3 8 24 40 43 45.5
compose seg_end values 3 8 24 40 43 45.5 48
let k = 0
while k < 7
  let ta = tseg + seg_start[k]*unit
  if k = 0
    let ta = unit
  end
  let tb = tseg + seg_end[k]*unit
  let e1 = -1
  let e2 = -1
  meas tran e1 when v(f2)=half rise=1 from=$&ta to=$&tb
  meas tran e2 when v(f2)=half rise=2 from=$&ta to=$&tb
  if e1 < 0 | e2 <= e1
    echo "no whole F2 period in VIN segment $&k"
    quit 1
  end
  let r{$&k} = unit/(e2 - e1)
  let k = k + 1
end
let kvfc = (r4 - r1)/0.1
echo "f2_ratio_m100 = $&r2"
echo "f2_ratio_m50 = $&r1"
echo "f2_ratio_0 = $&r0"
echo "f2_ratio_p50 = $&r4"
echo "f2_ratio_p100 = $&r5"
echo "f2_ratio_vss = $&r3"
echo "f2_ratio_vdd = $&r6"
echo "kvfc = $&kvfc"

* RST holds both capacitors at reset and Q low, and the VFC resumes after it
let ra = trst + 0.5*unit
let rb = trst + 2*unit
let ca_rst = -1
let cb_rst = -1
let q_rst = -1
let resume = -1
meas tran ca_rst max v(xvfc.ca) from=$&ra to=$&rb
meas tran cb_rst max v(xvfc.cb) from=$&ra to=$&rb
meas tran q_rst max v(q) from=$&ra to=$&rb
meas tran resume when v(f2)=half rise=2 from=$&rb
if ca_rst < -0.5 | cb_rst < -0.5 | q_rst < -0.5 | resume < 0
  echo "no RST check"
  quit 1
end
let rst_cap_mv = 1000*ca_rst
if cb_rst > ca_rst
  let rst_cap_mv = 1000*cb_rst
end
echo "rst_cap_mv = $&rst_cap_mv"
echo "rst_q_v = $&q_rst"

* phase run, holds at 0.1 to 0.9 of a ramp after every third swap from swap 4 on, so
* that both capacitors are read
let ramp = {$free_plot}.pair/2
compose hold_at values 1 2 3 4 5 6
let hold_at[0] = {$free_plot}.s4 + 0.1*ramp
let hold_at[1] = {$free_plot}.s7 + 0.3*ramp
let hold_at[2] = {$free_plot}.s4 + 6.5*ramp
let hold_at[3] = {$free_plot}.s4 + 9.7*ramp
let hold_at[4] = {$free_plot}.s4 + 12.9*ramp
let hold_at[5] = {$free_plot}.s4 + 16.5*ramp
let tend = hold_at[5] + 6.5e-6
set tend = "$&tend"
let k = 0
while k < 6
  let kp = k + 1
  let whole = floor(hold_at[k]*1e6)*1e-6
  let rest = hold_at[k] - whole
  set hc = "$&whole"
  set hf = "$&rest"
  alterparam h{$&kp}c = $hc
  alterparam h{$&kp}f = $hf
  let k = k + 1
end
alterparam tseg = 1
alterparam trst = 1

* Use finer steps for the phase run. Inside one 0.86 ns step across a swap the
* select flop's master latch flipped with its clock steady high, which read as
* a droop of 49% (tt, fast speed); steps of unit/5000 keep the flop.
let tmax_phase = unit/5000
set tmax_phase = "$&tmax_phase"
reset
tran $tmax_phase $tend 0 $tmax_phase
let supply = v(vdd)[0]
let half = supply/2

* FH buffer delay, the flop's clock delay, and the swap shift that the first hold leaves
let fh_src_edge = -1
let fh_edge = -1
let clk_edge = -1
meas tran fh_src_edge when v(fh_src)=half rise=1
meas tran fh_edge when v(fh)=half rise=1
meas tran clk_edge when v(fclk)=half rise=1
let shifted = -1
meas tran shifted when v(q)=half cross=5
if fh_src_edge < 0 | fh_edge < fh_src_edge | clk_edge < fh_edge | shifted < 0
  echo "no FH or flop clock edge"
  quit 1
end
let hold_shift_ns = (shifted - {$free_plot}.s5)*1e9
echo "hold_shift_ns = $&hold_shift_ns"
let fh_delay = fh_edge - fh_src_edge
let clk_delay = clk_edge - fh_edge
echo "FH buffer delay $&fh_delay s, FH to flop clock $&clk_delay s"

* held VB - VR against the time since the last swap
* Readings average over eight time steps, because trapezoidal integration leaves a
* point-to-point ringing of about 0.4 mV on VB after each swap.
let span = 8*$tmax
let sum_t = 0
let sum_v = 0
let sum_tt = 0
let sum_tv = 0
let sum_ramp = 0
compose tau values 0 0 0 0 0
compose reading values 0 0 0 0 0
let k = 0
while k < 5
  let kp = k + 1
  let tf = -1
  let tsw = -1
  let tnx = -1
  let ws = -1
  meas tran tf when v(fh)=half rise=$&kp
  meas tran tsw when v(q)=half cross=last from=0 to=$&tf
  meas tran tnx when v(q)=half cross=1 from=$&tf
  meas tran ws when v(smp)=half rise=$&kp
  if tf < 0 | tsw < 0 | tnx < 0 | ws < 0
    echo "no swap around hold $&kp"
    quit 1
  end
  let we = ws + 240e-9
  let wa = we - span
  let vb_end = -1
  let vr_end = -1
  let sel = -1
  meas tran vb_end avg v(vb) from=$&wa to=$&we
  meas tran vr_end avg v(vr) from=$&wa to=$&we
  meas tran sel find v(fsel) at=$&we
  if vb_end < 0 | vr_end < 0 | sel < -0.5
    echo "no held reading at hold $&kp"
    quit 1
  end
  let tau[k] = tf - tsw
  let reading[k] = vb_end - vr_end
  let sum_t = sum_t + tau[k]
  let sum_v = sum_v + reading[k]
  let sum_tt = sum_tt + tau[k]*tau[k]
  let sum_tv = sum_tv + tau[k]*reading[k]
  let sum_ramp = sum_ramp + (tnx - tsw)
  let tau_k = tau[k]
  let reading_k = reading[k]
  echo "hold $&kp: FH $&tau_k s after a swap, FSEL $&sel V, VB - VR = $&reading_k V"
  let k = k + 1
end
let b = (5*sum_tv - sum_t*sum_v)/(5*sum_tt - sum_t*sum_t)
let a = (sum_v - b*sum_t)/5
let vfull_v = b*sum_ramp/5
let phase_offset = a/vfull_v
let psi_nonlin_pct = 100*vecmax(abs(reading - a - b*tau))/vfull_v
echo "vfull_v = $&vfull_v"
echo "phase_offset = $&phase_offset"
echo "psi_nonlin_pct = $&psi_nonlin_pct"

* settling of VB and VR on the fraction capacitors, precharged to VDD, from averages
* every 10 ns of the window against the average at its end
let tol = 0.001*vfull_v
let worst_settle = 0
let k = 1
while k <= 5
  let ws = -1
  meas tran ws when v(smp)=half rise=$&k
  if ws < 0
    echo "no sample window $&k"
    quit 1
  end
  let we = ws + 240e-9
  let wa = we - span
  let vb_end = -1
  let vr_end = -1
  meas tran vb_end avg v(vb) from=$&wa to=$&we
  meas tran vr_end avg v(vr) from=$&wa to=$&we
  if vb_end < 0 | vr_end < 0
    echo "no end of sample window $&k"
    quit 1
  end
  let settled = 240e-9
  let n = 22
  let inside = 1
  while n >= 1 & inside > 0
    let ta = ws + n*10e-9 - span
    let tb = ws + n*10e-9
    let vb_at = -1
    let vr_at = -1
    meas tran vb_at avg v(vb) from=$&ta to=$&tb
    meas tran vr_at avg v(vr) from=$&ta to=$&tb
    if vb_at < 0 | vr_at < 0
      echo "no sample in window $&k"
      quit 1
    end
    if abs(vb_at - vb_end) > tol | abs(vr_at - vr_end) > tol
      let inside = 0
    else
      let settled = n*10e-9
    end
    let n = n - 1
  end
  if settled > worst_settle
    let worst_settle = settled
  end
  let k = k + 1
end
let settle_ns = worst_settle*1e9
echo "settle_ns = $&settle_ns"

* droop over 6 us of hold
let ws = -1
let tf = -1
meas tran ws when v(smp)=half rise=6
meas tran tf when v(fh)=half rise=6
if ws < 0 | tf < 0
  echo "no long hold"
  quit 1
end
let t_a = ws + 240e-9
let t_b = tf + 6.24e-6
let vb_a = -1
let vr_a = -1
let vb_b = -1
let vr_b = -1
let t_a0 = t_a - span
let t_b0 = t_b - span
meas tran vb_a avg v(vb) from=$&t_a0 to=$&t_a
meas tran vr_a avg v(vr) from=$&t_a0 to=$&t_a
meas tran vb_b avg v(vb) from=$&t_b0 to=$&t_b
meas tran vr_b avg v(vr) from=$&t_b0 to=$&t_b
if vb_a < 0 | vr_a < 0 | vb_b < 0 | vr_b < 0
  echo "no droop readings"
  quit 1
end
let droop_pct = 100*abs((vb_b - vr_b) - (vb_a - vr_a))/vfull_v
echo "droop_pct = $&droop_pct"
set phase_plot = "$curplot"

* swaps 0.5 ns either side of the FH rise and of the flop clock, one run each
* A short free run with a 0.5 ns step places swap 4, and each case repeats it with
* the same step and stop time, because the swap times move by up to 2 ns with the
* stop time and the step under the default tolerances. The FH rise itself delays a
* swap that follows it by up to 0.5 ns.
alterparam h1c = 1
alterparam h2c = 2
alterparam h3c = 3
alterparam h4c = 4
alterparam h5c = 5
alterparam h6c = 6
alterparam h1f = 0
alterparam h2f = 0
alterparam h3f = 0
alterparam h4f = 0
alterparam h5f = 0
alterparam h6f = 0
* Stop one pair of ramps after swap 4, so that slow corners still reach it.
let case_stop = {$free_plot}.s4 + {$free_plot}.pair
set case_end = "$&case_stop"
reset
tran 0.5n $case_end 0 0.5n
set place_plot = "$curplot"
let supply = v(vdd)[0]
let half = supply/2
let s4 = -1
meas tran s4 when v(q)=half cross=4
if s4 < 0
  echo "no swap 4 in the short free run"
  quit 1
end
foreach case 0 1 2 3
  let index = $case
  let late = index - 2*floor(index/2)
  let on_clock = floor(index/2)
  let target = {$place_plot}.s4 + 1e-9*(0.5 - late) - on_clock*{$phase_plot}.clk_delay - {$phase_plot}.fh_delay
  let whole = floor(target*1e6)*1e-6
  let rest = target - whole
  set hc = "$&whole"
  set hf = "$&rest"
  alterparam h1c = $hc
  alterparam h1f = $hf
  reset
  tran 0.5n $case_end 0 0.5n
  set case_plot_$case = "$curplot"
  let index = $case
  let late = index - 2*floor(index/2)
  let on_clock = floor(index/2)
  let supply = v(vdd)[0]
  let half = supply/2
  let tf = -1
  let tc = -1
  let tsw = -1
  let ws = -1
  meas tran tf when v(fh)=half rise=1
  meas tran tc when v(fclk)=half rise=1
  meas tran tsw when v(q)=half cross=4
  meas tran ws when v(smp)=half rise=1
  if tf < 0 | tc < 0 | tsw < 0 | ws < 0
    echo "no swap in case $case"
    quit 1
  end
  let we = ws + 240e-9
  let wa = we - 4e-9
  let vb_end = -1
  let vr_end = -1
  let sel = -1
  meas tran vb_end avg v(vb) from=$&wa to=$&we
  meas tran vr_end avg v(vr) from=$&wa to=$&we
  meas tran sel find v(fsel) at=$&we
  let q_now = -99
  meas tran q_now find v(q) at=$&we
  if vb_end < 0 | vr_end < 0 | sel < -0.5 | q_now < -1
    echo "no reading in case $case"
    quit 1
  end
  let psi = (vb_end - vr_end)/{$phase_plot}.vfull_v
  let to_fh = (tsw - tf)*1e9
  let to_clk = (tsw - tc)*1e9
  let placed = to_fh*(1 - on_clock) + to_clk*on_clock
  echo "swap case $case: swap $&to_fh ns after FH, $&to_clk ns after the flop clock, FSEL $&sel V, Q $&q_now V, psi $&psi"
  if (placed - late + 0.5)*(late - 0.5) > 0.5 | (placed - late + 0.5)*(late - 0.5) < -0.225
    echo "swap case $case fell outside 0.05 to 1.5 ns on its side"
    quit 1
  end
  let selected_b = sel gt half
  let starting = (sel gt half) eq (q_now gt half)
  let bad = 0
  if starting
    if abs(psi) > 0.05
      let bad = 1
    end
  else
    if psi < 0.9 | psi > 1.05
      let bad = 1
    end
  end
end
* FSEL picks the capacitor that starts (psi near 0) or the one that ends (near 1)
let psi_swap_before_fh = {$case_plot_0}.psi
let psi_swap_after_fh = {$case_plot_1}.psi
let psi_swap_before_clk = {$case_plot_2}.psi
let psi_swap_after_clk = {$case_plot_3}.psi
let starting_swap_before_fh = {$case_plot_0}.starting
let starting_swap_after_fh = {$case_plot_1}.starting
let starting_swap_before_clk = {$case_plot_2}.starting
let starting_swap_after_clk = {$case_plot_3}.starting
echo "psi_swap_before_fh = $&psi_swap_before_fh"
echo "psi_swap_after_fh = $&psi_swap_after_fh"
echo "psi_swap_before_clk = $&psi_swap_before_clk"
echo "psi_swap_after_clk = $&psi_swap_after_clk"
echo "starting_swap_before_fh = $&starting_swap_before_fh"
echo "starting_swap_after_fh = $&starting_swap_after_fh"
echo "starting_swap_before_clk = $&starting_swap_before_clk"
echo "starting_swap_after_clk = $&starting_swap_after_clk"
let swap_cases_inconsistent = {$case_plot_0}.bad + {$case_plot_1}.bad + {$case_plot_2}.bad + {$case_plot_3}.bad
echo "swap_cases_inconsistent = $&swap_cases_inconsistent"
quit 0
.endc
.end
