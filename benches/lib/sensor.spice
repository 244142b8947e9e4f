* Sensor, references and clock of the whole-circuit benches
* The area-type sensor has C0 = 2 pF per side; each electrode has its own
* parasitic to ground so that the parasitic bench can step one at a time.
.param cpe1=10p cpe2=10p cpec=10p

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

* 16 MHz clock from 50 Ohm with 2 ns edges
* A deck may stop it between clk_stop and clk_start, low between two periods.
.param clk_stop=1 clk_start=1
vclk clk_free 0 pulse(0 {vdd} 20n 2n 2n 29.25n 62.5n)
bclk clk_s 0 v = (time > clk_stop && time < clk_start) ? 0 : v(clk_free)
rclk clk_s clk 50

* control inputs through hd buffers on the bench supply
* The logic's reset falls after the start, so that its flops see an edge,
* and leaves it in the idle state that a power-down leaves.
vbench vbench 0 {vdd}
vspeed speed_s 0 {speed*vdd}
xbspeed speed_s 0 0 vbench vbench speed sky130_fd_sc_hd__buf_1
xben en_s 0 0 vbench vbench en sky130_fd_sc_hd__buf_1
vrstb rstb_s 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 8n 0 8.2n {vdd})
xbrstb rstb_s 0 0 vbench vbench rstb sky130_fd_sc_hd__buf_1
