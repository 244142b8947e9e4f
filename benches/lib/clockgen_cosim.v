// clockgen in d_cosim
`timescale 1ns/1ps

// One input and one output vector, because vlnggen reorders ports
module clockgen_cosim (
    input  wire [5:0]  inputs,
    output wire [15:0] outputs
);
    wire [15:0] core_outputs;
    reg reset_seen = 1'b0;

    // Every flop starts at 0 in the C++ model, and a reset that is low from the
    // start is no edge, so show the parked outputs until a reset has passed.
    always @(negedge inputs[4]) reset_seen <= 1'b1;

    assign outputs = (reset_seen && inputs[4]) ? core_outputs : 16'b0000_0010_1000_1100;

    clockgen logic_core (
        .clk(inputs[5]),
        .rst_n(inputs[4]),
        .en(inputs[3]),
        .speed(inputs[2]),
        .qv(inputs[1]),
        .fsel(inputs[0]),
        .p1s(core_outputs[15]),
        .p1t(core_outputs[14]),
        .p2s(core_outputs[13]),
        .p2t(core_outputs[12]),
        .fp(core_outputs[11]),
        .ft(core_outputs[10]),
        .fsign(core_outputs[9]),
        .sw(core_outputs[8]),
        .iso(core_outputs[7]),
        .az(core_outputs[6]),
        .chs(core_outputs[5]),
        .fh(core_outputs[4]),
        .hold(core_outputs[3]),
        .vrst(core_outputs[2]),
        .ena(core_outputs[1]),
        .awake(core_outputs[0])
    );
endmodule
