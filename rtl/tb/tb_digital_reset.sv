// Every output of the placed logic is known from reset on, through lock and a calibration start

`timescale 1ps / 1ps

module tb_digital_reset;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        locked = 1'b0;
    logic        flag = 1'b0;
    logic        overrun = 1'b0;
    logic        start = 1'b0;
    logic [63:0] q = 64'h0f0f_0f0f_0f0f_0f0f;

    logic        clear, arm, calibrate, osc_enable, valid, overrun_out, done, error, saturated;
    logic [1:0]  osc_select;
    logic [34:0] bank;
    logic [5:0]  code;
    logic [15:0] cycle;

    sectick_digital dut (
        .clk, .rst_n, .q, .flag, .overrun, .locked, .clear, .arm, .bank, .osc_enable,
        .osc_select, .calibrate, .valid, .code, .cycle, .overrun_out, .start, .done, .error,
        .saturated
    );

    wire [71:0] outputs = {clear, arm, bank, osc_enable, osc_select, calibrate, valid, code, cycle,
                           overrun_out, done, error, saturated};

    always #2000 clk = ~clk;

    int unknown = 0;

    task automatic look(string when);
        int bad = 0;
        for (int b = 0; b < $bits(outputs); b++)
            if ($isunknown(outputs[b])) bad++;
        if (bad > unknown) unknown = bad;
        if (bad != 0)
            $display("FAIL %s: %0d unknown outputs (%b)", when, bad, outputs);
    endtask

    initial begin
        rst_n = 1'b0;
        #1 look("in reset");
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        for (int i = 0; i < 8; i++)
            @(posedge clk) #10 look($sformatf("edge %0d after reset", i));
        locked = 1'b1;
        for (int i = 0; i < 8; i++)
            @(posedge clk) #10 look($sformatf("edge %0d after lock", i));
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        for (int i = 0; i < 64; i++)
            @(posedge clk) #10 look($sformatf("edge %0d after start", i));
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
