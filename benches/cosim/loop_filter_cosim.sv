`timescale 1ps/1ps

module loop_filter_cosim #(
    parameter int KP = 84,
    parameter int KI = 24,
    parameter int PRESET = 64,
    parameter bit DITHER = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] code,
    output logic [6:0]  fine,
    output logic [1:0]  dither
);

    logic [6:0] filtered;
    logic [1:0] selected;
    logic [1:0] level;
    logic dither_reset_n;

    // The filter resets synchronously, so its output is unknown until the
    // first clock. The preset is driven until then to keep the DCO defined.
    assign fine = $isunknown(filtered) ? 7'(PRESET) : filtered;
    assign dither = $isunknown(selected) ? 2'd0 : selected;

    // The generator resets as in txpll_ctrl, through the synchroniser, because rst_n starts
    // low without an edge and would leave the LFSR unknown.
    reset_synchronizer dither_reset (.clk, .rst_n, .reset_n(dither_reset_n));

    dither_generator dither_source (
        .clk,
        .reset_n(dither_reset_n),
        .enable(DITHER),
        .dither(selected),
        .level
    );

    // no asynchronous reset, so fine comes from the preset above until the first clock
    loop_filter filter (
        .clk,
        .reset_n(1'b1),
        .rst_n,
        .code,
        .level,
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

    // one line a sample for the bench: time, ones in the code, error in quarter steps with the level
    // added back, integrator before the sample and the unrounded sum after it, both with twelve
    // fractional bits, the new fine code and the dither level of the sample
    // The filter forms its result for every count ahead of the code, so the error and the sum
    // are taken from the chosen count here.
    function automatic int error(input logic [3:0] count, input logic [1:0] level);
        return 4 * int'(count) - 22 + int'(level);
    endfunction

    logic [3:0] count;
    always_comb begin
        count = '0;
        for (int i = 0; i < 12; i++)
            count = count + {3'b0, code[i]};
    end

    always @(posedge clk)
        if (rst_n === 1'b1)
            $display("filter %0t %0d %0d %0d %0d %0d %0d", $time, count, error(count, level),
                     filter.integrator,
                     int'(filter.integrator_choice[count]) + KP * error(count, level) * 16,
                     filter.fine_choice[count], level);

endmodule
