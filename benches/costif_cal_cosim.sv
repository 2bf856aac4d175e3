// ============================================================================
// costif_cal_cosim.sv  One-vector wrapper of the logic for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module costif_cal_cosim (
    input  logic [11:0] in_vector,
    output logic [14:0] out_vector
);

    // ------------------------------------------------------------------------
    // Input vector: clk, rst_n, start, timer_cross, target[7:0]
    // Output vector: code[4:0], timer_en, discharge, precharge, integrate, done,
    // filter_code[4:0]
    // ------------------------------------------------------------------------
    costif_cal logic_core (
        .clk         (in_vector[0]),
        .rst_n       (in_vector[1]),
        .start       (in_vector[2]),
        .timer_cross (in_vector[3]),
        .target      (in_vector[11:4]),
        .code        (out_vector[4:0]),
        .timer_en    (out_vector[5]),
        .discharge   (out_vector[6]),
        .precharge   (out_vector[7]),
        .integrate   (out_vector[8]),
        .done        (out_vector[9]),
        .filter_code (out_vector[14:10])
    );

endmodule
