// Switch timing of redpoll-bridge
`timescale 1ns/1ps

module clockgen (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic speed,
    input  logic qv,
    input  logic fsel,
    output logic p1s,
    output logic p1t,
    output logic p2s,
    output logic p2t,
    output logic fp,
    output logic ft,
    output logic fsign,
    output logic sw,
    output logic iso,
    output logic az,
    output logic chs,
    output logic fh,
    output logic hold,
    output logic vrst,
    output logic ena,
    output logic awake
);

    typedef enum logic [2:0] {
        RUN      = 3'd0,
        PARKED   = 3'd1,
        BIAS     = 3'd2,
        AUTOZERO = 3'd3,
        RELEASE  = 3'd4
    } mode_t;

    // slots of a half
    localparam int GUARD_START = 56;
    localparam int OWNER_SLOT = 58;
    localparam int LAST_GUARD_START = 60;
    localparam int PARK_FIRST = 16;
    localparam int PARK_LAST = 47;
    localparam int AZ_SHORT = 32;

    // wake-up counts, in slots
    localparam int BIAS_SLOTS = 24;
    localparam int AUTOZERO_SLOTS = 16;
    localparam int RELEASE_SLOTS = 3;
    localparam int SLEEP_SLOTS = 2;

    logic clk_in, clk_main, clk_logic;
    logic keep_open, en_s1, en_s2;
    logic [1:0] prescale;

    // input gate: opened by EN, held open while the logic runs
    clock_and input_gate (.a(clk), .b(en | keep_open), .x(clk_in));

    // run request synchroniser, the only flops that see the opening edges
    always_ff @(posedge clk_in or negedge rst_n)
        if (!rst_n) begin
            en_s1 <= 1'b0;
            en_s2 <= 1'b0;
        end else begin
            en_s1 <= en;
            en_s2 <= en_s1;
        end

    // Hold the input gate on the falling edge, so that it closes while CLK is low.
    always_ff @(negedge clk_in or negedge rst_n)
        if (!rst_n) keep_open <= 1'b0;
        else keep_open <= en_s1 | en_s2 | awake;

    clock_gate main_gate (.clk(clk_in), .enable(en_s2 | awake), .gclk(clk_main));

    // slow-speed prescaler
    always_ff @(posedge clk_main or negedge rst_n)
        if (!rst_n) prescale <= 2'd0;
        else prescale <= prescale + 2'd1;

    clock_gate slow_gate (.clk(clk_main), .enable(speed | (prescale == 2'd3)), .gclk(clk_logic));

    mode_t mode, mode_n;
    logic [4:0] count, count_n;
    logic [5:0] slot, slot_n;
    logic sw_n;
    logic qv_s1, qv_s2, qv_seen, qv_seen_n;
    logic fsel_s1, fsel_s2;
    logic [2:0] pending, pending_n;
    logic [2:0] waiting, waiting_n;
    logic [2:0] engine, engine_n;
    logic fsign_n;
    logic vrst_pos, vrst_neg, vrst_mid;

    logic running, run_n, swap, ending_owner, park, wrap, start;
    logic add_pending, add_waiting;
    logic [2:0] pending_sum;
    logic [3:0] step_n;
    logic [1:0] cycle_n;
    logic az_window_n;

    assign running = (mode == RUN);
    assign swap = running && (qv_s2 != qv_seen);
    assign wrap = running && (slot == 6'd63);

    // owner of a swap: the ending half up to the slot where FSEL decides
    always_comb begin
        if (slot < OWNER_SLOT) ending_owner = 1'b1;
        else if (slot == OWNER_SLOT) ending_owner = (fsel_s2 != qv_seen);
        else ending_owner = 1'b0;
    end

    assign add_pending = swap && ending_owner;
    assign add_waiting = swap && !ending_owner;

    // power-down right after a swap in the parked half's auto-zero, with no transfer due
    assign park = swap && !en_s2 && !sw
                  && (slot >= PARK_FIRST) && (slot <= PARK_LAST)
                  && (pending == 3'd0) && (waiting == 3'd0)
                  && ((engine == 3'd0) || (engine == 3'd5));

    // mode and wake-up sequence
    always_comb begin
        mode_n = mode;
        count_n = 5'd0;
        case (mode)
            RUN:
                if (park) mode_n = PARKED;
            PARKED:
                if (en_s2) mode_n = BIAS;
                else if (count < SLEEP_SLOTS) count_n = count + 5'd1;
                else count_n = count;
            BIAS:
                if (!en_s2) mode_n = PARKED;
                else if (count == BIAS_SLOTS - 1 && slot >= AZ_SHORT) mode_n = AUTOZERO;
                else if (count == BIAS_SLOTS - 1) mode_n = RELEASE;
                else count_n = count + 5'd1;
            AUTOZERO:
                if (!en_s2) mode_n = PARKED;
                else if (count == AUTOZERO_SLOTS - 1) mode_n = RELEASE;
                else count_n = count + 5'd1;
            RELEASE:
                if (!en_s2) mode_n = PARKED;
                else if (count == RELEASE_SLOTS - 1) mode_n = RUN;
                else count_n = count + 5'd1;
            default:
                mode_n = PARKED;
        endcase
    end

    assign run_n = (mode_n == RUN);

    // slot counter, frozen outside RUN
    always_comb begin
        slot_n = slot;
        sw_n = sw;
        if (running) begin
            slot_n = slot + 6'd1;
            if (wrap) sw_n = !sw;
        end
    end

    // phi2 queue: requests of this half, and those that wait for the next
    always_comb begin
        pending_sum = pending + {2'd0, add_pending};
        waiting_n = waiting + {2'd0, add_waiting};
        if (wrap) begin
            pending_sum = pending_sum + waiting_n;
            waiting_n = 3'd0;
        end
    end

    // phi2 engine: 1 to 4 transfer, 5 sample, 0 idle
    assign start = run_n && (pending_sum != 3'd0)
                   && ((engine == 3'd0) || (engine == 3'd5))
                   && (slot_n <= LAST_GUARD_START);

    always_comb begin
        pending_n = pending_sum - {2'd0, start};
        case (engine)
            3'd1, 3'd2, 3'd3: engine_n = engine + 3'd1;
            3'd4: engine_n = 3'd5;
            default: engine_n = start ? 3'd1 : 3'd0;
        endcase
    end

    assign qv_seen_n = running ? (swap ? qv_s2 : qv_seen) : qv_s2;
    assign fsign_n = (run_n && slot_n == GUARD_START) ? sw_n : fsign;

    assign step_n = slot_n[3:0];
    assign cycle_n = slot_n[5:4];
    assign az_window_n = !sw_n && (cycle_n == 2'd1 || cycle_n == 2'd2);

    // state
    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            mode <= PARKED;
            count <= 5'd0;
            slot <= 6'd16;
            sw <= 1'b0;
            pending <= 3'd0;
            waiting <= 3'd0;
            engine <= 3'd0;
            // high, as in a parked half, which follows a half with sw high
            fsign <= 1'b1;
            qv_seen <= 1'b0;
        end else begin
            mode <= mode_n;
            count <= count_n;
            slot <= slot_n;
            sw <= sw_n;
            pending <= pending_n;
            waiting <= waiting_n;
            engine <= engine_n;
            fsign <= fsign_n;
            qv_seen <= qv_seen_n;
        end

    // VFC state and select synchronisers
    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            qv_s1 <= 1'b0;
            qv_s2 <= 1'b0;
            fsel_s1 <= 1'b0;
            fsel_s2 <= 1'b0;
        end else begin
            qv_s1 <= qv;
            qv_s2 <= qv_s1;
            fsel_s1 <= fsel;
            fsel_s2 <= fsel_s1;
        end

    // switch requests for the next slot
    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            p1s <= 1'b0;
            p1t <= 1'b0;
            p2s <= 1'b0;
            p2t <= 1'b0;
            fp <= 1'b0;
            ft <= 1'b0;
            fh <= 1'b0;
            chs <= 1'b0;
            az <= 1'b0;
            iso <= 1'b1;
            hold <= 1'b1;
            ena <= 1'b0;
            vrst_pos <= 1'b1;
            awake <= 1'b0;
        end else begin
            p1s <= run_n && (step_n <= 4'd6);
            p1t <= run_n && (step_n >= 4'd8) && (step_n <= 4'd14);
            p2t <= run_n && (engine_n >= 3'd1) && (engine_n <= 3'd4);
            p2s <= run_n && !((engine_n >= 3'd1) && (engine_n <= 3'd4));
            fh <= run_n && ((slot_n >= GUARD_START) || (cycle_n == 2'd0));
            fp <= run_n && (((slot_n >= GUARD_START) && (slot_n <= GUARD_START + 3))
                            || ((cycle_n == 2'd0) && (step_n <= 4'd6)));
            ft <= run_n && (((slot_n >= GUARD_START + 4) && (slot_n <= GUARD_START + 6))
                            || ((cycle_n == 2'd0) && (step_n >= 4'd8) && (step_n <= 4'd14)));
            chs <= run_n && !sw_n && (cycle_n == 2'd0) && (step_n >= 4'd8) && (step_n <= 4'd14);
            az <= (run_n && az_window_n) || (mode_n == AUTOZERO);
            iso <= (run_n && az_window_n) || !run_n;
            hold <= !run_n;
            ena <= (mode_n != PARKED);
            vrst_pos <= (mode_n == PARKED) || (mode_n == BIAS) || (mode_n == AUTOZERO);
            awake <= en_s2 || !((mode_n == PARKED) && (count_n >= SLEEP_SLOTS));
        end

    // Release the VFC half a slot late, so that the phase that it lost at the
    // power-down, two to three slots after its swap, is returned on average.
    // At slow speed the falling logic clock edge is only 1/8 slot late, so the
    // half slot is two CLK periods, taken when the prescaler steps from 1 to 2.
    always_ff @(negedge clk_logic or negedge rst_n)
        if (!rst_n) vrst_neg <= 1'b1;
        else vrst_neg <= vrst_pos;

    always_ff @(posedge clk_main or negedge rst_n)
        if (!rst_n) vrst_mid <= 1'b1;
        else if (prescale == 2'd1) vrst_mid <= vrst_pos;

    assign vrst = vrst_pos | (speed ? vrst_neg : vrst_mid);

endmodule
