// Calibration logic for d_cosim

`timescale 1ns / 1ps

// The first node of each d_cosim port list is the vector's MSB, so the bits
// below read in the order of the nodes in benches/cal_logic.inc.
module cal_sar_cosim (
    input  logic [10:0] inputs,   // clk rst_n comp track load code_in[5:0]
    output logic [15:0] outputs   // trim[5:0] cal eq strobe done saturated busy round_n round_p half_n half_p
);

    cal_sar logic_core (
        .clk      (inputs[10]),
        .rst_n    (inputs[9]),
        .comp     (inputs[8]),
        .track    (inputs[7]),
        .load     (inputs[6]),
        .code_in  (inputs[5:0]),
        .trim     (outputs[15:10]),
        .cal      (outputs[9]),
        .eq       (outputs[8]),
        .strobe   (outputs[7]),
        .done     (outputs[6]),
        .saturated(outputs[5]),
        .busy     (outputs[4]),
        .round_n  (outputs[3]),
        .round_p  (outputs[2]),
        .half_n   (outputs[1]),
        .half_p   (outputs[0])
    );

endmodule
