* VFC curve from the stand-alone instances
.control
* Reads f1_hz, the curve plot and the instances' inputs cdv1..cdv3; sets
* curve_v1..curve_v3 to those inputs and curve_r1..curve_r3 to the f2/f1 of
* the three instances, measured over f1 cycles 2 to 5 of the run.
let vc_from = 2 / $f1_hz
let vc_to = 5 / $f1_hz
set f2_vth = 0.9
set f2_from = $&vc_from
set f2_to = $&vc_to
foreach vc_index 1 2 3
  set f2_node = f2c$vc_index
  source benches/lib/f2_ratio.ctl
  remcirc
  let vc_ratio = $f2_hz / $f1_hz
  set curve_r$vc_index = $&vc_ratio
end
set curve_v1 = $&cdv1
set curve_v2 = $&cdv2
set curve_v3 = $&cdv3
.endc
