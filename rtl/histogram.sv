// Folded code-density histogram: the fine bin (code mod 8) of each reported hit, until a pass is in

`timescale 1ps / 1ps

module histogram #(
    parameter int HITS = 8192
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,   // starts a pass
    input  logic             hit,
    input  logic [2:0]       fine,
    output logic [7:0][13:0] counts,
    output logic             full
);

    logic [13:0] total;

    // Full is a register set with the last count, so equal to total == HITS on every cycle
    // without the compare ahead of every count's enable.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counts <= '0;
            total  <= '0;
            full   <= 1'b0;
        end else if (clear) begin
            counts <= '0;
            total  <= '0;
            full   <= 1'b0;
        end else if (hit && !full) begin
            // each bin its own incrementer, so no count passes through the bin select
            for (int k = 0; k < 8; k++)
                if (fine == 3'(k))
                    counts[k] <= counts[k] + 1'b1;
            total <= total + 1'b1;
            full  <= (total == 14'(HITS - 1));
        end
    end

endmodule
