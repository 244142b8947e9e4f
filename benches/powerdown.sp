* redpoll-bridge power-down bench
* EN falls 1 us after the start; the core parks at the next auto-zero slot
* and the supply current is averaged with CLK still running.
.include benches/lib/integration.spice
.param speed=1 kx=0.333333333 v3off=0.06
.include benches/lib/core.spice
.include benches/lib/sensor.spice
.include benches/lib/core_start.spice

vdd vdd 0 {vdd}
ven en_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xcore vdd 0 vcm vrefp vrefn clk speed en e1 e2 ec f2 redpoll_core
.save i(vdd)

.control
set num_threads=1
tran 10n 60u 0 2n uic
meas tran ipd_a avg i(vdd) from=30u to=60u
let ipd_na = -ipd_a * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
