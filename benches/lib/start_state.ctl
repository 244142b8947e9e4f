*ng_script
* Loop integrator output for a wanted ratio
* Reads curve_v (VIN - VCM of the VFC in each first run), curve_r (the f2/f1
* that each gave) and start_ratio; sets start_v3off by interpolating VIN as a
* function of f2/f1 through the points, quadratic through three of them and
* linear through two.
let ss_count = $#curve_v
if ss_count ne $#curve_r
  echo "start_state: curve_v and curve_r differ in length"
  quit 1
end
if ss_count lt 2 | ss_count gt 3
  echo "start_state: the curve needs two or three points"
  quit 1
end
let ss_v = vector(ss_count)
let ss_r = vector(ss_count)
let ss_index = 0
foreach ss_value $curve_v
  let ss_v[ss_index] = $ss_value
  let ss_index = ss_index + 1
end
let ss_index = 0
foreach ss_value $curve_r
  let ss_r[ss_index] = $ss_value
  let ss_index = ss_index + 1
end
let ss_index = 1
while ss_index lt ss_count
  if ss_r[ss_index] le ss_r[ss_index - 1] | ss_v[ss_index] le ss_v[ss_index - 1]
    echo "start_state: the VFC curve does not rise"
    quit 1
  end
  let ss_index = ss_index + 1
end
let ss_want = $start_ratio

* Lagrange form through the points
let ss_off = 0
let ss_i = 0
while ss_i lt ss_count
  let ss_term = ss_v[ss_i]
  let ss_j = 0
  while ss_j lt ss_count
    if ss_j ne ss_i
      let ss_term = ss_term * (ss_want - ss_r[ss_j]) / (ss_r[ss_i] - ss_r[ss_j])
    end
    let ss_j = ss_j + 1
  end
  let ss_off = ss_off + ss_term
  let ss_i = ss_i + 1
end
set start_v3off = $&ss_off
