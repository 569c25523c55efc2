// Sectick logic as it is placed and routed: readout, encoder, folded histogram and calibration

`timescale 1ps / 1ps

module sectick_digital #(
    parameter int FLAG_DELAY = 31,
    parameter int CYCLE_BITS = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,

    // analog side
    input  logic [63:0]           q,
    input  logic                  flag,
    input  logic                  overrun,
    input  logic                  locked,
    output logic                  clear,
    output logic                  arm,
    output logic [34:0]           bank,        // bank[5*(k-1) + b]: bit b of the bank on tap k
    output logic                  osc_enable,
    output logic [1:0]            osc_select,  // {select1, select0}
    output logic                  calibrate,

    // user side
    output logic                  valid,
    output logic [5:0]            code,
    output logic [CYCLE_BITS-1:0] cycle,
    output logic                  overrun_out,
    input  logic                  start,
    output logic                  done,
    output logic                  error,
    output logic                  saturated    // with done: a bank ended at its rail, off target
);

    logic [63:0]      snapshot;
    logic [5:0]       snapshot_code;
    logic             hit_valid;
    logic [5:0]       hit_code;
    logic             hit_overrun;
    logic [7:0][13:0] counts;
    logic             full;
    logic             clear_histogram;
    logic [6:0][4:0]  bank_codes;
    logic             counted_hit;
    logic [7:0]       counted_bin;

    readout #(
        .FLAG_DELAY(FLAG_DELAY),
        .CYCLE_BITS(CYCLE_BITS)
    ) readout (
        .clk        (clk),
        .rst_n      (rst_n),
        .locked     (locked),
        .flag       (flag),
        .overrun    (overrun),
        .q          (q),
        .snapshot   (snapshot),
        .code       (snapshot_code),
        .clear      (clear),
        .arm        (arm),
        .valid      (hit_valid),
        .code_out   (hit_code),
        .overrun_out(hit_overrun),
        .cycle_out  (cycle)
    );

    encoder encoder (
        .clk  (clk),
        .rst_n(rst_n),
        .q    (snapshot),
        .code (snapshot_code),
        .found()
    );

    // Reports reach the histogram an edge late, with the fine bin decoded, so the readout's code
    // register drives only the ports and its own dead-time compare.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counted_hit <= 1'b0;
            counted_bin <= '0;
        end else begin
            counted_hit <= hit_valid && calibrate;
            counted_bin <= (hit_valid && calibrate) ? 8'(1) << hit_code[2:0] : 8'd0;
        end
    end

    histogram histogram (
        .clk  (clk),
        .rst_n(rst_n),
        .clear(clear_histogram),
        .hit  (counted_hit),
        .bin  (counted_bin),
        .counts (counts),
        .full (full)
    );

    calibration calibration (
        .clk            (clk),
        .rst_n          (rst_n),
        .locked         (locked),
        .start          (start),
        .counts         (counts),
        .full           (full),
        .clear_histogram(clear_histogram),
        .bank           (bank_codes),
        .calibrate      (calibrate),
        .osc_enable     (osc_enable),
        .osc_select     (osc_select),
        .done           (done),
        .error          (error),
        .saturated      (saturated)
    );

    assign bank = bank_codes;

    // oscillator hits stay inside
    assign valid       = hit_valid && !calibrate;
    assign code        = hit_code;
    assign overrun_out = hit_overrun && !calibrate;

endmodule
