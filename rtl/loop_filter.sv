module loop_filter #(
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
    input  logic        step_cancel = 1'b0,
    input  logic [6:0]  band_step,
    input  logic        modulate,
    output logic [6:0]  fine,
    output logic        rail,
    output logic [11:0] at_least
);

    // The error is in quarter steps, so ki times a quarter of the error needs two bits
    // below the ten of ki. The integrator keeps them to stay exact.
    localparam int FRACTION = 12;
    localparam int WIDTH = 22;
    localparam int COUNTS = 13;
    localparam logic signed [WIDTH-1:0] TOP = WIDTH'(127) <<< FRACTION;

    logic [FRACTION+6:0] integrator;
    logic [FRACTION-1:0] residue;
    logic [3:0][13:0] integral_offsets;
    logic [3:0][13:0] proportional_offsets;
    logic signed [WIDTH-1:0] shift;
    logic signed [WIDTH-1:0] integral_held;
    logic signed [WIDTH-1:0] integral_shifted;
    logic signed [WIDTH-1:0] proportional_base;
    logic [COUNTS-1:0][FRACTION+6:0] integrator_choice;
    logic [COUNTS-1:0][6:0] fine_choice;
    logic [COUNTS-1:0][FRACTION-1:0] residue_choice;
    logic [COUNTS-1:0][2*FRACTION+13:0] choices;
    logic [FRACTION+6:0] integrator_chosen;
    logic [6:0] fine_chosen;
    logic [FRACTION-1:0] residue_chosen;

    // band follow re-centre
    always_comb begin
        shift = '0;
        if (step_up)
            shift = -($signed(WIDTH'(band_step)) <<< FRACTION);
        else if (step_down)
            shift = $signed(WIDTH'(band_step)) <<< FRACTION;
    end

    // gain products for each dither level
    // The products are registered to keep the multiplies off the filter's path, so kp and
    // ki must be steady for a cycle, after a change as after reset_n, before rst_n is
    // released. The sequencer changes them only while the filter is loaded.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integral_offsets <= '0;
            proportional_offsets <= '0;
        end else begin
            for (int j = 0; j < 4; j++) begin
                integral_offsets[j] <= $signed(14'(ki)) * 14'(j - 22);
                proportional_offsets[j] <= $signed(14'(kp)) * 14'(j - 22);
            end
        end
    end

    // terms known before the code
    // The phase error is 4*count - 22 + level quarter steps about the 5/6 edge, with the
    // known dither level added back so that the error keeps none of the dither's spread.
    // Every term but count is known at the start of the cycle, so the filter result is
    // formed here for each of the 13 possible counts and the late code only selects one.
    always_comb begin
        integral_held = $signed(WIDTH'(integrator)) + WIDTH'($signed(integral_offsets[level]));
        integral_shifted = $signed(WIDTH'(integrator)) + WIDTH'($signed(integral_offsets[level])) + shift;
        proportional_base = (WIDTH'($signed(proportional_offsets[level])) <<< (FRACTION - 8))
                            + (modulate ? $signed(WIDTH'(residue)) : '0);
    end

    // result for each count
    // The integral is clamped to the fine range before it enters the total. The fraction
    // left over from each cycle is added to the next before rounding down, a first-order
    // sigma-delta at the REF rate, so the mean of fine carries the fraction. Rounded down
    // alone, a proportional step of 0.2 to 0.5 code a quarter step is mostly lost.
    // A code with no ones or all twelve can end lock in this cycle, and step_cancel then
    // drops the band step for those two counts.
    always_comb begin
        logic signed [WIDTH-1:0] integral;
        logic signed [WIDTH-1:0] total;
        logic signed [WIDTH-1:0] whole;

        for (int k = 0; k < COUNTS; k++) begin
            integral = (step_cancel && (k == 0 || k == COUNTS - 1)) ? integral_held : integral_shifted;
            integral = integral + $signed(WIDTH'(ki) * WIDTH'(4 * k));
            if (integral < 0)
                integral = '0;
            else if (integral > TOP)
                integral = TOP;
            integrator_choice[k] = (FRACTION+7)'(integral);

            total = integral + proportional_base + $signed(WIDTH'(kp) * WIDTH'(64 * k));
            whole = total >>> FRACTION;
            residue_choice[k] = modulate ? FRACTION'(total) : '0;
            if (whole < 0) begin
                fine_choice[k] = '0;
                residue_choice[k] = '0;
            end else if (whole > 127) begin
                fine_choice[k] = 7'd127;
                residue_choice[k] = '0;
            end else begin
                fine_choice[k] = 7'(whole);
            end
        end
    end

    // result of the count in the code
    code_select select (
        .code,
        .choices(choices),
        .chosen({integrator_chosen, fine_chosen, residue_chosen}),
        .at_least
    );

    always_comb
        for (int k = 0; k < COUNTS; k++)
            choices[k] = {integrator_choice[k], fine_choice[k], residue_choice[k]};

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
            integrator <= integrator_chosen;
            fine <= fine_chosen;
            residue <= residue_chosen;
        end
    end

endmodule
