`timescale 1ns/1ps

// Tokap calibration logic testbench

module tokap_cal_tb;

    // Sequence lengths
    localparam int SYNC_CYCLES = 2;
    localparam int START_CYCLES = 8;
    localparam int HOLD_CYCLES = 3;
    localparam int SETTLE_CYCLES = 5;
    localparam int AZ_CYCLES = 8;
    localparam int RECONNECT_CYCLES = 1;
    localparam int RAMP_CYCLES = 52;
    localparam int STOP_CYCLES = 2;
    localparam int STROBE_CYCLES = 1;
    localparam int TRIAL_STEPS = 7;
    localparam int TRIALS = 5;
    localparam int SEARCH_STEPS = 3;
    localparam int DECISIONS = 6;
    localparam int TOTAL_CYCLES = 388;
    localparam int DONE_WATCH_CYCLES = 20;
    localparam int RESET_WATCH_CYCLES = 100;
    localparam int MAX_PRINTED = 30;
    localparam real PERIOD_NS = 100.0;

    // Capacitance stand-in
    localparam real CEQ_BASE_PF = 331.0;
    localparam real CEQ_STEP_PF = 5.75;
    localparam real TARGET_PF = 420.0;

    // Offset stand-in, with unequal steps for the two signs
    localparam real SOURCE_STEP_UA = 0.37;
    localparam real SINK_STEP_UA = 0.41;

    logic clk_free = 1'b0;
    logic clk_drive;
    logic gate_latched;
    logic gate_bypassed = 1'b0;
    logic clk;
    logic rst_n;
    logic en;
    logic cmp;
    logic cmpx;
    logic [4:0] trim;
    logic [5:0] ofs;
    logic ofs_half;
    logic cal;
    logic copy;
    logic hold;
    logic rst;
    logic az;
    logic steer;
    logic strobe;
    logic clearx;
    logic strobex;
    logic iso;
    logic done;

    bit reset_test = 1'b0;
    bit watching = 1'b0;
    int failures = 0;
    int seed = 20261223;
    int cycle_number;
    int stop_cycle;
    real offset_pf = 0.0;
    real offset_ua = 0.0;
    real node = 0.0;
    realtime release_time;
    realtime done_time;
    logic [22:0] unknown_seen = '0;
    logic [31:0] found_seen = '0;

    tokap_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .cmp(cmp),
        .cmpx(cmpx),
        .trim(trim),
        .ofs(ofs),
        .ofs_half(ofs_half),
        .cal(cal),
        .copy(copy),
        .hold(hold),
        .rst(rst),
        .az(az),
        .steer(steer),
        .strobe(strobe),
        .clearx(clearx),
        .strobex(strobex),
        .iso(iso),
        .done(done)
    );

    // Run the free clock
    always #(PERIOD_NS / 2) clk_free = ~clk_free;

    // Gate the clock once done
    // Behavioural stand-in for the dlclkp cell outside the logic, with GATE
    // tied to not done, so that the bench sees the stopped clock of the chip.
    always @(clk_free or done)
        if (!clk_free) gate_latched = !done;

    assign clk = reset_test ? clk_drive
               : gate_bypassed ? clk_free
               : clk_free & gate_latched;

    // Model the trial capacitance
    function automatic real ceq_pf(input int code);
        return CEQ_BASE_PF + code * CEQ_STEP_PF + offset_pf;
    endfunction

    function automatic int best_code();
        for (int code = 31; code >= 0; code--)
            if (ceq_pf(code) < TARGET_PF) return code;
        return 0;
    endfunction

    // Look up the code kept
    // The bench keeps its own copy of the C2 table, one item a code, which
    // rtl/tokap_cal_table.py writes together with the logic's two edges. A hand
    // edit of either one then fails here.
    function automatic int kept_code(input int found);
        logic [4:0] kept;
        case (5'(found))
            // begin C2 table
            5'd0: kept = 5'd1;
            5'd1: kept = 5'd2;
            5'd2: kept = 5'd3;
            5'd3: kept = 5'd4;
            5'd4: kept = 5'd5;
            5'd5: kept = 5'd6;
            5'd6: kept = 5'd7;
            5'd7: kept = 5'd7;
            5'd8: kept = 5'd8;
            5'd9: kept = 5'd9;
            5'd10: kept = 5'd10;
            5'd11: kept = 5'd11;
            5'd12: kept = 5'd12;
            5'd13: kept = 5'd13;
            5'd14: kept = 5'd14;
            5'd15: kept = 5'd15;
            5'd16: kept = 5'd16;
            5'd17: kept = 5'd17;
            5'd18: kept = 5'd17;
            5'd19: kept = 5'd18;
            5'd20: kept = 5'd19;
            5'd21: kept = 5'd20;
            5'd22: kept = 5'd21;
            5'd23: kept = 5'd22;
            5'd24: kept = 5'd23;
            5'd25: kept = 5'd24;
            5'd26: kept = 5'd25;
            5'd27: kept = 5'd26;
            5'd28: kept = 5'd27;
            5'd29: kept = 5'd28;
            5'd30: kept = 5'd29;
            5'd31: kept = 5'd30;
            // end C2 table
            default: kept = 5'(found);
        endcase
        return kept;
    endfunction

    // Model the offset correction
    // A positive current lifts vx while it is open. The half step
    // flows against the correction.
    function automatic real net_ua(input logic [5:0] code, input logic half);
        real current;
        if (code[5]) current = offset_ua + code[4:0] * SOURCE_STEP_UA;
        else current = offset_ua - code[4:0] * SINK_STEP_UA;
        if (half && code[5]) current = current - 0.5 * SINK_STEP_UA;
        if (half && !code[5]) current = current + 0.5 * SOURCE_STEP_UA;
        return current;
    endfunction

    function automatic logic [5:0] best_offset_code();
        logic rising;
        logic [5:0] code;
        rising = net_ua(6'd0, 1'b0) > 0.0;
        for (int magnitude = 31; magnitude > 0; magnitude--) begin
            code = {~rising, 5'(magnitude)};
            if ((net_ua(code, 1'b1) > 0.0) == rising) return code;
        end
        return {~rising, 5'd0};
    endfunction

    // Integrate the ramp mid-cycle
    // The node is kept in units of the charge that the ramp puts on 420 pF
    // in one cycle, so the threshold is the ramp's cycle count.
    always @(negedge clk_free)
        if (!reset_test) begin
            if (!en || rst) node = 0.0;
            else if (steer) node = node + TARGET_PF / ceq_pf(trim);
        end

    // Drive the comparators
    // Each decision is only valid around the edge that ends its strobe cycle,
    // so it is random in every other cycle to catch a sample on the wrong edge.
    always @(posedge clk_free)
        if (!reset_test) begin
            #10;
            if (strobe) cmp = node > RAMP_CYCLES;
            else cmp = $random(seed) & 1;
            if (strobex) cmpx = net_ua(ofs, ofs_half) > 0.0;
            else cmpx = $random(seed) & 1;
        end

    // Pack outputs
    function automatic logic [10:0] flags(input logic want_cal, want_copy, want_rst, want_hold,
                                          want_az, want_steer, want_strobe, want_clearx,
                                          want_strobex, want_iso, want_done);
        return {want_cal, want_copy, want_rst, want_hold, want_az, want_steer, want_strobe,
                want_clearx, want_strobex, want_iso, want_done};
    endfunction

    function automatic logic [22:0] outputs_now();
        return {trim, ofs, ofs_half, cal, copy, rst, hold, az, steer, strobe, clearx, strobex, iso,
                done};
    endfunction

    function automatic logic [10:0] idle_flags();
        return flags(0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0);
    endfunction

    // Describe the steps of a trial
    function automatic string step_name(input int index);
        case (index)
            0: return "hold";
            1: return "settle";
            2: return "auto-zero";
            3: return "reconnect";
            4: return "ramp";
            5: return "stop";
            default: return "strobe";
        endcase
    endfunction

    function automatic int step_cycles(input int index);
        case (index)
            0: return HOLD_CYCLES;
            1: return SETTLE_CYCLES;
            2: return AZ_CYCLES;
            3: return RECONNECT_CYCLES;
            4: return RAMP_CYCLES;
            5: return STOP_CYCLES;
            default: return STROBE_CYCLES;
        endcase
    endfunction

    function automatic logic [10:0] step_flags(input int index);
        case (index)
            0: return flags(1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0);
            1: return flags(1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0);
            2: return flags(1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 0);
            3: return flags(1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0);
            4: return flags(1, 1, 0, 0, 0, 1, 0, 0, 0, 1, 0);
            5: return flags(1, 1, 0, 0, 0, 0, 0, 0, 0, 1, 0);
            default: return flags(1, 1, 0, 0, 0, 0, 1, 0, 0, 1, 0);
        endcase
    endfunction

    // Describe the steps of an offset decision
    function automatic string search_name(input int index);
        case (index)
            0: return "clear";
            1: return "open";
            default: return "judge";
        endcase
    endfunction

    function automatic logic [10:0] search_flags(input int index);
        case (index)
            0: return flags(1, 0, 0, 0, 1, 0, 0, 1, 0, 1, 0);
            1: return flags(1, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0);
            default: return flags(1, 0, 0, 0, 1, 0, 0, 0, 1, 1, 0);
        endcase
    endfunction

    // Find the cycle of a step
    function automatic int trial_cycles();
        int cycles;
        cycles = 0;
        for (int index = 0; index < TRIAL_STEPS; index++) cycles = cycles + step_cycles(index);
        return cycles;
    endfunction

    function automatic int cycle_in_trial(input int trial, input int step, input int cycle);
        int number;
        number = SYNC_CYCLES + START_CYCLES + trial * trial_cycles();
        for (int index = 0; index < step; index++)
            number = number + step_cycles(index);
        return number + cycle + 1;
    endfunction

    function automatic int cycle_in_search(input int decision, input int step);
        return SYNC_CYCLES + START_CYCLES + TRIALS * trial_cycles() + SEARCH_STEPS * decision
            + step + 1;
    endfunction

    // Record a failure
    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_PRINTED) $display("FAIL %.1f ns: %s", $realtime, message);
        else if (failures == MAX_PRINTED + 1) $display("further failures are counted only");
    endtask

    // Compare outputs now
    task automatic check_now(input string where, input logic [4:0] want_trim,
                             input logic [5:0] want_ofs, input logic want_half,
                             input logic [10:0] want_flags);
        logic [22:0] now;
        now = outputs_now();
        if (now !== {want_trim, want_ofs, want_half, want_flags})
            fail($sformatf("%s: trim %b ofs %b half %b flags %b, expected trim %b ofs %b half %b flags %b",
                           where, now[22:18], now[17:12], now[11], now[10:0], want_trim,
                           want_ofs, want_half, want_flags));
    endtask

    task automatic check_cleared(input string where);
        check_now({where, ", cleared"}, 5'd0, 6'd0, 1'b0, idle_flags());
    endtask

    // Compare outputs over a step
    task automatic expect_step(input string label, input string name, input int cycles,
                               input logic [4:0] want_trim, input logic [5:0] want_ofs,
                               input logic [10:0] want_flags, input logic want_half = 1'b0);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk_free);
            cycle_number++;
            check_now($sformatf("%s, %s, cycle %0d", label, name, cycle_number), want_trim,
                      want_ofs, want_half, want_flags);
            if (cycle_number == stop_cycle) return;
        end
    endtask

    // Follow a search from its release
    // The release (en or rst_n rising) must lie between two clock edges. The
    // search is followed up to cycle stop_at, counted from the first edge that
    // sees the release, or to the end when stop_at is zero.
    task automatic follow_search(input string label, input int stop_at);
        int found;
        int kept;
        int trial_code;
        int expected;
        int expected_kept;
        logic [5:0] expected_ofs;
        logic [5:0] offset_code;
        logic [5:0] trial_ofs;
        logic rising;

        expected = best_code();
        expected_kept = kept_code(expected);
        expected_ofs = best_offset_code();
        done_time = -1.0;
        cycle_number = 0;
        stop_cycle = stop_at;
        @(posedge clk_free);

        expect_step(label, "synchroniser", SYNC_CYCLES, 5'd0, 6'd0, idle_flags());
        if (cycle_number == stop_cycle) return;
        expect_step(label, "start", START_CYCLES, 5'd0, 6'd0,
                    flags(1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0));
        if (cycle_number == stop_cycle) return;

        found = 0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            trial_code = found | (1 << bit_index);
            for (int step = 0; step < TRIAL_STEPS; step++) begin
                expect_step(label, $sformatf("bit %0d %s", bit_index, step_name(step)),
                            step_cycles(step), trial_code, 6'd0, step_flags(step));
                if (cycle_number == stop_cycle) return;
            end
            if (ceq_pf(trial_code) < TARGET_PF) found = trial_code;
        end

        // Expect the kept code from the first offset decision on
        kept = kept_code(found);
        found_seen[found] = 1'b1;

        offset_code = 6'd0;
        rising = 1'b0;
        for (int decision = 0; decision < DECISIONS; decision++) begin
            trial_ofs = decision == 0 ? 6'd0 : offset_code | (6'b100000 >> decision);
            for (int step = 0; step < SEARCH_STEPS; step++) begin
                expect_step(label, $sformatf("offset decision %0d %s", decision,
                                             search_name(step)),
                            1, kept, trial_ofs, search_flags(step), decision != 0);
                if (cycle_number == stop_cycle) return;
            end
            if (decision == 0) begin
                rising = net_ua(6'd0, 1'b0) > 0.0;
                offset_code = {~rising, 5'd0};
            end else if ((net_ua(trial_ofs, 1'b1) > 0.0) == rising) begin
                offset_code = trial_ofs;
            end
        end

        expect_step(label, "done", DONE_WATCH_CYCLES, kept, offset_code,
                    flags(0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1));
        if (found != expected)
            fail($sformatf("%s: search trace ends at %0d, largest code below target is %0d",
                           label, found, expected));
        if (trim !== expected_kept)
            fail($sformatf("%s: final code %b, expected %0d kept for %0d found", label, trim,
                           expected_kept, expected));
        if (offset_code != expected_ofs)
            fail($sformatf("%s: offset trace ends at %b, best correction is %b", label,
                           offset_code, expected_ofs));
        if (ofs !== expected_ofs)
            fail($sformatf("%s: offset code %b, expected %b", label, ofs, expected_ofs));
        if (done_time < 0.0) fail($sformatf("%s: done never rose", label));
        else if (cycle_number != TOTAL_CYCLES + DONE_WATCH_CYCLES)
            fail($sformatf("%s: %0d cycles to done, expected %0d", label,
                           cycle_number - DONE_WATCH_CYCLES, TOTAL_CYCLES));
        $display("%s: code %0d found, %0d kept (expected %0d and %0d), Ceq %.1f pF, offset %.2f uA left %.2f uA by ofs %b, done %.2f us after release",
                 label, found, trim, expected, expected_kept, ceq_pf(expected), offset_ua,
                 net_ua(ofs, 1'b0), ofs, (done_time - release_time) / 1000.0);
    endtask

    task automatic check_search(input string label, input int stop_at);
        follow_search(label, stop_at);
        stop_cycle = 0;
    endtask

    always @(posedge done) done_time = $realtime;

    // Step to a point within a cycle
    task automatic after_edge(input real delay_ns);
        @(posedge clk_free);
        #(delay_ns);
    endtask

    // Place the target on a code
    // The code's capacitance lands between 10% and 90% of a step below 420 pF.
    task automatic aim_at(input int code);
        real fraction;
        fraction = 0.1 + 0.8 * ($random(seed) & 16'hffff) / 65536.0;
        offset_pf = TARGET_PF - CEQ_BASE_PF - (code + fraction) * CEQ_STEP_PF;
    endtask

    // Place the offset on a correction
    // A positive magnitude needs current sunk from vx, a negative one sourced.
    task automatic aim_offset(input int magnitude);
        real fraction;
        fraction = 0.1 + 0.8 * ($random(seed) & 16'hffff) / 65536.0;
        if (magnitude >= 0) offset_ua = (magnitude + fraction) * SINK_STEP_UA;
        else offset_ua = (magnitude - fraction) * SOURCE_STEP_UA;
    endtask

    task automatic draw_offset();
        offset_ua = 14.0 * (($random(seed) & 16'hffff) / 32768.0 - 1.0);
    endtask

    // Power down and start again
    task automatic restart(input string label);
        after_edge(20);
        en = 1'b0;
        #1 check_cleared({label, ", en falling"});
        expect_step(label, "en low", 3, 5'd0, 6'd0, idle_flags());
        after_edge(20);
        en = 1'b1;
        release_time = $realtime;
        check_search(label, 0);
    endtask

    task automatic run_code(input int code, input int magnitude);
        aim_at(code);
        aim_offset(magnitude);
        restart($sformatf("code_%0d_offset_%0d", code, magnitude));
    endtask

    // Restart and follow the search up to a given cycle
    task automatic restart_until(input string label, input int stop_at);
        after_edge(20);
        en = 1'b0;
        expect_step(label, "en low", 3, 5'd0, 6'd0, idle_flags());
        after_edge(20);
        en = 1'b1;
        release_time = $realtime;
        check_search(label, stop_at);
    endtask

    // Drop en at a given cycle and check the clear
    task automatic drop_en_at(input string name, input int stop_at);
        int reached;
        restart_until($sformatf("en_falling_in_%s", name), stop_at);
        reached = cycle_number;
        #10 en = 1'b0;
        #1 check_cleared($sformatf("en falling in %s", name));
        expect_step($sformatf("en falling in %s", name), "en low", 3, 5'd0, 6'd0, idle_flags());
        if (reached != stop_at) fail($sformatf("en falling in %s: stop point not reached", name));
        $display("en_falling_in_%s: cleared at cycle %0d", name, stop_at);
    endtask

    // Run the functional cases
    task automatic functional_cases();
        int first_code;
        logic [5:0] first_ofs;
        int stop_at;

        $display("flags are cal copy rst hold az steer strobe clearx strobex iso done");

        // Hold en high before reset releases
        rst_n = 1'b0;
        en = 1'b1;
        cmp = 1'b0;
        cmpx = 1'b0;
        aim_at(16);
        aim_offset(5);
        #1 check_cleared("en before rst_n");
        expect_step("en before rst_n", "reset", 5, 5'd0, 6'd0, idle_flags());
        after_edge(20);
        rst_n = 1'b1;
        release_time = $realtime;
        check_search("en_before_rst_n", 0);

        // Sweep target codes and corrections
        run_code(0, 0);
        run_code(31, -1);
        run_code(15, 31);
        run_code(16, -31);
        run_code(21, 16);
        run_code(10, -16);
        run_code(1, 15);
        run_code(30, -15);
        run_code(8, 1);
        run_code(24, -7);

        offset_pf = TARGET_PF - CEQ_BASE_PF + 3.0;
        offset_ua = 14.0;
        restart("pinned_low");
        offset_pf = TARGET_PF - CEQ_BASE_PF - 31 * CEQ_STEP_PF - 12.0;
        offset_ua = -14.0;
        restart("pinned_high");

        for (int draw = 0; draw < 8; draw++) begin
            offset_pf = 90.0 * (($random(seed) & 16'hffff) / 32768.0 - 1.0);
            draw_offset();
            restart($sformatf("random_%0d", draw));
        end

        // Find every code once, to cover each entry of the C2 table
        for (int code = 0; code < 32; code++) begin
            aim_at(code);
            draw_offset();
            restart($sformatf("table_code_%0d", code));
        end
        if (found_seen !== '1)
            fail($sformatf("C2 table: codes found %b, not all 32", found_seen));

        // Keep the clock running after done
        gate_bypassed = 1'b1;
        run_code(7, -9);
        gate_bypassed = 1'b0;

        // Pulse en high within one cycle
        aim_at(12);
        aim_offset(3);
        after_edge(20);
        en = 1'b0;
        expect_step("short en", "en low", 3, 5'd0, 6'd0, idle_flags());
        after_edge(20);
        en = 1'b1;
        #1 check_cleared("short en between edges, en high");
        #30 en = 1'b0;
        #1 check_cleared("short en between edges, en low again");
        expect_step("short en between edges", "after pulse", 4, 5'd0, 6'd0, idle_flags());
        after_edge(80);
        en = 1'b1;
        #40 en = 1'b0;
        #1 check_cleared("short en across an edge, en low again");
        expect_step("short en across an edge", "after pulse", 4, 5'd0, 6'd0, idle_flags());
        after_edge(20);
        en = 1'b1;
        release_time = $realtime;
        check_search("after_short_en", 0);

        // Glitch en low during a trial and during the offset search
        aim_at(19);
        aim_offset(-22);
        restart_until("glitch_between_edges", cycle_in_trial(1, 4, 20));
        #10 en = 1'b0;
        #1 check_cleared("glitch between edges, en low");
        #19 en = 1'b1;
        release_time = $realtime;
        $display("glitch_between_edges: 20 ns low in the ramp of bit 3 at cycle %0d", cycle_number);
        check_search("restart_after_glitch", cycle_in_trial(3, 2, 3));
        #40 en = 1'b0;
        #1 check_cleared("glitch across an edge, en low");
        #29 en = 1'b1;
        release_time = $realtime;
        $display("restart_after_glitch: 30 ns low across an edge in auto-zero of bit 1 at cycle %0d",
                 cycle_number);
        check_search("restart_after_edge_glitch", cycle_in_search(3, 1));
        #10 en = 1'b0;
        #1 check_cleared("glitch in the offset search, en low");
        #19 en = 1'b1;
        release_time = $realtime;
        $display("restart_after_edge_glitch: 20 ns low in offset decision 3 at cycle %0d",
                 cycle_number);
        check_search("restart_after_search_glitch", 0);

        // Pulse rst_n after done
        first_code = trim;
        first_ofs = ofs;
        #10 rst_n = 1'b0;
        #1 check_cleared("short rst_n after done");
        #19 rst_n = 1'b1;
        release_time = $realtime;
        check_search("rst_n_short_after_done", 0);
        if (trim !== first_code || ofs !== first_ofs)
            fail($sformatf("short rst_n after done: code %b ofs %b, before %0d and %b", trim, ofs,
                           first_code, first_ofs));
        after_edge(20);
        rst_n = 1'b0;
        #1 check_cleared("long rst_n after done");
        expect_step("long rst_n after done", "reset", 3, 5'd0, 6'd0, idle_flags());
        after_edge(20);
        rst_n = 1'b1;
        release_time = $realtime;
        check_search("rst_n_long_after_done", 0);
        if (trim !== first_code || ofs !== first_ofs)
            fail($sformatf("long rst_n after done: code %b ofs %b, before %0d and %b", trim, ofs,
                           first_code, first_ofs));

        // Drop en in each step of a trial
        for (int step = 0; step < TRIAL_STEPS; step++) begin
            aim_at(3 + 4 * step);
            aim_offset(step - 3);
            stop_at = cycle_in_trial(step % 5, step, step_cycles(step) / 2);
            drop_en_at(step_name(step), stop_at);
        end

        // Drop en in each step of the offset search
        for (int step = 0; step < SEARCH_STEPS; step++) begin
            aim_at(27 - 5 * step);
            aim_offset(11 - 9 * step);
            stop_at = cycle_in_search(2 * step + 1, step);
            drop_en_at($sformatf("offset_%s", search_name(step)), stop_at);
        end

        // Drop en as the kept code loads, at either edge of the table
        aim_at(6);
        aim_offset(2);
        drop_en_at("last_strobe", cycle_in_trial(4, TRIAL_STEPS - 1, 0));
        aim_at(18);
        aim_offset(-2);
        drop_en_at("first_clear", cycle_in_search(0, 0));

        // Drop en during start
        aim_at(25);
        after_edge(20);
        en = 1'b1;
        release_time = $realtime;
        check_search("en_falling_in_start", SYNC_CYCLES + 4);
        #10 en = 1'b0;
        #1 check_cleared("en falling in start");
        expect_step("en falling in start", "en low", 3, 5'd0, 6'd0, idle_flags());

        // Recover after the drops
        after_edge(20);
        en = 1'b1;
        release_time = $realtime;
        check_search("after_en_falling", 0);
    endtask

    // Note unknown output bits
    task automatic note_unknown();
        logic [22:0] now;
        now = outputs_now();
        for (int index = 0; index < 23; index++)
            if ((now[index] === 1'bx || now[index] === 1'bz) && !unknown_seen[index]) begin
                unknown_seen[index] = 1'b1;
                $display("unknown output bit %0d (of trim, ofs, ofs_half, cal, copy, rst, hold, az, steer, strobe, clearx, strobex, iso, done, from the top) at %.1f ns",
                         22 - index, $realtime);
            end
    endtask

    always @(trim, ofs, ofs_half, cal, copy, rst, hold, az, steer, strobe, clearx, strobex, iso, done)
        if (watching) note_unknown();

    initial forever begin
        #5;
        if (watching) note_unknown();
    end

    function automatic logic random_level();
        case ($random(seed) & 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // Run the reset test
    task automatic reset_case();
        clk_drive = 1'bx;
        en = 1'bx;
        cmp = 1'bx;
        cmpx = 1'bx;
        rst_n = 1'bx;
        #20 rst_n = 1'b0;
        #1 watching = 1'b1;
        $display("reset test: rst_n low, every input unknown");
        #200;

        $display("reset test: rst_n low, inputs toggling");
        clk_drive = 1'b0;
        for (int half = 0; half < 40; half++) begin
            #25 en = random_level();
            cmp = random_level();
            cmpx = random_level();
            #25 clk_drive = ~clk_drive;
        end

        // Release and run through the offset search
        $display("reset test: release with en high");
        en = 1'b1;
        #50;
        for (int cycle = 0; cycle <= TOTAL_CYCLES + RESET_WATCH_CYCLES; cycle++) begin
            clk_drive = 1'b1;
            #20;
            if (cycle == 0) rst_n = 1'b1;
            cmp = $random(seed) & 1;
            cmpx = $random(seed) & 1;
            #30 clk_drive = 1'b0;
            #50;
        end
        watching = 1'b0;
        $display("reset test: %0d cycles watched after release, trim %b ofs %b done %b",
                 TOTAL_CYCLES + RESET_WATCH_CYCLES, trim, ofs, done);
        if (done !== 1'b1) $display("reset test: done did not rise");
    endtask

    // Stop a bench that hangs
    initial begin
        #(PERIOD_NS * 60000);
        fail("watchdog expired");
        if (!reset_test) $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        if ($test$plusargs("reset_test")) begin
            reset_test = 1'b1;
            reset_case();
            $display("unknown_outputs = %0d", $countones(unknown_seen));
        end else begin
            functional_cases();
            $display("failures = %0d", failures);
        end
        $finish;
    end

endmodule
