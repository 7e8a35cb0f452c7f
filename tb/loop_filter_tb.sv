`timescale 1ps/1ps

module loop_filter_tb;

    logic clk = 1'b0;
    logic reset_n;
    logic rst_n = 1'b0;
    logic [11:0] code = '0;
    logic [7:0] kp = '0;
    logic [7:0] ki = '0;
    logic [6:0] preset = 7'd64;
    logic [1:0] level = '0;
    logic step_up = 1'b0;
    logic step_down = 1'b0;
    logic [6:0] band_step = 7'd70;
    logic modulate = 1'b0;
    logic [6:0] fine;
    logic rail;
    int failures = 0;
    int sum;

    loop_filter #(.RESET_FINE(7'd64)) filter (.clk, .reset_n, .rst_n, .code, .level, .kp, .ki, .preset, .step_up, .step_down, .band_step,
                        .step_cancel(1'b0), .modulate, .fine, .rail);

    always #2000 clk = ~clk;

    function automatic logic [11:0] thermometer(int count);
        return 12'((1 << count) - 1);
    endfunction

    task automatic expect_fine(int want, string what);
        if (fine !== 7'(want)) begin
            $display("FAIL %s: fine %0d, expected %0d", what, fine, want);
            failures++;
        end
    endtask

    // The code changes 1 ns after the edge, as the capture register does.
    task automatic settle(int count, int cycles);
        #999 code = thermometer(count);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    task automatic restart(int start, int proportional, int integral);
        @(negedge clk);
        rst_n = 1'b0;
        preset = 7'(start);
        kp = 8'(proportional);
        ki = 8'(integral);
        @(posedge clk);
        #1000 rst_n = 1'b1;
    endtask

    initial begin
        // asynchronous reset, before the first clock edge
        #100 reset_n = 1'b0;
        #100 expect_fine(64, "asynchronous reset");
        preset = 7'd80;
        #100 reset_n = 1'b1;

        // load of the preset on a clock edge
        @(posedge clk);
        #1 expect_fine(80, "load");
        preset = 7'd64;
        @(posedge clk);
        #1 expect_fine(64, "reset");
        preset = 7'd99;
        @(posedge clk);
        #1 expect_fine(99, "reset follows preset");

        // proportional path in half steps
        restart(40, 64, 0);
        settle(6, 1);
        expect_fine(40, "kp 1, code 6");
        settle(7, 1);
        expect_fine(41, "kp 1, code 7");
        settle(5, 1);
        expect_fine(39, "kp 1, code 5");
        settle(12, 1);
        expect_fine(46, "kp 1, code 12");
        settle(0, 1);
        expect_fine(34, "kp 1, code 0");
        restart(40, 128, 0);
        settle(4, 1);
        expect_fine(37, "kp 2, code 4");
        settle(8, 1);
        expect_fine(45, "kp 2, code 8");

        // integral path, 1/16 code a cycle at code 6
        restart(40, 0, 128);
        settle(6, 15);
        expect_fine(40, "ki 1/8, 15 cycles of code 6");
        settle(6, 1);
        expect_fine(41, "ki 1/8, 16 cycles of code 6");
        settle(5, 16);
        expect_fine(40, "ki 1/8, 16 cycles of code 5");
        settle(12, 8);
        expect_fine(46, "ki 1/8, 8 cycles of code 12");

        // upper rail and no windup
        restart(120, 0, 255);
        settle(12, 40);
        expect_fine(127, "upper rail");
        settle(5, 1);
        expect_fine(126, "upper rail released");
        restart(126, 255, 255);
        settle(12, 20);
        expect_fine(127, "upper rail, kp large");

        // lower rail and no windup
        restart(5, 0, 255);
        settle(0, 40);
        expect_fine(0, "lower rail");
        settle(6, 8);
        expect_fine(0, "lower rail, 8 cycles of code 6");
        settle(6, 1);
        expect_fine(1, "lower rail, 9 cycles of code 6");
        restart(1, 255, 255);
        settle(0, 20);
        expect_fine(0, "lower rail, kp large");

        // one-cycle latency
        restart(64, 64, 0);
        settle(6, 2);
        expect_fine(64, "latency, code 6");
        #999 code = thermometer(9);
        #2000 expect_fine(64, "latency, before the edge");
        @(posedge clk);
        #1 expect_fine(67, "latency, at the edge");
        #999 code = thermometer(6);
        #2000 expect_fine(67, "latency, held through the cycle");

        // dither level added back in quarter steps
        restart(40, 64, 0);
        #999 level = 2'd2;
        settle(5, 1);
        expect_fine(40, "kp 1, code 5, level 2");
        #999 level = 2'd3;
        settle(6, 1);
        expect_fine(41, "kp 1, code 6, level 3");
        restart(40, 128, 0);
        #999 level = 2'd1;
        settle(5, 1);
        expect_fine(39, "kp 2, code 5, level 1");
        #999 level = 2'd3;
        settle(5, 1);
        expect_fine(40, "kp 2, code 5, level 3");
        restart(40, 0, 128);
        #999 level = 2'd2;
        settle(5, 40);
        expect_fine(40, "ki 1/8, 40 cycles of code 5 at level 2");
        #999 level = 2'd0;

        // band follow re-centre, same edge as the step
        restart(113, 0, 0);
        settle(6, 1);
        expect_fine(113, "before the step up");
        @(negedge clk);
        step_up = 1'b1;
        @(posedge clk);
        #1 expect_fine(43, "step up by 70");
        step_up = 1'b0;
        band_step = 7'd66;
        @(negedge clk);
        step_down = 1'b1;
        @(posedge clk);
        #1 expect_fine(109, "step down by 66");
        step_down = 1'b0;
        band_step = 7'd70;
        settle(6, 4);
        expect_fine(109, "held after the steps");

        // rail flag
        restart(0, 0, 0);
        settle(6, 1);
        if (rail !== 1'b1) begin
            $display("FAIL rail at 0: rail %b", rail);
            failures++;
        end
        restart(127, 0, 0);
        settle(6, 1);
        if (rail !== 1'b1) begin
            $display("FAIL rail at 127: rail %b", rail);
            failures++;
        end
        restart(64, 0, 0);
        settle(6, 1);
        if (rail !== 1'b0) begin
            $display("FAIL rail at 64: rail %b", rail);
            failures++;
        end

        // modulator, a quarter code a cycle from kp
        modulate = 1'b1;
        restart(40, 32, 0);
        settle(6, 1);
        expect_fine(40, "modulator, first cycle of 40.25");
        sum = fine;
        repeat (7) begin
            @(posedge clk);
            #1 sum += fine;
        end
        if (sum != 322) begin
            $display("FAIL modulator: fine summed to %0d over 8 cycles of 40.25, expected 322", sum);
            failures++;
        end

        // modulator, 6/256 code a cycle
        restart(40, 3, 0);
        settle(6, 1);
        sum = fine - 40;
        repeat (255) begin
            @(posedge clk);
            #1 sum += fine - 40;
            if (fine != 40 && fine != 41) begin
                $display("FAIL modulator: fine %0d at 40 + 6/256", fine);
                failures++;
            end
        end
        if (sum != 6) begin
            $display("FAIL modulator: fine above 40 summed to %0d over 256 cycles, expected 6", sum);
            failures++;
        end

        // modulator, residue cleared at the rails
        restart(127, 19, 0);
        settle(12, 4);
        expect_fine(127, "modulator, upper rail");
        settle(5, 1);
        expect_fine(126, "modulator, upper rail released");
        modulate = 1'b0;

        // reset while running
        restart(64, 0, 255);
        settle(12, 10);
        @(negedge clk);
        rst_n = 1'b0;
        preset = 7'd17;
        @(posedge clk);
        #1 expect_fine(17, "reset while running");
        rst_n = 1'b1;
        settle(6, 1);
        expect_fine(17, "integrator reloaded");

        if (failures == 0) begin
            $display("loop_filter_tb: pass");
            $finish;
        end
        $display("loop_filter_tb: FAIL, %0d checks", failures);
        $fatal(1);
    end

endmodule
