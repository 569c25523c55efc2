`timescale 1ps / 1ps

// Turns the 64 hit-latch states into the 6-bit phase code, 8*K0 + f.
// Read in time order, the 64 samples form one cyclic thermometer whose 1-to-0 boundary is the
// rising edge of the leading tap, and every full column (the eight copies of one tap) is 8 LSB
// of it. We find the column where the copies' count drops below half, then count the ones in a
// window of three columns that starts one column before it, so a single flipped latch moves the
// count, and the code, by one LSB at most.

module encoder (
    input  logic [63:0] q,       // q[8*J + K]: copy J sampling tap K+1
    output logic [5:0]  code,
    output logic        found    // a rising boundary was seen
);

    logic [3:0] count [8];
    logic [7:0] boundary;
    logic [2:0] anchor;
    logic [4:0] window;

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
            boundary[k] = (count[(k + 7) % 8] > 4'd4) && (count[k] <= 4'd4);
    end

    // Several boundaries only come from two or more flipped latches; take the lowest column.
    always_comb begin
        anchor = '0;
        found  = 1'b0;
        for (int k = 7; k >= 0; k--) begin
            if (boundary[k]) begin
                anchor = 3'(k + 7);
                found  = 1'b1;
            end
        end
    end

    assign window = 5'(count[anchor]) + 5'(count[3'(anchor + 3'd1)]) + 5'(count[3'(anchor + 3'd2)]);
    assign code   = {anchor, 3'b000} - 6'd8 + 6'(window);

endmodule
