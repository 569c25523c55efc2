// Readout sequences against a model of the hit gate, the latch array and the set-only flag

`timescale 1ps / 1ps

module tb_readout;

    localparam int  FLAG_DELAY = 31;
    localparam real PERIOD     = 4000.0;
    localparam real LSB        = PERIOD / 64.0;
    localparam real COPY_DELAY = 250.0;   // gate to latch states
    localparam real SPAN       = 7 * LSB; // copy 0 to copy 7, calibrated

    // Measured timing at tt, ss and ff, from the whole-circuit core bench's runs on the extracted
    // line: where tap 1 decides after the logic clock edge (tap1_after_clock_ps), copy 7 to the
    // flag at the synchroniser (copy_to_flag_ps), and the clock edge that drops arm to copy 7
    // falling, read off the same runs' waveforms.
    localparam int CORNERS = 3;
    string corner_name     [CORNERS] = '{"tt", "ss", "ff"};
    real   tap_phase_at    [CORNERS] = '{1242.4, 1304.1, 1199.2};
    real   copy_to_flag_at [CORNERS] = '{194.6, 290.8, 134.5};
    real   copy7_fall_at   [CORNERS] = '{1930.0, 2300.0, 1670.0};
    // the flag latch resets about 210 ps after copy 7 falls with clear high
    localparam real FLAG_RESET = 210.0;

    real tap_phase    = tap_phase_at[0];
    real copy_to_flag = copy_to_flag_at[0];
    real copy7_fall   = copy7_fall_at[0];

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        locked = 1'b0;
    logic        flag = 1'b0;
    logic        overrun = 1'b0;
    logic [63:0] q = '0;

    logic [63:0] snapshot;
    logic [5:0]  code;
    logic        clear, arm, valid, overrun_out;
    logic [5:0]  code_out;
    logic [15:0] cycle_out;

    readout #(.FLAG_DELAY(FLAG_DELAY)) dut (
        .clk(clk), .rst_n(rst_n), .locked(locked), .flag(flag), .overrun(overrun), .q(q),
        .snapshot(snapshot), .code(code), .clear(clear), .arm(arm), .valid(valid),
        .code_out(code_out), .overrun_out(overrun_out), .cycle_out(cycle_out)
    );

    encoder encoder (.clk(clk), .rst_n(rst_n), .q(snapshot), .code(code), .found());

    always #(PERIOD / 2) clk = ~clk;

    // reference edge count, as the readout counts them
    int  edges = 0;
    real last_edge = 0.0;

    always @(posedge clk) begin
        if (rst_n) edges <= edges + 1;
        last_edge = $realtime;
    end

    // analog side
    real flag_error = 0.0;
    bit  metastable = 1'b0;
    bit  fired = 1'b0;
    bit  copy7 = 1'b0;

    function automatic logic [63:0] pattern(int c);
        logic [63:0] bits;
        real t0 = (c + 0.5) * LSB;
        for (int j = 0; j < 8; j++)
            for (int k = 0; k < 8; k++) begin
                real phase = t0 + j * LSB - k * 500.0;
                while (phase < 0.0) phase += PERIOD;
                while (phase >= PERIOD) phase -= PERIOD;
                bits[8*j + k] = phase < PERIOD / 2.0;
            end
        return bits;
    endfunction

    // A flag rising within 40 ps of either clock edge lands on a random side of it.
    function automatic real flag_time(real t);
        real phase = t;
        while (phase >= PERIOD / 2.0) phase -= PERIOD / 2.0;
        if (metastable && (phase < 40.0 || phase > PERIOD / 2.0 - 40.0))
            return t + ($urandom_range(1) ? 60.0 : -60.0);
        return t;
    endfunction

    task automatic hit_edge(int c);
        if (arm && !fired) begin
            fired = 1'b1;
            fork
                begin
                    #(COPY_DELAY) q = pattern(c);
                end
                begin
                    real t_flag = flag_time($realtime + SPAN + copy_to_flag + flag_error);
                    #(t_flag - $realtime);
                    copy7 = 1'b1;
                    flag  = 1'b1;
                end
            join_none
        end else begin
            overrun = 1'b1;
        end
    endtask

    always @(negedge arm) begin
        overrun = 1'b0;
        fired   = 1'b0;
        #(copy7_fall) copy7 = 1'b0;
    end

    always @(arm) if (!arm) fired = 1'b0;

    // The flag resets only if clear is still high once its clock, copy 7, has fallen and the
    // latch has had time to flip.
    always @(posedge clear or negedge copy7)
        if (clear && !copy7) begin
            #(FLAG_RESET);
            if (clear && !copy7) flag = 1'b0;
        end

    // Pending hits wait in slots, one process each, since forked threads here must not share a
    // task's automatic variables.
    localparam int SLOTS = 4;

    real slot_at   [SLOTS];
    int  slot_code [SLOTS];
    bit [SLOTS-1:0] slot_busy = '0;
    int  next_slot = 0;

    for (genvar s = 0; s < SLOTS; s++) begin : slot
        always begin
            wait (slot_busy[s]);
            #(slot_at[s] - $realtime);
            hit_edge(slot_code[s]);
            slot_busy[s] = 1'b0;
        end
    end

    // hit in cycle "ahead" cycles from now, at the centre of bin c; returns its own cycle
    task automatic schedule_hit(int c, int ahead, real extra, output int own);
        own = edges + ahead;
        slot_at[next_slot]   = last_edge + ahead * PERIOD + tap_phase + (c + 0.5) * LSB + extra;
        slot_code[next_slot] = c;
        slot_busy[next_slot] = 1'b1;
        next_slot = (next_slot + 1) % SLOTS;
    endtask

    // observed reports
    int seen_valid = 0;
    int seen_overrun = 0;
    int last_code = -1;
    int last_cycle = -1;

    // hit to report, over the code sweeps, in cycles
    real valid_at = 0.0;
    real latency_min = 1e9;
    real latency_max = 0.0;

    always @(posedge valid) valid_at = $realtime;

    always @(posedge clk) begin
        if (valid) begin
            seen_valid++;
            last_code  = code_out;
            last_cycle = cycle_out;
        end
        if (overrun_out) seen_overrun++;
    end

    int passed = 0;
    int failed = 0;

    task automatic check(bit ok, string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20) $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // cycles from scheduling a hit two cycles ahead until its report has been seen
    localparam int WAIT = 13;

    // returns just after a rising edge, once the edge count has moved
    task automatic wait_cycles(int n);
        repeat (n) @(posedge clk);
        #1;
    endtask

    task automatic expect_reports(int valids, int overruns, int c, int own, string what);
        check(seen_valid == valids, $sformatf("%s: %0d reports, %0d expected", what, seen_valid, valids));
        check(seen_overrun == overruns, $sformatf("%s: %0d overruns, %0d expected", what, seen_overrun, overruns));
        if (valids > 0) begin
            check(last_code == c, $sformatf("%s: code %0d, %0d expected", what, last_code, c));
            check(last_cycle == (own & 16'hffff), $sformatf("%s: cycle %0d, %0d expected", what, last_cycle, own));
        end
        seen_valid = 0;
        seen_overrun = 0;
    endtask

    task automatic sweep_codes(string what);
        int own;
        real hit_at, latency;
        for (int c = 0; c < 64; c++) begin
            wait_cycles(1);
            schedule_hit(c, 2, 0.0, own);
            hit_at = slot_at[(next_slot + SLOTS - 1) % SLOTS];
            wait_cycles(WAIT);
            expect_reports(1, 0, c, own, $sformatf("%s code %0d", what, c));
            latency = (valid_at - hit_at) / PERIOD;
            if (latency < latency_min) latency_min = latency;
            if (latency > latency_max) latency_max = latency;
        end
    endtask

    int seed = 11;
    int pair_codes [6] = '{0, 15, 16, 31, 47, 63};

    initial begin
        int own, own2;
        void'($urandom(seed));

        wait_cycles(3);
        @(negedge clk) rst_n = 1'b1;
        wait_cycles(3);

        // hit before lock
        schedule_hit(20, 2, 0.0, own);
        wait_cycles(WAIT + 2);
        expect_reports(0, 0, 0, 0, "before lock");

        locked = 1'b1;
        wait_cycles(8);
        check(arm === 1'b1 && clear === 1'b0, "armed after lock");
        expect_reports(0, 0, 0, 0, "lock re-arm");

        // one hit
        schedule_hit(37, 2, 0.0, own);
        wait_cycles(WAIT);
        expect_reports(1, 0, 37, own, "one hit");

        // cycle marker over all codes, with the flag delay off by up to 6 LSB and near-edge flags
        for (int corner = 0; corner < CORNERS; corner++) begin
            tap_phase    = tap_phase_at[corner];
            copy_to_flag = copy_to_flag_at[corner];
            copy7_fall   = copy7_fall_at[corner];
            sweep_codes(corner_name[corner]);
        end
        tap_phase    = tap_phase_at[0];
        copy_to_flag = copy_to_flag_at[0];
        copy7_fall   = copy7_fall_at[0];
        flag_error = 380.0;
        sweep_codes("late flag");
        flag_error = -380.0;
        sweep_codes("early flag");
        flag_error = 0.0;
        metastable = 1'b1;
        sweep_codes("metastable");
        for (int r = -6; r <= 6; r += 3) begin
            flag_error = r * LSB;
            sweep_codes($sformatf("metastable, flag %0d LSB off", r));
        end
        flag_error = 0.0;

        // pair inside the dead time: the gate drops the second hit
        foreach (pair_codes[i]) begin
            wait_cycles(1);
            schedule_hit(pair_codes[i], 2, 0.0, own);
            schedule_hit((pair_codes[i] + 17) % 64, 2, 5000.0 - 17 * LSB, own2);
            wait_cycles(WAIT + 4);
            expect_reports(1, 1, pair_codes[i], own, $sformatf("pair 5 ns, code %0d", pair_codes[i]));
        end

        // second hit 3.6 cycles later, after re-arming: dropped by the dead-time rule
        foreach (pair_codes[i]) begin
            wait_cycles(1);
            schedule_hit(pair_codes[i], 2, 0.0, own);
            schedule_hit((pair_codes[i] + 38) % 64, 5 + (pair_codes[i] + 38) / 64, 0.0, own2);
            wait_cycles(WAIT + 6);
            expect_reports(1, 1, pair_codes[i], own, $sformatf("pair 3.6 cycles, code %0d", pair_codes[i]));
        end

        // second hit a bin short of 4 cycles later, in the same or the next upper half: dropped
        foreach (pair_codes[i]) begin
            wait_cycles(1);
            schedule_hit(pair_codes[i], 2, 0.0, own);
            schedule_hit((pair_codes[i] + 63) % 64, pair_codes[i] == 0 ? 5 : 6, 0.0, own2);
            wait_cycles(WAIT + 6);
            expect_reports(1, 1, pair_codes[i], own, $sformatf("pair a bin short, code %0d", pair_codes[i]));
        end

        // second hit 4 cycles later, and 4 cycles less a bin at the phase wrap: both converted
        foreach (pair_codes[i]) begin
            wait_cycles(1);
            schedule_hit(pair_codes[i], 2, 0.0, own);
            schedule_hit(pair_codes[i], 6, 0.0, own2);
            wait_cycles(WAIT);
            expect_reports(1, 0, pair_codes[i], own, $sformatf("spaced pair first, code %0d", pair_codes[i]));
            wait_cycles(8);
            expect_reports(1, 0, pair_codes[i], own2, $sformatf("spaced pair second, code %0d", pair_codes[i]));
        end
        wait_cycles(1);
        schedule_hit(63, 2, 0.0, own);
        schedule_hit(0, 7, -0.5 * LSB, own2);
        wait_cycles(WAIT);
        expect_reports(1, 0, 63, own, "wrap pair first");
        wait_cycles(8);
        expect_reports(1, 0, 0, own2, "wrap pair second");

        // lock lost and regained
        locked = 1'b0;
        wait_cycles(4);
        schedule_hit(5, 2, 0.0, own);
        wait_cycles(WAIT);
        expect_reports(0, 0, 0, 0, "lock lost");
        locked = 1'b1;
        wait_cycles(8);
        schedule_hit(44, 2, 0.0, own);
        wait_cycles(WAIT);
        expect_reports(1, 0, 44, own, "lock regained");

        $display("report latency %.2f to %.2f cycles", latency_min, latency_max);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "readout bench failed");
        $finish;
    end

endmodule
