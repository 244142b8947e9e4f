* redpoll-bridge ratio bench
.include benches/lib/integration.spice
.param kx=0
.include benches/lib/core.spice
.include benches/lib/sensor.spice
.csparam f1_c={f1}

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
.include benches/lib/vfc_curve.spice
.include benches/lib/core_start.spice
xcore vdd 0 vcm vrefp vrefn clk speed en e1 e2 ec f2 redpoll_core
.save v(f2) v(f2c1) v(f2c2) v(f2c3) i(vdd)

.control
set num_threads=1
set f1_hz = $&f1_c
let t_read = 24u
let t_stop = t_read + 18.5 / f1_c
let t_curve = 7 / f1_c

* VFC curve from the stand-alone instances
tran 2n $&t_curve uic
source benches/lib/vfc_curve.ctl
remcirc

* start states for the three sensor points
* ngspice loses the deck for alterparam when a helper is sourced after a
* reset, so every helper that needs no run is sourced before the first one
* and the readings are taken from the saved plots after the last.
set points = ( -0.333333333 0 0.333333333 )
set starts = ( )
foreach point $points
  let ss_kx = $point
  let ss_ratio = (1 + ss_kx) / (1 - ss_kx)
  set start_ratio = $&ss_ratio
  source benches/lib/start_state.ctl
  remcirc
  set starts = ( $starts $start_v3off )
end

* closed loop at each point
set runs = ( )
foreach k 1 2 3
  alterparam kx = $points[$k]
  alterparam v3off = $starts[$k]
  reset
  alter vcurve dc=0
  tran 5n $&t_stop 0 2n uic
  set runs = ( $runs $curplot )
end

* f2/f1 from each run, read over exactly two fsw periods after 24 us
set f2_node = f2
set f2_vth = 0.9
let w_to = t_read + 16 / f1_c
set f2_from = $&t_read
set f2_to = $&w_to
set w_to_s = $&w_to
set ratios = ( )
foreach run $runs
  setplot $run
  source benches/lib/f2_ratio.ctl
  remcirc
  let rd_ratio = $f2_hz / $f1_hz
  set ratios = ( $ratios $&rd_ratio )
end
set ratio_minus = $ratios[1]
set ratio_zero = $ratios[2]
set ratio_plus = $ratios[3]

* supply current at kx = +1/3
setplot $runs[3]
meas tran idd_a avg i(vdd) from=$f2_from to=$w_to_s
let idd_ua = -idd_a * 1e6
echo "ratio_minus = $ratio_minus"
echo "ratio_zero = $ratio_zero"
echo "ratio_plus = $ratio_plus"
source benches/lib/ratio_error.ctl
remcirc
echo "idd_ua = $&idd_ua"
.endc
.end
