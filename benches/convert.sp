* redpoll-bridge conversion at kx = +1/3
* One closed-loop run of the whole circuit from the held state, read over
* exactly two fsw periods after 24 us. Its start comes from one first period
* and the design slope of the VFC, with E2 started at a centred triangle, so
* it is a demonstration and no row.
.param speed=1 kx=0.333333333
.include benches/lib/rates.spice
.include benches/lib/core.spice
.include benches/lib/sensor.spice
.include benches/lib/core_start.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
xdut vdd 0 vcm vrefp vrefn clk speed en rstb e1 e2 ec f2 redpoll_mixed
.save v(f2) v(xdut.xcore.hold)
.save v(xdut.xcore.xexc.f1a) v(xdut.xcore.xexc.f1b) v(xdut.xcore.xexc.f2a) v(xdut.xcore.xexc.f2b)

.control
set num_threads=1
set xtrtol=7
set f1_hz = $&f1_c
let vth = vdd_c / 2
set f2_vth = $&vth
let slot = 1 / (16 * f1_c)
let t_first = 176 * slot
let t_read = 24u
let t_stop = t_read + 18.5 / f1_c

* first period from the design curve of the VFC
let guess = (2 - 1.4) / 10
alterparam v3off = $&guess
alterparam cf2v = 0.0722
reset
echo "running the first period"
tran 5n $&t_first 0
set hs_target = 2
source benches/lib/held_start.ctl

* the conversion, with v3 moved along the design slope of 10 f1 per volt
let start = guess + (2 - $hs_ratio) / 10
alterparam v3off = $&start
alterparam cf1v = $hs_cf1
reset
echo "running the conversion"
tran 5n $&t_stop 0
set f2_node = f2
let w_to = t_read + 16 / f1_c
set f2_from = $&t_read
set f2_to = $&w_to
source benches/lib/f2_ratio.ctl
let f2_over_f1 = $f2_hz / $f1_hz
let r_out = (f2_over_f1 - 1) / (f2_over_f1 + 1)
echo "f2_over_f1 = $&f2_over_f1"
echo "r = $&r_out"
.endc
.end
