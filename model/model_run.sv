// Calibration of the model by the logic, then random hits at the codes found

// Hit phases are written to 0.001 ps, so the hits are placed to 1 fs.
`timescale 1ps / 1fs

module model_run;

    logic        rst_n = 1'b0;
    logic        hit_in = 1'b0;
    logic        start = 1'b0;
    logic        clk;
    logic [63:0] q;
    logic        flag, overrun, locked;
    logic        clear, arm, calibrate, osc_enable;
    logic [1:0]  osc_select;
    logic [34:0] bank;
    logic        valid, overrun_out, done, error, saturated;
    logic [5:0]  code;
    logic [15:0] cycle;

    sectick_model model (
        .rst_n, .hit_in, .calibrate, .osc_enable, .osc_select, .bank, .arm, .clear,
        .clk, .q, .flag, .overrun, .locked
    );

    sectick_digital digital (
        .clk, .rst_n, .q, .flag, .overrun, .locked, .clear, .arm, .bank, .osc_enable,
        .osc_select, .calibrate, .valid, .code, .cycle, .overrun_out, .start, .done, .error,
        .saturated
    );

    // last report
    int reported = -1;

    always @(posedge clk)
        if (valid)
            reported = code;

    int step = 1;
    int hits = 32768;
    int seed = 1;
    int hit_state;
    int fd;

    // +trace prints each pass's banks and histogram as a comment line
    always @(posedge clk)
        if ($test$plusargs("trace") && digital.calibration.state == digital.calibration.DECIDE) begin
            string line;
            line = $sformatf("# pass %0d setting %0d banks", digital.calibration.passes, osc_select);
            for (int k = 1; k <= 7; k++)
                line = {line, $sformatf(" %0d", bank[5*(k-1) +: 5])};
            line = {line, " counts"};
            for (int f = 0; f < 8; f++)
                line = {line, $sformatf(" %0d", digital.calibration.counts[f])};
            $display("%s", line);
        end

    initial begin
        string sweep_file;

        if (!$value$plusargs("sweep=%s", sweep_file))
            sweep_file = "";
        // +step is still taken from the model bench's command line, but the hits no longer step
        void'($value$plusargs("step=%d", step));
        if (step < 1)
            $fatal(1, "model_run: +step must be at least 1 ps");
        void'($value$plusargs("hits=%d", hits));
        if (hits < 1)
            $fatal(1, "model_run: +hits must be at least 1");
        void'($value$plusargs("seed=%d", seed));
        hit_state = seed + 1000003;

        // reset, lock, calibration
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        wait (locked === 1'b1);
        repeat (4) @(posedge clk);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done === 1'b1 || error === 1'b1);

        for (int k = 1; k <= 7; k++)
            $display("code %0d %0d", k, bank[5*(k-1) +: 5]);
        $display("passes %0d", digital.calibration.passes);
        $display("setting %0d", osc_select);
        if (done && saturated) $display("status saturated");
        else if (done)         $display("status ok");
        else                   $display("status error");

        // Hits at random phase and at random times, 12 to 24 cycles apart, so that the DLL's
        // wander enters the codes as the random error it is.
        if (sweep_file != "") begin
            real phase;
            fd = $fopen(sweep_file, "w");
            if (fd == 0)
                $fatal(1, "model_run: can't write %s", sweep_file);
            for (int hit = 0; hit < hits; hit++) begin
                phase = $dist_uniform(hit_state, 0, int'(model.period_ps) * 1000 - 1) / 1000.0;
                repeat ($dist_uniform(hit_state, 0, 12)) @(posedge clk);
                @(posedge clk);
                #(phase);
                hit_in   = 1'b1;
                reported = -1;
                #(model.period_ps / 2.0) hit_in = 1'b0;
                repeat (13) @(posedge clk);
                if (reported < 0)
                    $fatal(1, "model_run: the hit at phase %.3f ps was not reported", phase);
                $fdisplay(fd, "%.3f %0d", phase, reported);
            end
            $fclose(fd);
        end

        // bin edges at the codes found
        for (int j = 0; j < 8; j++)
            for (int k = 1; k <= 8; k++)
                $display("edge %0d %0d %.2f", j, k,
                         model.wrap(model.tap_rise[k] + model.decision_ps - model.delay[j]));
        $finish;
    end

endmodule
