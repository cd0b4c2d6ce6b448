// Offset calibration search

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       eq,
    output logic       strobe,
    output logic       done,
    output logic       saturated
);

    localparam logic [5:0] TRIM_RESET = 6'b100000;
    localparam logic [2:0] EQ_END = 3'd2;
    localparam logic [2:0] STROBE_CYCLE = 3'd7;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] cycle;
    logic [2:0] bit_index;
    logic       strobe_rise;
    logic       strobe_fall;
    logic       comp_sample;
    logic [5:0] decided;
    logic [5:0] next_trial;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Keep or clear the bit under test
    always_comb begin
        decided = trim;
        decided[bit_index] = comp_sample;
        next_trial = decided;
        if (bit_index != 3'd0) next_trial[bit_index - 3'd1] = 1'b1;
    end

    // Step the search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim        <= TRIM_RESET;
            cal         <= 1'b0;
            eq          <= 1'b0;
            strobe_rise <= 1'b0;
            done        <= 1'b0;
            saturated   <= 1'b0;
            cycle       <= 3'd0;
            bit_index   <= 3'd5;
        end else if (!cal && !done) begin
            cal   <= 1'b1;
            eq    <= 1'b1;
            cycle <= 3'd0;
        end else if (cal) begin
            cycle       <= cycle + 3'd1;
            strobe_rise <= (cycle + 3'd1 == STROBE_CYCLE);
            if (cycle + 3'd1 == EQ_END) eq <= 1'b0;

            if (cycle == STROBE_CYCLE) begin
                if (bit_index == 3'd0) begin
                    trim      <= decided;
                    cal       <= 1'b0;
                    done      <= 1'b1;
                    saturated <= (decided == 6'b000000) || (decided == 6'b111111);
                end else begin
                    trim      <= next_trial;
                    bit_index <= bit_index - 3'd1;
                    eq        <= 1'b1;
                end
            end
        end
    end

    // End the strobe and sample comp mid-cycle
    // The strobe is the AND of a rising-edge and a falling-edge flop, which never
    // change together, so the gate output cannot glitch.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            strobe_fall <= 1'b0;
            comp_sample <= 1'b0;
        end else begin
            strobe_fall <= strobe_rise;
            if (strobe_rise) comp_sample <= comp;
        end
    end

    assign strobe = strobe_rise && !strobe_fall;

endmodule
