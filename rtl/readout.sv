// Hit readout on the buffered reference clock.
// The set-only hit flag runs through two synchronising stages in two chains, one starting on each
// clock edge, and the chain whose first stage sampled far from the flag's rise (picked from copy
// 0's leading tap) marks the decision.
// At that edge we take the snapshot of the 64 latch states, clear the flag and pulse arm low for
// one cycle to re-arm the hit gate. The encoder works on the snapshot over the next three edges
// and the fourth registers its code with the chosen chain's lag. The edge after that works out the
// hit's own reference cycle and whether it lies within the dead time of the last converted hit,
// and the sixth edge after the decision reports the code and cycle or drops the hit as an overrun.

`timescale 1ps / 1ps

module readout #(
    parameter int FLAG_DELAY = 31,   // hit phase zero to flag at the synchroniser, LSB
    parameter int CYCLE_BITS = 16,
    parameter int DEAD_LSB   = 256   // 4 reference cycles
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  locked,
    input  logic                  flag,
    input  logic                  overrun,
    input  logic [63:0]           q,
    output logic [63:0]           snapshot,
    input  logic [5:0]            code,      // encoder output, three edges after the snapshot
    output logic                  clear,
    output logic                  arm,
    output logic                  valid,
    output logic [5:0]            code_out,
    output logic                  overrun_out,
    output logic [CYCLE_BITS-1:0] cycle_out
);

    localparam int STAMP_BITS  = CYCLE_BITS + 6;
    localparam int DEAD_CYCLES = DEAD_LSB / 64;
    localparam int NEAR_BITS   = $clog2(DEAD_CYCLES + 3);

    typedef enum logic [1:0] {UNLOCKED, IDLE, BLANK1, BLANK2} state_t;

    state_t state;

    logic lock_1, lock_2;
    logic rise_1, rise_2;
    logic fall_1, fall_2;
    logic over_1, over_2, over_3;

    logic [CYCLE_BITS-1:0] count;
    logic                  count_low_full;   // low half of the count at all ones
    logic [CYCLE_BITS-1:0] past [1:8];   // count k edges ago
    logic                  use_rise;
    logic                  report;
    logic [1:3]            encoding;        // a snapshot in each encoder stage
    logic [1:3]            encoding_rise;   // and its chain choice

    logic hold_p;
    logic clear_p;

    // Cycles from the last converted hit's own cycle to the count, held at all ones once that
    // hit is too far back to matter. It stands in for a subtraction of two cycle numbers.
    logic [NEAR_BITS:0]    age;
    logic [5:0]            last_code;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {lock_1, lock_2} <= '0;
            {rise_1, rise_2} <= '0;
            fall_2 <= 1'b0;
            {over_1, over_2, over_3} <= '0;
        end else begin
            lock_1 <= locked;
            lock_2 <= lock_1;
            rise_1 <= flag;
            rise_2 <= rise_1;
            fall_2 <= fall_1;
            over_1 <= overrun;
            over_2 <= over_1;
            over_3 <= over_2;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) fall_1 <= 1'b0;
        else        fall_1 <= flag;
    end

    // Chain choice from copy 0's leading tap, which puts the phase within 4 LSB of the code.
    // The chain whose first stage sampled at least 12 LSB away from the flag's rise is used.
    // The choice for each leading tap is a constant, so no adder sits between q and the decision.
    function automatic logic rise_for(int lead);
        int phase_guess = (8 * lead + 4 + FLAG_DELAY) % 64;
        return phase_guess >= 16 && phase_guess < 48;
    endfunction

    logic lead_rise;
    logic pick_rise;

    always_comb begin
        lead_rise = rise_for(0);
        for (int k = 7; k >= 0; k--)
            if (q[k] && !q[(k + 1) % 8])
                lead_rise = rise_for(k);
    end

    // The choice is registered an edge ahead of the decision, so that no input path reaches the
    // snapshot's enable. The latches hold the hit before the flag rises, and either chain shows
    // the flag only an edge or more after it rose, so the registered choice is the hit's own.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pick_rise <= 1'b0;
        else        pick_rise <= lead_rise;
    end

    wire seen = pick_rise ? rise_2 : fall_2;

    // code, the chain's lag and distance to the last converted hit, four edges after the decision
    logic                  coded;
    logic [5:0]            hit_code;
    logic [1:0]            lag;
    logic [1:0]            back;
    logic [2:0]            cases_for [3];   // dead-time cases for a lag of 0, 1 and 2 cycles

    // the decision's capture cycle is five behind the count here
    wire [NEAR_BITS:0] elapsed = age - 3'd5;
    wire               near    = age < (NEAR_BITS+1)'(2 ** NEAR_BITS + 5);

    // own cycle of the hit from the chosen chain, five edges after the decision
    logic [CYCLE_BITS-1:0] own_cycle;
    logic [2:0]            cases;
    logic                  stamped;
    logic [STAMP_BITS-1:0] stamp;
    logic [NEAR_BITS:0]    stamp_age;
    logic                  lower_later;
    logic                  dead_always;
    logic                  dead_if_later;
    logic                  dead_if_earlier;

    // Cycles from the capture cycle back to the hit's own: the whole cycles in code + FLAG_DELAY
    // for the rising chain, and in code + FLAG_DELAY + 32 for the falling one. They are written as
    // comparisons with constants, since the sums mapped to a slow carry chain at the slow corner.
    // FLAG_DELAY up to 64 keeps the rising chain's lag under two cycles.
    localparam int RISE_TWO = 64 - FLAG_DELAY;
    localparam int FALL_ONE = 32 - FLAG_DELAY;
    localparam int FALL_TWO = 96 - FLAG_DELAY;

    assign lag = encoding_rise[3] ? (int'(code) >= RISE_TWO ? 2'd2 : 2'd1)
               : int'(code) >= FALL_TWO ? 2'd2
               : int'(code) >= FALL_ONE ? 2'd1
               :                          2'd0;

    // five edges after the decision, past[6] is the capture cycle, the one before the decision
    assign own_cycle = back == 2'd0 ? past[6]
                     : back == 2'd1 ? past[7]
                     :                past[8];

    // A stamp inside the dead time lies at most DEAD_CYCLES cycles after the last one, so only the
    // low bits of the cycle distance, taken from the age count, meet the codes. The distance is
    // since - back, matched against constants for each lag on the edge of the code and picked by
    // the lag on the next, so that only the code comparison is left on that edge.
    function automatic logic [2:0] dead_cases(logic [NEAR_BITS-1:0] since, int back);
        dead_cases = '0;   // always, if later, if earlier
        if (since == NEAR_BITS'(back))
            dead_cases[1] = 1'b1;
        for (int k = 1; k < DEAD_CYCLES; k++)
            if (since == NEAR_BITS'(back + k))
                dead_cases[2] = 1'b1;
        if (since == NEAR_BITS'(back + DEAD_CYCLES))
            dead_cases[0] = 1'b1;
    endfunction

    assign cases = back == 2'd0 ? cases_for[0]
                 : back == 2'd1 ? cases_for[1]
                 :                cases_for[2];

    // The code comparison is split over two edges, since the whole compare mapped to a six-stage
    // carry chain. The upper halves of the codes settle the dead time here unless they are equal,
    // and the lower halves then settle it on the next edge.
    wire upper_later   = hit_code[5:3] > last_code[5:3];
    wire upper_earlier = hit_code[5:3] < last_code[5:3];
    wire upper_same    = hit_code[5:3] == last_code[5:3];

    wire in_dead_time = dead_always || (dead_if_later && lower_later)
                     || (dead_if_earlier && !lower_later);

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= UNLOCKED;
            count          <= '0;
            count_low_full <= 1'b0;
            for (int k = 1; k <= 8; k++)
                past[k] <= CYCLE_BITS'(-k);
            use_rise       <= 1'b0;
            report         <= 1'b0;
            encoding       <= '0;
            encoding_rise  <= '0;
            back           <= '0;
            snapshot       <= '0;
            hold_p         <= 1'b0;
            clear_p        <= 1'b1;
            coded          <= 1'b0;
            hit_code       <= '0;
            for (int b = 0; b < 3; b++)
                cases_for[b] <= '0;
            stamped        <= 1'b0;
            stamp          <= '0;
            stamp_age      <= '0;
            lower_later    <= 1'b0;
            {dead_always, dead_if_later, dead_if_earlier} <= '0;
            valid          <= 1'b0;
            overrun_out    <= 1'b0;
            code_out       <= '0;
            cycle_out      <= '0;
            age            <= '1;
            last_code      <= '0;
        end else begin
            // in halves, so the upper half's carry comes from a register
            count[7:0]     <= count[7:0] + 1'b1;
            if (count_low_full)
                count[CYCLE_BITS-1:8] <= count[CYCLE_BITS-1:8] + 1'b1;
            count_low_full <= count[7:0] == 8'hfe;
            past[1]        <= count;
            for (int k = 2; k <= 8; k++)
                past[k] <= past[k-1];
            hold_p         <= 1'b0;
            report         <= 1'b0;
            valid          <= 1'b0;
            overrun_out    <= 1'b0;

            encoding       <= {report, encoding[1:2]};
            encoding_rise  <= {use_rise, encoding_rise[1:2]};
            coded          <= encoding[3];
            hit_code       <= code;
            back           <= lag;
            for (int b = 0; b < 3; b++)
                cases_for[b] <= near ? dead_cases(NEAR_BITS'(elapsed), b) : 3'b000;

            stamped        <= coded;
            stamp          <= {own_cycle, hit_code};
            stamp_age      <= (NEAR_BITS+1)'(back) + (NEAR_BITS+1)'(8);
            lower_later    <= hit_code[2:0] >= last_code[2:0];
            dead_always    <= cases[2] || (cases[1] && upper_later) || (cases[0] && upper_earlier);
            dead_if_later  <= cases[1] && upper_same;
            dead_if_earlier <= cases[0] && upper_same;

            if (age != '1)
                age <= age + 1'b1;

            // high for the cycle after each edge that leaves hold_p high or the state unlocked
            clear_p        <= state == UNLOCKED || !lock_2 || (state == IDLE && seen);

            case (state)
                UNLOCKED:
                    if (lock_2) begin
                        hold_p <= 1'b1;
                        state  <= BLANK1;
                    end
                IDLE:
                    if (!lock_2) begin
                        state <= UNLOCKED;
                    end else if (seen) begin
                        snapshot <= q;
                        use_rise <= pick_rise;
                        hold_p   <= 1'b1;
                        report   <= 1'b1;
                        state    <= BLANK1;
                    end
                // The old flag still shows in the chains for two edges after the clear.
                BLANK1:
                    if (lock_2) state <= BLANK2;
                    else        state <= UNLOCKED;
                BLANK2:
                    if (lock_2) state <= IDLE;
                    else        state <= UNLOCKED;
            endcase

            if (stamped && lock_2) begin
                if (in_dead_time) begin
                    overrun_out <= 1'b1;
                end else begin
                    valid      <= 1'b1;
                    code_out   <= stamp[5:0];
                    cycle_out  <= stamp[STAMP_BITS-1:6];
                    last_code  <= stamp[5:0];
                    age        <= stamp_age;
                end
            end

            if (state != UNLOCKED && lock_2 && over_2 && !over_3)
                overrun_out <= 1'b1;
        end
    end

    // Arm is low and clear high for one whole cycle from the decision edge. Arm low resets the
    // hit gate, and the flag's clock, copy 7, falls only after the gate, the line driver and the
    // line: 1.67 to 2.30 ns after the edge from ff to ss in the whole-circuit runs. The flag
    // resets about 0.2 ns after that, so clear must outlast half a cycle; ending it at the next
    // rising edge leaves the flag low before either chain samples it after the blanking.
    // Clear also stays high while unlocked. It comes from one register, so it cannot glitch
    // where the unlocked state hands over to the re-arm pulse.
    assign arm   = !hold_p;
    assign clear = clear_p;

endmodule
