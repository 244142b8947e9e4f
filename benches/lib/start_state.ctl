* Loop integrator output for a wanted ratio
.control
* Reads curve_v1..curve_v3 (VIN - VCM of the curve instances, rising),
* curve_r1..curve_r3 (their f2/f1) and start_ratio; sets start_v3off from the
* piecewise-linear curve, extended along its end segments.
let ss_v = vector(3)
let ss_r = vector(3)
let ss_v[0] = $curve_v1
let ss_v[1] = $curve_v2
let ss_v[2] = $curve_v3
let ss_r[0] = $curve_r1
let ss_r[1] = $curve_r2
let ss_r[2] = $curve_r3
let ss_want = $start_ratio
if ss_r[1] le ss_r[0]
  echo "start_state: the VFC curve does not rise"
  quit 1
end
if ss_r[2] le ss_r[1]
  echo "start_state: the VFC curve does not rise"
  quit 1
end
if ss_want lt ss_r[1]
  let ss_off = ss_v[0] + (ss_want - ss_r[0]) * (ss_v[1] - ss_v[0]) / (ss_r[1] - ss_r[0])
else
  let ss_off = ss_v[1] + (ss_want - ss_r[1]) * (ss_v[2] - ss_v[1]) / (ss_r[2] - ss_r[1])
end
set start_v3off = $&ss_off
.endc
