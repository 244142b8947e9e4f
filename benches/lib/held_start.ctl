*ng_script
* Held start state from a first run of one fsw period
* Reads, in the current plot, a run from a held state whose v3 was hs_v3
* (VIN - VCM of the VFC); f1_hz, hs_target (the balance f2/f1) and f2_vth.
* Sets hs_ratio (the f2/f1 of that run's first period), hs_cf1 and hs_cf2 (the
* voltages across CF1 and CF2 at the start slot of a run whose triangles sit
* at their settled centres) and hs_e1_mv and hs_e2_mv (those centres against
* VCM). Each centre follows from the drift of its triangle over the period and
* the damping time of 128 packets. E2 is read after the packet of the last
* swap before the start slot and moved by the VFC phase at that slot, so
* that a run that starts with the VFC just released sees the same charge.
* The first run must be near the balance ratio, because CH moves f2 just
* before the end of the period and a fraction branch error does not cancel
* at other ratios.

let hs_slot = 1 / (16 * $f1_hz)
let hs_vth = $f2_vth

* resume after the wake-up, and the same slot one period later
let hs_res = -1
meas tran hs_res when v(xdut.xcore.hold)=hs_vth fall=1 from=100n
if hs_res lt 0
  echo "held_start: HOLD never fell"
  quit 1
end
let hs_next = hs_res + 128 * hs_slot
let hs_end = hs_next + 8 * hs_slot
if hs_end gt time[length(time) - 1]
  echo "held_start: the run ends before one period after the resume"
  quit 1
end

* f2 while CH holds its start value, from the first swap after the resume
let hs_first = -1
meas tran hs_first when v(f2)=hs_vth rise=1 from=$&hs_res
let hs_from = hs_first + hs_slot / 2
let hs_to = hs_next - 10 * hs_slot
if hs_first lt hs_res | hs_from ge hs_to
  echo "held_start: no F2 edge early enough in the first period"
  quit 1
end
set f2_node = f2
set f2_from = $&hs_from
set f2_to = $&hs_to
source benches/lib/f2_ratio.ctl
let hs_ratio = $f2_hz / $f1_hz
let hs_ratio_b = $hs_target

* E1 at slot 22 of both periods, and its step at slot 24
let hs_wave1 = v(xdut.xcore.xexc.f1b) - v(xdut.xcore.xexc.f1a)
let hs_wave2 = v(xdut.xcore.xexc.f2b) - v(xdut.xcore.xexc.f2a)
let hs_t = hs_res + 6 * hs_slot
meas tran hs_e1_0 find hs_wave1 at=$&hs_t
let hs_t = hs_res + 15 * hs_slot
meas tran hs_e1_step find hs_wave1 at=$&hs_t
let hs_t = hs_next + 6 * hs_slot
meas tran hs_e1_1 find hs_wave1 at=$&hs_t
let hs_step = hs_e1_step - hs_e1_0
if hs_step lt 0.02
  echo "held_start: E1 made no step after the resume"
  quit 1
end
let hs_drift1 = hs_e1_1 - hs_e1_0

* E2 after the last swap before the start slot
let hs_swap = -1
meas tran hs_swap when v(f2)=hs_vth rise=last to=$&hs_next
if hs_swap lt hs_res
  echo "held_start: no F2 edge in the first period"
  quit 1
end
let hs_read = hs_swap + 7 * hs_slot
if hs_read lt hs_next - hs_slot
  let hs_read = hs_next - hs_slot
end
let hs_t = hs_res + 2 * hs_slot
meas tran hs_e2_0 find hs_wave2 at=$&hs_t
meas tran hs_e2_1 find hs_wave2 at=$&hs_read

* continuous positions at the start slot, from the VFC phase there
let hs_phase0 = 2.5 * hs_ratio / 16
let hs_phase1 = (hs_next - hs_swap) / hs_slot * hs_ratio / 16
let hs_cont0 = hs_e2_0 - hs_phase0 * hs_step
let hs_cont1 = hs_e2_1 - hs_phase1 * hs_step
let hs_drift2 = hs_cont1 - hs_cont0

* settled centres, after the damping time of CF/CD packets
let hs_damp1 = @c.xdut.xcore.xexc.xcf1.c1[c] / @c.xdut.xcore.xexc.xcd1.c1[c]
let hs_damp2 = @c.xdut.xcore.xexc.xcf2.c1[c] / @c.xdut.xcore.xexc.xcd2.c1[c]
let hs_tau1 = hs_damp1 / 8
let hs_tau2 = hs_damp2 / (8 * hs_ratio)
let hs_centre1 = hs_e1_1 + hs_step + (hs_tau1 - 1) * hs_drift1
let hs_centre2 = hs_cont1 - hs_ratio * hs_step / 2 + (hs_tau2 - 1) * hs_drift2

* start values for the balance ratio
let hs_start1 = hs_centre1 - hs_step
let hs_start2 = hs_centre2 + hs_ratio_b * hs_step / 2 + 2.5 * hs_ratio_b / 16 * hs_step
set hs_ratio = $&hs_ratio
set hs_cf1 = $&hs_start1
set hs_cf2 = $&hs_start2
let hs_mv = hs_centre1 * 1000
set hs_e1_mv = $&hs_mv
let hs_mv = hs_centre2 * 1000
set hs_e2_mv = $&hs_mv
