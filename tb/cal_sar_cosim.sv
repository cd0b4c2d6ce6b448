// Calibration logic for d_cosim

`timescale 1ns / 1ps

// The first node of each d_cosim port list is the vector's MSB, so the bits
// below read in the order of the nodes in benches/cal_logic.inc.
module cal_sar_cosim (
    input  logic [12:0] inputs,   // clk rst_n comp track load gain[1:0] code_in[5:0]
    output logic [17:0] outputs   // trim[5:0] cal eq strobe done saturated busy round_n round_p half_n half_p rf_half rf_quarter
);

    cal_sar logic_core (
        .clk       (inputs[12]),
        .rst_n     (inputs[11]),
        .comp      (inputs[10]),
        .track     (inputs[9]),
        .load      (inputs[8]),
        .gain      (inputs[7:6]),
        .code_in   (inputs[5:0]),
        .trim      (outputs[17:12]),
        .cal       (outputs[11]),
        .eq        (outputs[10]),
        .strobe    (outputs[9]),
        .done      (outputs[8]),
        .saturated (outputs[7]),
        .busy      (outputs[6]),
        .round_n   (outputs[5]),
        .round_p   (outputs[4]),
        .half_n    (outputs[3]),
        .half_p    (outputs[2]),
        .rf_half   (outputs[1]),
        .rf_quarter(outputs[0])
    );

endmodule
