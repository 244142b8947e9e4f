// Behavioural VFC for the logic bench
`timescale 1ns/1ps

module vfc_model (
    input  logic vrst,
    input  logic fh,
    output logic qv,
    output logic fsel
);

    // The analog select flop samples QV a few ns after FH rises.
    localparam real FSEL_DELAY = 2.0;

    real period = 0.0;
    real jitter = 0.0;
    real shortest = 0.0;
    real next_swap = 0.0;
    int seed = 1;
    int swaps = 0;
    int owned = 0;
    int generation = 0;
    int seen;
    event swapped, sampled;

    function automatic real interval();
        real u, t;
        u = ($random(seed) & 32'h7fffffff) / 2147483648.0;
        t = period * (1.0 + jitter * (2.0 * u - 1.0));
        interval = (t < shortest) ? shortest : t;
    endfunction

    // Toggle QV as one swap, unless the VFC is held in reset.
    task automatic swap_now();
        if (!vrst) begin
            qv = !qv;
            swaps++;
            -> swapped;
        end
    endtask

    // Start periodic swaps, the first at an absolute time.
    task automatic run(input real first, input real new_period, input real new_jitter);
        period = new_period;
        jitter = new_jitter;
        next_swap = first;
        generation++;
    endtask

    task automatic stop();
        period = 0.0;
        generation++;
    endtask

    // swap sequence
    initial begin
        qv = 1'b0;
        forever begin
            seen = generation;
            if (vrst !== 1'b0) begin
                qv = 1'b0;
                @(negedge vrst);
                next_swap = $realtime + interval();
            end else if (period <= 0.0) begin
                fork
                    @(posedge vrst);
                    wait (generation != seen);
                join_any
                disable fork;
            end else begin
                fork
                    #((next_swap > $realtime) ? next_swap - $realtime : 0.0);
                    @(posedge vrst);
                    wait (generation != seen);
                join_any
                disable fork;
                // Allow for the rounding of the delay to the time precision.
                if (!vrst && generation == seen && $realtime >= next_swap - 0.002) begin
                    swap_now();
                    next_swap = next_swap + interval();
                end
            end
        end
    end

    // select flop
    initial fsel = 1'b0;

    always @(posedge vrst) fsel = 1'b0;

    always @(posedge fh) begin
        #(FSEL_DELAY);
        if (!vrst) fsel = qv;
        owned = swaps;
        -> sampled;
    end

endmodule
