*ng_script
* Charge that a switch event leaves in the loop integrator
* Inputs are the variables cs_node (a node whose voltage is v3, the output of
* the integrator), cs_cap (CF3 in F) and cs_t0 < cs_t1 < cs_t2 < cs_t3, four
* quiet instants around three events. The charge that event k moves into the
* summing node is -CF3 times the step of v3 from cs_t(k-1) to cs_tk. The
* results are the variables cs_q1_fc, cs_q2_fc and cs_q3_fc. A time out of
* order or a value that cannot be read ends ngspice with an error.

let csm_t = vector(4)
let csm_t[0] = $cs_t0
let csm_t[1] = $cs_t1
let csm_t[2] = $cs_t2
let csm_t[3] = $cs_t3
if csm_t[1] le csm_t[0] | csm_t[2] le csm_t[1] | csm_t[3] le csm_t[2]
  echo "charge_steps: the instants $cs_t0 $cs_t1 $cs_t2 $cs_t3 are not in order"
  quit 1
end
let csm_v0 = 1e30
let csm_v1 = 1e30
let csm_v2 = 1e30
let csm_v3 = 1e30
meas tran csm_v0 find v($cs_node) at=$cs_t0
meas tran csm_v1 find v($cs_node) at=$cs_t1
meas tran csm_v2 find v($cs_node) at=$cs_t2
meas tran csm_v3 find v($cs_node) at=$cs_t3
if csm_v0 gt 1e29 | csm_v1 gt 1e29 | csm_v2 gt 1e29 | csm_v3 gt 1e29
  echo "charge_steps: v($cs_node) could not be read at every instant"
  quit 1
end
let csm_c = $cs_cap
let cs_q1_fc = -(csm_v1 - csm_v0) * csm_c / 1f
let cs_q2_fc = -(csm_v2 - csm_v1) * csm_c / 1f
let cs_q3_fc = -(csm_v3 - csm_v2) * csm_c / 1f
