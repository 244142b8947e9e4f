*ng_script
* Top of the VFC range from F2 in equal VIN segments
* Reads vt_seg (segment length), vt_f1 and vt_vth. Segment 0 is the start-up;
* segments 1 to 4 hold VIN below VDD and segment 5 holds it at VDD. Sets
* vt_top, the highest f2/f1 of segments 1 to 4, and vt_vdd, that of segment 5.
* f2 comes from the first to the fourth F2 rise after the first quarter of
* each segment; three periods that differ by more than 10% mean extra or
* missing swaps, and end ngspice with an error, as does a missing rise.

let vt_top = 0
let vt_vdd = 0
let vt_k = 1
while vt_k <= 5
  let vt_a = (vt_k + 0.25)*$vt_seg
  let vt_b = (vt_k + 1)*$vt_seg
  let vt_e1 = -1
  let vt_e2 = -1
  let vt_e3 = -1
  let vt_e4 = -1
  meas tran vt_e1 when v(f2)=$vt_vth rise=1 from=$&vt_a to=$&vt_b
  meas tran vt_e2 when v(f2)=$vt_vth rise=2 from=$&vt_a to=$&vt_b
  meas tran vt_e3 when v(f2)=$vt_vth rise=3 from=$&vt_a to=$&vt_b
  meas tran vt_e4 when v(f2)=$vt_vth rise=4 from=$&vt_a to=$&vt_b
  if vt_e1 < 0 | vt_e2 <= vt_e1 | vt_e3 <= vt_e2 | vt_e4 <= vt_e3
    echo "vfc_top: fewer than four F2 rises in segment $&vt_k"
    quit 1
  end

  * compare the three periods with their mean
  let vt_mean = (vt_e4 - vt_e1)/3
  let vt_periods = vector(3)
  let vt_periods[0] = vt_e2 - vt_e1
  let vt_periods[1] = vt_e3 - vt_e2
  let vt_periods[2] = vt_e4 - vt_e3
  if vecmax(abs(vt_periods - vt_mean)) > 0.1*vt_mean
    echo "vfc_top: F2 periods differ by more than 10% in segment $&vt_k"
    quit 1
  end

  let vt_ratio = 1/(vt_mean*$vt_f1)
  echo "segment $&vt_k: f2/f1 = $&vt_ratio"
  if vt_k < 5
    if vt_ratio > vt_top
      let vt_top = vt_ratio
    end
  else
    let vt_vdd = vt_ratio
  end
  let vt_k = vt_k + 1
end
