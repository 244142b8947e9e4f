* Timestep grid at the clock edges
* This source drives nothing. Its corners are breakpoints that hold the step
* to 0.2 ns or less from the start of every CLK ramp until 1 ns after its end,
* because the standard cells' flops sample inside that window and their
* internal nodes, which carry no junction capacitance, are invisible to the
* truncation-error control. clk_edge is the start of the first CLK ramp, and
* the clock has a period of 1 us. A deck that stops CLK for a long time can
* start the grid late with grid_delay, a whole number of clock periods.
vgrid clk_grid 0 pwl(0 0 {clk_edge} 0 {clk_edge + 0.2n} 0 {clk_edge + 0.4n} 0
+ {clk_edge + 0.6n} 0 {clk_edge + 0.8n} 0 {clk_edge + 1.0n} 0 {clk_edge + 1.2n} 0
+ {clk_edge + 1.4n} 0 {clk_edge + 1.6n} 0 {clk_edge + 1.8n} 0 {clk_edge + 2.0n} 0
+ {clk_edge + 2.2n} 0 {clk_edge + 2.4n} 0 {clk_edge + 2.6n} 0 {clk_edge + 2.8n} 0
+ {clk_edge + 3.0n} 0 {clk_edge + 0.5u} 0 {clk_edge + 0.5u + 0.2n} 0
+ {clk_edge + 0.5u + 0.4n} 0 {clk_edge + 0.5u + 0.6n} 0 {clk_edge + 0.5u + 0.8n} 0
+ {clk_edge + 0.5u + 1.0n} 0 {clk_edge + 0.5u + 1.2n} 0 {clk_edge + 0.5u + 1.4n} 0
+ {clk_edge + 0.5u + 1.6n} 0 {clk_edge + 0.5u + 1.8n} 0 {clk_edge + 0.5u + 2.0n} 0
+ {clk_edge + 0.5u + 2.2n} 0 {clk_edge + 0.5u + 2.4n} 0 {clk_edge + 0.5u + 2.6n} 0
+ {clk_edge + 0.5u + 2.8n} 0 {clk_edge + 0.5u + 3.0n} 0 {clk_edge + 1u} 0) r={clk_edge} td={grid_delay}
rgrid clk_grid 0 1k
