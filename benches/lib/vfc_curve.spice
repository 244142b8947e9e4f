* VFC curve instances for the start state
* Three stand-alone VFCs with their own bias, supply, VCM and inputs, so that
* they share no net with the core. Their supply is switched off once the
* curve has been read.
.param curve_dv1=-0.07 curve_dv2=-0.02 curve_dv3=0.06
.csparam cdv1={curve_dv1} cdv2={curve_dv2} cdv3={curve_dv3}

vcurve vcurve 0 {vdd}
vspeed_curve speed_curve_s 0 {speed*vdd}
xbspeed_curve speed_curve_s 0 0 vcurve vcurve speed_curve sky130_fd_sc_hd__buf_1
vcm_curve vcm_curve_s 0 {vdd/2}
rcm_curve vcm_curve_s vcm_curve 1k
vin_c1 vin_c1s 0 {vdd/2 + curve_dv1}
rin_c1 vin_c1s vin_c1 1k
vin_c2 vin_c2s 0 {vdd/2 + curve_dv2}
rin_c2 vin_c2s vin_c2 1k
vin_c3 vin_c3s 0 {vdd/2 + curve_dv3}
rin_c3 vin_c3s vin_c3 1k

* each VFC loaded like the one in the core
xbias_c1 vcurve 0 vcurve speed_curve ic1_o1 ic1_o2 ic1_o3 ivi_c1 icmp_c1 ipsi_c1 ic1_os bias
xvfc_c1 vcurve 0 vin_c1 vcm_curve speed_curve 0 ivi_c1 icmp_c1 ipsi_c1 0 0 f2c1 qc1 vb_c1 vr_c1 vfc
xld_c1 f2c1 0 0 vcurve vcurve f2c1_b sky130_fd_sc_hd__buf_2
xbias_c2 vcurve 0 vcurve speed_curve ic2_o1 ic2_o2 ic2_o3 ivi_c2 icmp_c2 ipsi_c2 ic2_os bias
xvfc_c2 vcurve 0 vin_c2 vcm_curve speed_curve 0 ivi_c2 icmp_c2 ipsi_c2 0 0 f2c2 qc2 vb_c2 vr_c2 vfc
xld_c2 f2c2 0 0 vcurve vcurve f2c2_b sky130_fd_sc_hd__buf_2
xbias_c3 vcurve 0 vcurve speed_curve ic3_o1 ic3_o2 ic3_o3 ivi_c3 icmp_c3 ipsi_c3 ic3_os bias
xvfc_c3 vcurve 0 vin_c3 vcm_curve speed_curve 0 ivi_c3 icmp_c3 ipsi_c3 0 0 f2c3 qc3 vb_c3 vr_c3 vfc
xld_c3 f2c3 0 0 vcurve vcurve f2c3_b sky130_fd_sc_hd__buf_2
