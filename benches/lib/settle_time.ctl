*ng_script
* Settling of f2 over fsw-period windows
* Reads f2_node, f2_vth, st_start (enable), st_period (one fsw period) and
* st_windows; takes f2 over each window, the final value as the mean of the
* last two, and sets settle_us to the end of the last window that is off by
* more than 0.1% (0 when none is).
let st_count = $st_windows
if st_count lt 4
  echo "settle_time: too few windows"
  quit 1
end
let st_f2 = vector(st_count)
let st_index = 0
while st_index lt st_count
  let st_from = $st_start + st_index * $st_period
  let st_to = st_from + $st_period
  set f2_from = $&st_from
  set f2_to = $&st_to
  source benches/lib/f2_ratio.ctl
  let st_f2[st_index] = $f2_hz
  let st_index = st_index + 1
end
let st_final = (st_f2[st_count - 1] + st_f2[st_count - 2]) / 2
let st_off = abs(st_f2 / st_final - 1)
let st_last = -1
let st_index = 0
while st_index lt st_count
  if st_off[st_index] gt 0.001
    let st_last = st_index
  end
  let st_index = st_index + 1
end
let st_us = (st_last + 1) * $st_period * 1e6
set settle_us = $&st_us
