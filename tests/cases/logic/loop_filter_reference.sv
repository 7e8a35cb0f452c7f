// the loop filter before its result was formed ahead of the code, kept as the reference
// of the equivalence testbench
module loop_filter_reference #(
    parameter logic [6:0] RESET_FINE = 7'd64
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        rst_n,
    input  logic [11:0] code,
    input  logic [1:0]  level,
    input  logic [7:0]  kp,
    input  logic [7:0]  ki,
    input  logic [6:0]  preset,
    input  logic        step_up,
    input  logic        step_down,
    input  logic [6:0]  band_step,
    input  logic        modulate,
    output logic [6:0]  fine,
    output logic        rail
);

    // The error is in quarter steps, so ki times a quarter of the error needs two bits
    // below the ten of ki. The integrator keeps them to stay exact.
    localparam int FRACTION = 12;
    localparam int WIDTH = 24;
    localparam logic signed [WIDTH-1:0] TOP = WIDTH'(127) <<< FRACTION;

    logic [FRACTION+6:0] integrator;
    logic [FRACTION+6:0] integrator_next;
    logic [3:0] count;
    logic signed [6:0] error;
    logic signed [15:0] integral_step;
    logic signed [15:0] proportional_step;
    logic signed [WIDTH-1:0] shift;
    logic signed [WIDTH-1:0] integral;
    logic signed [WIDTH-1:0] proportional;
    logic signed [WIDTH-1:0] total;
    logic signed [WIDTH-1:0] whole;
    logic [6:0] fine_next;
    logic [FRACTION-1:0] residue;
    logic [FRACTION-1:0] residue_next;

    // phase error in quarter steps about the 5/6 edge
    // The known dither level of the sample is added back, so the error keeps none of the
    // dither's own spread. Left in, the dither would about double the error's variance.
    always_comb begin
        count = '0;
        for (int i = 0; i < 12; i++)
            count = count + {3'b0, code[i]};
        error = $signed({1'b0, count, 2'b0}) - 7'sd22 + $signed({5'b0, level});
    end

    // band follow re-centre
    always_comb begin
        shift = '0;
        if (step_up)
            shift = -($signed(WIDTH'(band_step)) <<< FRACTION);
        else if (step_down)
            shift = $signed(WIDTH'(band_step)) <<< FRACTION;
    end

    // integral path, clamped to the fine range
    always_comb begin
        integral_step = $signed({1'b0, ki}) * error;
        integral = $signed(WIDTH'(integrator)) + WIDTH'(integral_step) + shift;
        if (integral < 0)
            integral = '0;
        else if (integral > TOP)
            integral = TOP;
        integrator_next = (FRACTION+7)'(integral);
    end

    // proportional path and fine modulator
    // The fraction left over from each cycle is added to the next before rounding down, a
    // first-order sigma-delta at the REF rate, so the mean of fine carries the fraction.
    // Rounded down alone, a proportional step of 0.2 to 0.5 code a quarter step is mostly
    // lost, and the loop gain under a 2 ps phase error depends on where the fraction sits.
    always_comb begin
        proportional_step = $signed({1'b0, kp}) * error;
        proportional = WIDTH'(proportional_step) <<< (FRACTION - 8);
        total = integral + proportional + (modulate ? $signed(WIDTH'(residue)) : '0);
        whole = total >>> FRACTION;
        residue_next = modulate ? FRACTION'(total) : '0;
        if (whole < 0) begin
            fine_next = '0;
            residue_next = '0;
        end else if (whole > 127) begin
            fine_next = 7'd127;
            residue_next = '0;
        end else begin
            fine_next = 7'(whole);
        end
    end

    assign rail = integrator == '0 || integrator == (FRACTION+7)'(TOP);

    // reset_n clears the filter at once, so fine is defined before the first clock edge.
    // rst_n loads the preset on a clock edge, in every open-loop state of the sequencer.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integrator <= {RESET_FINE, {FRACTION{1'b0}}};
            fine <= RESET_FINE;
            residue <= '0;
        end else if (!rst_n) begin
            integrator <= {preset, {FRACTION{1'b0}}};
            fine <= preset;
            residue <= '0;
        end else begin
            integrator <= integrator_next;
            fine <= fine_next;
            residue <= residue_next;
        end
    end

endmodule
