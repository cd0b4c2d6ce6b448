// Calibration logic for d_cosim

`timescale 1ns / 1ps

// The first node of each d_cosim port list is the vector's MSB, so the bits
// below read in the order of the nodes in benches/cal_logic.inc.
module cal_sar_cosim (
    input  logic [2:0]  inputs,   // clk rst_n comp
    output logic [10:0] outputs   // trim[5:0] cal eq strobe done saturated
);

    cal_sar logic_core (
        .clk      (inputs[2]),
        .rst_n    (inputs[1]),
        .comp     (inputs[0]),
        .trim     (outputs[10:5]),
        .cal      (outputs[4]),
        .eq       (outputs[3]),
        .strobe   (outputs[2]),
        .done     (outputs[1]),
        .saturated(outputs[0])
    );

endmodule
