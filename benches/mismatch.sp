* redpoll-bridge mismatch bench
* F2 runs at exactly the balance ratio from the bench, so the charge that the
* loop integrator takes in one integrate half is the error that the loop would
* null by moving f2.
.include benches/lib/integration.spice
.param kx=0 v3off=0 cf3_nom=4.4p dv_nom=0.055
.param vb_level={vdd/2 - 0.2} vr_level={vdd/2 - 0.4}
.include spice/exc_core.spice
.include spice/loop_int.spice
.include benches/lib/sensor.spice
.include benches/lib/core_start.spice
.csparam f1_c={f1} cf3_c={cf3_nom} dv_c={dv_nom} c0_c={c0}

* the core without its VFC
.subckt mismatch_core VDD VSS VCM VREFP VREFN CLK SPEED EN E1 E2 EC F2 QV VB VR HOLDB
xbias VDD VSS ENA SPEED IOTA1 IOTA2 IOTA3 IVI ICMP IPSI IOS bias
xclk VDD VSS CLK SPEED EN PORB F2 QV IOS
+ P1S P1SB P1T P1TB P1TU P1TUB P1TD P1TDB P2S P2SB P2T P2TB P2TU P2TUB P2TD P2TDB
+ SW SWB FH FSEL FP FPB FT FTB FAB FABB FAR FARB AZ AZB ISO ISOB CHS CHSB HOLD HOLDB ENA
+ P1C P1CB P1TL P1TLB P2C P2CB P2TL P2TLB
+ clockgen
xexc VDD VSS VCM VREFP VREFN E1 E2 IOTA1 IOTA2 VB VR
+ P1S P1SB P1T P1TB P1TU P1TUB P1TD P1TDB
+ P2S P2SB P2T P2TB P2TU P2TUB P2TD P2TDB
+ FP FPB FT FTB FAB FABB FAR FARB HOLD HOLDB PORB
+ P1C P1CB P1TL P1TLB P2C P2CB P2TL P2TLB
+ exc_core
xloop VDD VSS VCM EC V3 VCH IOTA3 SW AZ AZB ISO CHS CHSB loop_int
.ends mismatch_core

* swaps at the balance ratio, clear of the guard starts. As in the VFC, Q
* toggles once per swap, just before the F2 pulse, and is held at 0 while
* HOLD is high, so that its parity matches the count of F2 pulses.
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
vq q_s 0 pulse(0 {vdd} {0.3/(ratio*f1)} 1n 1n 8n {1/(ratio*f1)})
xtq q_s qvb holdb 0 0 vbench vbench qv qvb sky130_fd_sc_hd__dfrbp_1
vf2 f2_s 0 pulse(0 {vdd} {0.3/(ratio*f1) + 1e-9} 1n 1n 8n {1/(ratio*f1)})
xbf2 f2_s 0 0 vbench vbench f2 sky130_fd_sc_hd__buf_2
vvb vb_s 0 {vb_level}
rvb vb_s vb 1k
vvr vr_s 0 {vr_level}
rvr vr_s vr 1k
xcore vdd 0 vcm vrefp vrefn clk speed en e1 e2 ec f2 qv vb vr holdb mismatch_core
.save v(xcore.xloop.f3a) v(xcore.xloop.f3b) v(xcore.sw)

.control
set num_threads=1
let t_stop = 9.7 / f1_c

* CF3 voltage before and after the first whole integrate half
set ratios = ( )
foreach point -0.333333333 0 0.333333333
  alterparam kx = $point
  reset
  tran 5n $&t_stop 0 2n
  let mm_rise = -1
  let mm_fall = -1
  meas tran mm_rise when v(xcore.sw)=0.9 rise=1
  meas tran mm_fall when v(xcore.sw)=0.9 fall=1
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
  let mm_cf3 = v(xcore.xloop.f3b) - v(xcore.xloop.f3a)
  meas tran mm_v0 find mm_cf3 at=$&mm_before
  meas tran mm_v1 find mm_cf3 at=$&mm_after
  let mm_kx = $point
  let mm_ideal = (1 + mm_kx) / (1 - mm_kx)
  let mm_c2 = c0_c * (1 - mm_kx)
  let mm_ratio = mm_ideal + (mm_v1 - mm_v0) * cf3_c / (4 * mm_c2 * dv_c)
  set ratios = ( $ratios $&mm_ratio )
end
set ratio_minus = $ratios[1]
set ratio_zero = $ratios[2]
set ratio_plus = $ratios[3]
echo "ratio_minus = $ratio_minus"
echo "ratio_zero = $ratio_zero"
echo "ratio_plus = $ratio_plus"
source benches/lib/ratio_error.ctl
remcirc
.endc
.end
