// Offset calibration search and tracking

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       track,
    input  logic       load,
    input  logic [1:0] gain,
    input  logic [5:0] code_in,
    output logic [5:0] trim,
    output logic       cal,
    output logic       eq,
    output logic       strobe,
    output logic       done,
    output logic       saturated,
    output logic       busy,
    output logic       round_n,
    output logic       round_p,
    output logic       half_n,
    output logic       half_p,
    output logic       rf_half,
    output logic       rf_quarter
);

    localparam logic [5:0] TRIM_RESET = 6'b100000;
    localparam logic [5:0] CODE_MIN = 6'b000000;
    localparam logic [5:0] CODE_MAX = 6'b111111;
    localparam logic [2:0] EQ_END = 3'd2;
    localparam logic [2:0] STROBE_CYCLE = 3'd7;
    localparam logic [1:0] SETTLE_CYCLES = 2'd2;
    localparam logic [1:0] GAIN_1 = 2'b01;
    localparam logic [1:0] GAIN_4 = 2'b10;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] cycle;
    logic [2:0] bit_index;
    logic       strobe_rise;
    logic       strobe_fall;
    logic       comp_sample;
    logic [5:0] decided;
    logic [5:0] next_trial;

    logic [1:0] track_sync;
    logic       track_last;
    logic       track_rise;
    logic       window;
    logic       second;
    logic       first_high;
    logic       kept_up;
    logic       kept_down;
    logic       request_up;
    logic       request_down;
    logic [5:0] next_code;
    logic [1:0] settle;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise track and find its rising edge
    // The flops reset high, so a track held high through reset is not taken
    // as a rising edge when reset is released.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            track_sync <= 2'b11;
            track_last <= 1'b1;
        end else begin
            track_sync <= {track_sync[0], track};
            track_last <= track_sync[1];
        end
    end

    assign track_rise = track_sync[1] && !track_last;

    // Keep or clear the bit under test
    always_comb begin
        decided = trim;
        decided[bit_index] = comp_sample;
        next_trial = decided;
        if (bit_index != 3'd0) next_trial[bit_index - 3'd1] = 1'b1;
    end

    // Filter the window's request
    always_comb begin
        request_up = first_high && comp_sample;
        request_down = !first_high && !comp_sample;
        next_code = trim;
        if (request_up && kept_up && trim != CODE_MAX) next_code = trim + 6'd1;
        if (request_down && kept_down && trim != CODE_MIN) next_code = trim - 6'd1;
    end

    // Step the search and the windows
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim        <= TRIM_RESET;
            cal         <= 1'b0;
            eq          <= 1'b0;
            strobe_rise <= 1'b0;
            done        <= 1'b0;
            saturated   <= 1'b0;
            busy        <= 1'b0;
            round_n     <= 1'b0;
            round_p     <= 1'b0;
            half_n      <= 1'b0;
            half_p      <= 1'b0;
            cycle       <= 3'd0;
            bit_index   <= 3'd5;
            window      <= 1'b0;
            second      <= 1'b0;
            first_high  <= 1'b0;
            kept_up     <= 1'b0;
            kept_down   <= 1'b0;
            settle      <= 2'd0;
        end else if (!cal && !done) begin
            if (load) begin
                trim      <= code_in;
                done      <= 1'b1;
                saturated <= (code_in == CODE_MIN) || (code_in == CODE_MAX);
            end else begin
                cal     <= 1'b1;
                eq      <= 1'b1;
                busy    <= 1'b1;
                round_n <= 1'b1;
                cycle   <= 3'd0;
            end
        end else if (cal) begin
            cycle       <= cycle + 3'd1;
            strobe_rise <= (cycle + 3'd1 == STROBE_CYCLE);
            if (cycle + 3'd1 == EQ_END) eq <= 1'b0;

            if (cycle == STROBE_CYCLE) begin
                if (window && !second) begin
                    second     <= 1'b1;
                    first_high <= comp_sample;
                    eq         <= 1'b1;
                    round_n    <= 1'b0;
                    half_n     <= 1'b0;
                    round_p    <= 1'b1;
                    half_p     <= 1'b1;
                end else if (window) begin
                    trim      <= next_code;
                    kept_up   <= request_up && !kept_up;
                    kept_down <= request_down && !kept_down;
                    saturated <= (next_code == CODE_MIN) || (next_code == CODE_MAX);
                    cal       <= 1'b0;
                    round_p   <= 1'b0;
                    half_p    <= 1'b0;
                    window    <= 1'b0;
                    second    <= 1'b0;
                    settle    <= SETTLE_CYCLES;
                end else if (bit_index == 3'd0) begin
                    trim      <= decided;
                    cal       <= 1'b0;
                    done      <= 1'b1;
                    saturated <= (decided == CODE_MIN) || (decided == CODE_MAX);
                    round_n   <= 1'b0;
                    settle    <= SETTLE_CYCLES;
                end else begin
                    trim      <= next_trial;
                    bit_index <= bit_index - 3'd1;
                    eq        <= 1'b1;
                end
            end
        end else if (busy) begin
            settle <= settle - 2'd1;
            if (settle == 2'd1) busy <= 1'b0;
        end else if (track_rise) begin
            cal     <= 1'b1;
            eq      <= 1'b1;
            busy    <= 1'b1;
            round_n <= 1'b1;
            half_n  <= 1'b1;
            window  <= 1'b1;
            cycle   <= 3'd0;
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

    // Decode the gain pins into branch enables
    // Codes 00 and 11 both select gain 2. The enables are gated by the cal flop itself, so every
    // branch opens in the same instant as cal rises and no input held through a search or a
    // window reaches the open-loop outputs.
    assign rf_half = !cal && (gain != GAIN_4);
    assign rf_quarter = !cal && (gain == GAIN_1);

endmodule
