`timescale 1ps/1ps

module loop_filter_cosim #(
    parameter int KP = 84,
    parameter int KI = 24,
    parameter int PRESET = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] code,
    output logic [6:0]  fine
);

    logic [6:0] filtered;

    // The filter resets synchronously, so its output is unknown until the
    // first clock. The preset is driven until then to keep the DCO defined.
    assign fine = $isunknown(filtered) ? 7'(PRESET) : filtered;

    loop_filter filter (
        .clk,
        .rst_n,
        .code,
        .level(2'd0),
        .kp(8'(KP)),
        .ki(8'(KI)),
        .preset(7'(PRESET)),
        .step_up(1'b0),
        .step_down(1'b0),
        .band_step(7'd70),
        .modulate(1'b1),
        .fine(filtered),
        .rail()
    );

    // one line a sample for the bench: time, ones in the code, error in quarter steps, integrator before
    // the sample and the unrounded sum after it, both with twelve fractional bits, and the new fine code
    always @(posedge clk)
        if (rst_n === 1'b1)
            $display("filter %0t %0d %0d %0d %0d %0d", $time, filter.count, filter.error, filter.integrator,
                     filter.integral + filter.proportional, filter.fine_next);

endmodule
