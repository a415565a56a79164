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

    logic [SLOT_BITS-1:0] slot;
    logic [SLOT_BITS-1:0] launch;
    logic [WAYS-1:0] pwm_next;
    logic [1:0] release_sync;
    logic running;

    // Lowest level at which a way drives in a slot
    // A way's count is the quotient of the level by the ways, plus one while its rank for the remainder slots
    // (even ways first, then odd: 0, 2, 1 for three ways) is below the remainder, so it never falls as the level
    // rises. Its run of slots starts at its offset.
    function automatic int threshold(input int way, input int slot_index);
        int rank;
        int position;
        int count;
        rank = (way % 2 == 0) ? way / 2 : (WAYS + 1) / 2 + way / 2;
        position = (slot_index - OFFSET * way) % SLOTS;
        if (position < 0)
            position += SLOTS;
        threshold = LEVELS;
        for (int level = LEVELS; level >= 0; level--) begin
            count = level / WAYS + ((rank < level % WAYS) ? 1 : 0);
            if (position < count)
                threshold = level;
        end
    endfunction

    // Synchronise the reset release to the falling edge
    // rst_n clears both flops at once, and the second clears every other flop. A release at any phase of slot_clk
    // reaches the other flops just after the second falling edge, so they all leave reset together, and the next edge
    // launches slot 0 of a whole frame with the outputs low until then.
    always_ff @(negedge slot_clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // Pick the slot launched at this falling edge
    assign launch = (slot == SLOT_BITS'(SLOTS - 1)) ? '0 : slot + 1'b1;

    for (genvar k = 0; k < WAYS; k++) begin : gen_way
        logic [SLOTS-1:0] pattern;
        logic [SLOTS-2:0] rest;

        // Decode the code on the pins into the way's pattern for the frame
        // Each slot is one comparison with a constant, because the code settles only half a slot ahead of
        // slot 0. Codes above full scale pass every threshold, which clamps them to full scale.
        for (genvar s = 0; s < SLOTS; s++) begin : gen_slot
            localparam int THRESHOLD = threshold(k, s);
            assign pattern[s] = code >= CODE_BITS'(THRESHOLD);
        end

        // Take slot 0 from the code and the later slots from the rest of the pattern
        assign pwm_next[k] = test_en ? (int'(test_way) == k) : (launch == '0) ? pattern[0] : rest[0];

        // Shift the rest of the pattern out, a slot at each falling edge
        always_ff @(negedge slot_clk or negedge running) begin
            if (!running)
                rest <= '0;
            else
                rest <= (launch == '0) ? pattern[SLOTS-1:1] : rest >> 1;
        end
    end

    // Launch on the falling edge, half a slot ahead of the boundary
    always_ff @(negedge slot_clk or negedge running) begin
        if (!running) begin
            slot <= SLOT_BITS'(SLOTS - 1);
            pwm <= '0;
            frame <= 1'b0;
        end else begin
            slot <= launch;
            pwm <= pwm_next;
            frame <= (launch == '0);
        end
    end

endmodule
