// Calibration search testbench

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam time HALF_PERIOD = 500ns;
    localparam int DONE_EDGES = 51;
    localparam int OFFSET_MODEL = 0;
    localparam int ALWAYS_HIGH = 1;
    localparam int ALWAYS_LOW = 2;
    localparam int ROUNDED = 3;
    localparam time TIME_LIMIT = 50ms;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       comp;
    logic [5:0] trim;
    logic       cal;
    logic       eq;
    logic       strobe;
    logic       done;
    logic       saturated;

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

    cal_sar dut (.*);

    always #HALF_PERIOD clk = ~clk;

    // Model the offset and comparator
    // The residual crosses zero between target and target + 1, so the search
    // must end exactly on the target code.
    // ROUNDED places the zero crossing at position_centi hundredths of a step and adds
    // the half step of the analog rounding unit, so the search ends on the nearest code.
    always_comb begin
        case (comparator)
            ALWAYS_HIGH: comp = 1'b1;
            ALWAYS_LOW:  comp = 1'b0;
            ROUNDED:     comp = (position_centi + 50 - 100 * int'(trim) > 0);
            default:     comp = (int'(trim) <= target);
        endcase
    end

    // Count edges since reset release
    always @(posedge clk) if (rst_n) edges_since_release++;

    // Check the trial code of every bit
    always @(posedge eq) if (rst_n) begin
        eq_pulses++;
        eq_start = $time;
        if (trim != (kept | (6'b1 << bit_under_test))) begin
            trial_errors++;
            $display("  trial code %06b at bit %0d, expected %06b", trim, bit_under_test,
                     kept | (6'b1 << bit_under_test));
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
        if (comp) kept[bit_under_test] = 1'b1;
        bit_under_test--;
    end

    // Watch for unknown outputs
    // Each change and each clock edge is checked 1 ps later to let the time step
    // settle, so an output that never leaves x after reset is counted too. Icarus 13
    // gives $isunknown of a concatenation as 1, so the XOR reduction is compared
    // with x instead.
    always @(clk, trim, cal, eq, strobe, done, saturated) begin
        #1ps;
        if (watching && (^{trim, cal, eq, strobe, done, saturated} === 1'bx)) begin
            unknown_outputs++;
            $display("  unknown output at %0t: trim=%b cal=%b eq=%b strobe=%b done=%b saturated=%b",
                     $time, trim, cal, eq, strobe, done, saturated);
        end
    end

    // Stop a search that never ends
    initial begin
        #TIME_LIMIT;
        $fatal(1, "cal_sar_tb: simulated-time limit of %0d ms reached", TIME_LIMIT / 1ms);
    end

    task automatic check(input string what, input logic condition);
        if (!condition) begin
            failures++;
            $display("  FAIL %s", what);
        end
    endtask

    task automatic expect_reset_values(input string when);
        check({when, ": trim"}, trim === 6'b100000);
        check({when, ": cal"}, cal === 1'b0);
        check({when, ": eq"}, eq === 1'b0);
        check({when, ": strobe"}, strobe === 1'b0);
        check({when, ": done"}, done === 1'b0);
        check({when, ": saturated"}, saturated === 1'b0);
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
        bit_under_test = 5;
        kept = 6'b000000;
        rst_n = 1'b1;
    endtask

    task automatic run_search(input string name, input int model, input int code,
                              input logic [5:0] expected, input logic expect_saturated);
        int failures_before;
        failures_before = failures;
        comparator = model;
        target = code;
        start_search();

        @(posedge done);
        check($sformatf("done after %0d edges, expected %0d", edges_since_release, DONE_EDGES),
              edges_since_release == DONE_EDGES);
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
        $display("%-24s trim = %2d  saturated = %b  %s", name, trim, saturated,
                 failures == failures_before ? "ok" : "FAILED");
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

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
