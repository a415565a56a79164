// Triad level encoder

`timescale 1ps / 1ps

module encoder #(
    parameter int WAYS = 3,
    parameter int SLOTS = 6,
    parameter int OFFSET = 2,
    parameter int CODE_BITS = 5
) (
    input  logic                 slot_clk,
    input  logic                 rst_n,
    input  logic [CODE_BITS-1:0] code,
    input  logic                 test_en,
    input  logic [1:0]           test_way,
    output logic [WAYS-1:0]      pwm,
    output logic                 frame
);

    localparam int LEVELS = WAYS * SLOTS;
    localparam int SLOT_BITS = $clog2(SLOTS);
    localparam int LEVEL_BITS = $clog2(LEVELS + 1);

    logic [SLOT_BITS-1:0] slot;
    logic [SLOT_BITS-1:0] launch;
    logic [LEVEL_BITS-1:0] level;
    logic [LEVEL_BITS-1:0] level_in;
    logic [LEVEL_BITS-1:0] level_used;
    logic [WAYS-1:0] pwm_next;

    // Rank of a way for the remainder slots: even ways first, then odd (0, 2, 1 for three ways)
    function automatic int rank(input int way);
        return (way % 2 == 0) ? way / 2 : (WAYS + 1) / 2 + way / 2;
    endfunction

    // Clamp codes above full scale
    assign level_in = (code > CODE_BITS'(LEVELS)) ? LEVEL_BITS'(LEVELS) : LEVEL_BITS'(code);

    // Pick the slot launched at this falling edge
    assign launch = (slot == SLOT_BITS'(SLOTS - 1)) ? '0 : slot + 1'b1;

    // Sample the code for the frame that starts with this launch
    assign level_used = (launch == '0) ? level_in : level;

    // Split the level into way counts and place each way's run of slots
    always_comb begin
        int quotient;
        int remainder;
        int count;
        int position;
        quotient = int'(level_used) / WAYS;
        remainder = int'(level_used) % WAYS;
        for (int k = 0; k < WAYS; k++) begin
            count = quotient + ((rank(k) < remainder) ? 1 : 0);
            position = (int'(launch) - OFFSET * k) % SLOTS;
            if (position < 0)
                position += SLOTS;
            pwm_next[k] = position < count;
        end
        if (test_en) begin
            for (int k = 0; k < WAYS; k++)
                pwm_next[k] = (int'(test_way) == k);
        end
    end

    // Launch on the falling edge, half a slot ahead of the boundary
    always_ff @(negedge slot_clk or negedge rst_n) begin
        if (!rst_n) begin
            slot <= SLOT_BITS'(SLOTS - 1);
            level <= '0;
            pwm <= '0;
            frame <= 1'b0;
        end else begin
            slot <= launch;
            if (launch == '0)
                level <= level_in;
            pwm <= pwm_next;
            frame <= (launch == '0);
        end
    end

endmodule
