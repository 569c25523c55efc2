// Folded code-density histogram: the fine bin (code mod 8) of each reported hit, until a pass is in

`timescale 1ps / 1ps

module histogram #(
    parameter int HITS = 8192
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,   // starts a pass
    input  logic             hit,
    input  logic [7:0]       bin,     // the hit's fine bin, one-hot
    output logic [7:0][13:0] counts,
    output logic             full
);

    logic [13:0] total;
    logic        total_low_full;

    // Every count and the total keep a flag that their low seven bits are all ones, so the upper
    // half's increment starts from a register rather than from a 14-bit carry chain. Full is set
    // with the last count, so it equals total == HITS on every cycle without a compare ahead of
    // the enables. Each bin has its own incrementer, so no count passes through the bin select.
    for (genvar k = 0; k < 8; k++) begin : bin_counters
        logic [13:0] count;
        logic        low_full;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                count    <= '0;
                low_full <= 1'b0;
            end else if (clear) begin
                count    <= '0;
                low_full <= 1'b0;
            end else if (bin[k] && !full) begin
                count[6:0] <= count[6:0] + 1'b1;
                if (low_full)
                    count[13:7] <= count[13:7] + 1'b1;
                low_full <= (count[6:0] == 7'h7e);
            end
        end

        assign counts[k] = count;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total          <= '0;
            total_low_full <= 1'b0;
            full           <= 1'b0;
        end else if (clear) begin
            total          <= '0;
            total_low_full <= 1'b0;
            full           <= 1'b0;
        end else if (hit && !full) begin
            total[6:0] <= total[6:0] + 1'b1;
            if (total_low_full)
                total[13:7] <= total[13:7] + 1'b1;
            total_low_full <= (total[6:0] == 7'h7e);
            full           <= (total == 14'(HITS - 1));
        end
    end

endmodule
