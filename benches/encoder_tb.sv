// Encoder testbench against the slot table

`timescale 1ps / 1ps

module encoder_tb;

    localparam int WAYS = 3;
    localparam int SLOTS = 6;
    localparam int CODES = 32;
    localparam int ROWS = CODES + 4;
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

    // Slot table, row by code and then by test_way; bit s of a pattern is slot s
    int               table_count [ROWS][WAYS];
    logic [SLOTS-1:0] table_pattern [ROWS][WAYS];
    logic [SLOTS-1:0] table_frame [ROWS];
    bit               table_loaded [ROWS];

    string fields[$];
    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int frames = 0;
    int current_slot = -1;
    event slot_started;

    // Split a line of the table at its commas
    task automatic split(input string text);
        int start;
        bit ended;
        fields.delete();
        start = 0;
        ended = 1'b0;
        for (int i = 0; i <= text.len() && !ended; i++) begin
            if (i == text.len() || text[i] == "," || text[i] == "\n" || text[i] == 8'd13) begin
                if (i > start)
                    fields.push_back(text.substr(start, i - 1));
                else
                    fields.push_back("");
                start = i + 1;
                ended = (i == text.len() || text[i] != ",");
            end
        end
    endtask

    function automatic bit is_number(input string text);
        if (text.len() == 0)
            return 0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9")
                return 0;
        return 1;
    endfunction

    function automatic bit is_pattern(input string text);
        if (text.len() != SLOTS)
            return 0;
        for (int slot = 0; slot < SLOTS; slot++)
            if (text[slot] != "0" && text[slot] != "1")
                return 0;
        return 1;
    endfunction

    function automatic logic [SLOTS-1:0] to_pattern(input string text);
        logic [SLOTS-1:0] bits;
        for (int slot = 0; slot < SLOTS; slot++)
            bits[slot] = (text[slot] == "1");
        return bits;
    endfunction

    function automatic string pattern_text(input logic [SLOTS-1:0] bits);
        string text;
        text = "";
        for (int slot = 0; slot < SLOTS; slot++)
            text = {text, bits[slot] === 1'b1 ? "1" : bits[slot] === 1'b0 ? "0" : bits[slot] === 1'bz ? "z" : "x"};
        return text;
    endfunction

    function automatic int row_of(input logic [4:0] code_in, input logic test_in, input logic [1:0] way_in);
        return test_in ? CODES + int'(way_in) : int'(code_in);
    endfunction

    function automatic string row_name(input int row);
        if (row < CODES)
            return $sformatf("code %0d", row);
        return $sformatf("test_way %0d", row - CODES);
    endfunction

    task automatic load_table(input string path);
        int fd;
        int line_number;
        string line;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "encoder_tb: cannot open the slot table %s", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            split(line);
            if (fields[0] == "mode") begin
                if (fields.size() != 3 + 2 * WAYS || fields[2] != "count0" || fields[2 + WAYS] != "pattern0"
                    || fields[2 + 2 * WAYS] != "frame")
                    $fatal(1, "encoder_tb: %s:%0d: unexpected header: %s", path, line_number, line);
            end else if (fields[0].substr(0, 0) != "#") begin
                store_row(path, line_number, line);
            end
        end
        $fclose(fd);
        for (int r = 0; r < ROWS; r++)
            if (!table_loaded[r])
                $fatal(1, "encoder_tb: the slot table %s has no row for %s", path, row_name(r));
        $display("encoder_tb: read %0d rows from %s", ROWS, path);
    endtask

    task automatic store_row(input string path, input int line_number, input string line);
        int row;

        if (fields.size() != 3 + 2 * WAYS || !is_number(fields[1]))
            $fatal(1, "encoder_tb: %s:%0d: garbled row: %s", path, line_number, line);
        if (fields[0] == "code" && fields[1].atoi() < CODES)
            row = fields[1].atoi();
        else if (fields[0] == "test" && fields[1].atoi() < 4)
            row = CODES + fields[1].atoi();
        else
            $fatal(1, "encoder_tb: %s:%0d: unknown row: %s", path, line_number, line);
        for (int way = 0; way < WAYS; way++) begin
            if (!is_number(fields[2 + way]) || !is_pattern(fields[2 + WAYS + way]))
                $fatal(1, "encoder_tb: %s:%0d: garbled row: %s", path, line_number, line);
            table_count[row][way] = fields[2 + way].atoi();
            table_pattern[row][way] = to_pattern(fields[2 + WAYS + way]);
        end
        if (!is_pattern(fields[2 + 2 * WAYS]))
            $fatal(1, "encoder_tb: %s:%0d: garbled frame pattern: %s", path, line_number, line);
        table_frame[row] = to_pattern(fields[2 + 2 * WAYS]);
        table_loaded[row] = 1'b1;
    endtask

    // Check each frame from the first slot 0 after reset
    initial begin : frame_check
        int row;
        int seen;
        logic [SLOTS-1:0] observed [WAYS];
        logic [SLOTS-1:0] frame_seen;

        @(posedge rst_n);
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
        string path;
        int order [CODES];
        int pick;
        int swap;
        int state;

        if (!$value$plusargs("table=%s", path))
            path = "tests/cases/encoder_slots.csv";
        load_table(path);

        // Release reset a quarter period ahead of a rising edge
        #(5 * PERIOD + PERIOD / 4);
        rst_n = 1'b1;
        $display("encoder_tb: reset released at %0t ps", $time);

        // Step through every code, each change at the next slot of the frame
        $display("encoder_tb: every code in order");
        for (int value = 0; value < CODES; value++)
            apply(value % SLOTS, 5'(value), 1'b0, 2'd0);

        // Step through every code in a shuffled order
        $display("encoder_tb: every code in a shuffled order (seed %0d)", SEED);
        state = SEED;
        for (int value = 0; value < CODES; value++)
            order[value] = value;
        for (int value = CODES - 1; value > 0; value--) begin
            state = (state * 1103515245 + 12345) & 32'h7fffffff;
            pick = state % (value + 1);
            swap = order[value];
            order[value] = order[pick];
            order[pick] = swap;
        end
        for (int value = 0; value < CODES; value++)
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
