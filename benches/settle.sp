* redpoll-bridge settle bench
* The settle row is at fast speed.
.include benches/lib/integration.spice
.param speed=1 kx=0.333333333
.param t_off=9u t_on=1.03m
.include benches/lib/core.spice
.include benches/lib/sensor.spice

* CLK stops in the middle of the power-down to save simulation time; it runs
* for 10 us on each side, and the power-down bench measures with it running.
* The timestep grid starts only when CLK starts again, because each of its
* windows costs some 60 steps, so the 30 us before the stop run without it.
* These lines follow the include, whose defaults they replace.
.param clk_stop=30.75u clk_start={t_on - 9.25u} grid_delay=1.02m
.csparam f1_c={f1} t_on_c={t_on}

* near balance, EN low for over 1 ms from the next auto-zero slot, then enabled
vdd vdd 0 {vdd}
ven en_s 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 2n} 0 {t_on} 0 {t_on + 2n} {vdd})
.include benches/lib/vfc_curve.spice
.include benches/lib/core_start.spice
xcore vdd 0 vcm vrefp vrefn clk speed en e1 e2 ec f2 redpoll_core
.save v(f2) v(f2c1) v(f2c2) v(f2c3) v(e1) v(e2) v(vcm)

.control
set num_threads=1
set f1_hz = $&f1_c
let t_curve = 7 / f1_c
let t_period = 8 / f1_c
let t_stop = t_on_c + 13 * t_period + 3 / f1_c

* VFC curve from the stand-alone instances
tran 2n $&t_curve uic
source benches/lib/vfc_curve.ctl
remcirc
set start_ratio = 2
source benches/lib/start_state.ctl
remcirc

* the run
alterparam v3off = $start_v3off
reset
alter vcurve dc=0
tran 5n $&t_stop 0 2n uic

* f2 over each fsw period from enable
set f2_node = f2
set f2_vth = 0.9
set st_start = $&t_on_c
set st_period = $&t_period
set st_windows = 13
source benches/lib/settle_time.ctl
remcirc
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
