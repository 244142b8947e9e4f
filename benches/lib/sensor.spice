* Sensor, references and clock of the whole-circuit benches
* The area-type sensor has C0 = 2 pF per side; each electrode has its own
* parasitic to ground so that the parasitic bench can step one at a time.
.param c0=2p
.param cpe1=10p cpe2=10p cpec=10p
.param f1={speed > 0.5 ? 1e6 : 250e3}
.param ratio={(1 + kx)/(1 - kx)}

* sensor
cs1 e1 ec {c0*(1 + kx)}
cs2 e2 ec {c0*(1 - kx)}
cp1 e1 0 {cpe1}
cp2 e2 0 {cpe2}
cpc ec 0 {cpec}

* references through 1 kOhm
vcm0 vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vrp0 vrefp_s 0 {vdd/2 + 0.4}
rrp vrefp_s vrefp 1k
vrn0 vrefn_s 0 {vdd/2 - 0.4}
rrn vrefn_s vrefn 1k

* clock from 50 Ohm, high at t = 0
* A deck may stop it between clk_stop and clk_start (low, between two falls).
.param clk_stop=1 clk_start=1
vclk clk_free 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
bclk clk_s 0 v = (time > clk_stop && time < clk_start) ? 0 : v(clk_free)
rclk clk_s clk 50
.param clk_edge=0.5u grid_delay=0
.include benches/lib/clock_grid.spice

* control inputs through hd buffers on the bench supply
vbench vbench 0 {vdd}
vspeed speed_s 0 {speed*vdd}
xbspeed speed_s 0 0 vbench vbench speed sky130_fd_sc_hd__buf_1
xben en_s 0 0 vbench vbench en sky130_fd_sc_hd__buf_1
