// Encoder testbench against the slot table

`timescale 1ps / 1ps

module encoder_tb;

    localparam int WAYS = 3;
    localparam int SLOTS = 6;
    localparam int PERIOD = 2000;
    localparam int SEED = 17;

    logic            slot_clk = 1'b0;
    logic            rst_n = 1'b0;
    logic [4:0]      code = '0;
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

    always #(PERIOD / 2) slot_clk = ~slot_clk;

    localparam string BENCH = "encoder_tb";
    `include "encoder_table.svh"

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int frames = 0;
    int current_slot = -1;
    event slot_started;

    // Check each frame from the first slot 0 after reset
    initial begin : frame_check
        int row;
        int seen;
        logic [SLOTS-1:0] observed [WAYS];
        logic [SLOTS-1:0] frame_seen;

        // Skip the two falling edges that the release takes through the reset synchroniser
        @(posedge rst_n);
        repeat (2)
            @(negedge slot_clk);
        forever begin
            // Take the row from the inputs at the falling edge that launches slot 0
            @(negedge slot_clk);
            row = row_of(code, test_en, test_way);

            for (int slot = 0; slot < SLOTS; slot++) begin
                @(posedge slot_clk);
                for (int way = 0; way < WAYS; way++)
                    observed[way][slot] = pwm[way];
                frame_seen[slot] = frame;
                if (^{pwm, frame} === 1'bx) begin
                    unknowns++;
                    $display("UNKNOWN at %0t ps: pwm %b, frame %b", $time, pwm, frame);
                end
                current_slot = slot;
                -> slot_started;
            end

            for (int way = 0; way < WAYS; way++) begin
                seen = 0;
                for (int slot = 0; slot < SLOTS; slot++)
                    seen += (observed[way][slot] === 1'b1);
                checks += 2;
                if (seen != table_count[row][way] || ^observed[way] === 1'bx) begin
                    failures++;
                    $display("FAIL frame %0d (%s) way %0d: %0d slots, expected %0d", frames, row_name(row), way,
                             seen, table_count[row][way]);
                end
                if (observed[way] !== table_pattern[row][way]) begin
                    failures++;
                    $display("FAIL frame %0d (%s) way %0d: slots %s, expected %s", frames, row_name(row), way,
                             pattern_text(observed[way]), pattern_text(table_pattern[row][way]));
                end
            end
            checks++;
            if (frame_seen !== table_frame[row]) begin
                failures++;
                $display("FAIL frame %0d (%s) frame output: %s, expected %s", frames, row_name(row),
                         pattern_text(frame_seen), pattern_text(table_frame[row]));
            end
            frames++;
        end
    end

    // Drive inputs at the rising edge that starts `slot` of the next frame, a half period from the sampling edge
    task automatic apply(input int slot, input logic [4:0] code_next, input logic test_next,
                         input logic [1:0] way_next);
        do
            @(slot_started);
        while (current_slot != 0);
        while (current_slot != slot)
            @(slot_started);
        code = code_next;
        test_en = test_next;
        test_way = way_next;
    endtask

    task automatic wait_frames(input int count);
        repeat (count)
            apply(SLOTS - 1, code, test_en, test_way);
    endtask

    initial begin : stimulus
        int order [TABLE_CODES];
        int pick;
        int swap;
        int state;

        load_table();

        // Release reset a quarter period ahead of a rising edge
        #(5 * PERIOD + PERIOD / 4);
        rst_n = 1'b1;
        $display("encoder_tb: reset released at %0t ps", $time);

        // Step through every code, each change at the next slot of the frame
        $display("encoder_tb: every code in order");
        for (int value = 0; value < TABLE_CODES; value++)
            apply(value % SLOTS, 5'(value), 1'b0, 2'd0);

        // Step through every code in a shuffled order
        $display("encoder_tb: every code in a shuffled order (seed %0d)", SEED);
        state = SEED;
        for (int value = 0; value < TABLE_CODES; value++)
            order[value] = value;
        for (int value = TABLE_CODES - 1; value > 0; value--) begin
            state = (state * 1103515245 + 12345) & 32'h7fffffff;
            pick = state % (value + 1);
            swap = order[value];
            order[value] = order[pick];
            order[pick] = swap;
        end
        for (int value = 0; value < TABLE_CODES; value++)
            apply((SLOTS - 1) - value % SLOTS, 5'(order[value]), 1'b0, 2'd0);

        // Change between empty and full frames at every slot, which shows any change inside a frame on every way
        $display("encoder_tb: code changes at every slot of a frame");
        for (int slot = 0; slot < SLOTS; slot++) begin
            apply(slot, 5'd0, 1'b0, 2'd0);
            apply(slot, 5'd18, 1'b0, 2'd0);
            apply(slot, 5'd7, 1'b0, 2'd0);
            apply(slot, 5'd12, 1'b0, 2'd0);
        end

        // Enter and leave test mode ahead of a slot 0, at several codes
        $display("encoder_tb: test mode");
        for (int way = 0; way < 4; way++) begin
            apply(SLOTS - 1, 5'd18, 1'b1, 2'(way));
            apply(SLOTS - 1, 5'd0, 1'b1, 2'(way));
            apply(2, 5'd31, 1'b1, 2'(way));
            apply(SLOTS - 1, 5'd9, 1'b0, 2'(way));
        end
        apply(SLOTS - 1, 5'd5, 1'b1, 2'd0);
        for (int way = 1; way < 4; way++)
            apply(SLOTS - 1, 5'd5, 1'b1, 2'(way));
        apply(SLOTS - 1, 5'd5, 1'b0, 2'd3);
        wait_frames(2);

        $display("encoder_tb: %0d frames checked", frames);
        $display("encoder_tb summary: %0d checks, %0d failures, %0d unknowns", checks, failures, unknowns);
        $finish;
    end

    // Stop a run whose frames no longer start
    initial begin
        #(PERIOD * SLOTS * 500);
        $fatal(1, "encoder_tb: watchdog after %0d frames", frames);
    end

endmodule
