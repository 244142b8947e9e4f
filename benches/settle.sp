* redpoll-bridge settle bench
* The settle row is at fast speed.
.param speed=1 kx=0.333333333
.param t_off=30u t_on=1.04m
.include benches/lib/rates.spice
.include benches/lib/core.spice
.include benches/lib/sensor.spice
.include benches/lib/core_start.spice

* CLK stops in the middle of the power-down to save simulation time, after
* the logic has stopped its own clock; the power-down bench measures with it
* running. These lines follow the include, whose defaults they replace.
.param clk_stop={t_off + 20u} clk_start={t_on - 5u}
.csparam t_off_c={t_off} t_on_c={t_on}

* balanced run, EN low through clockgen's timing, then enabled again
vdd vdd 0 {vdd}
ven en_s 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 2n} 0 {t_on} 0 {t_on + 2n} {vdd})
xdut vdd 0 vcm vrefp vrefn clk speed en rstb e1 e2 ec f2 redpoll_mixed
.save v(f2) v(e1) v(e2) v(vcm) v(xdut.xcore.hold)
.save v(xdut.xcore.xexc.f1a) v(xdut.xcore.xexc.f1b) v(xdut.xcore.xexc.f2a) v(xdut.xcore.xexc.f2b)

.control
set num_threads=1
set xtrtol=7
set f1_hz = $&f1_c
let vth = vdd_c / 2
set f2_vth = $&vth
let slot = 1 / (16 * f1_c)
let t_first = 176 * slot
let t_period = 128 * slot
let t_stop = t_on_c + 13 * t_period + 3 / f1_c

* held start: a first period from the design curve of the VFC, 10 f1 per
* volt through f2/f1 = 1.4 at VCM, then one moved along that slope to near
* the balance, which gives the held start and a second point of the curve
let guess = (2 - 1.4) / 10
alterparam v3off = $&guess
alterparam cf2v = 0.0722
reset
echo "running the first period from v3 - vcm = $&guess V"
tran 5n $&t_first 0
set hs_target = 2
source benches/lib/held_start.ctl
set ratio_guess = $hs_ratio
let near_v = guess + (2 - $ratio_guess) / 10
set near = $&near_v
alterparam v3off = $near
reset
echo "running the first period from v3 - vcm = $near V"
tran 5n $&t_first 0
source benches/lib/held_start.ctl
echo "f2/f1 = $ratio_guess and $hs_ratio; settled centres E1 $hs_e1_mv mV, E2 $hs_e2_mv mV"
if abs($hs_ratio - $ratio_guess) lt 0.01
  echo "the two first periods gave the same f2/f1"
  quit 1
end
let v3_value = $near + (2 - $hs_ratio) * ($near - guess) / ($hs_ratio - $ratio_guess)
set v3_start = $&v3_value

* the run
alterparam v3off = $v3_start
alterparam cf1v = $hs_cf1
alterparam cf2v = $hs_cf2
reset
echo "running the power-down and the settling from v3 - vcm = $v3_start V"
tran 5n $&t_stop 0

* power-down and resume instants
let park = -1
let resume = -1
meas tran park when v(xdut.xcore.hold)=vth rise=1 from=$&t_off_c
meas tran resume when v(xdut.xcore.hold)=vth fall=1 from=$&t_on_c
if park lt t_off_c | resume lt t_on_c
  echo "settle: the core did not power down and resume"
  quit 1
end
let held_us = (resume - park) * 1e6
echo "held for $&held_us us"

* E2's centre over a period on each side of the hold
let cf1_v = v(xdut.xcore.xexc.f1b) - v(xdut.xcore.xexc.f1a)
let cf2_v = v(xdut.xcore.xexc.f2b) - v(xdut.xcore.xexc.f2a)
let before = park - t_period
let after = resume + t_period
meas tran e2_before avg cf2_v from=$&before to=$&park
meas tran e2_after avg cf2_v from=$&resume to=$&after
meas tran e1_high max cf1_v from=$&before to=$&park
meas tran e1_low min cf1_v from=$&before to=$&park
let step = (e1_high - e1_low) / 4
let centre_shift_mv = (e2_after - e2_before) * 1000
let centre_shift_steps = (e2_after - e2_before) / step
echo "centre_shift_mv = $&centre_shift_mv"
echo "centre_shift_steps = $&centre_shift_steps"

* f2 over each fsw period from enable
set f2_node = f2
set st_start = $&t_on_c
set st_period = $&t_period
set st_windows = 13
source benches/lib/settle_time.ctl
echo "settle_us = $settle_us"

* excursion of E1 and E2 from VCM after enable
let sw_e1 = v(e1) - v(vcm)
let sw_e2 = v(e2) - v(vcm)
meas tran sw_e1_max max sw_e1 from=$&t_on_c
meas tran sw_e1_min min sw_e1 from=$&t_on_c
meas tran sw_e2_max max sw_e2 from=$&t_on_c
meas tran sw_e2_min min sw_e2 from=$&t_on_c
let sw_all = vector(4)
let sw_all[0] = abs(sw_e1_max)
let sw_all[1] = abs(sw_e1_min)
let sw_all[2] = abs(sw_e2_max)
let sw_all[3] = abs(sw_e2_min)
let swing_v = vecmax(sw_all)
echo "swing_v = $&swing_v"
.endc
.end
