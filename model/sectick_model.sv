// Real-number model of the Sectick front end: reference, DLL taps, hit select, RC line and latches.
// Every figure comes from the parameter file named by +params=FILE, and +seed=N seeds its noise.
// A hit arriving at t gives copy j at t + copy_base(j) plus the steps of the set bank bits, and
// the latch of copy j on tap k reads high when the copy lands at or after tap_rise(k) + decision_ps
// and before tap_fall(k) + decision_ps, at random inside the aperture about either point.

`timescale 1ps / 1ps

module sectick_model (
    input  logic        rst_n,
    input  logic        hit_in,
    input  logic        calibrate,
    input  logic        osc_enable,
    input  logic [1:0]  osc_select,   // {select1, select0}
    input  logic [34:0] bank,         // bank[5*(k-1) + b]: bit b of the bank on tap k
    input  logic        arm,
    input  logic        clear,
    output logic        clk,
    output logic [63:0] q,            // q[8*j + k-1]: copy j sampling tap k
    output logic        flag,
    output logic        overrun,
    output logic        locked
);

    // the flag latch resets this long after copy 7 falls with clear high
    localparam real FLAG_RESET = 200.0;

    // parameters
    real period_ps;
    real tap_rise [1:8];
    real tap_fall [1:8];
    real decision_ps;
    real aperture_ps;
    real copy_base [0:7];
    real copy_step [1:7][0:4][0:7];
    real jitter_ps;
    int  wander_points;
    real wander_step_ps;
    real wander_point [0:511];
    real flag_ps;
    real osc_mhz [0:3];
    int  lock_cycles;

    // oscillator frequency forced by the bench, 0 where free
    real osc_pulled [0:3] = '{0.0, 0.0, 0.0, 0.0};

    int  seed = 1;
    int  noise_state;
    int  wander_start;
    bit  loaded = 1'b0;

    // reading the parameter file

    function automatic bit is_integer(string text);
        int first = (text.len() > 1 && text[0] == "-") ? 1 : 0;
        if (text.len() == first)
            return 1'b0;
        for (int i = first; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9")
                return 1'b0;
        return 1'b1;
    endfunction

    // digits with at most one point, an optional sign and an optional exponent
    function automatic bit is_number(string text);
        int  i = 0;
        int  digits = 0;
        bit  point = 1'b0;
        if (i < text.len() && (text[i] == "-" || text[i] == "+"))
            i++;
        for (; i < text.len(); i++) begin
            byte c = text[i];
            if (c >= "0" && c <= "9")
                digits++;
            else if (c == "." && !point)
                point = 1'b1;
            else
                break;
        end
        if (digits == 0)
            return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E"))
            return is_integer(text.substr(i + 1, text.len() - 1)) ||
                   (i + 2 < text.len() && text[i + 1] == "+" &&
                    is_integer(text.substr(i + 2, text.len() - 1)));
        return i == text.len();
    endfunction

    // Lines are split here into line_fields rather than by $sscanf, which in a Verilator build
    // gives -1 when a line has fewer fields than conversions.
    string line_fields [0:5];

    function automatic int split(string line);
        int count = 0;
        int first = -1;
        bit space;
        for (int i = 0; i <= line.len(); i++) begin
            space = (i == line.len()) || line[i] == " " || line[i] == 8'd9 ||
                    line[i] == 8'd10 || line[i] == 8'd13;
            if (!space && first < 0)
                first = i;
            if (space && first >= 0) begin
                if (count < 6)
                    line_fields[count] = line.substr(first, i - 1);
                count++;
                first = -1;
            end
        end
        return count;
    endfunction

    // Each parameter has a slot, so that a missing or repeated one can be named.
    localparam int SLOTS = 828;

    function automatic int slot(string name, int a, int b, int c);
        bit scalar = (a == 0 && b == 0 && c == 0);
        bit tap    = (a >= 1 && a <= 8 && b == 0 && c == 0);
        if (name == "period_ps")   return scalar ? 0 : -2;
        if (name == "tap_rise")    return tap ? a : -2;
        if (name == "tap_fall")    return tap ? 8 + a : -2;
        if (name == "decision_ps") return scalar ? 17 : -2;
        if (name == "aperture_ps") return scalar ? 18 : -2;
        if (name == "copy_base")   return (a >= 0 && a <= 7 && b == 0 && c == 0) ? 19 + a : -2;
        if (name == "copy_step")   return (a >= 1 && a <= 7 && b >= 0 && b <= 4 && c >= 0 && c <= 7) ?
                                          27 + 40 * (a - 1) + 8 * b + c : -2;
        if (name == "jitter_ps")   return scalar ? 307 : -2;
        if (name == "wander_points")  return scalar ? 308 : -2;
        if (name == "wander_step_ns") return scalar ? 315 : -2;
        if (name == "wander_point")   return (a >= 0 && a <= 511 && b == 0 && c == 0) ? 316 + a : -2;
        if (name == "flag_ps")     return scalar ? 309 : -2;
        if (name == "osc_mhz")     return (a >= 0 && a <= 3 && b == 0 && c == 0) ? 310 + a : -2;
        if (name == "lock_cycles") return scalar ? 314 : -2;
        return -1;
    endfunction

    function automatic string slot_name(int index);
        if (index == 0)   return "period_ps 0 0 0";
        if (index <= 8)   return $sformatf("tap_rise %0d 0 0", index);
        if (index <= 16)  return $sformatf("tap_fall %0d 0 0", index - 8);
        if (index == 17)  return "decision_ps 0 0 0";
        if (index == 18)  return "aperture_ps 0 0 0";
        if (index <= 26)  return $sformatf("copy_base %0d 0 0", index - 19);
        if (index <= 306) return $sformatf("copy_step %0d %0d %0d", (index - 27) / 40 + 1,
                                           ((index - 27) % 40) / 8, (index - 27) % 8);
        if (index == 307) return "jitter_ps 0 0 0";
        if (index == 308) return "wander_points 0 0 0";
        if (index == 309) return "flag_ps 0 0 0";
        if (index <= 313) return $sformatf("osc_mhz %0d 0 0", index - 310);
        if (index == 314) return "lock_cycles 0 0 0";
        if (index == 315) return "wander_step_ns 0 0 0";
        return $sformatf("wander_point %0d 0 0", index - 316);
    endfunction

    task automatic read_parameters(input string file);
        int    fd;
        int    number = 0;
        string line;
        string name;
        string text_a, text_b, text_c, text_value;
        int    count;
        int    a, b, c;
        int    index;
        real   value;
        bit    seen [SLOTS];

        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "model: can't open parameter file %s", file);
        foreach (seen[i])
            seen[i] = 1'b0;

        while ($fgets(line, fd) > 0) begin
            number++;
            count = split(line);
            if (count == 0)
                continue;
            name = line_fields[0];
            if (name[0] == "#")
                continue;
            if (count != 5)
                $fatal(1, "model: %s line %0d doesn't parse: %s", file, number, line);
            text_a     = line_fields[1];
            text_b     = line_fields[2];
            text_c     = line_fields[3];
            text_value = line_fields[4];
            if (!is_integer(text_a) || !is_integer(text_b) || !is_integer(text_c) ||
                !is_number(text_value))
                $fatal(1, "model: %s line %0d doesn't parse: %s", file, number, line);
            a     = text_a.atoi();
            b     = text_b.atoi();
            c     = text_c.atoi();
            value = text_value.atoreal();
            index = slot(name, a, b, c);
            if (index == -1)
                $fatal(1, "model: %s line %0d: unknown parameter %s", file, number, name);
            if (index < 0)
                $fatal(1, "model: %s line %0d: no parameter %s %0d %0d %0d", file, number, name, a, b, c);
            if (seen[index])
                $fatal(1, "model: %s line %0d repeats %s", file, number, slot_name(index));
            seen[index] = 1'b1;

            // by slot, which also holds the indices
            if (index == 0)        period_ps = value;
            else if (index <= 8)   tap_rise[a] = value;
            else if (index <= 16)  tap_fall[a] = value;
            else if (index == 17)  decision_ps = value;
            else if (index == 18)  aperture_ps = value;
            else if (index <= 26)  copy_base[a] = value;
            else if (index <= 306) copy_step[a][b][c] = value;
            else if (index == 307) jitter_ps = value;
            else if (index == 308) wander_points = int'(value);
            else if (index == 309) flag_ps = value;
            else if (index <= 313) osc_mhz[a] = value;
            else if (index == 314) lock_cycles = int'(value);
            else if (index == 315) wander_step_ps = 1000.0 * value;
            else                   wander_point[a] = value;
        end
        $fclose(fd);

        for (int i = 0; i < 316; i++)
            if (!seen[i])
                $fatal(1, "model: %s has no parameter %s", file, slot_name(i));

        // the wander trace: exactly points 0 to N-1
        if (wander_points < 2 || wander_points > 512)
            $fatal(1, "model: wander_points %0d is not 2 to 512", wander_points);
        if (wander_step_ps <= 0.0)
            $fatal(1, "model: wander_step_ns is not positive");
        for (int i = 0; i < 512; i++) begin
            if (seen[316 + i] && i >= wander_points)
                $fatal(1, "model: %s has a surplus parameter %s", file, slot_name(316 + i));
            if (!seen[316 + i] && i < wander_points)
                $fatal(1, "model: %s has no parameter %s", file, slot_name(316 + i));
        end

        // values the model can run with
        if (period_ps <= 0.0 || period_ps != 2.0 * $floor(period_ps / 2.0))
            $fatal(1, "model: period_ps %f is not an even number of ps", period_ps);
        for (int k = 1; k <= 8; k++)
            if (tap_rise[k] < 0.0 || tap_rise[k] >= period_ps || tap_fall[k] < 0.0 ||
                tap_fall[k] >= period_ps)
                $fatal(1, "model: tap %0d edges outside one period", k);
        for (int s = 0; s < 4; s++)
            if (osc_mhz[s] <= 0.0)
                $fatal(1, "model: osc_mhz %0d is %f", s, osc_mhz[s]);
        if (lock_cycles < 1 || aperture_ps < 0.0 || jitter_ps < 0.0)
            $fatal(1, "model: lock_cycles, aperture or jitter out of range");
    endtask

    // reference clock and lock

    real first_edge;

    initial begin
        string file;
        clk    = 1'b0;
        locked = 1'b0;
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "model: no +params=FILE");
        void'($value$plusargs("seed=%d", seed));
        read_parameters(file);
        build_intervals();
        build_slots();
        noise_state  = seed;
        wander_start = $dist_uniform(noise_state, 0, wander_points - 1);
        first_edge   = period_ps / 2.0;
        loaded       = 1'b1;
        forever #(period_ps / 2.0) clk = ~clk;
    end

    bit lock_lost = 1'b0;

    always @(negedge rst_n) begin
        locked    = 1'b0;
        lock_lost = 1'b0;
    end

    initial begin
        int edges;
        wait (loaded);
        forever begin
            wait (rst_n === 1'b1);
            edges = 0;
            while (rst_n === 1'b1 && edges < lock_cycles) begin
                @(posedge clk or negedge rst_n);
                edges++;
            end
            if (rst_n === 1'b1 && !lock_lost)
                locked = 1'b1;
            wait (rst_n === 1'b0);
        end
    end

    // Test hooks. A lost lock stays lost until the next reset, and a pulled oscillator runs at
    // the reference frequency over m until released.
    task lose_lock();
        lock_lost = 1'b1;
        locked    = 1'b0;
    endtask

    task pull_oscillator(input int setting, input int m);
        osc_pulled[setting] = 1.0e6 / period_ps / m;
    endtask

    task release_oscillator();
        osc_pulled = '{0.0, 0.0, 0.0, 0.0};
    endtask

    // hit source and hit gate

    bit  fired = 1'b0;
    real hit_time;
    real gate_reset_time;
    event fire;

    task automatic source_edge(real t);
        if (!arm || fired) begin
            overrun = 1'b1;
        end else begin
            fired    = 1'b1;
            hit_time = t;
            -> fire;
        end
    endtask

    initial overrun = 1'b0;

    always @(posedge hit_in)
        if (loaded && !calibrate)
            source_edge($realtime);

    always @(negedge arm) begin
        overrun         = 1'b0;
        fired           = 1'b0;
        gate_reset_time = $realtime;
    end

    always @(arm) if (!arm) fired = 1'b0;

    // The ring runs at its setting's frequency and the ripple counter gives a rising edge every
    // four periods, the first two periods after calibrate rises. A free ring's phase against the
    // reference wanders by far more than a period over four of its own, so each edge is moved by
    // a seeded random part of a reference period; the folded counts then spread as for
    // uncorrelated hits. A ring pulled onto the reference keeps its exact edges.
    function automatic real osc_frequency(int setting);
        return osc_pulled[setting] > 0.0 ? osc_pulled[setting] : osc_mhz[setting];
    endfunction

    initial begin
        real next_edge;
        real edge_time;
        wait (loaded);
        forever begin
            wait (calibrate === 1'b1 && osc_enable === 1'b1);
            next_edge = $realtime + 2.0e6 / osc_frequency(osc_select);
            while (calibrate === 1'b1 && osc_enable === 1'b1) begin
                edge_time = next_edge;
                if (osc_pulled[osc_select] == 0.0)
                    edge_time += period_ps * $dist_uniform(noise_state, 0, 999999) / 1.0e6;
                #(edge_time - $realtime);
                if (calibrate === 1'b1 && osc_enable === 1'b1)
                    source_edge(edge_time);
                next_edge = next_edge + 4.0e6 / osc_frequency(osc_select);
            end
        end
    end

    // RC line and latches

    function real wrap(real t);
        return t - period_ps * $floor(t / period_ps);
    endfunction

    // the trace's common phase offset of the taps, linear between points and repeated
    real wander_place;
    int  wander_index;

    function real wander(real t);
        wander_place = t / wander_step_ps;
        wander_index = $rtoi($floor(wander_place));
        wander_place = wander_place - wander_index;
        wander_index = (wander_index + wander_start) % wander_points;
        return wander_point[wander_index] + wander_place *
               (wander_point[(wander_index + 1) % wander_points] - wander_point[wander_index]);
    endfunction

    // copy j's delay from the hit at the present bank codes
    function automatic real copy_delay(int j);
        real delay = copy_base[j];
        for (int k = 1; k <= 7; k++)
            for (int b = 0; b < 5; b++)
                if (bank[5*(k-1) + b])
                    delay += copy_step[k][b][j];
        return delay;
    endfunction

    real delay [0:7];

    always @(bank or loaded)
        if (loaded)
            for (int j = 0; j < 8; j++)
                delay[j] = copy_delay(j);

    // one latch: copy j landing at phase x of the reference, on tap k, outside the aperture
    function automatic bit reads_high(real x, int k);
        return wrap(x - tap_rise[k] - decision_ps) < wrap(tap_fall[k] - tap_rise[k]);
    endfunction

    // The 16 decision points cut the period into intervals in which every latch of a copy reads
    // the same. We build them once from reads_high, so that a hit costs a search among 16 points
    // instead of 64 latch evaluations, which would dominate the run time.
    real        point [0:15];      // ascending phase
    int         point_tap [0:15];
    logic [7:0] level [0:15];      // row read from point i up to point i+1

    task automatic build_intervals();
        real        swap_point;
        int         swap_tap;
        real        middle;
        for (int k = 1; k <= 8; k++) begin
            point[2*k - 2]     = wrap(tap_rise[k] + decision_ps);
            point[2*k - 1]     = wrap(tap_fall[k] + decision_ps);
            point_tap[2*k - 2] = k;
            point_tap[2*k - 1] = k;
        end
        for (int i = 1; i < 16; i++)
            for (int m = i; m > 0 && point[m] < point[m - 1]; m--) begin
                swap_point   = point[m];
                point[m]     = point[m - 1];
                point[m - 1] = swap_point;
                swap_tap         = point_tap[m];
                point_tap[m]     = point_tap[m - 1];
                point_tap[m - 1] = swap_tap;
            end
        for (int i = 0; i < 16; i++) begin
            middle = (i < 15) ? (point[i] + point[i + 1]) / 2.0 : (point[15] + point[0] + period_ps) / 2.0;
            for (int k = 1; k <= 8; k++)
                level[i][k - 1] = reads_high(middle, k);
        end
    endtask

    // The per-hit functions below are static, since Icarus spends most of a hit setting up the
    // frames of automatic ones. Only the line process calls them.

    // the last point at or before phase x, or the last of all before the first
    int search_low, search_high, search_middle;

    function int interval(real x);
        if (x < point[0])
            return 15;
        search_low  = 0;
        search_high = 15;
        while (search_low < search_high) begin
            search_middle = (search_low + search_high + 1) / 2;
            if (point[search_middle] <= x) search_low = search_middle;
            else                           search_high = search_middle - 1;
        end
        return search_low;
    endfunction

    // the latches of one copy landing at phase x, at random inside the aperture about a point
    int         sample_first;
    int         sample_point;
    int         sample_count;
    real        sample_gap;
    logic [7:0] sample_row;

    function logic [7:0] sample(real x);
        sample_first = interval(x);
        sample_point = sample_first;
        sample_row   = level[sample_point];
        for (sample_count = 0; sample_count < 16; sample_count++) begin
            sample_gap = x - point[sample_point];
            if (sample_gap < 0.0)
                sample_gap += period_ps;
            if (sample_gap >= aperture_ps / 2.0)
                break;
            sample_row[point_tap[sample_point] - 1] = $dist_uniform(noise_state, 0, 1);
            sample_point = (sample_point + 15) % 16;
        end
        sample_point = (sample_first + 1) % 16;
        for (sample_count = 0; sample_count < 16; sample_count++) begin
            sample_gap = point[sample_point] - x;
            if (sample_gap < 0.0)
                sample_gap += period_ps;
            if (sample_gap >= aperture_ps / 2.0)
                break;
            sample_row[point_tap[sample_point] - 1] = $dist_uniform(noise_state, 0, 1);
            sample_point = (sample_point + 1) % 16;
        end
        return sample_row;
    endfunction

    bit  copy7 = 1'b0;
    real arrival [0:7];

    initial begin
        q    = '0;
        flag = 1'b0;
    end

    // Most of the period lies well away from every point, and there a 1 ps slot of phase gives
    // the row directly.
    logic [7:0] slot_row [];
    bit         slot_exact [];

    task automatic build_slots();
        int         slots = int'(period_ps);
        logic [7:0] row;
        slot_row   = new[slots];
        slot_exact = new[slots];
        for (int slot = 0; slot < slots; slot++) begin
            slot_exact[slot] = 1'b0;
            for (int i = 0; i < 16; i++)
                if (point[i] > slot - aperture_ps / 2.0 - 1.0 && point[i] < slot + aperture_ps / 2.0 + 2.0)
                    slot_exact[slot] = 1'b1;
            for (int k = 1; k <= 8; k++)
                row[k - 1] = reads_high(slot + 0.5, k);
            slot_row[slot] = row;
        end
        // points near either end of the period
        slot_exact[0]         = 1'b1;
        slot_exact[slots - 1] = 1'b1;
    endtask

    function logic [7:0] latches(real x);
        if (slot_exact[$rtoi(x)])
            return sample(x);
        return slot_row[$rtoi(x)];
    endfunction

    // Each copy's latches settle as it lands, but nothing reads them before the flag, so the
    // rows are written together when copy 7 lands. That saves the readout seven evaluations of
    // its leading-tap logic a hit.
    always @(fire) begin : line
        real         shift;
        logic [63:0] rows;
        shift = first_edge + wander(hit_time);
        for (int j = 0; j < 8; j++) begin
            arrival[j] = hit_time + delay[j] + jitter_ps * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
            rows[8*j +: 8] = latches(wrap(arrival[j] - shift));
        end
        if (arrival[7] > $realtime)
            #(arrival[7] - $realtime);
        q     = rows;
        copy7 = 1'b1;
        #(flag_ps);
        if (!clear)
            flag = 1'b1;
    end

    // copy 7 falls once the gate's reset has run down the line
    always @(negedge arm) begin
        if (copy7) begin
            #(arrival[7] - hit_time);
            copy7 = 1'b0;
        end
    end

    always @(posedge clear or negedge copy7)
        if (clear && !copy7) begin
            #(FLAG_RESET);
            if (clear && !copy7)
                flag = 1'b0;
        end

endmodule
