`timescale 1ps/1ps

module capture_filter_cosim #(
    parameter int KP = 84,
    parameter int KI = 24,
    parameter int PRESET = 64,
    parameter bit DITHER = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        capture,
    input  logic [11:0] decision,
    output logic [6:0]  fine,
    output logic [1:0]  dither
);

    logic [11:0] code;

    // capture register of vdl_tdc
    // capture is the converter's capture node through two kit inverters, as clock1 and clock2 are,
    // so the register takes the arbiter decisions one slow cell after the last comparison.
    always_ff @(posedge capture)
        code <= decision;

    loop_filter_cosim #(
        .KP(KP),
        .KI(KI),
        .PRESET(PRESET),
        .DITHER(DITHER)
    ) filter (
        .clk,
        .rst_n,
        .code,
        .fine,
        .dither
    );

endmodule
