// Logic bench of clockgen
`timescale 1ns/1ps

module clockgen_tb;

    localparam real CLK_PERIOD = 62.5;
    localparam int HALF_SLOTS = 64;
    localparam int CYCLE_SLOTS = 16;
    localparam int GUARD_START = 56;
    localparam int RESET_SLOT = 16;
    localparam int LAST_GUARD_START = 60;
    localparam int TRANSFER_SLOTS = 4;
    localparam int BIAS_SLOTS = 24;
    localparam int AUTOZERO_SLOTS = 16;
    localparam int RELEASE_SLOTS = 3;
    localparam int MAX_AGE = 72;
    localparam int POWERDOWN_WINDOW = 96;
    localparam int MAX_CLOCKS = 2000000;
    localparam int MAX_HALVES = 4096;
    localparam int MAX_FROZEN = 4096;
    localparam int MAX_NOTES = 8;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic speed = 1'b1;
    logic p1s, p1t, p2s, p2t, fp, ft, fsign, sw, iso, az, chs, fh, hold, vrst, ena, awake;
    logic qv, fsel;

    clockgen dut (
        .clk(clk), .rst_n(rst_n), .en(en), .speed(speed), .qv(qv), .fsel(fsel),
        .p1s(p1s), .p1t(p1t), .p2s(p2s), .p2t(p2t), .fp(fp), .ft(ft), .fsign(fsign),
        .sw(sw), .iso(iso), .az(az), .chs(chs), .fh(fh), .hold(hold), .vrst(vrst),
        .ena(ena), .awake(awake)
    );

    vfc_model vfc (.vrst(vrst), .fh(fh), .qv(qv), .fsel(fsel));

    always #(CLK_PERIOD / 2.0) clk = !clk;

    // figures
    int lost_transfers = 0;
    int extra_transfers = 0;
    int guard_starts = 0;
    int half_mismatches = 0;
    int half_length_errors = 0;
    int clock_stops_awake = 0;
    int clock_runs_asleep = 0;
    int powerdown_errors = 0;
    int pattern_errors = 0;
    int unknown_outputs = 0;

    int seed = 11;
    string case_name = "reset";
    string note_kinds [$];
    int note_counts [$];

    function automatic real uniform(input real low, input real high);
        uniform = low + (high - low) * ($random(seed) & 32'h7fffffff) / 2147483648.0;
    endfunction

    function automatic real slot_time();
        slot_time = speed ? CLK_PERIOD : 4.0 * CLK_PERIOD;
    endfunction

    // Print the first few failures of each kind.
    task automatic note(input string kind, input string text);
        int index;
        index = -1;
        for (int i = 0; i < note_kinds.size(); i++)
            if (note_kinds[i] == kind) index = i;
        if (index < 0) begin
            note_kinds.push_back(kind);
            note_counts.push_back(0);
            index = note_kinds.size() - 1;
        end
        note_counts[index]++;
        if (note_counts[index] <= MAX_NOTES)
            $display("%s at %0.3f ns, case %s, speed %0d: %s", kind, $realtime, case_name, speed, text);
    endtask

    function automatic logic [15:0] outputs_now();
        outputs_now = {p1s, p1t, p2s, p2t, fp, ft, fsign, sw, iso, az, chs, fh, hold, vrst, ena, awake};
    endfunction

    logic [15:0] reset_outputs, parked_outputs;
    bit parked_seen = 1'b0;

    // slot monitor state
    bit tracking = 1'b0;
    bit seen_running, half_complete;
    int slot, half, run_count, transfers, p2t_length;
    logic last_sw, last_p2t, last_hold;
    real edge_time, previous_edge, vrst_fall;
    int starts [0:MAX_HALVES-1];
    int boundary [0:MAX_HALVES-1];
    bit sampled [0:MAX_HALVES-1];
    int swap_slots [$];
    int swap_serials [$];
    int swap_serial;
    int parks;

    // power-down state
    int frozen_slot, frozen_count, window_left, window_faults;
    bit frozen_from_reset;
    logic frozen_ena [0:MAX_FROZEN-1];
    logic frozen_az [0:MAX_FROZEN-1];
    logic frozen_vrst [0:MAX_FROZEN-1];
    logic frozen_awake [0:MAX_FROZEN-1];

    task automatic clear_monitor();
        // The reset state is the parked state at the first slot of the auto-zero.
        seen_running = 1'b0;
        half_complete = 1'b0;
        slot = RESET_SLOT - 1;
        half = 0;
        run_count = 0;
        transfers = 0;
        p2t_length = 0;
        last_p2t = 1'b0;
        last_hold = 1'b1;
        vrst_fall = -1.0;
        for (int h = 0; h < MAX_HALVES; h++) begin
            starts[h] = 0;
            boundary[h] = 0;
            sampled[h] = 1'b0;
        end
        swap_slots.delete();
        swap_serials.delete();
        swap_serial = 0;
        frozen_count = 0;
        frozen_from_reset = 1'b1;
        frozen_slot = RESET_SLOT;
        window_left = 0;
        window_faults = 0;
        parks = 0;
    endtask

    // swaps of the VFC, in order
    always @(vfc.swapped) if (tracking) begin
        swap_slots.push_back(run_count);
        swap_serials.push_back(swap_serial);
        swap_serial++;
    end

    // ownership from the select flop
    always @(vfc.sampled) if (tracking && half < MAX_HALVES) begin
        boundary[half] = vfc.owned;
        sampled[half] = 1'b1;
    end

    always @(negedge vrst) vrst_fall = $realtime;

    function automatic int faults_now();
        faults_now = lost_transfers + extra_transfers;
    endfunction

    // Compare a finished half with the swaps that FSEL gave it.
    task automatic close_half();
        int owned;
        if (half >= MAX_HALVES) return;
        if (half_complete && slot != HALF_SLOTS - 1) begin
            half_length_errors++;
            note("half_length", $sformatf("half %0d lasted %0d slots", half, slot + 1));
        end
        if (!sampled[half]) begin
            pattern_errors++;
            note("pattern", $sformatf("half %0d ended without an FSEL sample", half));
        end else begin
            owned = boundary[half] - ((half == 0) ? 0 : boundary[half - 1]);
            if (starts[half] != owned) begin
                half_mismatches++;
                note("half_mismatch", $sformatf("half %0d started %0d transfers for %0d swaps",
                                                half, starts[half], owned));
            end
        end
    endtask

    // Check the outputs of a running slot against the switch timing.
    task automatic check_running_slot();
        int step, cycle;
        logic window;
        logic [12:0] want, got;
        step = slot % CYCLE_SLOTS;
        cycle = slot / CYCLE_SLOTS;
        window = !sw && (cycle == 1 || cycle == 2);
        want = {step <= 6, step >= 8 && step <= 14,
                slot >= GUARD_START || cycle == 0,
                (slot >= GUARD_START && slot <= GUARD_START + 3) || (cycle == 0 && step <= 6),
                (slot >= GUARD_START + 4 && slot <= GUARD_START + 6) || (cycle == 0 && step >= 8 && step <= 14),
                !sw && cycle == 0 && step >= 8 && step <= 14,
                window, window, 1'b0, 1'b1, 1'b0, 1'b1, !p2t};
        got = {p1s, p1t, fh, fp, ft, chs, az, iso, hold, ena, vrst, awake, p2s};
        if (got !== want) begin
            pattern_errors++;
            note("pattern", $sformatf("slot %0d of half %0d, outputs %b, expected %b", slot, half, got, want));
        end
        if (fsign !== ((slot >= GUARD_START) ? sw : !sw)) begin
            pattern_errors++;
            note("pattern", $sformatf("fsign %b in slot %0d of half %0d with sw %b", fsign, slot, half, sw));
        end
    endtask

    // Check the wake-up that ends a frozen stretch.
    task automatic check_wake();
        int first, bias_end, autozero, sleep;
        bit ok;
        real lead;
        first = frozen_count;
        while (first > 0 && frozen_ena[first - 1] === 1'b1) first--;
        autozero = (frozen_count - first) - BIAS_SLOTS - RELEASE_SLOTS;
        ok = (autozero == ((frozen_slot >= 32) ? AUTOZERO_SLOTS : 0));
        bias_end = first + BIAS_SLOTS;
        for (int i = first; ok && i < frozen_count; i++) begin
            if (frozen_az[i] !== (i >= bias_end && i < bias_end + autozero)) ok = 1'b0;
            if (frozen_vrst[i] !== (i < frozen_count - RELEASE_SLOTS)) ok = 1'b0;
        end
        if (!ok) begin
            pattern_errors++;
            note("wake", $sformatf("frozen slot %0d, %0d slots of bias and auto-zero before release",
                                   frozen_slot, frozen_count - first - RELEASE_SLOTS));
        end
        // The core must be awake for two slots after parking.
        sleep = 0;
        while (sleep < frozen_count && frozen_awake[sleep] !== 1'b0) sleep++;
        if (!frozen_from_reset && sleep < frozen_count && sleep != 2) begin
            pattern_errors++;
            note("wake", $sformatf("awake fell %0d slots after parking", sleep));
        end

        // The netlist's flops add 1 ns to VRST but not to the clock.
        lead = (previous_edge - vrst_fall) / slot_time();
        if (vrst_fall < 0.0 || (previous_edge - vrst_fall) < 2.5 * slot_time() - 1.5
            || (previous_edge - vrst_fall) > 2.5 * slot_time() + 0.5) begin
            pattern_errors++;
            note("wake", $sformatf("VRST fell %0.3f slots before the counter resumed", lead));
        end
    endtask

    // Follow each slot at the logic clock edge that ends it.
    always @(posedge dut.clk_logic) if (tracking && rst_n) begin
        previous_edge = edge_time;
        edge_time = $realtime;
        if (hold === 1'b0) begin
            if (last_hold) begin
                check_wake();
                if (seen_running) window_left = POWERDOWN_WINDOW;
            end
            frozen_count = 0;

            if (seen_running && sw !== last_sw) begin
                close_half();
                half++;
                slot = 0;
                half_complete = 1'b1;
            end else begin
                slot++;
            end
            seen_running = 1'b1;
            last_sw = sw;
            check_running_slot();

            // transfer starts
            if (p2t && !last_p2t) begin
                transfers++;
                if (half < MAX_HALVES) starts[half]++;
                if (swap_slots.size() == 0) begin
                    extra_transfers++;
                    note("extra_transfer", $sformatf("slot %0d of half %0d", slot, half));
                end else begin
                    if (slot >= GUARD_START
                        && (slot > LAST_GUARD_START || !sampled[half] || swap_serials[0] >= boundary[half])) begin
                        guard_starts++;
                        note("guard_start", $sformatf("slot %0d of half %0d, swap %0d, FSEL gave the half %0d",
                                                      slot, half, swap_serials[0], boundary[half]));
                    end
                    void'(swap_slots.pop_front());
                    void'(swap_serials.pop_front());
                end
            end
            if (p2t) p2t_length++;
            else begin
                if (last_p2t && p2t_length != TRANSFER_SLOTS) begin
                    pattern_errors++;
                    note("pattern", $sformatf("p2t lasted %0d slots", p2t_length));
                end
                p2t_length = 0;
            end
            last_p2t = p2t;

            // requests that waited too long
            run_count++;
            while (swap_slots.size() > 0 && run_count - swap_slots[0] > MAX_AGE) begin
                lost_transfers++;
                note("lost_transfer", $sformatf("swap %0d waited %0d slots", swap_serials[0], MAX_AGE));
                void'(swap_slots.pop_front());
                void'(swap_serials.pop_front());
            end

            // faults soon after a power-down
            if (window_left > 0) begin
                window_left--;
                if (window_left == 0 && faults_now() != window_faults) begin
                    powerdown_errors += faults_now() - window_faults;
                    note("powerdown", "packets lost or invented around a power-down");
                end
            end
        end else begin
            if (!last_hold) begin
                parks++;
                frozen_from_reset = 1'b0;
                frozen_slot = slot + 1;
                if (swap_slots.size() != 1 || last_p2t) begin
                    powerdown_errors++;
                    note("powerdown", $sformatf("parked after slot %0d with %0d swaps pending, p2t %b",
                                                slot, swap_slots.size(), last_p2t));
                end else if (last_sw !== 1'b0 || slot < CYCLE_SLOTS || slot >= 3 * CYCLE_SLOTS
                             || run_count - swap_slots[0] < 2 || run_count - swap_slots[0] > 3) begin
                    powerdown_errors++;
                    note("powerdown", $sformatf("parked after slot %0d of a half with sw %b, %0d slots after the swap",
                                                slot, last_sw, run_count - swap_slots[0]));
                end
                if (window_left == 0) window_faults = faults_now();
            end
            // The parked outputs must be those of the reset.
            if (!frozen_from_reset && awake === 1'b0) begin
                if (!parked_seen) parked_outputs = outputs_now();
                parked_seen = 1'b1;
                if (outputs_now() !== parked_outputs || parked_outputs !== reset_outputs) begin
                    pattern_errors++;
                    note("parked", $sformatf("outputs %b, after reset %b", outputs_now(), reset_outputs));
                end
            end
            if (frozen_count < MAX_FROZEN) begin
                frozen_ena[frozen_count] = ena;
                frozen_az[frozen_count] = az;
                frozen_vrst[frozen_count] = vrst;
                frozen_awake[frozen_count] = awake;
                frozen_count++;
            end
            if ({p1s, p1t, p2s, p2t, fh, fp, ft, chs, iso} !== 9'b000000001) begin
                pattern_errors++;
                note("pattern", $sformatf("frozen slot with p1s p1t p2s p2t fh fp ft chs iso %b",
                                          {p1s, p1t, p2s, p2t, fh, fp, ft, chs, iso}));
            end
        end
        last_hold = hold;
    end

    // clock checks
    int asleep_edges = 0;

    always @(posedge clk) if (rst_n && tracking) begin
        if (awake === 1'b0 && (hold !== 1'b1 || ena !== 1'b0)) begin
            clock_stops_awake++;
            note("clock_stop", $sformatf("awake low with hold %b and ena %b", hold, ena));
        end
        asleep_edges = (!en && awake === 1'b0) ? asleep_edges + 1 : 0;
    end

    always @(posedge dut.clk_main) if (rst_n && tracking && awake === 1'b0 && dut.en_s2 === 1'b0) begin
        clock_runs_asleep++;
        note("clock_running", "logic clock edge with awake and en_s2 low");
    end

    always @(posedge dut.clk_in) if (rst_n && tracking && !en && asleep_edges >= 2) begin
        clock_runs_asleep++;
        note("clock_running", "input clock edge while asleep");
    end

    // unknown outputs, from the first edge in reset on
    bit checking_x = 1'b0;

    always @(posedge clk) if (checking_x) begin
        logic [15:0] outputs;
        outputs = outputs_now();
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            note("unknown_output", $sformatf("outputs %b", outputs));
        end
    end

    // Stop a run that hangs, so that it ends without its figures.
    int clock_count = 0;

    always @(posedge clk) begin
        clock_count++;
        if (clock_count > MAX_CLOCKS) $fatal(1, "the logic bench stopped at its limit of %0d clock periods", MAX_CLOCKS);
    end

    // case control
    task automatic wait_running(input int limit);
        int count;
        count = 0;
        while (hold !== 1'b0 && count < limit) begin
            @(posedge clk);
            count++;
        end
        if (hold !== 1'b0) begin
            pattern_errors++;
            note("wake", $sformatf("the logic did not run within %0d clock periods", limit));
        end
    endtask

    task automatic wait_halves(input int count);
        int changes, limit;
        logic last;
        changes = 0;
        limit = count * HALF_SLOTS * 8;
        last = sw;
        while (changes < count && limit > 0) begin
            @(posedge clk);
            if (sw !== last) changes++;
            last = sw;
            limit--;
        end
        if (changes < count) begin
            pattern_errors++;
            note("half_length", "sw stopped toggling");
        end
    endtask

    task automatic begin_case(input string name, input logic new_speed);
        tracking = 1'b0;
        vfc.stop();
        rst_n = 1'b0;
        en = 1'b0;
        speed = new_speed;
        repeat (4) @(posedge clk);
        clear_monitor();
        vfc.swaps = 0;
        vfc.owned = 0;
        vfc.shortest = 16.0 * slot_time() / 3.0;
        case_name = name;
        @(negedge clk);
        rst_n = 1'b1;
        tracking = 1'b1;
        repeat (3) @(posedge clk);
        en = 1'b1;
        wait_running(4000);
    endtask

    // Drain the queue with the VFC stopped, then count what is left as lost.
    task automatic end_case();
        vfc.stop();
        en = 1'b1;
        wait_running(4000);
        wait_halves(3);
        if (swap_slots.size() > 0) begin
            lost_transfers += swap_slots.size();
            note("lost_transfer", $sformatf("%0d swaps left after the drain", swap_slots.size()));
        end
        $display("case %s, speed %0d: %0d halves, %0d swaps, %0d transfers, %0d parks",
                 case_name, speed, half, swap_serial, transfers, parks);
        tracking = 1'b0;
    endtask

    // random swap times over the whole f2 range
    task automatic random_case(input logic new_speed, input int segments);
        real ratio, period;
        begin_case("random", new_speed);
        repeat (segments) begin
            ratio = uniform(0.4, 3.0);
            period = CYCLE_SLOTS * slot_time() / ratio;
            vfc.run($realtime + uniform(0.0, period), period, uniform(0.0, 0.5));
            wait_halves(4);
        end
        end_case();
    endtask

    // Swap at an offset from the start of the guard, alone or after two swaps at 3 f1.
    task automatic guard_point(input real offset, input int lead_swaps);
        real start, target, gap;
        @(posedge fh);
        start = edge_time + HALF_SLOTS * slot_time();
        gap = CYCLE_SLOTS * slot_time() / 3.0;
        for (int i = lead_swaps; i >= 0; i--) begin
            target = start + offset - i * gap;
            #(target - $realtime);
            vfc.swap_now();
        end
    endtask

    task automatic guard_case(input logic new_speed, input bit dense);
        real slot_ns;
        begin_case("guard", new_speed);
        slot_ns = slot_time();
        for (int lead = 0; lead <= 2; lead += 2) begin
            // every slot of the guard and one either side, at eight phases
            for (int s = -1; s <= 8; s++)
                for (int j = 0; j < 8; j++)
                    guard_point((s + (j + 0.5) / 8.0) * slot_ns, lead);
            if (!dense) continue;

            // within one slot of FH
            for (int j = -32; j <= 32; j++)
                guard_point(j * slot_ns / 32.0, lead);
            // around the select flop's sample
            for (int j = 0; j <= 50; j++)
                guard_point(j * 0.1, lead);
        end
        end_case();
    endtask

    // f2 = 3 f1 at every phase of the swaps within the half
    task automatic full_rate_case(input logic new_speed, input int phases);
        real period;
        begin_case("full_rate", new_speed);
        period = CYCLE_SLOTS * slot_time() / 3.0;
        for (int p = 0; p < phases; p++) begin
            @(sw);
            vfc.run(edge_time + HALF_SLOTS * slot_time() + p * period / phases, period, 0.0);
            wait_halves(4);
            vfc.stop();
            wait_halves(2);
        end
        end_case();
    endtask

    // Wait for a transfer start, then for a number of clock periods.
    task automatic after_transfer(input int clocks);
        @(posedge p2t);
        repeat (clocks) @(posedge clk);
        #(CLK_PERIOD / 4.0);
    endtask

    task automatic wait_parked(input int halves);
        int count;
        count = 0;
        while (!(hold === 1'b1 && awake === 1'b0) && count < halves * HALF_SLOTS * 4) begin
            @(posedge clk);
            count++;
        end
        if (!(hold === 1'b1 && awake === 1'b0)) begin
            powerdown_errors++;
            note("powerdown", "the logic did not park");
        end
    endtask

    // power-down and resume at every clock of a phi2 cycle
    task automatic powerdown_case(input logic new_speed);
        int clocks, cycle_clocks;
        real ratio, period;
        begin_case("powerdown", new_speed);
        cycle_clocks = (TRANSFER_SLOTS + 1) * (speed ? 1 : 4);
        for (clocks = 0; clocks < cycle_clocks; clocks++) begin
            ratio = uniform(0.4, 3.0);
            period = CYCLE_SLOTS * slot_time() / ratio;
            vfc.run($realtime + uniform(0.0, period), period, 0.1);

            // full power-down, held for a random time
            after_transfer(clocks);
            en = 1'b0;
            wait_parked(24);
            repeat (8 + ($random(seed) & 63)) @(posedge clk);
            #(uniform(0.0, CLK_PERIOD));
            en = 1'b1;
            wait_running(4000);
            wait_halves(2);

            // request withdrawn one phi2 cycle later
            after_transfer(clocks);
            en = 1'b0;
            repeat (cycle_clocks) @(posedge clk);
            en = 1'b1;
            wait_running(4000);
            wait_halves(2);

            // wake-up broken off, then completed
            after_transfer(clocks);
            en = 1'b0;
            wait_parked(24);
            en = 1'b1;
            @(posedge ena);
            repeat (clocks * 9 % 160) @(posedge clk);
            en = 1'b0;
            wait_parked(24);
            en = 1'b1;
            wait_running(4000);
            wait_halves(2);
        end
        end_case();
    endtask

    initial begin
        vfc.seed = 7;

        // reset test
        $display("running the reset test");
        // Drive the reset from unknown, so that its falling edge reaches the flops.
        rst_n = 1'b0;
        @(posedge clk);
        checking_x = 1'b1;
        repeat (8) @(posedge clk);
        reset_outputs = outputs_now();
        $display("reset test: %0d unknown outputs, outputs %b", unknown_outputs, reset_outputs);

        // A short run at fast speed for the checker's own tests.
        if ($test$plusargs("short")) begin
            $display("running a short bench at speed 1");
            random_case(1'b1, 10);
            guard_case(1'b1, 1'b0);
        end else begin
            for (int s = 1; s >= 0; s--) begin
                $display("running speed %0d", s);
                random_case(s[0], 40);
                guard_case(s[0], 1'b1);
                full_rate_case(s[0], 64);
                powerdown_case(s[0]);
            end
        end

        $display("logic bench done");
        $display("lost_transfers = %0d", lost_transfers);
        $display("extra_transfers = %0d", extra_transfers);
        $display("guard_starts = %0d", guard_starts);
        $display("half_mismatches = %0d", half_mismatches);
        $display("half_length_errors = %0d", half_length_errors);
        $display("clock_stops_awake = %0d", clock_stops_awake);
        $display("clock_runs_asleep = %0d", clock_runs_asleep);
        $display("powerdown_errors = %0d", powerdown_errors);
        $display("pattern_errors = %0d", pattern_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs > 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
