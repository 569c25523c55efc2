// Every output of the d_cosim top is known from the first edge after reset

`timescale 1ps / 1ps

module tb_reset;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        locked = 1'b0;
    logic        flag = 1'b0;
    logic        overrun = 1'b0;
    logic [63:0] q = 64'h0f0f_0f0f_0f0f_0f0f;
    logic [25:0] result;

    sectick_logic dut (
        .control({clk, rst_n, locked, flag, overrun}),
        .q_high (q[63:32]),
        .q_low  (q[31:0]),
        .result (result)
    );

    always #2000 clk = ~clk;

    int passed = 0;
    int failed = 0;
    int unknown = 0;

    task automatic look(string when);
        int bad = 0;
        for (int b = 0; b < $bits(result); b++)
            if ($isunknown(result[b])) bad++;
        if (bad > unknown) unknown = bad;
        if (bad == 0) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %0d unknown outputs (%b)", when, bad, result);
        end
    endtask

    // d_cosim drives every input to 0 at the start, which the flops see as a falling reset
    initial begin
        rst_n = 1'b0;
        #1 look("in reset");
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        for (int i = 0; i < 8; i++) begin
            @(posedge clk) #10 look($sformatf("edge %0d after reset", i));
        end
        locked = 1'b1;
        for (int i = 0; i < 8; i++) begin
            @(posedge clk) #10 look($sformatf("edge %0d after lock", i));
        end
        $display("unknown outputs: %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "reset bench failed");
        $finish;
    end

endmodule
