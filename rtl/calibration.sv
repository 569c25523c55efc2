// Code-density calibration of the RC line's capacitor banks.
// Each pass runs the hit oscillator, divided by four, through the line and folds 8192 reported
// codes into eight fine bins. We first check the hit source by comparing passes at two oscillator
// settings, then step the common code of all seven banks up from 0 until the widest of fine bins
// 1..7 reaches one LSB (1024 counts). Bank k, from tap 7 back to tap 1, then moves either way until
// fine bin 8-k, which measures spacing k, is nearest 1024 counts, and a last pass checks the result.
// The arithmetic of a step is spread over several registered cycles, since a pass takes thousands.

`timescale 1ps / 1ps

module calibration #(
    parameter int PASSES    = 64,
    parameter int SETTLE    = 32,  // cycles from a bank or setting change to the first counted hit
    parameter int DEADBAND  = 16,  // counts, about 1 ps
    parameter int RAIL_BAND = 96   // counts, three sigma of a bin's count at 8192 hits
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             locked,
    input  logic             start,
    input  logic [7:0][13:0] counts,
    input  logic             full,
    output logic             clear_histogram,
    output logic [6:0][4:0]  bank,       // bank[k-1] is the code of the bank on tap k
    output logic             calibrate,
    output logic             osc_enable,
    output logic [1:0]       osc_select,
    output logic             done,
    output logic             error,
    output logic             saturated
);

    localparam logic [13:0] LSB_COUNTS  = 14'd1024;
    localparam logic [13:0] LOW_COUNTS  = 14'd512;
    localparam logic [13:0] HIGH_COUNTS = 14'd2048;
    localparam logic [13:0] DEGENERATE  = 14'd7168;  // 7/8 of the hits in one bin
    localparam logic [13:0] MISMATCH    = 14'd256;   // counts between two settings that show a beat
    localparam logic [13:0] RAIL_LOW    = LSB_COUNTS - 14'(RAIL_BAND);
    localparam logic [13:0] RAIL_HIGH   = LSB_COUNTS + 14'(RAIL_BAND);

    typedef enum logic [3:0] {
        IDLE, SETTLING, COLLECT, CHECK, DECIDE,
        COARSE_STEP, COARSE_CODE, COARSE_CLAMP,
        FINE_SELECT, FINE_ERROR, FINE_DECIDE, FINE_SCALE, FINE_LIMIT, FINE_CODE, FINE_CLAMP,
        FINE_WRITE
    } state_t;

    typedef enum logic [1:0] {SOURCE, COARSE, FINE, FINAL} phase_t;

    state_t state;
    logic   running;   // state is not IDLE, as a register for the ports
    phase_t phase;

    logic lock_1, lock_2;

    // lock synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {lock_1, lock_2} <= '0;
        else        {lock_1, lock_2} <= {locked, lock_1};
    end

    logic [6:0]       passes;
    logic [2:0]       failures;
    logic [5:0]       wait_count;
    logic             reference_valid;
    logic [1:0]       reference_setting;
    logic [7:0][13:0] reference;
    logic             out_of_range;
    logic             degenerate;
    logic             source_redo;   // the source check fails this pass
    logic             checked;       // the decide state, an edge ahead
    logic             counted;       // a pass collected, counted an edge later
    logic             railed;
    logic [13:0]      widest;

    // Pass checks, one bin a cycle: bin i is selected into registers while bin i-1 is judged.
    logic [3:0]  index;
    logic [2:0]  examined_bin;
    logic [13:0] examined;
    logic [3:0]  small_bins;      // bins under 1/8 LSB in the pass so far
    logic [4:0]  examined_code;

    wire fine_bin       = (examined_bin != 3'd0);
    wire bin_range      = fine_bin && (examined < LOW_COUNTS || examined > HIGH_COUNTS);
    // A source locked to the reference puts its hits in one bin, or in two neighbours where the
    // DLL's wander carries its phase across an edge, so six bins under 1/8 LSB (128 counts) make
    // a pass degenerate too. A summed pair of bins took an adder behind the bin select, 2.7 ns
    // over the period at the slow corner.
    wire bin_small      = (examined[13:7] == '0);
    wire few_filled     = (small_bins + 4'(bin_small) >= 4'd6);
    wire bin_degenerate = (examined > DEGENERATE) || few_filled;
    wire bin_railed     = fine_bin && ((examined_code == 5'd31 && examined < RAIL_LOW) ||
                                       (examined_code == 5'd0 && examined > RAIL_HIGH));

    // Widest of fine bins 1..7 from a tree of compares and selects. Each compare is split into
    // halves over two register stages and its select takes a third, since a 14-bit compare and
    // select in one cycle were too slow at the slow corner. The histogram holds still from the
    // end of a pass until the next is cleared, so the tree has settled by the check's last bin,
    // where widest is taken from it.
    function automatic logic [2:0] halves(logic [13:0] a, logic [13:0] b);
        return {a[13:7] > b[13:7], a[13:7] == b[13:7], a[6:0] > b[6:0]};
    endfunction

    function automatic logic wider(logic [2:0] compared);
        return compared[2] || (compared[1] && compared[0]);
    endfunction

    logic [2:0]  first_halves [3];   // bin 1 against 2, 3 against 4, 5 against 6
    logic [13:0] first_wide [3];
    logic [2:0]  second_halves [2];  // bins 1-2 against 3-4, 5-6 against 7
    logic [13:0] second_wide [2];
    logic [2:0]  third_halves;
    logic [13:0] widest_bin;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            third_halves <= '0;
            widest_bin   <= '0;
            for (int k = 0; k < 3; k++) begin
                first_halves[k] <= '0;
                first_wide[k]   <= '0;
            end
            for (int k = 0; k < 2; k++) begin
                second_halves[k] <= '0;
                second_wide[k]   <= '0;
            end
        end else begin
            for (int k = 0; k < 3; k++) begin
                first_halves[k] <= halves(counts[2*k + 1], counts[2*k + 2]);
                first_wide[k]   <= wider(first_halves[k]) ? counts[2*k + 1] : counts[2*k + 2];
            end
            second_halves[0] <= halves(first_wide[0], first_wide[1]);
            second_halves[1] <= halves(first_wide[2], counts[7]);
            second_wide[0]   <= wider(second_halves[0]) ? first_wide[0] : first_wide[1];
            second_wide[1]   <= wider(second_halves[1]) ? first_wide[2] : counts[7];
            third_halves     <= halves(second_wide[0], second_wide[1]);
            widest_bin       <= wider(third_halves) ? second_wide[0] : second_wide[1];
        end
    end

    // Mismatch of every bin against the reference setting. The difference is taken in halves, the
    // upper half's borrow is settled on the next edge and the bounds are checked on the one after.
    // The counts are at most 8192, so the difference is in range. Both histograms hold still
    // through the check, so the flags have settled by its last bin, where they are taken.
    logic [7:0]  apart_low [8];    // with the borrow out of bit 6
    logic [7:0]  apart_high [8];   // with the sign
    logic [14:0] apart [8];
    logic [7:0]  far_apart;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            far_apart <= '0;
            for (int b = 0; b < 8; b++) begin
                apart_low[b]  <= '0;
                apart_high[b] <= '0;
                apart[b]      <= '0;
            end
        end else begin
            for (int b = 0; b < 8; b++) begin
                apart_low[b]  <= {1'b0, 7'(counts[b])} - {1'b0, 7'(reference[b])};
                apart_high[b] <= {1'b0, 7'(counts[b] >> 7)} - {1'b0, 7'(reference[b] >> 7)};
                apart[b]      <= {apart_high[b] - 8'(apart_low[b][7]), apart_low[b][6:0]};
                far_apart[b]  <= apart[b][14] ? (apart[b][13:0] < 14'(16384 - MISMATCH))
                                              : (apart[b][13:0] > MISMATCH);
            end
        end
    end

    // The reference histogram is loaded from a flag registered an edge ahead, to keep its
    // 112 enables off the state decode.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reference <= '0;
        else if (checked && lock_2 && phase == SOURCE && (source_redo || !reference_valid))
            reference <= counts;
    end

    // coarse step
    logic [4:0] common;
    logic       widest_enough;
    logic [4:0] shortfall;
    logic [4:0] coarse_step;
    logic [5:0] coarse_next;

    // Both follow widest an edge behind. Widest is written two edges or more before the coarse
    // step reads them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            widest_enough <= 1'b0;
            shortfall     <= '0;
        end else begin
            widest_enough <= widest >= LSB_COUNTS;
            shortfall     <= (widest > LSB_COUNTS - 14'd128) ? 5'd1 : 5'((LSB_COUNTS - widest) >> 7);
        end
    end

    // fine step
    logic [2:0]  tap;
    logic [7:0]  tap_bin;   // fine bin 8-tap, one-hot, kept beside tap for the selects
    logic [13:0] sample;
    logic [4:0]  current;
    logic        below;
    logic [13:0] magnitude;
    logic [7:0]  scaled_low;   // low seven bits of the scaled step, with their carry
    logic        scaled_high;  // the parts have a bit above bit 6
    logic [4:0]  limit;
    logic [4:0]  amount;
    logic [5:0]  raised;
    logic [5:0]  lowered;
    logic [4:0]  target;
    logic        leave;
    logic        unmoved;   // target equals current
    logic        have_previous;
    logic        previous_below;
    logic        settled;
    logic        farther;
    logic [14:0] previous_high;   // one LSB plus and minus the last move's magnitude
    logic [13:0] previous_low;
    logic [14:0] magnitude_high;  // the same for the magnitude, an edge behind it
    logic [13:0] magnitude_low;
    logic [4:0]  previous_code;
    logic [4:0]  previous_amount;
    logic        moving;     // the write state moves the code and keeps this step, an edge ahead
    logic        deciding;   // the decide state, an edge ahead

    // The magnitude is written two edges or more before the write state reads these.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            magnitude_high <= '0;
            magnitude_low  <= '0;
        end else begin
            magnitude_high <= 15'(LSB_COUNTS) + 15'(magnitude);
            magnitude_low  <= (magnitude >= LSB_COUNTS) ? '0 : LSB_COUNTS - magnitude;
        end
    end

    // A code of bank k alone moves fine bin 8-k by about these counts on the three corner tables
    // of the line with 8 fF units, taken from the model's step for bit 0:
    //   bank        1     2     3     4     5     6     7
    //   ss         31.6  33.3  36.2  40.2  45.7  64.4 108.8
    //   tt         22.4  25.6  25.8  29.1  33.6  45.7  75.3
    //   ff         19.9  17.6  19.7  19.1  22.9  30.6  53.4
    // The error is divided by 32 for banks 1 to 5, 51.2 for bank 6 and 85.3 for bank 7, with at
    // most two shifts and one add, so a step overshoots by at most 1.4 times (bank 5 at ss) and
    // is halved after each crossing of one LSB; one that falls short (ff) takes more passes.
    // With the divisors of the 4 fF line, 8 to 51, bank 1 at ss went from code 5 to 28 in one
    // step, spacing 2 fell under half an LSB and the calibration ended in error.
    logic [13:0] first_share;
    logic [13:0] second_share;
    logic [13:0] first_part;
    logic [13:0] second_part;

    always_comb begin
        case (tap)
            3'd7:    begin first_share = magnitude >> 7; second_share = magnitude >> 8; end
            3'd6:    begin first_share = magnitude >> 6; second_share = magnitude >> 8; end
            default: begin first_share = magnitude >> 5; second_share = '0;             end
        endcase
    end

    // The parts and the last move are loaded from flags registered an edge ahead rather than
    // from the state, whose decode and buffer tree left them short of setup at the slow corner.
    // The parts are loaded on every decide, and read only when it goes on to scale.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_part  <= '0;
            second_part <= '0;
        end else if (deciding) begin
            first_part  <= first_share;
            second_part <= second_share;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_below  <= 1'b0;
            previous_high   <= '0;
            previous_low    <= '0;
            previous_code   <= '0;
            previous_amount <= '0;
        end else if (moving && lock_2) begin
            previous_below  <= below;
            previous_high   <= magnitude_high;
            previous_low    <= magnitude_low;
            previous_code   <= current;
            previous_amount <= amount;
        end
    end

    wire crossed = have_previous && (below != previous_below);

    // fine bin 8-tap and bank tap-1, selected by the one-hot bin
    logic [13:0] picked_count;
    logic [4:0]  picked_code;

    always_comb begin
        picked_count = '0;
        picked_code  = '0;
        for (int b = 0; b < 8; b++)
            if (tap_bin[b])
                picked_count |= counts[b];
        for (int b = 1; b < 8; b++)
            if (tap_bin[b])
                picked_code |= bank[7 - b];
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        // Registers that every run writes before it reads them reset to 0, since the kit's
        // set flip-flops are slow from the clock at the slow corner.
        if (!rst_n) begin
            state              <= IDLE;
            running            <= 1'b0;
            phase              <= SOURCE;
            passes             <= '0;
            failures           <= '0;
            wait_count         <= '0;
            reference_valid    <= 1'b0;
            reference_setting  <= '0;
            index              <= '0;
            examined_bin       <= '0;
            examined           <= '0;
            small_bins         <= '0;
            examined_code      <= '0;
            out_of_range       <= 1'b0;
            degenerate         <= 1'b0;
            source_redo        <= 1'b0;
            railed             <= 1'b0;
            widest             <= '0;
            common             <= '0;
            coarse_step        <= '0;
            coarse_next        <= '0;
            tap                <= '0;
            tap_bin            <= 8'b0000_0001;
            sample             <= '0;
            current            <= '0;
            below              <= 1'b0;
            magnitude          <= '0;
            scaled_low         <= '0;
            scaled_high        <= 1'b0;
            limit              <= '0;
            amount             <= '0;
            raised             <= '0;
            lowered            <= '0;
            target             <= '0;
            leave              <= 1'b0;
            unmoved            <= 1'b0;
            have_previous      <= 1'b0;
            settled            <= 1'b0;
            farther            <= 1'b0;
            moving             <= 1'b0;
            deciding           <= 1'b0;
            checked            <= 1'b0;
            counted            <= 1'b0;
            bank               <= '0;
            osc_select         <= 2'd2;
            clear_histogram    <= 1'b0;
            done               <= 1'b0;
            error              <= 1'b0;
            saturated          <= 1'b0;
        end else begin
            clear_histogram <= 1'b0;
            moving          <= 1'b0;
            deciding        <= 1'b0;
            checked         <= 1'b0;
            counted         <= 1'b0;

            // The count is read only in later states, so it takes its increment an edge late,
            // off the state decode.
            if (counted)
                passes <= passes + 1'b1;

            if (state != IDLE && !lock_2) begin
                state   <= IDLE;
                running <= 1'b0;
                error   <= 1'b1;
            end else begin
                case (state)
                    IDLE:
                        if (start) begin
                            done      <= 1'b0;
                            saturated <= 1'b0;
                            error     <= !lock_2;
                            if (lock_2) begin
                                phase           <= SOURCE;
                                passes          <= '0;
                                failures        <= '0;
                                reference_valid <= 1'b0;
                                common          <= '0;
                                bank            <= '0;
                                tap             <= 3'd7;
                                tap_bin         <= 8'b0000_0010;
                                osc_select      <= 2'd2;
                                wait_count      <= '0;
                                running         <= 1'b1;
                                state           <= SETTLING;
                            end
                        end

                    SETTLING: begin
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == 6'(SETTLE - 1)) begin
                            if (passes == 7'(PASSES)) begin
                                error   <= 1'b1;
                                state   <= IDLE;
                                running <= 1'b0;
                            end else begin
                                clear_histogram <= 1'b1;
                                state           <= COLLECT;
                            end
                        end
                    end

                    COLLECT:
                        if (full && !clear_histogram) begin
                            counted      <= 1'b1;
                            index        <= '0;
                            out_of_range <= 1'b0;
                            degenerate   <= 1'b0;
                            small_bins   <= '0;
                            railed       <= 1'b0;
                            widest       <= '0;
                            state        <= CHECK;
                        end

                    CHECK: begin
                        wait_count <= '0;
                        index      <= index + 1'b1;
                        if (index != 4'd8) begin
                            examined_bin  <= index[2:0];
                            examined      <= counts[index[2:0]];
                            examined_code <= bank[3'd7 - index[2:0]];
                        end
                        if (index != 4'd0) begin
                            out_of_range <= out_of_range || bin_range;
                            degenerate   <= degenerate || bin_degenerate;
                            small_bins   <= small_bins + 4'(bin_small);
                            railed       <= railed || bin_railed;
                        end
                        // The source check's verdict is taken here with the last bin, to keep it
                        // off the reference's enable on the next edge.
                        if (index == 4'd8) begin
                            widest      <= widest_bin;
                            source_redo <= degenerate || bin_degenerate
                                           || (reference_valid && |far_apart);
                            checked     <= 1'b1;
                            state       <= DECIDE;
                        end
                    end

                    // The source check passes once two settings in a row give histograms that
                    // agree, and keeps the faster of the two. A source locked to the reference
                    // puts nearly every hit in one bin, and a beating one moves between passes.
                    // Later passes hold bins 1..7 to 0.5 to 2 LSB. A failed pass is repeated at
                    // the next setting up, and four in a row end the calibration.
                    DECIDE:
                        case (phase)
                            SOURCE:
                                if (source_redo) begin
                                    failures          <= failures + 1'b1;
                                    osc_select        <= osc_select + 1'b1;
                                    reference_setting <= osc_select;
                                    reference_valid   <= !degenerate;
                                    if (failures == 3'd3) begin
                                        error   <= 1'b1;
                                        state   <= IDLE;
                                        running <= 1'b0;
                                    end else begin
                                        state <= SETTLING;
                                    end
                                end else if (!reference_valid) begin
                                    reference_setting <= osc_select;
                                    reference_valid   <= 1'b1;
                                    osc_select        <= osc_select + 1'b1;
                                    state             <= SETTLING;
                                end else begin
                                    failures <= '0;
                                    if (reference_setting > osc_select)
                                        osc_select <= reference_setting;
                                    phase <= COARSE;
                                    state <= COARSE_STEP;
                                end

                            COARSE:
                                state <= COARSE_STEP;

                            default:
                                if (out_of_range) begin
                                    failures   <= failures + 1'b1;
                                    osc_select <= osc_select + 1'b1;
                                    if (failures == 3'd3) begin
                                        error   <= 1'b1;
                                        state   <= IDLE;
                                        running <= 1'b0;
                                    end else begin
                                        state <= SETTLING;
                                    end
                                end else begin
                                    failures <= '0;
                                    if (phase == FINAL) begin
                                        saturated <= railed;
                                        done      <= 1'b1;
                                        state     <= IDLE;
                                        running   <= 1'b0;
                                    end else begin
                                        state <= FINE_SELECT;
                                    end
                                end
                        endcase

                    // Coarse step: one common code for each 128 counts the widest bin lacks, at
                    // least one. A code moves the widest bin by up to 98 counts (ss), so the
                    // steps approach one LSB from below. At 64 counts a code the ss line went 1.2
                    // LSB a bin past it, its span passed the cell once a fine step lengthened it,
                    // and the calibration ended in error.
                    COARSE_STEP:
                        if (widest_enough) begin
                            phase         <= FINE;
                            tap           <= 3'd7;
                            tap_bin       <= 8'b0000_0010;
                            have_previous <= 1'b0;
                            limit         <= 5'd31;
                            state         <= FINE_SELECT;
                        end else if (common == 5'd31) begin
                            error   <= 1'b1;
                            state   <= IDLE;
                            running <= 1'b0;
                        end else begin
                            coarse_step <= shortfall;
                            state       <= COARSE_CODE;
                        end

                    COARSE_CODE: begin
                        coarse_next <= 6'(common) + 6'(coarse_step);
                        state       <= COARSE_CLAMP;
                    end

                    COARSE_CLAMP: begin
                        common <= (coarse_next > 6'd31) ? 5'd31 : 5'(coarse_next);
                        bank   <= {7{(coarse_next > 6'd31) ? 5'd31 : 5'(coarse_next)}};
                        state  <= SETTLING;
                    end

                    // Fine step on tap k, one operation a cycle: the count of fine bin 8-k, its
                    // distance from one LSB, the scaled step, its limit, the moved code and the
                    // rails. The tap is left when its bin is inside the deadband, when its bank
                    // is at the rail it is pushed against, or when the bin crosses one LSB on a
                    // one-code move, at the better of the two codes.
                    FINE_SELECT: begin
                        sample  <= picked_count;
                        current <= picked_code;
                        state   <= FINE_ERROR;
                    end

                    FINE_ERROR: begin
                        below     <= (sample < LSB_COUNTS);
                        magnitude <= (sample < LSB_COUNTS) ? LSB_COUNTS - sample : sample - LSB_COUNTS;
                        // The decisions on the magnitude are taken from the sample here, beside
                        // the subtraction, as the compares after it were too slow for one cycle.
                        settled   <= (sample >= LSB_COUNTS - 14'(DEADBAND))
                                     && (sample <= LSB_COUNTS + 14'(DEADBAND));
                        farther   <= (15'(sample) > previous_high) || (sample < previous_low);
                        deciding  <= 1'b1;
                        state     <= FINE_DECIDE;
                    end

                    FINE_DECIDE:
                        if (settled) begin
                            target  <= current;
                            unmoved <= 1'b1;
                            leave   <= 1'b1;
                            state   <= FINE_WRITE;
                        end else if (crossed && previous_amount == 5'd1) begin
                            target  <= farther ? previous_code : current;
                            unmoved <= !farther || previous_code == current;
                            leave   <= 1'b1;
                            state   <= FINE_WRITE;
                        end else begin
                            if (crossed)
                                limit <= (previous_amount > 5'd1) ? previous_amount >> 1 : 5'd1;
                            state <= FINE_SCALE;
                        end

                    // The scaled step is kept as its low seven bits and a flag for anything above,
                    // which is all the limit needs, since the 14-bit add was too slow for one
                    // cycle. Each part is at most 2047, so the sum never wraps.
                    FINE_SCALE: begin
                        scaled_low  <= {1'b0, first_part[6:0]} + {1'b0, second_part[6:0]};
                        scaled_high <= (first_part[13:7] != '0) || (second_part[13:7] != '0);
                        state       <= FINE_LIMIT;
                    end

                    FINE_LIMIT: begin
                        if (!scaled_high && scaled_low == '0)
                            amount <= 5'd1;
                        else if (scaled_high || scaled_low > 8'(limit))
                            amount <= limit;
                        else
                            amount <= 5'(scaled_low);
                        state <= FINE_CODE;
                    end

                    FINE_CODE: begin
                        raised  <= 6'(current) + 6'(amount);
                        lowered <= 6'(current) - 6'(amount);
                        state   <= FINE_CLAMP;
                    end

                    // A move is at least one code, so the clamped code equals the current one
                    // only at the rail it is pushed against.
                    FINE_CLAMP: begin
                        if (below)
                            target <= raised[5] ? 5'd31 : raised[4:0];
                        else
                            target <= lowered[5] ? 5'd0 : lowered[4:0];
                        unmoved <= below ? (current == 5'd31) : (current == 5'd0);
                        moving  <= below ? (current != 5'd31) : (current != 5'd0);
                        leave   <= 1'b0;
                        state   <= FINE_WRITE;
                    end

                    // A step that can't move the code leaves the tap at its rail. Where the tap
                    // is left at the code just measured, the next tap takes the same histogram,
                    // since bank k does not move the spacings above it.
                    FINE_WRITE: begin
                        bank[tap - 3'd1] <= target;
                        if (leave || unmoved) begin
                            have_previous <= 1'b0;
                            limit         <= 5'd31;
                            if (tap == 3'd1) begin
                                phase <= FINAL;
                                state <= SETTLING;
                            end else begin
                                tap     <= tap - 1'b1;
                                tap_bin <= tap_bin << 1;
                                if (unmoved)
                                    state <= FINE_SELECT;
                                else
                                    state <= SETTLING;
                            end
                        end else begin
                            have_previous <= 1'b1;
                            state         <= SETTLING;
                        end
                    end

                    default: begin
                        state   <= IDLE;
                        running <= 1'b0;
                    end
                endcase
            end
        end
    end

    assign calibrate  = running;
    assign osc_enable = calibrate;

endmodule
