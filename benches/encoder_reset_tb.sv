// Encoder reset testbench

`timescale 1ps / 1ps

module encoder_reset_tb;

    localparam int WAYS = 3;
    localparam int SLOTS = 6;
    localparam int PERIOD = 2000;
    localparam int REPORTED = 20;

    logic            slot_clk = 1'b0;
    logic            clock_running = 1'b1;
    logic            rst_n = 1'b1;
    logic [4:0]      code = 5'd18;
    logic            test_en = 1'b0;
    logic [1:0]      test_way = '0;
    logic [WAYS-1:0] pwm;
    logic            frame;

    encoder dut (
        .slot_clk (slot_clk),
        .rst_n    (rst_n),
        .code     (code),
        .test_en  (test_en),
        .test_way (test_way),
        .pwm      (pwm),
        .frame    (frame)
    );

    always begin
        #(PERIOD / 2);
        if (clock_running)
            slot_clk = ~slot_clk;
    end

    bit armed = 1'b0;
    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    string phase = "power-up";

    // Count unknown outputs, and any way not parked while rst_n is low
    task automatic inspect();
        logic [WAYS:0] outputs;
        string name;
        outputs = {frame, pwm};
        checks++;
        for (int bit_index = 0; bit_index <= WAYS; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                name = $sformatf("pwm%0d", bit_index);
                if (bit_index == WAYS)
                    name = "frame";
                if (unknowns <= REPORTED)
                    $display("UNKNOWN at %0t ps (%s): %s is %b", $time, phase, name, outputs[bit_index]);
            end
        end
        if (rst_n !== 1'b1 && pwm !== '0) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL at %0t ps (%s): pwm %b while rst_n is low, expected 000", $time, phase, pwm);
        end
    endtask

    // Look 1 ps after every change, and every 100 ps off the stimulus grid, from the first reset on
    always @(pwm or frame or rst_n or slot_clk)
        if (armed)
            #1 inspect();

    initial begin
        #37;
        forever begin
            #100;
            if (armed)
                inspect();
        end
    end

    task automatic stop_clock(input logic level);
        wait (slot_clk === level);
        clock_running = 1'b0;
    endtask

    task automatic expect_pwm(input logic [WAYS-1:0] value);
        checks++;
        if (pwm !== value) begin
            failures++;
            $display("FAIL at %0t ps (%s): pwm %b, expected %b", $time, phase, pwm, value);
        end
    endtask

    // Stop the clock at `level` with the ways driving `driving`, reset and release with the clock stopped, then
    // restart the clock and expect the same ways back
    task automatic reset_clock_stopped(input logic level, input logic [WAYS-1:0] driving);
        string edge_name;
        edge_name = level ? "high" : "low";
        phase = {"reset, clock stopped ", edge_name};
        $display("encoder_reset_tb: %s", phase);
        stop_clock(level);
        #(PERIOD / 4);
        expect_pwm(driving);
        #(2 * PERIOD);
        rst_n = 1'b0;
        #(4 * PERIOD);
        rst_n = 1'b1;
        phase = {"released, clock stopped ", edge_name};
        #(4 * PERIOD);
        expect_pwm('0);
        clock_running = 1'b1;
        phase = "clock restarted";
        #(3 * SLOTS * PERIOD);
        expect_pwm(driving);
    endtask

    initial begin : sequence_run
        // Assert reset between edges with the clock running, at full scale so that every way is driving
        #(5 * PERIOD + 300);
        phase = "reset, clock running";
        $display("encoder_reset_tb: %s", phase);
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        expect_pwm('0);
        #(6 * PERIOD);
        rst_n = 1'b1;
        phase = "after release, clock running";
        #(3 * SLOTS * PERIOD);
        expect_pwm('1);

        // Stop the clock low with every way driving, then reset, release and restart it
        reset_clock_stopped(1'b0, '1);

        // Stop the clock high in test mode on way 1, then reset, release and restart it
        test_en = 1'b1;
        test_way = 2'd1;
        #(2 * PERIOD);
        reset_clock_stopped(1'b1, 3'b010);

        // Pulse reset for less than half a period between edges, clock running
        phase = "short reset pulse, clock running";
        $display("encoder_reset_tb: %s", phase);
        test_en = 1'b0;
        @(posedge slot_clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        phase = "after short pulse";
        #(3 * SLOTS * PERIOD);
        expect_pwm('1);

        $display("encoder_reset_tb summary: %0d checks, %0d failures, %0d unknowns", checks, failures, unknowns);
        $finish;
    end

endmodule
