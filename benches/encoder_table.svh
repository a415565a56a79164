// Encoder slot table for the testbenches

// Rows by code and then by test_way; bit s of a pattern is slot s
localparam int TABLE_CODES = 32;
localparam int TABLE_ROWS = TABLE_CODES + 4;

int               table_count [TABLE_ROWS][WAYS];
logic [SLOTS-1:0] table_pattern [TABLE_ROWS][WAYS];
logic [SLOTS-1:0] table_frame [TABLE_ROWS];
bit               table_loaded [TABLE_ROWS];
string            fields[$];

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
    return test_in ? TABLE_CODES + int'(way_in) : int'(code_in);
endfunction

function automatic string row_name(input int row);
    if (row < TABLE_CODES)
        return $sformatf("code %0d", row);
    return $sformatf("test_way %0d", row - TABLE_CODES);
endfunction

task automatic store_row(input string path, input int line_number, input string line);
    int row;

    if (fields.size() != 3 + 2 * WAYS || !is_number(fields[1]))
        $fatal(1, "%s: %s:%0d: garbled row: %s", BENCH, path, line_number, line);
    if (fields[0] == "code" && fields[1].atoi() < TABLE_CODES)
        row = fields[1].atoi();
    else if (fields[0] == "test" && fields[1].atoi() < 4)
        row = TABLE_CODES + fields[1].atoi();
    else
        $fatal(1, "%s: %s:%0d: unknown row: %s", BENCH, path, line_number, line);
    for (int way = 0; way < WAYS; way++) begin
        if (!is_number(fields[2 + way]) || !is_pattern(fields[2 + WAYS + way]))
            $fatal(1, "%s: %s:%0d: garbled row: %s", BENCH, path, line_number, line);
        table_count[row][way] = fields[2 + way].atoi();
        table_pattern[row][way] = to_pattern(fields[2 + WAYS + way]);
    end
    if (!is_pattern(fields[2 + 2 * WAYS]))
        $fatal(1, "%s: %s:%0d: garbled frame pattern: %s", BENCH, path, line_number, line);
    table_frame[row] = to_pattern(fields[2 + 2 * WAYS]);
    table_loaded[row] = 1'b1;
endtask

// Read the table named by +table, or the project's own
task automatic load_table();
    string path;
    int fd;
    int line_number;
    string line;

    if (!$value$plusargs("table=%s", path))
        path = "tests/cases/encoder_slots.csv";
    fd = $fopen(path, "r");
    if (fd == 0)
        $fatal(1, "%s: cannot open the slot table %s", BENCH, path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
        line_number++;
        split(line);
        if (fields[0] == "mode") begin
            if (fields.size() != 3 + 2 * WAYS || fields[2] != "count0" || fields[2 + WAYS] != "pattern0"
                || fields[2 + 2 * WAYS] != "frame")
                $fatal(1, "%s: %s:%0d: unexpected header: %s", BENCH, path, line_number, line);
        end else if (fields[0].substr(0, 0) != "#") begin
            store_row(path, line_number, line);
        end
    end
    $fclose(fd);
    for (int r = 0; r < TABLE_ROWS; r++)
        if (!table_loaded[r])
            $fatal(1, "%s: the slot table %s has no row for %s", BENCH, path, row_name(r));
    $display("%s: read %0d rows from %s", BENCH, TABLE_ROWS, path);
endtask
