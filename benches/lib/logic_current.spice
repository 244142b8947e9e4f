* Supply current of the synthesised clockgen

* The kit's cell netlists carry no junction capacitance, and under the default
* charge tolerance their flops miss clock edges, so every node gets 5 fF and
* the run limits its step to 2 ns.
.option klu cshunt=5f chgtol=1e-15
.include build/logic/clockgen.spice
.param logic_ratio=2
.param logic_f2={logic_ratio * (speed > 0.5 ? 1e6 : 250e3)}

* 16 MHz clock from 50 Ohm with 2 ns edges
vclk clk_s 0 pulse(0 {vdd} 20n 2n 2n 29.25n 62.5n)
rclk clk_s clk 50

* control inputs through hd buffers on the bench supply
vbench vbench 0 {vdd}
vspeed speed_s 0 {speed*vdd}
xbspeed speed_s 0 0 vbench vbench speed sky130_fd_sc_hd__buf_1
ven en_s 0 {vdd}
xben en_s 0 0 vbench vbench en sky130_fd_sc_hd__buf_1
vrstb rstb_s 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 8n 0 8.2n {vdd})
xbrstb rstb_s 0 0 vbench vbench rstb sky130_fd_sc_hd__buf_1

* VFC latch state, one change per swap at f2
vqv qv_s 0 pulse(0 {vdd} {0.5/logic_f2} 1n 1n {1/logic_f2 - 1n} {2/logic_f2})
xbqv qv_s 0 0 vbench vbench qv sky130_fd_sc_hd__buf_1

* logic on its own supply
vlogic vlogic 0 {vdd}
xlogic clk rstb en speed qv fsel
+ p1s_r p1t_r p2s_r p2t_r fp_r ft_r fsign_r sw_r iso_r az_r chs_r fh_r hold_r vrst_r ena_r awake
+ vlogic 0 vlogic 0 clockgen_cells

* phase drivers and select flop as in redpoll_core
vdrive vdrive 0 {vdd}
xphases vdrive 0 p1s_r p1t_r p2s_r p2t_r fp_r ft_r fsign_r sw_r iso_r az_r chs_r fh_r hold_r vrst_r ena_r
+ p1s p1sb p1t p1tb p1c p1cb p1tl p1tlb p1tu p1tub p1td p1tdb
+ p2s p2sb p2t p2tb p2c p2cb p2tl p2tlb p2tu p2tub p2td p2tdb
+ fp fpb ft ftb fab fabb far farb sw iso az azb chs chsb fh hold holdb vrst ena
+ phases
xfhd fh 0 0 vdrive vdrive fhd sky130_fd_sc_hd__clkdlybuf4s50_1
xvrb vrst 0 0 vdrive vdrive vrstb sky130_fd_sc_hd__inv_1
xfsel fhd qv vrstb 0 0 vdrive vdrive fselq sky130_fd_sc_hd__dfrtp_1
xfselo fselq 0 0 vdrive vdrive fsel sky130_fd_sc_hd__buf_2
cw1 fhd 0 5f
cw2 fselq 0 5f
cw3 fsel 0 10f

.save i(vlogic) v(hold_r) v(sw_r)
