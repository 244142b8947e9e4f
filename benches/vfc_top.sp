VFC top of range

* A charge tolerance of 0.1 fC and steps of unit/2000, as in the vfc bench:
* under the default tolerance the latch cells ring from one timepoint to the
* next at fast and cold corners and toggle the latch without a comparator edge.
.option klu chgtol=1e-16

* VFC and bias as redpoll_core instantiates them
vdd vdd 0 {vdd}
.param f1={speed > 0.5 ? 1e6 : 250e3}
.param seg={4/f1}
.csparam seg_c={seg} f1_c={f1} vdd_c={vdd}

* logic inputs through hd buffers, VRST released at 100 ns
ven_src en_src 0 {vdd}
xen_buf en_src 0 0 vdd vdd ena sky130_fd_sc_hd__buf_1
vspeed_src speed_src 0 {speed*vdd}
xspeed_buf speed_src 0 0 vdd vdd speed_pin sky130_fd_sc_hd__buf_1
vrst_src rst_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xrst_buf rst_src 0 0 vdd vdd vrst sky130_fd_sc_hd__buf_1
vlow low_src 0 0
xfh_buf low_src 0 0 vdd vdd fh sky130_fd_sc_hd__buf_1
xfsel_buf low_src 0 0 vdd vdd fsel sky130_fd_sc_hd__buf_2

* VCM and VIN through 1 kOhm, VIN held on CH
* After a first segment for the bias start-up, VIN steps to VCM + 0.10, 0.20,
* 0.30 and 0.45 V, then to VDD, one segment each (segments 1 to 5).
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 1k
vin_src vin_src 0 pwl(0 {vdd/2+0.1} {2*seg} {vdd/2+0.1}
+ {2*seg+10n} {vdd/2+0.2} {3*seg} {vdd/2+0.2}
+ {3*seg+10n} {vdd/2+0.3} {4*seg} {vdd/2+0.3}
+ {4*seg+10n} {vdd/2+0.45} {5*seg} {vdd/2+0.45}
+ {5*seg+10n} {vdd})
rin vin_src vch 1k
xch vch 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* bias cell, with the OTA outputs on diode loads as the OTAs have
xbias vdd 0 ena speed_pin iota1 iota2 iota3 ivi icmp ipsi ios bias
xd1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3 iota3 iota3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd7 ios ios 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98

xvfc vdd 0 vch vcm speed_pin vrst ivi icmp ipsi fh fsel f2i qv vb vr vfc

* F2 output buffer and its clockgen input
xf2 f2i 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
xf2_load f2 0 0 vdd vdd f2_load sky130_fd_sc_hd__inv_1

* fraction capacitors
xcf_vb vb 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcf_vr vr 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13

.ic v(xvfc.ca)=0 v(xvfc.cb)=0

.control
set num_threads=1
save v(f2)
let tstop = 6*seg_c
let tmax = 1/(2000*f1_c)
tran $&tmax $&tstop 0 $&tmax uic
set vt_seg = $&seg_c
set vt_f1 = $&f1_c
let vth = vdd_c/2
set vt_vth = $&vth
source benches/lib/vfc_top.ctl
echo "f2_ratio_top = $&vt_top"
echo "f2_ratio_vdd_top = $&vt_vdd"
quit 0
.endc
.end
