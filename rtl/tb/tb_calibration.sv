// Logic bench around the model: one case a run, named by +case=NAME, on the parameters of +params=FILE

`timescale 1ps / 1ps

module tb_calibration;

    localparam real INL_LIMIT = 0.5;       // LSB
    localparam int  WATCHDOG  = 50000000;  // cycles, 64 passes at the slowest setting and more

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

    int failures = 0;

    task automatic check(bit ok, string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // user reports
    int reports = 0;
    int overruns = 0;
    int last_code = -1;
    bit calibrated_once = 1'b0;
    bit done_seen = 1'b0;

    always @(posedge clk) begin
        if (valid) begin
            reports++;
            last_code = code;
        end
        if (overrun_out) overruns++;
        if (calibrate) calibrated_once = 1'b1;
        if (done) done_seen = 1'b1;
    end

    // +trace prints each pass's banks and histogram as a comment line
    bit trace = 1'b0;

    initial trace = $test$plusargs("trace");

    always @(posedge clk)
        if (trace && digital.calibration.state == digital.calibration.DECIDE) begin
            string line;
            line = $sformatf("# pass %0d setting %0d banks", digital.calibration.passes, osc_select);
            for (int k = 1; k <= 7; k++)
                line = {line, $sformatf(" %0d", bank[5*(k-1) +: 5])};
            line = {line, " counts"};
            for (int f = 0; f < 8; f++)
                line = {line, $sformatf(" %0d", digital.counts[f])};
            $display("%s", line);
        end

    // copy j's delay from the model's parameters at the trial bank codes
    int trial [1:7];

    function automatic real copy_at(int j);
        real delay = model.copy_base[j];
        for (int k = 1; k <= 7; k++)
            for (int b = 0; b < 5; b++)
                if ((trial[k] >> b) & 1)
                    delay += model.copy_step[k][b][j];
        return delay;
    endfunction

    // tap INL of the eight copies at the trial codes, one offset fitted and the slope held at 1 LSB
    function automatic real tap_inl();
        real lsb = model.period_ps / 64.0;
        real deviation [0:7];
        real mean = 0.0;
        real worst = 0.0;
        for (int j = 0; j < 8; j++) begin
            deviation[j] = copy_at(j) - lsb * j;
            mean += deviation[j] / 8.0;
        end
        for (int j = 0; j < 8; j++) begin
            real miss = (deviation[j] - mean) / lsb;
            if (miss < 0.0)
                miss = -miss;
            if (miss > worst)
                worst = miss;
        end
        return worst;
    endfunction

    task automatic reset_and_lock();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        wait (locked === 1'b1);
        repeat (4) @(posedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // hit on hit_in at the given phase after the next reference edge
    task automatic hit_at(real phase);
        @(posedge clk);
        #(phase) hit_in = 1'b1;
        #(1000) hit_in = 1'b0;
    endtask

    // The calibration is judged on the model's own copy delays at the codes found: it must end
    // with done, and the tap INL must be within 0.5 LSB. The status lines feed the bench's figures.
    task automatic converge();
        bit railed = 1'b0;
        real inl;
        reset_and_lock();
        pulse_start();
        fork
            @(posedge done or posedge error);
            #(WATCHDOG * model.period_ps);
        join_any
        disable fork;
        check(done === 1'b1 || error === 1'b1, "calibration ends within the watchdog's cycles");
        check(done === 1'b1 && error === 1'b0, "calibration ends with done");
        check(digital.calibration.passes <= 64, "at most 64 passes");

        for (int k = 1; k <= 7; k++) begin
            trial[k] = bank[5*(k-1) +: 5];
            railed |= (trial[k] == 0 || trial[k] == 31);
        end
        check(!saturated || railed, "saturated only with a bank at a rail");
        for (int k = 7; k >= 1; k--)
            $display("tap %0d code %0d spacing %.2f ps", k, trial[k], copy_at(k) - copy_at(k - 1));
        inl = tap_inl();
        if (done === 1'b1)
            check(inl <= INL_LIMIT, $sformatf("tap INL %.3f LSB within %.1f LSB", inl, INL_LIMIT));

        $display("setting %0d", osc_select);
        if (done === 1'b1) $display("calibration = done");
        else                $display("calibration = error");
        $display("saturated = %0d", saturated);
        $display("passes = %0d", digital.calibration.passes);
        $display("tap_inl_lsb = %.4f", inl);
    endtask

    // start before lock: refused with an error, and the oscillator never runs
    task automatic not_locked();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (10) @(posedge clk);
        check(locked === 1'b0, "still out of lock");
        pulse_start();
        repeat (20) @(posedge clk);
        check(!calibrated_once, "calibration never starts before lock");
        check(osc_enable === 1'b0, "oscillator stays off");
        check(error === 1'b1 && done === 1'b0, "start before lock raises error");
    endtask

    // lock lost during the coarse step: calibration and readout stop, no done
    task automatic lock_lost();
        reset_and_lock();
        pulse_start();
        wait (digital.calibration.passes == 3);
        repeat (1000) @(posedge clk);
        model.lose_lock();
        repeat (10) @(posedge clk);
        check(calibrate === 1'b0 && osc_enable === 1'b0, "calibration stops on loss of lock");
        check(error === 1'b1, "loss of lock raises error");
        reports = 0;
        hit_at(1000.0);
        repeat (12) @(posedge clk);
        check(reports == 0, "no report while out of lock");
        repeat (20000) @(posedge clk);
        check(!done_seen, "no done after loss of lock");
    endtask

    // The first setting is locked to the reference, so its pass puts every hit in one bin and
    // fails. The next two settings agree, and the faster of them is kept.
    task automatic beat_one();
        model.pull_oscillator(2, 6);
        reset_and_lock();
        pulse_start();
        wait (digital.calibration.passes == 1);
        repeat (20) @(posedge clk);
        check(osc_select == 2'd3 && calibrate === 1'b1 && error === 1'b0,
              "degenerate pass repeated at the next setting");
        check(digital.calibration.failures == 1, "degenerate pass counted as failed");
        wait (digital.calibration.passes == 3);
        repeat (20) @(posedge clk);
        check(digital.calibration.failures == 0 && error === 1'b0 && calibrate === 1'b1,
              "the next two settings agree");
        check(osc_select == 2'd3, "the faster agreeing setting kept");
    endtask

    // every setting beats: error, no done
    task automatic beat_all();
        model.pull_oscillator(0, 20);
        model.pull_oscillator(1, 10);
        model.pull_oscillator(2, 6);
        model.pull_oscillator(3, 4);
        reset_and_lock();
        pulse_start();
        wait (error === 1'b1 || done === 1'b1);
        check(error === 1'b1 && !done_seen, "calibration error when every setting beats");
        check(digital.calibration.passes == 4, "error after one failed pass at each setting");
    endtask

    // two edges 5 ns apart: the gate passes one, one report and one overrun
    task automatic close_hits();
        reset_and_lock();
        reports  = 0;
        overruns = 0;
        hit_at(700.0);
        #(5000) hit_in = 1'b1;
        #(1000) hit_in = 1'b0;
        repeat (16) @(posedge clk);
        check(reports == 1 && overruns == 1,
              $sformatf("pair 5 ns apart: %0d reports and %0d overruns", reports, overruns));
    endtask

    // a second hit after re-arming but inside the dead time: dropped as an overrun
    task automatic dead_time();
        reset_and_lock();
        reports  = 0;
        overruns = 0;
        hit_at(700.0);
        repeat (2) @(posedge clk);
        hit_at(2500.0);
        repeat (16) @(posedge clk);
        check(reports == 1 && overruns == 1,
              $sformatf("second hit in the dead time: %0d reports and %0d overruns", reports, overruns));
        reports  = 0;
        overruns = 0;
        hit_at(700.0);
        repeat (16) @(posedge clk);
        check(reports == 1 && overruns == 0, "a later hit reports alone");
    endtask

    initial begin
        string name;
        if (!$value$plusargs("case=%s", name))
            $fatal(1, "tb_calibration: no +case=NAME");
        wait (model.loaded);

        if (name == "converge")        converge();
        else if (name == "not_locked") not_locked();
        else if (name == "lock_lost")  lock_lost();
        else if (name == "beat_one")   beat_one();
        else if (name == "beat_all")   beat_all();
        else if (name == "close_hits") close_hits();
        else if (name == "dead_time")  dead_time();
        else $fatal(1, "tb_calibration: no case %s", name);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
