// Falling-edge flop for the co-simulation delay deck

`timescale 1ps / 1ps

module cosim_flop (
    input  logic clk,
    input  logic d,
    output logic q
);

    always_ff @(negedge clk) q <= d;

endmodule
