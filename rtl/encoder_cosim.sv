// Encoder wrapper for co-simulation

`timescale 1ps / 1ps

// Scalar ports, in the order that the d_cosim instance lists its nodes
module encoder_cosim (
    input  logic slot_clk,
    input  logic rst_n,
    input  logic code0,
    input  logic code1,
    input  logic code2,
    input  logic code3,
    input  logic code4,
    input  logic test_en,
    input  logic test_way0,
    input  logic test_way1,
    output logic pwm0,
    output logic pwm1,
    output logic pwm2,
    output logic frame
);

    logic power_on = 1'b1;

    // Pulse the reset once at the start
    // Icarus clears the registers only on a falling edge of rst_n, which a reset held low from time zero never makes,
    // while silicon clears them for as long as rst_n is low.
    initial begin
        #1 power_on = 1'b0;
        #1 power_on = 1'b1;
    end

    encoder u_encoder (
        .slot_clk (slot_clk),
        .rst_n    (rst_n & power_on),
        .code     ({code4, code3, code2, code1, code0}),
        .test_en  (test_en),
        .test_way ({test_way1, test_way0}),
        .pwm      ({pwm2, pwm1, pwm0}),
        .frame    (frame)
    );

endmodule
