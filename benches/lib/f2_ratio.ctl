*ng_script
* F2 frequency from interpolated edge times
* Inputs are the variables f2_node, f2_vth, f2_from and f2_to; the result is
* the variable f2_hz. Any edge that cannot be found ends ngspice with an error.

let f2m_from = $f2_from
let f2m_to = $f2_to
if f2m_to le f2m_from
  echo "f2_ratio: empty window $f2_from to $f2_to"
  quit 1
end

* edges around the window ends
let f2m_before = -1
let f2m_first = -1
let f2m_last = -1
let f2m_after = -1
meas tran f2m_before when v($f2_node)=$f2_vth rise=last to=$f2_from
meas tran f2m_first when v($f2_node)=$f2_vth rise=1 from=$f2_from
meas tran f2m_last when v($f2_node)=$f2_vth rise=last to=$f2_to
meas tran f2m_after when v($f2_node)=$f2_vth rise=1 from=$f2_to
if f2m_before lt 0
  echo "f2_ratio: no F2 edge before $f2_from"
  quit 1
end
if f2m_first lt 0
  echo "f2_ratio: no F2 edge after $f2_from"
  quit 1
end
if f2m_last lt f2m_first
  echo "f2_ratio: no F2 edge inside the window"
  quit 1
end
if f2m_after lt 0
  echo "f2_ratio: no F2 edge after $f2_to"
  quit 1
end

* count whole cycles inside the window
* Each search starts a quarter of the last cycle past the edge, so that the
* crossing just found is not found again between the same two timepoints.
let f2m_cycles = 0
let f2m_edge = f2m_first
let f2m_prev = f2m_before
while f2m_edge lt f2m_last - 1e-12
  let f2m_next = -1
  let f2m_skip = f2m_edge + (f2m_edge - f2m_prev) / 4
  meas tran f2m_next when v($f2_node)=$f2_vth rise=1 from=$&f2m_skip
  if f2m_next le f2m_edge + 1e-12
    echo "f2_ratio: lost an edge after $&f2m_edge"
    quit 1
  end
  let f2m_cycles = f2m_cycles + 1
  if f2m_cycles gt 100000
    echo "f2_ratio: more than 100000 edges"
    quit 1
  end
  let f2m_prev = f2m_edge
  let f2m_edge = f2m_next
end

* interpolate the phase at both ends
let f2m_head = (f2m_first - f2m_from) / (f2m_first - f2m_before)
let f2m_tail = (f2m_to - f2m_last) / (f2m_after - f2m_last)
let f2m_hz = (f2m_head + f2m_cycles + f2m_tail) / (f2m_to - f2m_from)
set f2_hz = $&f2m_hz
