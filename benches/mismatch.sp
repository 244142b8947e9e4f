* redpoll-bridge mismatch bench
* F2 runs at exactly the balance ratio from the bench, so the charge that the
* loop integrator takes in one integrate half is the error that the loop would
* null by moving f2.
.param kx=0 cf3_nom=4.4p dv_nom=0.055
.include benches/lib/rates.spice
.include benches/lib/core.spice
.include benches/lib/sensor.spice
.include benches/lib/core_start.spice
.csparam cf3_c={cf3_nom} dv_c={dv_nom}

* the core without its VFC
.subckt mismatch_core VDD VSS VCM VREFP VREFN SPEED E1 E2 EC QV FSEL VB VR
+ P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R
xphases VDD VSS P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R
+ P1S P1SB P1T P1TB P1C P1CB P1TL P1TLB P1TU P1TUB P1TD P1TDB
+ P2S P2SB P2T P2TB P2C P2CB P2TL P2TLB P2TU P2TUB P2TD P2TDB
+ FP FPB FT FTB FAB FABB FAR FARB SW ISO AZ AZB CHS CHSB FH HOLD HOLDB VRST ENA
+ phases
xbias VDD VSS ENA SPEED IOTA1 IOTA2 IOTA3 IVI ICMP IPSI IOS bias
xexc VDD VSS VCM VREFP VREFN E1 E2 IOTA1 IOTA2 VB VR
+ P1S P1SB P1T P1TB P1TU P1TUB P1TD P1TDB
+ P2S P2SB P2T P2TB P2TU P2TUB P2TD P2TDB
+ FP FPB FT FTB FAB FABB FAR FARB HOLD HOLDB PORB
+ P1C P1CB P1TL P1TLB P2C P2CB P2TL P2TLB
+ exc_core
xloop VDD VSS VCM EC V3 VCH IOTA3 SW AZ AZB ISO CHS CHSB loop_int
xfhd FH VSS VSS VDD VDD FHD sky130_fd_sc_hd__clkdlybuf4s50_1
xvrb VRST VSS VSS VDD VDD VRSTB sky130_fd_sc_hd__inv_1
xfsel FHD QV VRSTB VSS VSS VDD VDD FSELQ sky130_fd_sc_hd__dfrtp_1
xfselo FSELQ VSS VSS VDD VDD FSEL sky130_fd_sc_hd__buf_2
.ends mismatch_core

.subckt mismatch_mixed VDD VSS VCM VREFP VREFN CLK SPEED EN RSTB E1 E2 EC QV VB VR
xcore VDD VSS VCM VREFP VREFN SPEED E1 E2 EC QV FSEL VB VR
+ P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R
+ mismatch_core
ain [CLK RSTB EN SPEED QV FSEL] [dclk drstb den dspeed dqv dfsel] logic_in
alogic [dclk drstb den dspeed dqv dfsel]
+ [dp1s dp1t dp2s dp2t dfp dft dfsign dsw diso daz dchs dfh dhold dvrst dena dawake] clockgen_logic
aout [dp1s dp1t dp2s dp2t dfp dft dfsign dsw diso daz dchs dfh dhold dvrst dena]
+ [P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R] logic_out
.ends mismatch_mixed

* Swaps at the balance ratio, as a VFC released with the core would make them.
* The logic releases the VFC 26.5 clock periods after its first clock edge,
* and the fraction levels carry the phase that such a VFC has at each guard
* start, 42.5 slots after the release.
.param t_release={21n + 26.5*62.5n}
.param t_swap={1/(ratio*f1)}
.param phase_fh={42.5*ratio/16 - floor(42.5*ratio/16)}
.param vr_level={vdd/2 - 0.4}
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
vq q_s 0 pulse(0 {vdd} {t_release + t_swap} 1n 1n {t_swap - 1n} {2*t_swap})
xbq q_s 0 0 vbench vbench qv sky130_fd_sc_hd__buf_2
vf2 f2_s 0 pulse(0 {vdd} {t_release + t_swap} 1n 1n 8n {t_swap})
xbf2 f2_s 0 0 vbench vbench f2 sky130_fd_sc_hd__buf_2
vvb vb_s 0 {vr_level + 0.471*phase_fh}
rvb vb_s vb 1k
vvr vr_s 0 {vr_level}
rvr vr_s vr 1k
xdut vdd 0 vcm vrefp vrefn clk speed en rstb e1 e2 ec qv vb vr mismatch_mixed
.save v(f2) v(xdut.xcore.hold) v(xdut.xcore.sw) v(xdut.xcore.xloop.f3a) v(xdut.xcore.xloop.f3b)
.save v(xdut.xcore.xexc.f1a) v(xdut.xcore.xexc.f1b) v(xdut.xcore.xexc.f2a) v(xdut.xcore.xexc.f2b)

.control
set num_threads=1
set xtrtol=7
set f1_hz = $&f1_c
let vth = vdd_c / 2
set f2_vth = $&vth
let slot = 1 / (16 * f1_c)
let t_first = 176 * slot
let t_stop = 9.7 / f1_c

* held start from a first period at kx = 0
* The settled centres hardly depend on kx, so one first period serves the
* three points.
alterparam kx = 0
reset
echo "running the first period at kx = 0"
tran 5n $&t_first 0
set points = ( -0.333333333 0 0.333333333 )
set starts1 = ( )
set starts2 = ( )
foreach point $points
  let target = (1 + $point) / (1 - $point)
  set hs_target = $&target
  source benches/lib/held_start.ctl
  set starts1 = ( $starts1 $hs_cf1 )
  set starts2 = ( $starts2 $hs_cf2 )
end
echo "settled centres E1 $hs_e1_mv mV, E2 $hs_e2_mv mV"

* one integrate half at each point
set ratios = ( )
foreach k 1 2 3
  alterparam kx = $points[$k]
  alterparam cf1v = $starts1[$k]
  alterparam cf2v = $starts2[$k]
  reset
  echo "running the integrate half at kx = $points[$k]"
  tran 5n $&t_stop 0

  * CF3 voltage before and after the first whole integrate half
  let mm_rise = -1
  let mm_fall = -1
  meas tran mm_rise when v(xdut.xcore.sw)=vth rise=1
  meas tran mm_fall when v(xdut.xcore.sw)=vth fall=1
  if mm_rise lt 0
    echo "mismatch: SW never rose"
    quit 1
  end
  if mm_fall lt mm_rise
    echo "mismatch: SW never fell after its rise"
    quit 1
  end
  let mm_before = mm_rise - 0.3 / f1_c
  let mm_after = mm_fall + 0.5 / f1_c
  let mm_cf3 = v(xdut.xcore.xloop.f3b) - v(xdut.xcore.xloop.f3a)
  meas tran mm_v0 find mm_cf3 at=$&mm_before
  meas tran mm_v1 find mm_cf3 at=$&mm_after
  let kx_p = $points[$k]
  let target = (1 + kx_p) / (1 - kx_p)
  let mm_c2 = c0_c * (1 - kx_p)
  let mm_ratio = target + (mm_v1 - mm_v0) * cf3_c / (4 * mm_c2 * dv_c)
  set ratios = ( $ratios $&mm_ratio )
end
set ratio_minus = $ratios[1]
set ratio_zero = $ratios[2]
set ratio_plus = $ratios[3]
echo "ratio_minus = $ratio_minus"
echo "ratio_zero = $ratio_zero"
echo "ratio_plus = $ratio_plus"
source benches/lib/ratio_error.ctl
.endc
.end
