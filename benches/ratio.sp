* redpoll-bridge ratio bench
.param kx=0
.include benches/lib/rates.spice
.include benches/lib/core.spice
.include benches/lib/sensor.spice
.include benches/lib/core_start.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
xdut vdd 0 vcm vrefp vrefn clk speed en rstb e1 e2 ec f2 redpoll_mixed
.save v(f2) i(vdd) v(xdut.xcore.hold) v(xdut.xcore.v3)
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
set points = ( -0.333333333 0 0.333333333 )

* VFC curve: two first periods from the design curve, 10 f1 per volt
* through f2/f1 = 1.4 at VCM, and a third between them near the balance at
* kx = 0, which also gives the held start
set curve_v = ( )
set curve_r = ( )
foreach target 0.5 2
  let guess_v = ($target - 1.4) / 10
  set guess = $&guess_v
  alterparam v3off = $guess
  reset
  echo "running the first period from v3 - vcm = $guess V"
  tran 5n $&t_first 0
  set hs_target = 1
  source benches/lib/held_start.ctl
  echo "v3 - vcm = $guess V gave f2/f1 = $hs_ratio"
  set curve_v = ( $curve_v $guess )
  set curve_r = ( $curve_r $hs_ratio )
end
if abs($curve_r[2] - $curve_r[1]) lt 0.01
  echo "ratio: the two first periods gave the same f2/f1"
  quit 1
end
let near_v = $curve_v[1] + (1 - $curve_r[1]) * ($curve_v[2] - $curve_v[1]) / ($curve_r[2] - $curve_r[1])
set near = $&near_v
alterparam v3off = $near
reset
echo "running the first period at kx = 0 from v3 - vcm = $near V"
tran 5n $&t_first 0

* held starts for the three points from that period
set starts1 = ( )
set starts2 = ( )
foreach point $points
  let target = (1 + $point) / (1 - $point)
  set hs_target = $&target
  source benches/lib/held_start.ctl
  set starts1 = ( $starts1 $hs_cf1 )
  set starts2 = ( $starts2 $hs_cf2 )
end
echo "v3 - vcm = $near V gave f2/f1 = $hs_ratio; settled centres E1 $hs_e1_mv mV, E2 $hs_e2_mv mV"
set curve_v = ( $curve_v[1] $near $curve_v[2] )
set curve_r = ( $curve_r[1] $hs_ratio $curve_r[2] )

* v3 for each point from the curve
set starts3 = ( )
foreach point $points
  let target = (1 + $point) / (1 - $point)
  set start_ratio = $&target
  source benches/lib/start_state.ctl
  set starts3 = ( $starts3 $start_v3off )
end

* closed loop at each point from the held state
set runs = ( )
foreach k 1 2 3
  alterparam kx = $points[$k]
  alterparam v3off = $starts3[$k]
  alterparam cf1v = $starts1[$k]
  alterparam cf2v = $starts2[$k]
  reset
  echo "running the closed loop at kx = $points[$k] from v3 - vcm = $starts3[$k] V"
  tran 5n $&t_stop 0
  set runs = ( $runs $curplot )
end

* f2/f1 from each run, read over exactly two fsw periods after 24 us
set f2_node = f2
let w_to = t_read + 16 / f1_c
set f2_from = $&t_read
set f2_to = $&w_to
set ratios = ( )
foreach run $runs
  setplot $run
  source benches/lib/f2_ratio.ctl
  let rd_ratio = $f2_hz / $f1_hz
  set ratios = ( $ratios $&rd_ratio )
  let cf1_v = v(xdut.xcore.xexc.f1b) - v(xdut.xcore.xexc.f1a)
  let cf2_v = v(xdut.xcore.xexc.f2b) - v(xdut.xcore.xexc.f2a)
  meas tran e1_centre avg cf1_v from=$f2_from to=$f2_to
  meas tran e2_centre avg cf2_v from=$f2_from to=$f2_to
  meas tran v3_min min v(xdut.xcore.v3) from=$f2_from to=$f2_to
  meas tran v3_max max v(xdut.xcore.v3) from=$f2_from to=$f2_to
  let e1_mv = e1_centre * 1000
  let e2_mv = e2_centre * 1000
  echo "f2/f1 = $&rd_ratio; centres in the read window E1 $&e1_mv mV, E2 $&e2_mv mV; v3 from $&v3_min to $&v3_max V"
end
set ratio_minus = $ratios[1]
set ratio_zero = $ratios[2]
set ratio_plus = $ratios[3]

* supply current at kx = +1/3
setplot $runs[3]
meas tran idd_a avg i(vdd) from=$f2_from to=$f2_to
let idd_core_ua = -idd_a * 1e6
echo "ratio_minus = $ratio_minus"
echo "ratio_zero = $ratio_zero"
echo "ratio_plus = $ratio_plus"
source benches/lib/ratio_error.ctl
echo "idd_core_ua = $&idd_core_ua"
.endc
.end
