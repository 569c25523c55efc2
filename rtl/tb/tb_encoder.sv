// Encoder against the plain 8*K0 + f rule, over every code, with single flipped latches and a
// new pattern on every edge

`timescale 1ps / 1ps

module tb_encoder;

    localparam real PERIOD = 4000.0;
    localparam real CELL   = 500.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [63:0] q = '0;
    logic [5:0]  code;
    logic        found;

    int passed = 0;
    int failed = 0;

    encoder dut (.clk(clk), .rst_n(rst_n), .q(q), .code(code), .found(found));

    always #(PERIOD / 2) clk = ~clk;

    real tap_rise [8];
    real copy_at  [8];

    function automatic bit high(real t, real rise, real duty);
        real phase = t - rise;
        while (phase < 0.0)     phase += PERIOD;
        while (phase >= PERIOD) phase -= PERIOD;
        return phase < duty * PERIOD;
    endfunction

    // leading tap of one copy: high, with the next tap low
    function automatic int lead_of(logic [63:0] bits, int copy);
        for (int k = 0; k < 8; k++)
            if (bits[8*copy + k] && !bits[8*copy + (k + 1) % 8])
                return k;
        return -1;
    endfunction

    function automatic int plain_rule(logic [63:0] bits);
        int k0 = lead_of(bits, 0);
        int f  = 0;
        for (int j = 1; j < 8; j++)
            if (lead_of(bits, j) != k0)
                f++;
        return 8 * k0 + f;
    endfunction

    function automatic int distance(int a, int b);
        int d = (a - b + 64) % 64;
        return (d > 32) ? 64 - d : d;
    endfunction

    task automatic set_timing(real tap_jitter, real copy_jitter, real span);
        for (int k = 0; k < 8; k++)
            tap_rise[k] = k * CELL + tap_jitter * ($urandom_range(2000) / 1000.0 - 1.0);
        for (int j = 0; j < 8; j++)
            copy_at[j] = j * span / 7.0 + copy_jitter * ($urandom_range(2000) / 1000.0 - 1.0);
    endtask

    function automatic logic [63:0] sample(real t0, real duty);
        logic [63:0] bits;
        for (int j = 0; j < 8; j++)
            for (int k = 0; k < 8; k++)
                bits[8*j + k] = high(t0 + copy_at[j], tap_rise[k], duty);
        return bits;
    endfunction

    task automatic check(bit ok, string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("FAIL %s: q=%h code=%0d found=%0d", what, q, code, found);
        end
    endtask

    // The code comes three edges after its pattern; q is changed away from the edges.
    task automatic apply(logic [63:0] bits);
        @(negedge clk) q = bits;
        repeat (3) @(posedge clk);
        #1;
    endtask

    real duties [3] = '{0.42, 0.50, 0.58};

    int seed = 7;

    initial begin
        void'($urandom(seed));
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // every code at its bin centre, ideal and jittered timing
        foreach (duties[d]) begin
            for (int trial = 0; trial < 4; trial++) begin
                if (trial == 0) set_timing(0.0, 0.0, 437.5);
                else            set_timing(15.0, 8.0, 437.5);
                for (int c = 0; c < 64; c++) begin
                    apply(sample((c + 0.5) * 62.5, duties[d]));
                    check(code == c && found, $sformatf("code %0d duty %.2f trial %0d", c, duties[d], trial));
                    check(plain_rule(q) == c, $sformatf("plain rule at code %0d", c));
                end
            end
        end

        // same answer as the plain rule along a fine sweep, short and long spans
        foreach (duties[d]) begin
            for (int s = 0; s < 3; s++) begin
                set_timing(0.0, 0.0, 380.0 + 45.0 * s);
                for (int t = 0; t < 800; t++) begin
                    apply(sample(t * 5.0 + 1.3, duties[d]));
                    check(code == plain_rule(q), $sformatf("sweep t=%0d span %0d", t, s));
                end
            end
        end

        // single flipped latch: at most one LSB away
        foreach (duties[d]) begin
            set_timing(0.0, 0.0, 437.5);
            for (int c = 0; c < 64; c++) begin
                logic [63:0] clean;
                clean = sample((c + 0.5) * 62.5, duties[d]);
                for (int b = 0; b < 64; b++) begin
                    apply(clean ^ (64'd1 << b));
                    check(distance(code, c) <= 1, $sformatf("code %0d bit %0d flipped", c, b));
                end
            end
        end

        // a new code on every edge, each three edges after its pattern
        set_timing(15.0, 8.0, 437.5);
        begin
            logic [63:0] pattern [$];
            @(negedge clk);
            // after the first edge of each pattern, the code is that of the one two before
            for (int c = 0; c <= 65; c++) begin
                if (c < 64) pattern.push_back(sample(((c * 37) % 64 + 0.5) * 62.5, 0.5));
                q = pattern[c < 64 ? c : 63];
                @(posedge clk) #1;
                if (c >= 2) begin
                    check(code == plain_rule(pattern[c - 2]) && code == (((c - 2) * 37) % 64),
                          $sformatf("stream, pattern %0d", c - 2));
                end
                @(negedge clk);
            end
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "encoder bench failed");
        $finish;
    end

endmodule
