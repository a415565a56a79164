// Encoder reset testbench

`timescale 1ps / 1ps

module encoder_reset_tb;

    localparam int WAYS = 3;
    localparam int SLOTS = 6;
    localparam int PERIOD = 2000;
    localparam int PHASE_STEP = 100;
    localparam int REPORTED = 20;
    localparam string BENCH = "encoder_reset_tb";

    `include "encoder_table.svh"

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
    bit holding = 1'b0;
    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int releases = 0;
    string phase = "power-up";

    function automatic void fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %0t ps (%s): %s", $time, phase, message);
    endfunction

    // Count unknown outputs, and any output high while rst_n is low or before the first frame after a release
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
        if (rst_n !== 1'b1 && outputs !== '0)
            fail($sformatf("pwm %b, frame %b while rst_n is low, expected 0", pwm, frame));
        else if (holding && outputs !== '0)
            fail($sformatf("pwm %b, frame %b before the first frame, expected 0", pwm, frame));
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
        if (pwm !== value)
            fail($sformatf("pwm %b, expected %b", pwm, value));
    endtask

    task automatic set_inputs(input logic [4:0] code_next, input logic test_next, input logic [1:0] way_next);
        code = code_next;
        test_en = test_next;
        test_way = way_next;
    endtask

    // Expect the outputs low through the two falling edges of the synchroniser, then the whole first frame of the
    // inputs' row from the third falling edge after the release
    task automatic check_first_frame();
        int row;
        int seen;
        logic [SLOTS-1:0] observed [WAYS];
        logic [SLOTS-1:0] frame_seen;

        row = row_of(code, test_en, test_way);
        releases++;
        holding = 1'b1;
        repeat (3)
            @(negedge slot_clk);
        holding = 1'b0;

        for (int slot = 0; slot < SLOTS; slot++) begin
            @(posedge slot_clk);
            for (int way = 0; way < WAYS; way++)
                observed[way][slot] = pwm[way];
            frame_seen[slot] = frame;
        end

        for (int way = 0; way < WAYS; way++) begin
            seen = 0;
            for (int slot = 0; slot < SLOTS; slot++)
                seen += (observed[way][slot] === 1'b1);
            checks += 2;
            if (seen != table_count[row][way])
                fail($sformatf("first frame (%s) way %0d: %0d slots, expected %0d", row_name(row), way, seen,
                               table_count[row][way]));
            if (observed[way] !== table_pattern[row][way])
                fail($sformatf("first frame (%s) way %0d: slots %s, expected %s", row_name(row), way,
                               pattern_text(observed[way]), pattern_text(table_pattern[row][way])));
        end
        checks++;
        if (frame_seen !== table_frame[row])
            fail($sformatf("first frame (%s) frame output: %s, expected %s", row_name(row),
                           pattern_text(frame_seen), pattern_text(table_frame[row])));
    endtask

    // Stop the clock at `level` with the ways driving `driving`, reset and release with the clock stopped, then
    // restart the clock and expect the first frame
    task automatic reset_clock_stopped(input logic level, input logic [WAYS-1:0] driving);
        string edge_name;
        edge_name = level ? "high" : "low";
        phase = {"reset, clock stopped ", edge_name};
        $display("%s: %s", BENCH, phase);
        stop_clock(level);
        #(PERIOD / 4);
        expect_pwm(driving);
        #(2 * PERIOD);
        rst_n = 1'b0;
        #(4 * PERIOD);
        rst_n = 1'b1;
        phase = {"released, clock stopped ", edge_name};
        fork
            check_first_frame();
            begin
                #(4 * PERIOD);
                clock_running = 1'b1;
                phase = {"clock restarted after stopping ", edge_name};
            end
        join
        #(2 * PERIOD);
        expect_pwm(driving);
    endtask

    initial begin : sequence_run
        int row;

        load_table();

        // Assert reset between edges with the clock running, at full scale so that every way is driving
        #(5 * PERIOD + 300);
        phase = "reset, clock running";
        $display("%s: %s", BENCH, phase);
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        expect_pwm('0);
        #(6 * PERIOD);
        rst_n = 1'b1;
        phase = "after release, clock running";
        check_first_frame();

        // Release at every phase of slot_clk, off the clock's own edges, each time with another row of the table
        $display("%s: releases every %0d ps over a slot_clk period", BENCH, PHASE_STEP);
        for (int offset = PHASE_STEP / 2; offset < PERIOD; offset += PHASE_STEP) begin
            phase = $sformatf("release %0d ps after a rising edge", offset);
            @(posedge slot_clk);
            #((offset * 7) % PERIOD);
            rst_n = 1'b0;
            row = (offset / PHASE_STEP) * 7 % TABLE_ROWS;
            if (row < TABLE_CODES)
                set_inputs(5'(row), 1'b0, 2'd0);
            else
                set_inputs(5'd0, 1'b1, 2'(row - TABLE_CODES));
            repeat (2)
                @(posedge slot_clk);
            #offset;
            rst_n = 1'b1;
            check_first_frame();
        end

        // Stop the clock low with every way driving, then reset, release and restart it
        set_inputs(5'd18, 1'b0, 2'd0);
        #(3 * SLOTS * PERIOD);
        reset_clock_stopped(1'b0, '1);

        // Stop the clock high in test mode on way 1, then reset, release and restart it
        set_inputs(5'd18, 1'b1, 2'd1);
        #(2 * PERIOD);
        reset_clock_stopped(1'b1, 3'b010);

        // Pulse reset for less than half a period between edges, clock running
        phase = "short reset pulse, clock running";
        $display("%s: %s", BENCH, phase);
        set_inputs(5'd14, 1'b0, 2'd0);
        @(posedge slot_clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        phase = "after short pulse";
        check_first_frame();

        $display("%s: %0d releases, each with its first frame checked", BENCH, releases);
        $display("%s summary: %0d checks, %0d failures, %0d unknowns", BENCH, checks, failures, unknowns);
        $finish;
    end

endmodule
