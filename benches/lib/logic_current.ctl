*ng_script
* Logic supply current over one fsw period

let lc_slot = 1 / (16 * $f1_hz)
let lc_vth = $f2_vth

* resume, and the period that follows the first after it
let lc_resume = -1
meas tran lc_resume when v(hold_r)=lc_vth fall=1 from=100n
if lc_resume lt 0
  echo "logic_current: HOLD never fell"
  quit 1
end
let lc_from = lc_resume + 128 * lc_slot
let lc_to = lc_from + 128 * lc_slot
if lc_to gt time[length(time) - 1]
  echo "logic_current: the run ends before two periods after the resume"
  quit 1
end

* logic running through the period
let lc_hold = 2 * lc_vth
let lc_after = lc_resume + lc_slot
meas tran lc_hold max v(hold_r) from=$&lc_after to=$&lc_to
if lc_hold gt lc_vth
  echo "logic_current: HOLD rose again after the resume"
  quit 1
end

* SW changes once in each half, 64 slots apart
let lc_sw1 = -1
let lc_sw2 = -1
meas tran lc_sw1 when v(sw_r)=lc_vth cross=1 from=$&lc_from
meas tran lc_sw2 when v(sw_r)=lc_vth cross=2 from=$&lc_from
if lc_sw1 lt lc_from
  echo "logic_current: SW never changed after the first period"
  quit 1
end
if lc_sw2 lt lc_sw1
  echo "logic_current: SW changed only once after the first period"
  quit 1
end
let lc_half = (lc_sw2 - lc_sw1) / lc_slot
if abs(lc_half - 64) gt 0.5
  echo "logic_current: a half lasted $&lc_half slots"
  quit 1
end
if lc_sw2 gt lc_to
  echo "logic_current: SW changed less than twice in the period"
  quit 1
end

* average over the period
let lc_avg = 1
meas tran lc_avg avg i(vlogic) from=$&lc_from to=$&lc_to
if lc_avg gt 0
  echo "logic_current: no supply current reading"
  quit 1
end
let lc_ua = -lc_avg * 1e6
set logic_ua = $&lc_ua
