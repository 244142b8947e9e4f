Bias start-up after the supply ramp and after enable
.param bias_speed=1
.option method=gear reltol=1e-4

* supply ramp and control inputs
vdd vdd 0 pwl(0 0 1u {vdd})
vbias vdd vdd_bias 0
ven_src en_src 0 pwl(0 0 1u {vdd} 20u {vdd} 20.002u 0 30u 0 30.002u {vdd})
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vspeed_src speed_src 0 pwl(0 0 1u {bias_speed*vdd})
xspeed_buf speed_src 0 0 vdd vdd speed sky130_fd_sc_hd__buf_1

xbias vdd_bias 0 en speed iota1 iota2 iota3 ivi icmp ipsi ios bias

* loads, diodes near 0.6 V at the fast-speed currents
vm1 iota1 d1 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm2 iota2 d2 0
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vm3 iota3 d3 0
xd3 d3 d3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vm4 ivi d4 0
xd4 d4 d4 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.35 l=1 ad=0.39 as=0.39 pd=3.28 ps=3.28
vm5 icmp d5 0
xd5 d5 d5 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm6 ipsi d6 0
xd6 d6 d6 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm7 ios d7 0
xd7 d7 d7 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98

.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vbias)
tran 10n 45u 0 10n

* settle each output after both events
let worst = 0
let k = 1
while k <= 7
  let iout = i(vm{$&k})
  let ramp_final = -1
  let en_final = -1
  meas tran ramp_final avg iout from=17u to=19.5u
  meas tran en_final avg iout from=42u to=44.5u
  if ramp_final <= 0 | en_final <= 0
    echo "output $&k has no settled current"
    quit 1
  end
  let ramp_dev = abs(iout/ramp_final - 1)
  let en_dev = abs(iout/en_final - 1)
  let ramp_time = -1
  let en_time = -1
  meas tran ramp_time when ramp_dev=0.05 fall=last from=0 to=19.5u
  meas tran en_time when en_dev=0.05 fall=last from=30u to=44.5u
  if ramp_time < 0 | en_time < 30u
    echo "output $&k never settles within 5%"
    quit 1
  end
  let en_time = en_time - 30u
  if ramp_time > worst
    let worst = ramp_time
  end
  if en_time > worst
    let worst = en_time
  end
  let settled_ua = en_final*1e6
  echo "output $&k settled at $&settled_ua uA, ramp $&ramp_time s, enable $&en_time s"
  let out{$&k} = settled_ua
  let k = k + 1
end

* report the settled currents
echo "iota1_ua = $&out1"
echo "iota2_ua = $&out2"
echo "iota3_ua = $&out3"
echo "ivi_ua = $&out4"
echo "icmp_ua = $&out5"
echo "ipsi_ua = $&out6"
echo "ios_ua = $&out7"
let startup_us = worst*1e6
echo "startup_us = $&startup_us"

* take the disabled current late in the EN-low window
let off_current = -1
meas tran off_current avg i(vbias) from=27u to=29.9u
if off_current = -1
  echo "no disabled supply current"
  quit 1
end
let ioff_na = off_current*1e9
echo "ioff_na = $&ioff_na"
quit 0
.endc
.end
