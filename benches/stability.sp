ota_fc loop gain in each integrator configuration

* supply and tgate drive, one inverter pair for each configuration
vdd vdd 0 {vdd}
vss vss 0 0
vctl ctlsrc 0 0
rctl ctlsrc ctl 50
vctlb ctlbsrc 0 {vdd}
rctlb ctlbsrc ctlb 50
xen_exc1 ctl vss vss vdd vdd en_exc1 sky130_fd_sc_hd__inv_1
xenb_exc1 ctlb vss vss vdd vdd enb_exc1 sky130_fd_sc_hd__inv_1
xen_exc2 ctl vss vss vdd vdd en_exc2 sky130_fd_sc_hd__inv_1
xenb_exc2 ctlb vss vss vdd vdd enb_exc2 sky130_fd_sc_hd__inv_1
xen_loop ctl vss vss vdd vdd en_loop sky130_fd_sc_hd__inv_1
xenb_loop ctlb vss vss vdd vdd enb_loop sky130_fd_sc_hd__inv_1
xen_az ctl vss vss vdd vdd en_az sky130_fd_sc_hd__inv_1
xenb_az ctlb vss vss vdd vdd enb_az sky130_fd_sc_hd__inv_1

* Each loop is broken at the OTA output: vi_* from the output pin (a_*)
* to the load side (x_*), ii_* into x_*.

* excitation integrator 1 in transfer
* The summing nodes have no DC path through the capacitors, so 1 TOhm
* resistors hold their bias far below the loop bandwidth.
vcm_exc1 cmsrc_exc1 0 {vdd/2}
rcm_exc1 cmsrc_exc1 cm_exc1 1k
vref_exc1 refsrc_exc1 0 {vdd/2+0.4}
rref_exc1 refsrc_exc1 ref_exc1 1k
vec_exc1 ecsrc_exc1 0 {vdd/2}
rec_exc1 ecsrc_exc1 ec_exc1 1k
ib_exc1 vdd ib_exc1 6.67u
xota_exc1 vdd vss cm_exc1 sum_exc1 a_exc1 ib_exc1 ota_fc
vi_exc1 a_exc1 x_exc1 0 ac 1
ii_exc1 0 x_exc1 0 ac 0
xcf_exc1 x_exc1 sum_exc1 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xca_exc1 sum_exc1 bot_exc1 sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58
xs1_exc1 bot_exc1 ref_exc1 en_exc1 enb_exc1 vdd vss tgate
xcd_exc1 sum_exc1 cm_exc1 sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
celectrode_exc1 x_exc1 0 10p
csensor_exc1 x_exc1 ec_exc1 2.67p
rdcsum_exc1 x_exc1 sum_exc1 1t

* excitation integrator 2 in transfer, with the fraction capacitor
vcm_exc2 cmsrc_exc2 0 {vdd/2}
rcm_exc2 cmsrc_exc2 cm_exc2 1k
vref_exc2 refsrc_exc2 0 {vdd/2+0.4}
rref_exc2 refsrc_exc2 ref_exc2 1k
vec_exc2 ecsrc_exc2 0 {vdd/2}
rec_exc2 ecsrc_exc2 ec_exc2 1k
ib_exc2 vdd ib_exc2 10u
xota_exc2 vdd vss cm_exc2 sum_exc2 a_exc2 ib_exc2 ota_fc
vi_exc2 a_exc2 x_exc2 0 ac 1
ii_exc2 0 x_exc2 0 ac 0
xcf_exc2 x_exc2 sum_exc2 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xca_exc2 sum_exc2 bot_exc2 sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58
xs2_exc2 bot_exc2 ref_exc2 en_exc2 enb_exc2 vdd vss tgate
xcd_exc2 sum_exc2 cm_exc2 sky130_fd_pr__cap_mim_m3_1 w=2.64 l=2.64
xcfr_exc2 sum_exc2 cm_exc2 sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
celectrode_exc2 x_exc2 0 10p
csensor_exc2 x_exc2 ec_exc2 2.67p
rdcsum_exc2 x_exc2 sum_exc2 1t

