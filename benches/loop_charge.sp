loop integrator switch charge
* The loop integrator alone, with no packet: S5 takes EC to the summing node
* at 1 us and parks it again at 3 us, and an auto-zero slot of two f1 cycles,
* as in clockgen, starts at 5 us. The charge that each event leaves on CF3 is
* read from the step of v3. The controls come through the hd cells that drive
* them in clockgen.
.include spice/loop_int.spice
.param t_az = {speed > 0.5 ? 2u : 8u}
.csparam t_az_end = {5u + t_az}

vdd vdd 0 {vdd}
vcm0 vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k

* EC as in the whole-circuit decks: the sensor, its far plates at VCM, and
* 10 pF to ground
ve1 e1 0 {vdd/2}
ve2 e2 0 {vdd/2}
cs1 e1 ec 2p
cs2 e2 ec 2p
cpc ec 0 10p

* bias, enabled, at the bench's speed
ven en_s 0 {vdd}
vspeed speed_s 0 {speed*vdd}
xben en_s 0 0 vdd vdd ena sky130_fd_sc_hd__buf_1
xbsp speed_s 0 0 vdd vdd spd sky130_fd_sc_hd__buf_1
xbias vdd 0 ena spd iota1 iota2 iota3 ivi icmp ipsi ios bias

* controls: auto-zero from the start to 200 ns with CF3 isolated until 210 ns,
* S5 from 1 to 3 us, and a second auto-zero slot from 5 us inside an isolation
* that starts 10 ns before it and ends 10 ns after it
vsw sw_s 0 pwl(0 0 1u 0 1.0002u {vdd} 3u {vdd} 3.0002u 0)
vaz az_s 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 5u 0 5.0002u {vdd} {5u + t_az} {vdd} {5.0002u + t_az} 0)
viso iso_s 0 pwl(0 {vdd} 210n {vdd} 210.2n 0 4.99u 0 4.9902u {vdd} {5.01u + t_az} {vdd} {5.0102u + t_az} 0)
xbsw sw_s 0 0 vdd vdd sw sky130_fd_sc_hd__buf_4
xbaz az_s 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xbazb az 0 0 vdd vdd azb sky130_fd_sc_hd__inv_2
xbiso iso_s 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
xbchs 0 0 0 vdd vdd chs sky130_fd_sc_hd__buf_2
xbchsb chs 0 0 vdd vdd chsb sky130_fd_sc_hd__inv_2

xloop vdd 0 vcm ec v3 vch iota3 sw az azb iso chs chsb loop_int
.save v(v3)

.control
set num_threads=1
let t_stop = t_az_end + 1u
let t_read = t_az_end + 0.95u
tran 0.1n $&t_stop
set cs_node = v3
set cs_cap = 4.4p
set cs_t0 = 0.95u
set cs_t1 = 2.95u
set cs_t2 = 4.95u
set cs_t3 = $&t_read
source benches/lib/charge_steps.ctl
let q_rise_fc = cs_q1_fc
let q_fall_fc = cs_q2_fc
let q_s5_fc = cs_q1_fc + cs_q2_fc
let q_az_fc = cs_q3_fc
let q_period_fc = q_s5_fc + q_az_fc
print q_rise_fc q_fall_fc q_s5_fc q_az_fc q_period_fc
.endc
.end
