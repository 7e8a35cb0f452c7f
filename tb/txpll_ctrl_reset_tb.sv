`timescale 1ps/1ps

module txpll_ctrl_reset_tb;

    logic clk_ref = 1'b0;
    logic clk_cnt = 1'b0;
    logic rst_n;
    logic [11:0] code = 12'h03f;
    logic [1:0] dll_lock = '0;
    logic psel = 1'b0;
    logic penable = 1'b0;
    logic pwrite = 1'b0;
    logic [4:0] paddr = '0;
    logic [31:0] pwdata = '0;

    logic pready;
    logic [31:0] prdata;
    logic pslverr;
    logic [5:0] band;
    logic [6:0] fine;
    logic [1:0] sel;
    logic div_rst;
    logic dll_rst;
    logic [1:0] dither;
    logic locked;

    int unknowns = 0;
    int mismatches = 0;

    txpll_ctrl dut (
        .clk_ref,
        .clk_cnt,
        .rst_n,
        .code,
        .dll_lock,
        .s_apb_psel(psel),
        .s_apb_penable(penable),
        .s_apb_pwrite(pwrite),
        .s_apb_pprot(3'b000),
        .s_apb_paddr(paddr),
        .s_apb_pwdata(pwdata),
        .s_apb_pstrb(4'hf),
        .s_apb_pready(pready),
        .s_apb_prdata(prdata),
        .s_apb_pslverr(pslverr),
        .band,
        .fine,
        .sel,
        .div_rst,
        .dll_rst,
        .dither,
        .locked
    );

    // REF at 250 MHz, DCO/4 near 1 GHz and unrelated to it
    always #2000 clk_ref = ~clk_ref;
    always #487 clk_cnt = ~clk_cnt;

    task automatic count_unknown(string name, logic [31:0] value, int width);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                $display("unknown: %s[%0d] is %b", name, i, value[i]);
                unknowns++;
            end
    endtask

    task automatic check_outputs(string when);
        count_unknown({when, " s_apb_pready"}, 32'(pready), 1);
        count_unknown({when, " s_apb_prdata"}, prdata, 32);
        count_unknown({when, " s_apb_pslverr"}, 32'(pslverr), 1);
        count_unknown({when, " band"}, 32'(band), 6);
        count_unknown({when, " fine"}, 32'(fine), 7);
        count_unknown({when, " sel"}, 32'(sel), 2);
        count_unknown({when, " div_rst"}, 32'(div_rst), 1);
        count_unknown({when, " dll_rst"}, 32'(dll_rst), 1);
        count_unknown({when, " dither"}, 32'(dither), 2);
        count_unknown({when, " locked"}, 32'(locked), 1);
    endtask

    task automatic expect_value(string name, int value, int want);
        if (value != want) begin
            $display("mismatch: %s is %0d, reset value %0d", name, value, want);
            mismatches++;
        end
    endtask

    // Reset is undefined until 100 ps, as during the supply ramp, and falls before the first
    // edge of either clock, so the first check sees the asynchronous resets alone.
    initial begin
        #100 rst_n = 1'b0;
        #300;
        check_outputs("before the first clock edge:");
        expect_value("fine", fine, 64);
        expect_value("dither", dither, 0);
        expect_value("locked", locked, 0);

        // held in reset with both clocks running
        repeat (8) @(posedge clk_ref);
        @(negedge clk_ref);
        check_outputs("in reset:");
        expect_value("band", band, 32);
        expect_value("fine", fine, 64);
        expect_value("sel", sel, 1);
        expect_value("div_rst", div_rst, 1);
        expect_value("dll_rst", dll_rst, 1);
        expect_value("dither", dither, 0);
        expect_value("locked", locked, 0);

        // released, then one APB read of the status register
        rst_n = 1'b1;
        repeat (16) @(posedge clk_ref);
        @(negedge clk_ref);
        check_outputs("after release:");
        psel = 1'b1;
        paddr = 5'h04;
        @(negedge clk_ref);
        penable = 1'b1;
        for (int i = 0; i < 4 && pready !== 1'b1; i++)
            @(negedge clk_ref);
        check_outputs("apb read:");
        expect_value("s_apb_pready", pready, 1);
        expect_value("status.state", prdata[3:0], 2);
        @(posedge clk_ref);
        @(negedge clk_ref);
        psel = 1'b0;
        penable = 1'b0;

        $display("reset_unknowns = %0d", unknowns);
        if (unknowns == 0 && mismatches == 0)
            $display("txpll_ctrl_reset_tb: pass");
        else
            $display("txpll_ctrl_reset_tb: FAIL, %0d unknown bits, %0d wrong reset values", unknowns, mismatches);
        $finish;
    end

endmodule