* loop integrator in the integrate half
vcm_loop cmsrc_loop 0 {vdd/2}
rcm_loop cmsrc_loop cm_loop 1k
ib_loop vdd ib_loop 10u
xota_loop vdd vss cm_loop inn_loop a_loop ib_loop ota_fc
vi_loop a_loop x_loop 0 ac 1
ii_loop 0 x_loop 0 ac 0
xi3b_loop x_loop f3b_loop en_loop enb_loop vdd vss tgate
xcf3_loop f3a_loop f3b_loop sky130_fd_pr__cap_mim_m3_1 w=46.75 l=46.75
xi3a_loop sum_loop f3a_loop en_loop enb_loop vdd vss tgate
xcaz_loop sum_loop inn_loop sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xs5a_loop ec_loop sums_loop en_loop enb_loop vdd vss tgate
xs5b_loop ec_loop sums_loop en_loop enb_loop vdd vss tgate
xs5c_loop ec_loop sums_loop en_loop enb_loop vdd vss tgate
xrs5_loop sums_loop sum_loop vss sky130_fd_pr__res_high_po W=1 L=5.2
cec_loop ec_loop 0 14p
xch_loop x_loop hold_loop en_loop enb_loop vdd vss tgate
xcapch_loop hold_loop 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
rdcinn_loop x_loop inn_loop 1t
rdcec_loop ec_loop cm_loop 1t

* OTA3 in unity gain during auto-zero
vcm_az cmsrc_az 0 {vdd/2}
rcm_az cmsrc_az cm_az 1k
ib_az vdd ib_az 10u
xota_az vdd vss cm_az inn_az a_az ib_az ota_fc
vi_az a_az x_az 0 ac 1
ii_az 0 x_az 0 ac 0
* as in loop_int: CAZ to the summing node, which the second small gate ties
* to VCM, the summing node's and INN's wire loads, and the 10 pF load that
* loop_int switches onto the output during auto-zero
xaz_az x_az inn_az en_az enb_az vdd vss tgate_small
xcaz_az sum_az inn_az sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xaz2_az sum_az cm_az en_az enb_az vdd vss tgate_small
cw1_az sum_az 0 40f
cw2_az inn_az 0 15f
xazl_az x_az zl_az en_az enb_az vdd vss tgate
xczl_az zl_az 0 sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71

.control
set num_threads=1
set configs = ( exc1 exc2 loop az )
save x_exc1 x_exc2 x_loop x_az i(vi_exc1) i(vi_exc2) i(vi_loop) i(vi_az)

* run the fast currents, then a quarter of them
foreach quarter 0 1
  if $quarter = 1
    alter ib_exc1 dc = 1.6675u
    alter ib_exc2 dc = 2.5u
    alter ib_loop dc = 2.5u
    alter ib_az dc = 2.5u
  end

  * voltage injection
  foreach c $configs
    alter vi_$c ac = 1
    alter ii_$c ac = 0
  end
  ac dec 40 1 10g
  set vplot = $curplot

  * current injection
  foreach c $configs
    alter vi_$c ac = 0
    alter ii_$c ac = 1
  end
  ac dec 40 1 10g

  * combine the two runs (Tian) and read the margin at unity loop gain
  let worst = 1e30
  foreach c $configs
    let tv = -({$vplot}.v(x_$c) + 1)/{$vplot}.v(x_$c)
    let ti = -i(vi_$c)/(i(vi_$c) + 1)
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let loopdb = db(loopgain)
    let loopdeg = cph(loopgain)*180/pi
    if loopdb[0] < 20
      echo "stability: loop gain of $c is below 20 dB at 1 Hz"
      quit 1
    end
    let unity = 1e30
    meas ac unity when loopdb=0 fall=1
    if unity > 1e29
      echo "stability: no unity crossing for $c"
      quit 1
    end
    let phase = 1e30
    meas ac phase find loopdeg at=unity
    if phase > 1e29
      echo "stability: no phase for $c"
      quit 1
    end
    let margin = 180 + phase
    if margin < worst
      let worst = margin
    end
    let unity_mhz = unity/1e6
    if $quarter = 0
      echo "pm_$c = $&margin"
      echo "unity_{$c}_mhz = $&unity_mhz"
    else
      echo "pm_{$c}_slow = $&margin"
      echo "unity_{$c}_slow_mhz = $&unity_mhz"
    end
  end
  if $quarter = 0
    echo "phase_margin_deg = $&worst"
  else
    echo "phase_margin_slow_deg = $&worst"
  end
end
quit 0
.endc
.end
