// Calibration search and tracking testbench

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam time HALF_PERIOD = 500ns;
    localparam time PERIOD = 2 * HALF_PERIOD;
    localparam int DONE_EDGES = 51;
    localparam int LOAD_EDGES = 3;
    localparam int SEARCH_CAL_CYCLES = 48;
    localparam int WINDOW_CAL_CYCLES = 16;
    localparam int SETTLE_CYCLES = 2;
    localparam int ROUNDING_CENTI = 75;
    localparam int OFFSET_MODEL = 0;
    localparam int ALWAYS_HIGH = 1;
    localparam int ALWAYS_LOW = 2;
    localparam int ROUNDED = 3;
    localparam int TRACK_NONE = 0;
    localparam int TRACK_PULSE = 1;
    localparam int TRACK_HELD = 2;
    localparam int TRACK_TOGGLED = 3;
    localparam time TIME_LIMIT = 50ms;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       comp;
    logic       track = 1'b0;
    logic       load = 1'b0;
    logic [1:0] gain = 2'b00;
    logic [5:0] code_in = 6'd0;
    logic [5:0] trim;
    logic       cal;
    logic       eq;
    logic       strobe;
    logic       done;
    logic       saturated;
    logic       busy;
    logic       round_n;
    logic       round_p;
    logic       half_n;
    logic       half_p;
    logic       rf_half;
    logic       rf_quarter;

    int  comparator = OFFSET_MODEL;
    int  target = 0;
    int  position_centi = 0;
    int  failures = 0;
    int  unknown_outputs = 0;
    bit  watching = 1'b0;
    int  edges_since_release = 0;
    int  eq_pulses = 0;
    int  strobe_pulses = 0;
    int  trial_errors = 0;
    time strobe_start = 0;
    time eq_start = 0;
    int  bit_under_test = 5;
    logic [5:0] kept;
    int  rail_steps[3] = '{1, 4, 12};

    time  cal_rise = 0;
    time  cal_fall = 0;
    time  busy_rise = 0;
    time  trim_change = 0;
    time  track_raised = 0;
    int   cal_rises = 0;
    int   busy_rises = 0;
    bit   cal_in_window = 1'b0;
    bit   toggle_track = 1'b0;
    logic [5:0] window_code;
    logic [3:0] lines_expected;
    int   window_decisions = 0;
    logic decisions[2];
    int   model_code = 0;
    int   model_kept = 0;
    int   searches = 0;
    int   windows = 0;
    int   loads = 0;
    int   line_checks = 0;
    int   busy_checks = 0;
    int   codes[];

    bit   step_gain = 1'b0;
    logic [1:0] branches_expected;
    int   branch_checks = 0;
    int   gain_runs = 0;
    int   open_cycles[4] = '{0, 0, 0, 0};

    cal_sar dut (.*);

    always #HALF_PERIOD clk = ~clk;

    // Model the offset and comparator
    // The residual crosses zero between target and target + 1, so the search
    // must end exactly on the target code.
    // ROUNDED places the zero crossing at position_centi hundredths of a step and adds
    // the rounding element as the logic drives it. One unit moves the residual by half
    // a step, so the search ends on the nearest code and a tracking decision sees the
    // residual shifted by 0.75 of a step.
    always_comb begin
        case (comparator)
            ALWAYS_HIGH: comp = 1'b1;
            ALWAYS_LOW:  comp = 1'b0;
            ROUNDED:     comp = (position_centi - 100 * int'(trim)
                                 + 50 * (int'(round_n) - int'(round_p))
                                 + 25 * (int'(half_n) - int'(half_p)) > 0);
            default:     comp = (int'(trim) <= target);
        endcase
    end

    // Count edges since reset release
    always @(posedge clk) if (rst_n) edges_since_release++;

    // Check the trial code of every bit, and the held code of a window
    always @(posedge eq) if (rst_n) begin
        eq_pulses++;
        eq_start = $time;
        if (!done && trim != (kept | (6'b1 << bit_under_test))) begin
            trial_errors++;
            $display("  trial code %06b at bit %0d, expected %06b", trim, bit_under_test,
                     kept | (6'b1 << bit_under_test));
        end
        if (done && trim !== window_code) begin
            trial_errors++;
            $display("  window code %06b, expected %06b", trim, window_code);
        end
    end

    // Check eq and strobe placement
    always @(negedge eq) if (rst_n && $time - eq_start != 4 * HALF_PERIOD) begin
        trial_errors++;
        $display("  eq lasted %0t", $time - eq_start);
    end

    always @(posedge strobe) begin
        strobe_start = $time;
        if (strobe_start - eq_start != 14 * HALF_PERIOD) begin
            trial_errors++;
            $display("  strobe rose %0t after eq", strobe_start - eq_start);
        end
    end

    // Record each decision at the strobe

    always @(negedge strobe) if (rst_n) begin
        strobe_pulses++;
        if ($time - strobe_start != HALF_PERIOD) begin
            trial_errors++;
            $display("  strobe lasted %0t", $time - strobe_start);
        end
        if (!done) begin
            if (comp) kept[bit_under_test] = 1'b1;
            bit_under_test--;
        end else begin
            if (window_decisions < 2) decisions[window_decisions] = comp;
            window_decisions++;
        end
    end

    // Time cal and busy
    always @(posedge cal) if (rst_n) begin
        cal_rise = $time;
        cal_rises++;
        cal_in_window = done;
    end

    always @(negedge cal) if (rst_n) begin
        cal_fall = $time;
        check($sformatf("cal lasted %0t", $time - cal_rise),
              $time - cal_rise == (cal_in_window ? WINDOW_CAL_CYCLES : SEARCH_CAL_CYCLES) * PERIOD);
    end

    always @(posedge busy) if (rst_n) begin
        busy_rise = $time;
        busy_rises++;
        #1ps check("busy rises with cal", cal === 1'b1 && cal_rise == busy_rise);
    end

    always @(negedge busy) if (rst_n) begin
        busy_checks++;
        check($sformatf("busy lasted %0t", $time - busy_rise),
              $time - busy_rise == ((cal_in_window ? WINDOW_CAL_CYCLES : SEARCH_CAL_CYCLES)
                                    + SETTLE_CYCLES) * PERIOD);
        check($sformatf("busy fell %0t after cal", $time - cal_fall),
              $time - cal_fall == SETTLE_CYCLES * PERIOD);
    end

    // Check the rounding lines in every cycle
    // The order is round_n, round_p, half_n, half_p.
    always @(negedge clk) if (watching) begin
        if (cal !== 1'b1)
            lines_expected = 4'b0000;
        else if (!cal_in_window)
            lines_expected = 4'b1000;
        else if ($time - cal_rise < 8 * PERIOD)
            lines_expected = 4'b1010;
        else
            lines_expected = 4'b0101;
        line_checks++;
        check($sformatf("rounding lines %b at %0t, expected %b", {round_n, round_p, half_n, half_p},
                        $time, lines_expected),
              {round_n, round_p, half_n, half_p} === lines_expected);
    end

    always @(round_n, round_p, half_n, half_p) begin
        #1ps;
        if (watching)
            check($sformatf("an _n line with its _p line at %0t", $time),
                  (round_n & round_p) !== 1'b1 && (half_n & half_p) !== 1'b1);
    end

    // Check the branch enables in every cycle
    // Both must be low in every cycle with cal high, at every gain code.
    always @(negedge clk) if (watching) begin
        branches_expected = (cal === 1'b1) ? 2'b00 : branch_lines(gain);
        if (cal === 1'b1) open_cycles[gain]++;
        branch_checks++;
        check($sformatf("rf_half, rf_quarter %b at %0t with cal %b and gain %b, expected %b",
                        {rf_half, rf_quarter}, $time, cal, gain, branches_expected),
              {rf_half, rf_quarter} === branches_expected);
    end

    // Follow cal and the gain pins within the same time step
    // A change 1 ps later than cal or gain would already fail here, so the enables
    // cannot lag cal by a cycle or by a flop.
    always @(cal, gain, rf_half, rf_quarter) begin
        #1ps;
        if (watching)
            check($sformatf("rf_half, rf_quarter %b at %0t, 1 ps after a change of cal (%b) or gain (%b)",
                            {rf_half, rf_quarter}, $time, cal, gain),
                  {rf_half, rf_quarter} === (cal === 1'b1 ? 2'b00 : branch_lines(gain)));
    end

    // Keep the code still through a window
    always @(trim) begin
        trim_change = $time;
        #1ps;
        if (watching && rst_n)
            check($sformatf("trim moved to %0d at %0t during a window", trim, $time),
                  !(cal === 1'b1 && done === 1'b1));
    end

    // Step the gain code on request, between two clock edges
    always @(posedge clk) begin
        #(HALF_PERIOD / 2 + 100ns);
        if (step_gain) gain = gain + 2'd1;
    end

    // Toggle track on request
    // The flag is read after the delay, so clearing it at a clock edge stops the
    // toggle of that cycle too.
    always @(posedge clk) begin
        #(HALF_PERIOD / 2 + 50ns);
        if (toggle_track) track = ~track;
    end

    // Watch for unknown outputs
    // Each change and each clock edge is checked 1 ps later to let the time step
    // settle, so an output that never leaves x after reset is counted too. Icarus 13
    // gives $isunknown of a concatenation as 1, so the XOR reduction is compared
    // with x instead.
    always @(clk, trim, cal, eq, strobe, done, saturated, busy, round_n, round_p, half_n, half_p,
             rf_half, rf_quarter) begin
        #1ps;
        if (watching && (^{trim, cal, eq, strobe, done, saturated, busy,
                           round_n, round_p, half_n, half_p, rf_half, rf_quarter} === 1'bx)) begin
            unknown_outputs++;
            $display("  unknown output at %0t: trim=%b cal=%b eq=%b strobe=%b done=%b saturated=%b",
                     $time, trim, cal, eq, strobe, done, saturated);
            $display("    busy=%b round_n=%b round_p=%b half_n=%b half_p=%b rf_half=%b rf_quarter=%b",
                     busy, round_n, round_p, half_n, half_p, rf_half, rf_quarter);
        end
    end

    // Stop a search that never ends
    initial begin
        #TIME_LIMIT;
        $fatal(1, "cal_sar_tb: simulated-time limit of %0d ms reached", TIME_LIMIT / 1ms);
    end

    task automatic check(input string what, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("  FAIL %s", what);
        end
    endtask

    function automatic logic at_rail(input int code);
        return code == 0 || code == 63;
    endfunction

    // Give rf_half and rf_quarter of a gain code with cal low
    // 00 selects gain 2, 01 gain 1, 10 gain 4, and 11 falls back to gain 2.
    function automatic logic [1:0] branch_lines(input logic [1:0] code);
        case (code)
            2'b00:   return 2'b10;
            2'b01:   return 2'b11;
            2'b10:   return 2'b00;
            2'b11:   return 2'b10;
            default: return 2'bxx;
        endcase
    endfunction

    task automatic expect_reset_values(input string when);
        check({when, ": trim"}, trim === 6'b100000);
        check({when, ": cal"}, cal === 1'b0);
        check({when, ": eq"}, eq === 1'b0);
        check({when, ": strobe"}, strobe === 1'b0);
        check({when, ": done"}, done === 1'b0);
        check({when, ": saturated"}, saturated === 1'b0);
        check({when, ": busy"}, busy === 1'b0);
        check({when, ": rounding lines"}, {round_n, round_p, half_n, half_p} === 4'b0000);
        check({when, ": branch enables"}, {rf_half, rf_quarter} === branch_lines(gain));
    endtask

    task automatic start_search();
        rst_n = 1'b0;
        #1ns expect_reset_values("in reset");
        @(posedge clk);
        #(HALF_PERIOD / 2);
        edges_since_release = 0;
        eq_pulses = 0;
        strobe_pulses = 0;
        trial_errors = 0;
        cal_rises = 0;
        busy_rises = 0;
        bit_under_test = 5;
        kept = 6'b000000;
        rst_n = 1'b1;
    endtask

    task automatic run_search(input string name, input int model, input int code,
                              input logic [5:0] expected, input logic expect_saturated,
                              input int track_mode = TRACK_NONE);
        int failures_before;
        time done_rise;
        failures_before = failures;
        comparator = model;
        target = code;
        load = 1'b0;
        start_search();

        // Disturb track during the search
        if (track_mode == TRACK_TOGGLED) begin
            @(posedge clk);
            toggle_track = 1'b1;
        end
        if (track_mode == TRACK_HELD) begin
            repeat (20) @(posedge clk);
            #(HALF_PERIOD / 2) track = 1'b1;
        end

        @(posedge done);
        done_rise = $time;
        toggle_track = 1'b0;
        check($sformatf("done after %0d edges, expected %0d", edges_since_release, DONE_EDGES),
              edges_since_release == DONE_EDGES);
        #1ps check("done rises as cal falls", cal === 1'b0 && cal_fall == done_rise);
        #(4 * HALF_PERIOD);
        check($sformatf("trim %0d, expected %0d", trim, expected), trim === expected);
        check($sformatf("saturated %b", saturated), saturated === expect_saturated);
        check("cal low after the search", cal === 1'b0);
        check("eq low after the search", eq === 1'b0);
        check("done held", done === 1'b1);
        check($sformatf("eq pulses %0d", eq_pulses), eq_pulses == 6);
        check($sformatf("strobe pulses %0d", strobe_pulses), strobe_pulses == 6);
        check("trial codes and strobe width", trial_errors == 0);
        check("strobe low after the search", strobe === 1'b0);

        // Hold done while the clock runs on
        repeat (20) @(posedge clk);
        check("done still held", done === 1'b1 && trim === expected && cal === 1'b0);
        check($sformatf("cal pulses %0d, busy pulses %0d", cal_rises, busy_rises),
              cal_rises == 1 && busy_rises == 1 && busy === 1'b0);
        if (track === 1'b1) begin
            track = 1'b0;
            repeat (3) @(posedge clk);
        end
        model_code = int'(trim);
        model_kept = 0;
        searches++;
        $display("%-24s trim = %2d  saturated = %b  %s", name, trim, saturated,
                 failures == failures_before ? "ok" : "FAILED");
    endtask

    // Load a code at reset release instead of searching
    task automatic run_load(input string name, input logic [5:0] code);
        int failures_before;
        failures_before = failures;
        load = 1'b1;
        code_in = code;
        start_search();

        repeat (LOAD_EDGES - 1) @(posedge clk);
        #1ps check("done low before the load edge", done === 1'b0);
        @(posedge clk);
        #1ps check($sformatf("load at edge %0d: trim %0d, done %b", edges_since_release, trim, done),
                   trim === code && done === 1'b1);

        // Change the load inputs, which must no longer count
        load = 1'b0;
        code_in = ~code;
        repeat (20) @(posedge clk);
        check($sformatf("trim %0d, expected %0d", trim, code), trim === code);
        check($sformatf("saturated %b", saturated), saturated === at_rail(code));
        check("done held", done === 1'b1);
        check("no cal, eq, strobe or busy", cal === 1'b0 && eq === 1'b0 && strobe === 1'b0
              && busy === 1'b0 && cal_rises == 0 && busy_rises == 0 && eq_pulses == 0
              && strobe_pulses == 0);
        model_code = int'(code);
        model_kept = 0;
        loads++;
        $display("%-24s trim = %2d  saturated = %b  %s", name, trim, saturated,
                 failures == failures_before ? "ok" : "FAILED");
    endtask

    // Step through every gain code while idle after done
    task automatic run_gains(input string name);
        int failures_before;
        int rises_before;
        logic [5:0] held_code;
        failures_before = failures;
        rises_before = cal_rises;
        held_code = trim;
        check("idle before the gain changes", done === 1'b1 && busy === 1'b0 && cal === 1'b0);
        for (int step = 0; step < 4; step++) begin
            @(posedge clk);
            #(HALF_PERIOD / 2) gain = gain + 2'd1;
            #1ps check($sformatf("gain %b: rf_half, rf_quarter %b, expected %b", gain, {rf_half, rf_quarter},
                                 branch_lines(gain)),
                       {rf_half, rf_quarter} === branch_lines(gain));
            repeat (4) @(posedge clk);
            check($sformatf("gain %b: enables, code and flags held", gain),
                  {rf_half, rf_quarter} === branch_lines(gain) && trim === held_code && done === 1'b1
                  && cal === 1'b0 && busy === 1'b0 && eq === 1'b0 && strobe === 1'b0);
            $display("%-24s gain = %b  rf_half = %b  rf_quarter = %b", name, gain, rf_half, rf_quarter);
        end
        check("no cal pulse from a gain change", cal_rises == rises_before);
        gain_runs++;
        $display("%-24s trim = %2d  %s", name, trim, failures == failures_before ? "ok" : "FAILED");
    endtask

    // Predict one window with the reference model of the filter
    task automatic predict_window(output logic first, output logic second);
        int residual;
        int request;
        residual = position_centi - 100 * model_code;
        first = (residual + ROUNDING_CENTI > 0);
        second = (residual - ROUNDING_CENTI > 0);
        request = (first && second) ? 1 : (!first && !second) ? -1 : 0;
        if (request != 0 && request == model_kept) begin
            model_code = model_code + request;
            if (model_code < 0) model_code = 0;
            if (model_code > 63) model_code = 63;
            model_kept = 0;
        end else begin
            model_kept = request;
        end
    endtask

    // Raise track between two edges and wait for the window
    // The synchroniser and the edge flop put the window's first cycle on the third
    // clock edge after track rises.
    task automatic start_window(output bit started);
        window_code = trim;
        eq_pulses = 0;
        strobe_pulses = 0;
        trial_errors = 0;
        window_decisions = 0;
        @(posedge clk);
        #(HALF_PERIOD / 2);
        track = 1'b1;
        track_raised = $time;
        for (int edge_count = 0; edge_count < 6 && cal !== 1'b1; edge_count++) @(posedge cal, posedge clk);
        started = (cal === 1'b1);
        check("window started", started);
        if (started)
            check($sformatf("window started %0t after track", cal_rise - track_raised),
                  cal_rise - track_raised == 3 * PERIOD - HALF_PERIOD / 2);
    endtask

    // Run one tracking window and compare it with the model
    task automatic run_window(input string name, input int track_mode = TRACK_PULSE);
        int failures_before;
        int rises_before;
        int residual;
        bit started;
        logic [5:0] start_code;
        logic first;
        logic second;
        failures_before = failures;
        comparator = ROUNDED;
        residual = position_centi - 100 * model_code;
        check("idle before the window", done === 1'b1 && busy === 1'b0 && cal === 1'b0);
        if (!step_gain) gain = 2'(windows);
        check($sformatf("trim %0d before the window, model %0d", trim, model_code),
              trim === 6'(model_code));
        start_code = trim;
        rises_before = cal_rises;
        predict_window(first, second);
        start_window(started);

        // Drive track through the window
        if (started) begin
            case (track_mode)
                TRACK_PULSE: begin
                    repeat (2) @(posedge clk);
                    #(HALF_PERIOD / 2) track = 1'b0;
                end
                TRACK_TOGGLED: begin
                    toggle_track = 1'b1;
                    #(cal_rise + (WINDOW_CAL_CYCLES - 1) * PERIOD + HALF_PERIOD - $time);
                    toggle_track = 1'b0;
                end
                default: ;
            endcase
        end

        // Wait for busy to fall, then check that no other window starts
        for (int cycle = 0; cycle < 25 && busy === 1'b1; cycle++) @(posedge clk);
        #1ps check("busy low after the window", busy === 1'b0);
        repeat (8) @(posedge clk);
        check($sformatf("%0d windows started", cal_rises - rises_before), cal_rises == rises_before + 1);
        track = 1'b0;
        repeat (3) @(posedge clk);

        check($sformatf("trim %0d, model %0d", trim, model_code), trim === 6'(model_code));
        check($sformatf("saturated %b", saturated), saturated === at_rail(model_code));
        check("done held, cal, eq and strobe low", done === 1'b1 && cal === 1'b0 && eq === 1'b0
              && strobe === 1'b0);
        check($sformatf("eq pulses %0d, strobe pulses %0d", eq_pulses, strobe_pulses),
              eq_pulses == 2 && strobe_pulses == 2);
        check("held code, eq and strobe placement", trial_errors == 0);
        check($sformatf("decisions %b %b, model %b %b", decisions[0], decisions[1], first, second),
              window_decisions == 2 && decisions[0] === first && decisions[1] === second);
        if (trim !== start_code)
            check("code moved as cal fell", trim_change == cal_fall);
        windows++;
        $display("%-24s residual = %5d  trim = %2d  saturated = %b  %s", name, residual, trim,
                 saturated, failures == failures_before ? "ok" : "FAILED");
    endtask

    // Run windows at one position and check the code after each
    // Icarus 13 crashes on an array literal passed straight to a task, so the
    // expected codes are given through a variable.
    task automatic run_windows(input string name, input int position, input int expected[]);
        position_centi = position;
        foreach (expected[i]) begin
            run_window($sformatf("%s %0d", name, i + 1));
            check($sformatf("%s %0d: trim %0d, expected %0d", name, i + 1, trim, expected[i]),
                  trim === 6'(expected[i]));
        end
    endtask

    // Assert reset in the middle of a window
    task automatic reset_window(input string name, input int cycle);
        bit started;
        comparator = ROUNDED;
        start_window(started);
        #(cal_rise + cycle * PERIOD + HALF_PERIOD / 2 + 130ns - $time);
        check($sformatf("%s: cal high", name), cal === 1'b1 && busy === 1'b1);
        rst_n = 1'b0;
        #1ns expect_reset_values(name);
        track = 1'b0;
        repeat (3) @(posedge clk);
        #1ns expect_reset_values({name, ", reset held"});
        $display("%-24s reset values ok", name);
    endtask

    initial begin
        #1ns rst_n = 1'b0;
        watching = 1'b1;
        #1ns expect_reset_values("power-up");

        // Run the offset model
        run_search("target 0", OFFSET_MODEL, 0, 6'd0, 1'b1);
        run_search("target 1", OFFSET_MODEL, 1, 6'd1, 1'b0);
        run_search("target 30", OFFSET_MODEL, 30, 6'd30, 1'b0);
        run_search("target 31", OFFSET_MODEL, 31, 6'd31, 1'b0);
        run_search("target 32", OFFSET_MODEL, 32, 6'd32, 1'b0);
        run_search("target 33", OFFSET_MODEL, 33, 6'd33, 1'b0);
        run_search("target 37", OFFSET_MODEL, 37, 6'd37, 1'b0);
        run_search("target 62", OFFSET_MODEL, 62, 6'd62, 1'b0);
        run_search("target 63", OFFSET_MODEL, 63, 6'd63, 1'b1);

        // Run offsets just below and just above each half-step threshold
        for (int code = 0; code < 63; code++) begin
            gain = 2'(code);
            position_centi = 100 * code + 49;
            run_search($sformatf("offset %0d.49 steps", code), ROUNDED, 0, code[5:0],
                       code == 0);
            position_centi = 100 * code + 51;
            run_search($sformatf("offset %0d.51 steps", code), ROUNDED, 0, 6'(code + 1),
                       code == 62);
        end

        // Run offsets beyond both rails
        foreach (rail_steps[i]) begin
            position_centi = -100 * rail_steps[i];
            run_search($sformatf("offset %0d steps", position_centi / 100), ROUNDED, 0, 6'd0, 1'b1);
            position_centi = 6300 + 100 * rail_steps[i];
            run_search($sformatf("offset %0d steps", position_centi / 100), ROUNDED, 0, 6'd63, 1'b1);
        end

        // Run the stuck comparators
        run_search("comparator always 1", ALWAYS_HIGH, 0, 6'd63, 1'b1);
        run_search("comparator always 0", ALWAYS_LOW, 0, 6'd0, 1'b1);

        // Assert reset in the middle of a search
        comparator = OFFSET_MODEL;
        target = 20;
        start_search();
        repeat (25) @(posedge clk);
        #(HALF_PERIOD + 130ns);
        rst_n = 1'b0;
        #1ns expect_reset_values("reset mid-search");
        repeat (3) @(posedge clk);
        #1ns expect_reset_values("reset held");
        $display("%-24s reset values ok", "reset mid-search");
        run_search("after mid-search reset", OFFSET_MODEL, 20, 6'd20, 1'b0);

        // Disturb track during a search
        run_search("track toggled in search", OFFSET_MODEL, 20, 6'd20, 1'b0, TRACK_TOGGLED);
        run_search("track held in search", OFFSET_MODEL, 45, 6'd45, 1'b0, TRACK_HELD);

        // Step the gain code in every cycle of a search, then every code while idle
        step_gain = 1'b1;
        run_search("gain stepped in search", OFFSET_MODEL, 20, 6'd20, 1'b0);
        step_gain = 1'b0;
        run_gains("gains after a search");

        // Load every code
        for (int code = 0; code < 64; code++)
            run_load($sformatf("load %0d", code), 6'(code));
        track = 1'b1;
        run_load("load, track held", 6'd40);
        track = 1'b0;
        repeat (3) @(posedge clk);
        run_gains("gains after a load");

        // Track inside the deadband
        position_centi = 3712;
        run_search("tracking start", ROUNDED, 0, 6'd37, 1'b0);
        codes = '{37, 37, 37, 37};
        run_windows("deadband -74", 3626, codes);
        codes = '{37, 37, 37, 37};
        run_windows("deadband -50", 3650, codes);
        codes = '{37, 37, 37, 37, 37, 37};
        run_windows("deadband 0", 3700, codes);
        codes = '{37, 37, 37, 37};
        run_windows("deadband +50", 3750, codes);
        codes = '{37, 37, 37, 37};
        run_windows("deadband +75", 3775, codes);

        // Track beyond the deadband on both sides
        codes = '{37, 38, 38, 38};
        run_windows("beyond +76", 3776, codes);
        codes = '{38, 37, 37, 37};
        run_windows("beyond -75", 3725, codes);
        codes = '{37, 38, 38, 39, 39, 39};
        run_windows("beyond +250", 3950, codes);
        codes = '{39, 38, 38, 37, 37, 37};
        run_windows("beyond -250", 3650, codes);

        // Put one contrary or still window between two agreeing ones
        codes = '{37};
        run_windows("up", 3800, codes);
        codes = '{37};
        run_windows("contrary down", 3600, codes);
        codes = '{37, 38};
        run_windows("up again", 3800, codes);
        codes = '{38};
        run_windows("up", 3900, codes);
        codes = '{38};
        run_windows("still", 3800, codes);
        codes = '{38, 39};
        run_windows("up again", 3900, codes);
        codes = '{39};
        run_windows("down", 3800, codes);
        codes = '{39};
        run_windows("contrary up", 4000, codes);
        codes = '{39, 38};
        run_windows("down again", 3800, codes);

        // Disturb track during a window
        codes = '{38};
        run_windows("up", 3900, codes);
        position_centi = 3900;
        run_window("track held in window", TRACK_HELD);
        check("held track, one move", trim === 6'd39);
        position_centi = 4000;
        run_window("track toggled in window", TRACK_TOGGLED);
        run_window("track toggled in window", TRACK_TOGGLED);
        check("toggled track, one move", trim === 6'd40);

        // Step the gain code in every cycle of a window, then every code while idle
        step_gain = 1'b1;
        run_window("gain stepped in window");
        step_gain = 1'b0;
        check("stepped gain, no move", trim === 6'd40);
        run_gains("gains after a window");

        // Stop at both rails
        run_load("load 62", 6'd62);
        codes = '{62, 63, 63, 63, 63};
        run_windows("top rail", 7000, codes);
        codes = '{63, 62};
        run_windows("off top rail", 6200, codes);
        run_load("load 1", 6'd1);
        codes = '{1, 0, 0, 0, 0};
        run_windows("bottom rail", -1000, codes);
        codes = '{0, 1};
        run_windows("off bottom rail", 100, codes);
        position_centi = -400;
        run_search("search to bottom rail", ROUNDED, 0, 6'd0, 1'b1);
        codes = '{0, 0, 0, 0};
        run_windows("bottom rail", -400, codes);
        position_centi = 6700;
        run_search("search to top rail", ROUNDED, 0, 6'd63, 1'b1);
        codes = '{63, 63, 63, 63};
        run_windows("top rail", 6700, codes);

        // Assert reset in the middle of a window, then search
        position_centi = 2513;
        run_search("before window reset", ROUNDED, 0, 6'd25, 1'b0);
        reset_window("reset mid-window", 10);
        run_search("after mid-window reset", ROUNDED, 0, 6'd25, 1'b0);

        // Assert reset in the middle of a window, then load
        // The kept request must be cleared, so the first window after the load
        // cannot move the code.
        run_load("load 30", 6'd30);
        codes = '{30};
        run_windows("kept up", 3100, codes);
        reset_window("reset in decision 1", 4);
        run_load("load 30 after reset", 6'd30);
        codes = '{30, 31};
        run_windows("kept cleared", 3100, codes);

        $display("searches = %0d, loads = %0d, windows = %0d", searches, loads, windows);
        $display("line checks = %0d, busy checks = %0d", line_checks, busy_checks);
        $display("branch checks = %0d, gain runs = %0d, cycles with cal high at gain 00 01 10 11 = %0d %0d %0d %0d",
                 branch_checks, gain_runs, open_cycles[0], open_cycles[1], open_cycles[2], open_cycles[3]);
        check("cycles with cal high at every gain code",
              open_cycles[0] > 0 && open_cycles[1] > 0 && open_cycles[2] > 0 && open_cycles[3] > 0);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
