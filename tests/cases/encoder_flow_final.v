module encoder (slot_clk,
    rst_n,
    frame,
    code,
    pwm,
    test_en,
    test_way);
 input slot_clk;
 input rst_n;
 output frame;
 input [4:0] code;
 output [2:0] pwm;
 input test_en;
 input [1:0] test_way;

 wire net10;
 wire net11;
 wire net12;
 wire net13;

 sg13g2_dfrbpq_1 \pwm[0]$_DFF_NN0_  (.RESET_B(net45),
    .D(_006_),
    .Q(net11),
    .CLK(net61));
 sg13g2_buf_4 output11 (.X(frame),
    .A(net10));
 sg13g2_buf_2 output12 (.A(net11),
    .X(pwm[0]));
 sg13g2_buf_2 output13 (.A(net12),
    .X(pwm[1]));
 sg13g2_buf_2 output14 (.A(net13),
    .X(pwm[2]));
 sg13g2_buf_1 place39 (.A(_038_),
    .X(net38));
endmodule
