module divider #(
    parameter int NUMERATOR_WIDTH = 19,
    parameter int DENOMINATOR_WIDTH = 12,
    parameter int QUOTIENT_WIDTH = 8
) (
    input  logic                         clk,
    input  logic                         reset_n,
    input  logic                         start,
    input  logic [NUMERATOR_WIDTH-1:0]   numerator,
    input  logic [DENOMINATOR_WIDTH-1:0] denominator,
    output logic                         done,
    output logic                         overflow,
    output logic [QUOTIENT_WIDTH-1:0]    quotient
);

    localparam int WIDTH = (NUMERATOR_WIDTH > DENOMINATOR_WIDTH + QUOTIENT_WIDTH
                            ? NUMERATOR_WIDTH : DENOMINATOR_WIDTH + QUOTIENT_WIDTH) + 1;
    localparam int STEPS_WIDTH = $clog2(QUOTIENT_WIDTH + 1);

    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] divisor;
    logic [WIDTH-1:0] rounded;
    logic [STEPS_WIDTH-1:0] steps;

    // half the denominator is added first, so the quotient is rounded to nearest
    assign rounded = WIDTH'(numerator) + WIDTH'(denominator >> 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            overflow <= 1'b0;
            steps <= '0;
        end else if (start) begin
            remainder <= rounded;
            divisor <= WIDTH'(denominator) << (QUOTIENT_WIDTH - 1);
            quotient <= '0;
            overflow <= denominator == '0 || rounded >= (WIDTH'(denominator) << QUOTIENT_WIDTH);
            steps <= STEPS_WIDTH'(QUOTIENT_WIDTH);
        end else if (steps != '0) begin
            if (remainder >= divisor) begin
                remainder <= remainder - divisor;
                quotient <= {quotient[QUOTIENT_WIDTH-2:0], 1'b1};
            end else begin
                quotient <= {quotient[QUOTIENT_WIDTH-2:0], 1'b0};
            end
            divisor <= divisor >> 1;
            steps <= steps - 1'b1;
        end
    end

    assign done = steps == '0 && !start;

endmodule
