// Sectick logic as ngspice runs it through d_cosim: the readout and the encoder behind plain
// vectors. The Icarus shim packs each port into one 32-bit word, so the 64 latch states come in
// as two ports; the ports keep their order in Icarus.

`timescale 1ps / 1ps

module sectick_logic #(
    parameter int FLAG_DELAY = 31
) (
    input  logic [4:0]  control,   // clk, rst_n, locked, flag, overrun
    input  logic [31:0] q_high,    // q77 .. q40
    input  logic [31:0] q_low,     // q37 .. q00
    output logic [25:0] result     // clear, arm, valid, overrun_out, code[5:0], cycle[15:0]
);

    logic [63:0] snapshot;
    logic [5:0]  code;
    logic        clear, arm, valid, overrun_out;
    logic [5:0]  code_out;
    logic [15:0] cycle_out;

    readout #(
        .FLAG_DELAY(FLAG_DELAY),
        .CYCLE_BITS(16)
    ) readout (
        .clk        (control[4]),
        .rst_n      (control[3]),
        .locked     (control[2]),
        .flag       (control[1]),
        .overrun    (control[0]),
        .q          ({q_high, q_low}),
        .snapshot   (snapshot),
        .code       (code),
        .clear      (clear),
        .arm        (arm),
        .valid      (valid),
        .code_out   (code_out),
        .overrun_out(overrun_out),
        .cycle_out  (cycle_out)
    );

    encoder encoder (
        .clk  (control[4]),
        .rst_n(control[3]),
        .q    (snapshot),
        .code (code),
        .found()
    );

    assign result = {clear, arm, valid, overrun_out, code_out, cycle_out};

endmodule
