module frequency_counter (
    input  logic        clk_cnt,
    input  logic        reset_cnt_n,
    input  logic        clk_ref,
    input  logic        reset_ref_n,
    output logic [11:0] count
);

    // The count crosses into REF in gray code, so a sample taken during an increment is
    // off by at most one edge. A handshake would hold each sample for several REF cycles,
    // and the windows need a fresh count on every cycle.
    logic [11:0] binary;
    logic [11:0] binary_next;
    logic [11:0] gray;
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;

    // DCO/4 domain
    assign binary_next = binary + 12'd1;

    always_ff @(posedge clk_cnt or negedge reset_cnt_n) begin
        if (!reset_cnt_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end
    end

    // REF domain
    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb
        for (int i = 0; i < 12; i++)
            count[i] = ^(gray_sync >> i);

endmodule
