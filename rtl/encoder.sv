`timescale 1ps / 1ps

// Turns the 64 hit-latch states into the 6-bit phase code, 8*K0 + f, over three clock edges.
// Read in time order, the 64 samples form one cyclic thermometer whose 1-to-0 boundary is the
// rising edge of the leading tap, and every full column (the eight copies of one tap) is 8 LSB
// of it. We find the column where the copies' count drops below half, then count the ones in a
// window of three columns that starts one column before it, so a single flipped latch moves the
// count, and the code, by one LSB at most.
// The first edge holds the column counts, the second the boundaries and the window's first two
// columns, the third the lowest boundary and the code each column would give, so only a one-hot
// select is left ahead of the readout's code register. Each stage holds one adder at most.

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] q,       // q[8*J + K]: copy J sampling tap K+1
    output logic [5:0]  code,    // three edges after q
    output logic        found    // a rising boundary was seen
);

    logic [3:0] count [8];
    logic [7:0] boundary;
    logic [5:0] opening [8];
    logic [7:0] first;
    logic [5:0] candidate [8];

    // stage registers
    logic [3:0] column [8];
    logic [7:0] boundary_held;
    logic [5:0] opening_held [8];
    logic [3:0] closing [8];
    logic       found_held;
    logic [7:0] chosen;
    logic [5:0] chosen_code [8];

    // copies that see each tap high
    // Written out as sums, since Icarus evaluates a loop over all 64 bits on any change and the
    // model bench's calibration sends half a million hits through here.
    for (genvar k = 0; k < 8; k++) begin : columns
        assign count[k] = 4'(q[k]) + 4'(q[8 + k]) + 4'(q[16 + k]) + 4'(q[24 + k])
                        + 4'(q[32 + k]) + 4'(q[40 + k]) + 4'(q[48 + k]) + 4'(q[56 + k]);
    end

    // column where the count falls to half or below
    always_comb begin
        for (int k = 0; k < 8; k++)
            boundary[k] = (column[(k + 7) % 8] > 4'd4) && (column[k] <= 4'd4);
    end

    // For a boundary at column k the window is columns k-1 to k+1 and the code is
    // 8*(k-1) - 8 + window. The first two columns and the constant are summed here.
    for (genvar k = 0; k < 8; k++) begin : openings
        localparam logic [2:0] ANCHOR = 3'(k + 7);
        assign opening[k] = {ANCHOR, 3'b000} - 6'd8
                          + 6'(column[ANCHOR]) + 6'(column[k]);
    end

    // Several boundaries only come from two or more flipped latches; take the lowest column.
    // Without any boundary the window starts at column 0, as column 1's code does.
    always_comb begin
        first = 8'b0000_0010;
        for (int k = 7; k >= 0; k--)
            if (boundary_held[k])
                first = 8'(1) << k;
    end

    for (genvar k = 0; k < 8; k++) begin : candidates
        assign candidate[k] = opening_held[k] + 6'(closing[k]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 8; k++) begin
                column[k]       <= '0;
                opening_held[k] <= '0;
                closing[k]      <= '0;
                chosen_code[k]  <= '0;
            end
            boundary_held <= '0;
            found_held    <= 1'b0;
            chosen        <= '0;
            found         <= 1'b0;
        end else begin
            for (int k = 0; k < 8; k++) begin
                column[k]       <= count[k];
                opening_held[k] <= opening[k];
                closing[k]      <= column[(k + 1) % 8];
                chosen_code[k]  <= candidate[k];
            end
            boundary_held <= boundary;
            found_held    <= |boundary;
            chosen        <= first;
            found         <= found_held;
        end
    end

    always_comb begin
        code = '0;
        for (int k = 0; k < 8; k++)
            code |= chosen[k] ? chosen_code[k] : 6'd0;
    end

endmodule
