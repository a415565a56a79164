// Encoder activity at full scale

`timescale 1ps / 1ps

module power_tb;

    localparam int PERIOD = 2000;
    localparam int SLOTS = 6;
    localparam int FRAMES = 20;

    logic       slot_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] code = 5'd18;
    logic       test_en = 1'b0;
    logic [1:0] test_way = '0;
    logic [2:0] pwm;
    logic       frame;
    bit         recording = 1'b0;
    int         frames_seen = 0;
    int         slots_short = 0;

    encoder dut (
        .slot_clk (slot_clk),
        .rst_n    (rst_n),
        .code     (code),
        .test_en  (test_en),
        .test_way (test_way),
        .pwm      (pwm),
        .frame    (frame)
    );

    always #(PERIOD / 2) slot_clk = ~slot_clk;

    // Count frames, and slots where a way is off, at each slot boundary while recording
    always @(posedge slot_clk) begin
        if (recording) begin
            frames_seen += (frame === 1'b1);
            slots_short += (pwm !== 3'b111);
        end
    end

    initial begin
        string path;
        if (!$value$plusargs("vcd=%s", path))
            path = "encoder_power.vcd";

        // Release reset and let one frame pass before recording
        #(2 * PERIOD + PERIOD / 4);
        rst_n = 1'b1;
        #(SLOTS * PERIOD);
        $dumpfile(path);
        $dumpvars(0, dut);
        recording = 1'b1;
        #(FRAMES * SLOTS * PERIOD);
        $dumpflush;

        if (frames_seen != FRAMES || slots_short != 0)
            $fatal(1, "power_tb: %0d frames and %0d slots with a way off at code 18", frames_seen, slots_short);
        $display("power_tb: %0d frames at code 18 recorded in %s", FRAMES, path);
        $finish;
    end

endmodule
