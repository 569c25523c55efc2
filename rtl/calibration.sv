// Code-density calibration of the RC line's capacitor banks.
// Each pass runs the hit oscillator, divided by four, through the line and folds 8192 reported
// codes into eight fine bins. The common code of all seven banks first steps up from 0 until the
// widest of fine bins 1..7 reaches one LSB (1024 counts); then bank k, from tap 7 back to tap 1,
// moves either way until fine bin 8-k, which measures spacing k, is nearest 1024 counts.
// A pass that fails its check is repeated at the next oscillator setting, and losing lock, four
// failed passes in a row or running out of passes ends the calibration with an error.

`timescale 1ps / 1ps

module calibration #(
    parameter int PASSES   = 64,
    parameter int SETTLE   = 32,  // cycles from a bank or setting change to the first counted hit
    parameter int DEADBAND = 8    // counts, about 0.5 ps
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
    output logic             error
);

    localparam logic [13:0] LSB_COUNTS = 14'd1024;
    localparam int          MISMATCH   = 256;  // counts between two settings that shows a beat

    typedef enum logic [2:0] {IDLE, SETTLING, COLLECT, CHECK, STEP} state_t;

    state_t state;

    logic lock_1, lock_2;

    logic [6:0]       passes;
    logic [2:0]       failures;
    logic [5:0]       wait_count;
    logic             coarse;
    logic             compared;
    logic             reference_valid;
    logic [7:0][13:0] reference;
    logic [4:0]       common;
    logic [2:0]       tap;
    logic             have_previous;
    logic [4:0]       previous_code;
    logic signed [14:0] previous_error;

    // lock synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {lock_1, lock_2} <= '0;
        else        {lock_1, lock_2} <= {locked, lock_1};
    end

    // Pass checks, one bin a cycle. The same selected count feeds the fine step, with the
    // index on the tap's fine bin.
    logic [2:0]  index;
    logic [13:0] examined;
    logic [13:0] against;
    logic        any_empty;
    logic        out_of_range;
    logic        mismatch;
    logic [13:0] widest;

    wire [2:0] selected = (state == STEP) ? 3'(4'd8 - 4'(tap)) : index;

    assign examined = counts[selected];
    assign against  = reference[selected];

    wire bin_empty    = (examined == '0);
    wire bin_range    = (examined < LSB_COUNTS / 2) || (examined > LSB_COUNTS * 2);
    wire bin_mismatch = (examined > against + 14'(MISMATCH)) || (against > examined + 14'(MISMATCH));

    wire pass_failed = any_empty || bin_empty || (!coarse && (out_of_range || bin_range)) ||
                       (coarse && !compared && reference_valid && (mismatch || bin_mismatch));

    // Coarse step: one common code for each 128 counts the widest bin lacks, at least one. A
    // code moves every bin by 50 to 100 counts over the corners, so the step never jumps past
    // one LSB by more than a code; jumping further leaves bin 0 under half an LSB and every
    // later pass fails its check.
    logic [4:0] coarse_step;
    logic [5:0] coarse_next;

    always_comb begin
        coarse_step = 5'((LSB_COUNTS - widest) >> 7);
        if (coarse_step == '0)
            coarse_step = 5'd1;
        coarse_next = 6'(common) + 6'(coarse_step);
        if (coarse_next > 6'd31)
            coarse_next = 6'd31;
    end

    // Fine step on tap k: fine bin 8-k against one LSB. A common code step moves every spacing by
    // about 50 counts and bank k alone moves spacing k by 1/(8-k) of that, so the step is the
    // error times (8-k)/64 codes, at least one and at most 8-k. Taking 64 for 50 keeps it short of
    // the target at every corner.
    logic [3:0]         reach;
    logic signed [14:0] fine_error;
    logic [13:0]        magnitude;
    logic [13:0]        previous_magnitude;
    logic [17:0]        scaled;
    logic [3:0]         amount;
    logic [4:0]         current;
    logic [5:0]         raised;
    logic [5:0]         lowered;

    always_comb begin
        reach      = 4'd8 - 4'(tap);
        fine_error = $signed({1'b0, examined}) - $signed({1'b0, LSB_COUNTS});
        magnitude  = fine_error < 0 ? 14'(-fine_error) : 14'(fine_error);
        previous_magnitude = previous_error < 0 ? 14'(-previous_error) : 14'(previous_error);
        scaled     = (18'(magnitude) * 18'(reach)) >> 6;
        if (scaled == '0)
            amount = 4'd1;
        else if (scaled > 18'(reach))
            amount = reach;
        else
            amount = 4'(scaled);
        current = bank[tap - 3'd1];
        raised  = 6'(current) + 6'(amount);
        lowered = 6'(current) - 6'(amount);
        if (raised > 6'd31)
            raised = 6'd31;
        if (current < 5'(amount))
            lowered = '0;
    end

    wire crossed = have_previous && ((fine_error < 0) != (previous_error < 0));
    wire at_rail = (fine_error < 0) ? (current == 5'd31) : (current == 5'd0);

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            passes          <= '0;
            failures        <= '0;
            wait_count      <= '0;
            coarse          <= 1'b0;
            compared        <= 1'b0;
            reference_valid <= 1'b0;
            reference       <= '0;
            index           <= '0;
            any_empty       <= 1'b0;
            out_of_range    <= 1'b0;
            mismatch        <= 1'b0;
            widest          <= '0;
            common          <= '0;
            tap             <= 3'd7;
            have_previous   <= 1'b0;
            previous_code   <= '0;
            previous_error  <= '0;
            bank            <= '0;
            osc_select      <= 2'd2;
            clear_histogram <= 1'b0;
            done            <= 1'b0;
            error           <= 1'b0;
        end else begin
            clear_histogram <= 1'b0;

            if (state != IDLE && !lock_2) begin
                state <= IDLE;
                error <= 1'b1;
            end else begin
                case (state)
                    IDLE:
                        if (start) begin
                            done  <= 1'b0;
                            error <= !lock_2;
                            if (lock_2) begin
                                passes          <= '0;
                                failures        <= '0;
                                coarse          <= 1'b1;
                                compared        <= 1'b0;
                                reference_valid <= 1'b0;
                                common          <= '0;
                                bank            <= '0;
                                tap             <= 3'd7;
                                have_previous   <= 1'b0;
                                // The comparison pass steps up to the fastest setting,
                                // which the rest of the passes keep.
                                osc_select      <= 2'd2;
                                wait_count      <= '0;
                                state           <= SETTLING;
                            end
                        end

                    SETTLING: begin
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == 6'(SETTLE - 1)) begin
                            if (passes == 7'(PASSES)) begin
                                error <= 1'b1;
                                state <= IDLE;
                            end else begin
                                clear_histogram <= 1'b1;
                                state           <= COLLECT;
                            end
                        end
                    end

                    COLLECT:
                        if (full && !clear_histogram) begin
                            passes       <= passes + 1'b1;
                            index        <= '0;
                            any_empty    <= 1'b0;
                            out_of_range <= 1'b0;
                            mismatch     <= 1'b0;
                            widest       <= '0;
                            state        <= CHECK;
                        end

                    // A failed pass is repeated at the next setting up. Before the coarse step is
                    // done, bin 0 is wide by design, so the first code is collected at two
                    // settings and the two histograms must agree instead.
                    CHECK: begin
                        wait_count   <= '0;
                        index        <= index + 1'b1;
                        any_empty    <= any_empty || bin_empty;
                        out_of_range <= out_of_range || bin_range;
                        mismatch     <= mismatch || bin_mismatch;
                        if (index != '0 && examined > widest)
                            widest <= examined;

                        if (index == 3'd7) begin
                            if (pass_failed) begin
                                failures        <= failures + 1'b1;
                                osc_select      <= osc_select + 1'b1;
                                reference       <= counts;
                                reference_valid <= !(any_empty || bin_empty);
                                if (failures == 3'd3) begin
                                    error <= 1'b1;
                                    state <= IDLE;
                                end else begin
                                    state <= SETTLING;
                                end
                            end else begin
                                failures <= '0;
                                if (coarse && !compared && !reference_valid) begin
                                    reference       <= counts;
                                    reference_valid <= 1'b1;
                                    osc_select      <= osc_select + 1'b1;
                                    state           <= SETTLING;
                                end else begin
                                    compared <= 1'b1;
                                    state    <= STEP;
                                end
                            end
                        end
                    end

                    // One tap a cycle. A tap that ends on the code just measured hands the
                    // same histogram to the next tap, since bank k does not move the spacings
                    // above it.
                    STEP: begin
                        wait_count <= '0;
                        if (coarse) begin
                            if (widest >= LSB_COUNTS) begin
                                coarse        <= 1'b0;
                                tap           <= 3'd7;
                                have_previous <= 1'b0;
                            end else if (common == 5'd31) begin
                                error <= 1'b1;
                                state <= IDLE;
                            end else begin
                                common <= 5'(coarse_next);
                                bank   <= {7{5'(coarse_next)}};
                                state  <= SETTLING;
                            end
                        end else if (magnitude <= 14'(DEADBAND) || at_rail ||
                                     (crossed && magnitude <= previous_magnitude)) begin
                            have_previous <= 1'b0;
                            if (tap == 3'd1) begin
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                tap <= tap - 1'b1;
                            end
                        end else if (crossed) begin
                            bank[tap - 3'd1] <= previous_code;
                            have_previous    <= 1'b0;
                            if (tap == 3'd1) begin
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                tap   <= tap - 1'b1;
                                state <= SETTLING;
                            end
                        end else begin
                            previous_code    <= current;
                            previous_error   <= fine_error;
                            have_previous    <= 1'b1;
                            bank[tap - 3'd1] <= (fine_error < 0) ? 5'(raised) : 5'(lowered);
                            state            <= SETTLING;
                        end
                    end

                    default:
                        state <= IDLE;
                endcase
            end
        end
    end

    assign calibrate  = (state != IDLE);
    assign osc_enable = calibrate;

endmodule
