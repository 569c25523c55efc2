// Hit readout on the buffered reference clock.
// The set-only hit flag runs through two synchronising stages in two chains, one starting on each
// clock edge, and the chain whose first stage sampled far from the flag's rise (picked from copy
// 0's leading tap) marks the decision.
// At that edge we take the snapshot of the 64 latch states, clear the flag and pulse arm low for
// one cycle to re-arm the hit gate. The next edge registers the encoder's code, the one after
// works out the hit's own reference cycle and whether it lies within the dead time of the last
// converted hit, and the third reports the code and cycle or drops the hit as an overrun.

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
    input  logic [5:0]            code,      // encoder output for the snapshot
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
    logic [CYCLE_BITS-1:0] past [1:5];   // count k edges ago
    logic                  use_rise;
    logic                  report;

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

    logic pick_rise;

    always_comb begin
        pick_rise = rise_for(0);
        for (int k = 7; k >= 0; k--)
            if (q[k] && !q[(k + 1) % 8])
                pick_rise = rise_for(k);
    end

    wire seen = pick_rise ? rise_2 : fall_2;

    // code and distance to the last converted hit, one edge after the decision
    logic                  coded;
    logic [5:0]            hit_code;
    logic                  near_last;
    logic [NEAR_BITS-1:0]  since_last;

    // the decision's capture cycle is two behind the count here
    wire [NEAR_BITS:0] elapsed = age - 2'd2;

    // own cycle of the hit from the chosen chain, two edges after the decision
    logic [7:0]            rise_lag;
    logic [7:0]            fall_lag;
    logic [1:0]            back;
    logic [CYCLE_BITS-1:0] own_cycle;
    logic                  later_code;
    logic                  stamped;
    logic [STAMP_BITS-1:0] stamp;
    logic [NEAR_BITS:0]    stamp_age;
    logic                  later_code_held;
    logic                  dead_always;
    logic                  dead_if_later;
    logic                  dead_if_earlier;

    // FLAG_DELAY up to 64 keeps the rising chain's lag under two cycles.
    assign rise_lag  = 8'(hit_code) + 8'(FLAG_DELAY);
    assign fall_lag  = 8'(hit_code) + 8'(FLAG_DELAY + 32);
    assign back      = use_rise ? (rise_lag[6] ? 2'd2 : 2'd1) : fall_lag[7:6];
    // two edges after the decision, past[3] is the capture cycle, the one before the decision
    assign own_cycle = back == 2'd0 ? past[3]
                     : back == 2'd1 ? past[4]
                     :                past[5];

    assign later_code = hit_code >= last_code;

    // A stamp inside the dead time lies at most DEAD_CYCLES cycles after the last one, so only the
    // low bits of the cycle distance, taken an edge early from the age count, meet the codes here.
    // The distance is since - back, matched against constants to keep adders off this edge, and
    // the code comparison joins it on the next edge.
    function automatic logic [2:0] dead_cases(logic [NEAR_BITS-1:0] since, logic [1:0] back);
        dead_cases = '0;   // always, if later, if earlier
        for (int b = 0; b < 3; b++) begin
            if (back == 2'(b)) begin
                if (since == NEAR_BITS'(b))
                    dead_cases[1] = 1'b1;
                for (int k = 1; k < DEAD_CYCLES; k++)
                    if (since == NEAR_BITS'(b + k))
                        dead_cases[2] = 1'b1;
                if (since == NEAR_BITS'(b + DEAD_CYCLES))
                    dead_cases[0] = 1'b1;
            end
        end
    endfunction

    wire in_dead_time = dead_always || (dead_if_later && later_code_held)
                     || (dead_if_earlier && !later_code_held);

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= UNLOCKED;
            count          <= '0;
            for (int k = 1; k <= 5; k++)
                past[k] <= CYCLE_BITS'(-k);
            use_rise       <= 1'b0;
            report         <= 1'b0;
            snapshot       <= '0;
            hold_p         <= 1'b0;
            clear_p        <= 1'b1;
            coded          <= 1'b0;
            hit_code       <= '0;
            near_last      <= 1'b0;
            since_last     <= '0;
            stamped        <= 1'b0;
            stamp          <= '0;
            stamp_age      <= '0;
            later_code_held <= 1'b0;
            {dead_always, dead_if_later, dead_if_earlier} <= '0;
            valid          <= 1'b0;
            overrun_out    <= 1'b0;
            code_out       <= '0;
            cycle_out      <= '0;
            age            <= '1;
            last_code      <= '0;
        end else begin
            count          <= count + 1'b1;
            past[1]        <= count;
            for (int k = 2; k <= 5; k++)
                past[k] <= past[k-1];
            hold_p         <= 1'b0;
            report         <= 1'b0;
            valid          <= 1'b0;
            overrun_out    <= 1'b0;

            coded          <= report;
            hit_code       <= code;
            near_last      <= age < (NEAR_BITS+1)'(2 ** NEAR_BITS + 2);
            since_last     <= NEAR_BITS'(elapsed);

            stamped        <= coded;
            stamp          <= {own_cycle, hit_code};
            stamp_age      <= (NEAR_BITS+1)'(back) + (NEAR_BITS+1)'(5);
            later_code_held <= later_code;
            {dead_always, dead_if_later, dead_if_earlier}
                <= near_last ? dead_cases(since_last, back) : 3'b000;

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
