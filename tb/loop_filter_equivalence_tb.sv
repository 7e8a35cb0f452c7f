`timescale 1ps/1ps

module loop_filter_equivalence_tb;

    localparam int CYCLES = 1_200_000;
    localparam int SEED = 20261222;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic rst_n = 1'b0;
    logic [11:0] code = '0;
    logic [1:0] level = '0;
    logic [7:0] kp = '0;
    logic [7:0] ki = '0;
    logic [6:0] preset = 7'd64;
    logic step_up = 1'b0;
    logic step_down = 1'b0;
    logic step_cancel = 1'b0;
    logic [6:0] band_step = 7'd70;
    logic modulate = 1'b0;
    logic reference_step_up;
    logic reference_step_down;
    logic saturated;
    logic [6:0] fine;
    logic [6:0] reference_fine;
    logic rail;
    logic reference_rail;

    int seed = SEED;
    int mismatches = 0;
    int rail_cycles = 0;
    int fine_low_cycles = 0;
    int fine_high_cycles = 0;
    int fine_inside_cycles = 0;
    int step_cycles = 0;
    int cancelled_steps = 0;
    int load_cycles = 0;
    int residue_cycles = 0;
    int count_cycles [13];

    loop_filter #(.RESET_FINE(7'd64)) filter (
        .clk, .reset_n, .rst_n, .code, .level, .kp, .ki, .preset, .step_up, .step_down,
        .step_cancel, .band_step, .modulate, .fine, .rail, .at_least()
    );

    // the reference takes the steps as the sequencer gave them before, already cancelled
    assign saturated = code == '0 || code == '1;
    assign reference_step_up = step_up && !(step_cancel && saturated);
    assign reference_step_down = step_down && !(step_cancel && saturated);

    loop_filter_reference #(.RESET_FINE(7'd64)) reference (
        .clk, .reset_n, .rst_n, .code, .level, .kp, .ki, .preset, .step_up(reference_step_up),
        .step_down(reference_step_down), .band_step, .modulate, .fine(reference_fine),
        .rail(reference_rail)
    );

    always #2000 clk = ~clk;

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // thermometer codes about the 5/6 edge, some with a bubble, and some fully random words
    function automatic logic [11:0] next_code();
        logic [11:0] word;
        int kind;
        int flipped;
        kind = draw(16);
        if (kind < 2)
            return 12'($random(seed));
        if (kind < 3)
            return draw(2) != 0 ? 12'hfff : 12'h000;
        word = 12'((1 << draw(13)) - 1);
        // the index is drawn once, ahead of the read and the write of the bit
        if (kind < 7) begin
            flipped = draw(12);
            word[flipped] ^= 1'b1;
        end
        return word;
    endfunction

    function automatic logic [7:0] next_gain();
        int kind;
        kind = draw(8);
        if (kind == 0)
            return 8'd0;
        if (kind == 1)
            return 8'd255;
        if (kind < 5)
            return 8'(1 + draw(24));
        return 8'($random(seed));
    endfunction

    // The stimulus changes 1 ns after the edge, as the capture register does.
    initial begin
        #100 reset_n = 1'b0;
        #100 reset_n = 1'b1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            #1000;
            code = next_code();
            level = 2'(draw(4));
            rst_n = draw(400) != 0;
            // The filter registers its gain products, so a gain change and a reset each
            // come with a load.
            if (draw(2000) == 0) begin
                kp = next_gain();
                ki = next_gain();
                band_step = 7'(draw(128));
                rst_n = 1'b0;
            end
            if (draw(500) == 0)
                modulate = !modulate;
            preset = 7'(draw(128));
            step_up = draw(40) == 0;
            step_down = !step_up && draw(40) == 0;
            step_cancel = draw(4) == 0;
            if (draw(100_000) == 0) begin
                rst_n = 1'b0;
                #100 reset_n = 1'b0;
                #100 reset_n = 1'b1;
            end
        end

        $display("cycles = %0d", CYCLES);
        $display("mismatches = %0d", mismatches);
        $display("rail_cycles = %0d", rail_cycles);
        $display("fine_zero_cycles = %0d", fine_low_cycles);
        $display("fine_top_cycles = %0d", fine_high_cycles);
        $display("fine_inside_cycles = %0d", fine_inside_cycles);
        $display("residue_nonzero_cycles = %0d", residue_cycles);
        $display("step_cycles = %0d", step_cycles);
        $display("cancelled_steps = %0d", cancelled_steps);
        $display("load_cycles = %0d", load_cycles);
        for (int k = 0; k < 13; k++)
            $display("count_%0d_cycles = %0d", k, count_cycles[k]);
        if (mismatches == 0)
            $display("loop_filter_equivalence_tb: pass");
        else
            $display("loop_filter_equivalence_tb: FAIL");
        $finish;
    end

    // comparison just before each edge
    always @(negedge clk) begin
        if (reset_n) begin
            if (fine !== reference_fine || rail !== reference_rail
                    || filter.integrator !== reference.integrator
                    || filter.residue !== reference.residue) begin
                if (mismatches < 10)
                    $display("FAIL at %0t: fine %0d/%0d, rail %b/%b, integrator %0d/%0d, residue %0d/%0d",
                             $time, fine, reference_fine, rail, reference_rail,
                             filter.integrator, reference.integrator, filter.residue,
                             reference.residue);
                mismatches++;
            end
            rail_cycles += rail;
            fine_low_cycles += fine == 7'd0;
            fine_high_cycles += fine == 7'd127;
            fine_inside_cycles += fine != 7'd0 && fine != 7'd127;
            residue_cycles += filter.residue != '0;
            load_cycles += !rst_n;
            step_cycles += step_up || step_down;
            cancelled_steps += (step_up || step_down) && step_cancel && saturated;
            count_cycles[$countones(code)]++;
        end
    end

endmodule
