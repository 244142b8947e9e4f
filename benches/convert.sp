* redpoll-bridge conversion at kx = +1/3
* One closed-loop run of the whole circuit from the held state, read over
* exactly two fsw periods after 24 us.
.include benches/lib/integration.spice
.param speed=1 kx=0.333333333
.include benches/lib/core.spice
.include benches/lib/sensor.spice
.csparam f1_c={f1} kx_c={kx}

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
.include benches/lib/vfc_curve.spice
.include benches/lib/core_start.spice
xcore vdd 0 vcm vrefp vrefn clk speed en e1 e2 ec f2 redpoll_core
.save v(f2) v(f2c1) v(f2c2) v(f2c3)

.control
set num_threads=1
set f1_hz = $&f1_c
let t_read = 24u
let t_stop = t_read + 18.5 / f1_c
let t_curve = 7 / f1_c

* VFC curve from the stand-alone instances
echo "running the VFC curve"
tran 2n $&t_curve uic
source benches/lib/vfc_curve.ctl
remcirc
let ss_ratio = (1 + kx_c) / (1 - kx_c)
set start_ratio = $&ss_ratio
source benches/lib/start_state.ctl
remcirc

* the conversion
echo "running the conversion"
alterparam v3off = $start_v3off
reset
alter vcurve dc=0
tran 5n $&t_stop 0 2n uic
set f2_node = f2
set f2_vth = 0.9
let w_to = t_read + 16 / f1_c
set f2_from = $&t_read
set f2_to = $&w_to
source benches/lib/f2_ratio.ctl
remcirc
let f2_over_f1 = $f2_hz / $f1_hz
let r_out = (f2_over_f1 - 1) / (f2_over_f1 + 1)
echo "f2_over_f1 = $&f2_over_f1"
echo "r = $&r_out"
.endc
.end
