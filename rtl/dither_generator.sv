module dither_generator (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    output logic [1:0] dither,
    output logic [1:0] level
);

    logic [15:0] lfsr;

    // The LFSR is x^16 + x^14 + x^13 + x^11 + 1. Bit 0 and the sum of bits 0 and 8, which
    // is the same sequence shifted far along, give four levels in equal shares that stay
    // uncorrelated over hundreds of cycles. Bits 0 and 8 alone would repeat a bit 8 cycles on.
    // The level moves on the falling edge, because the rising REF edge is still inside the
    // dither delay for up to 230 ps after clk rises.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lfsr <= 16'd1;
            dither <= '0;
        end else begin
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            dither <= enable ? {lfsr[8] ^ lfsr[0], lfsr[0]} : 2'd0;
        end
    end

    // level that delayed the last rising edge, for the subtraction
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            level <= '0;
        else
            level <= dither;
    end

endmodule
