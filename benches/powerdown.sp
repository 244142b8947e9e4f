* redpoll-bridge power-down bench
.option klu
.param speed=1 kx=0
.include spice/exc_core.spice
.include spice/loop_int.spice
.include spice/redpoll_core.spice
.include build/logic/clockgen.spice
.include benches/lib/rates.spice
.include benches/lib/sensor.spice
.include benches/lib/core_start.spice

* whole circuit as transistors
.subckt redpoll_cells VDD VSS VCM VREFP VREFN CLK SPEED EN RSTB E1 E2 EC F2
xcore VDD VSS VCM VREFP VREFN SPEED E1 E2 EC F2 QV FSEL
+ P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R
+ redpoll_core
xlogic CLK RSTB EN SPEED QV FSEL
+ P1S_R P1T_R P2S_R P2T_R FP_R FT_R FSIGN_R SW_R ISO_R AZ_R CHS_R FH_R HOLD_R VRST_R ENA_R AWAKE
+ VDD VSS VDD VSS clockgen_cells
.ends redpoll_cells

vdd vdd 0 {vdd}
ven en_s 0 0
xdut vdd 0 vcm vrefp vrefn clk speed en rstb e1 e2 ec f2 redpoll_cells
.save i(vdd) v(xdut.hold_r) v(xdut.iso_r) v(xdut.vrst_r) v(xdut.ena_r) v(xdut.awake)
.save v(xdut.xlogic.clk_in)

.control
set num_threads=1
let vth = vdd_c / 2

* Start from an operating point with the held state forced, not from uic.
* From zero volts the core's high-impedance nodes settle by leakage for tens
* of microseconds, which the window would read as idle current.
tran 5n 15u 0

* parked with the logic clock stopped
foreach node xdut.hold_r xdut.iso_r xdut.vrst_r
  let pd_v = -1
  meas tran pd_v min v($node) from=5u to=15u
  if pd_v lt vth
    echo "powerdown: $node fell below $&vth V in the window"
    quit 1
  end
end
foreach node xdut.ena_r xdut.awake xdut.xlogic.clk_in
  let pd_v = vdd_c
  meas tran pd_v max v($node) from=5u to=15u
  if pd_v gt vth
    echo "powerdown: $node rose above $&vth V in the window"
    quit 1
  end
end

* supply current of core and logic
let ipd_a = 1
meas tran ipd_a avg i(vdd) from=5u to=15u
if ipd_a gt 0
  echo "powerdown: no supply current reading"
  quit 1
end
let ipd_na = -ipd_a * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
