// Clock gating cells
`timescale 1ns/1ps

// integrated clock gate, sky130_fd_sc_hd__dlclkp in the netlist
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    logic enable_latched;

    // latch transparent while the clock is low
    always_latch
        if (!clk) enable_latched = enable;

    assign gclk = clk & enable_latched;
`endif
endmodule

// combinational input gate, kept as one cell through synthesis
module clock_and (
    input  logic a,
    input  logic b,
    output logic x
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__and2_1 and_gate (.A(a), .B(b), .X(x));
`else
    assign x = a & b;
`endif
endmodule
