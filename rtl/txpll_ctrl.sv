module txpll_ctrl (
    input  logic        clk_ref,
    input  logic        clk_cnt,
    input  logic        rst_n,
    input  logic [11:0] code,
    input  logic [1:0]  dll_lock,

    input  logic        s_apb_psel,
    input  logic        s_apb_penable,
    input  logic        s_apb_pwrite,
    input  logic [2:0]  s_apb_pprot,
    input  logic [4:0]  s_apb_paddr,
    input  logic [31:0] s_apb_pwdata,
    input  logic [3:0]  s_apb_pstrb,
    output logic        s_apb_pready,
    output logic [31:0] s_apb_prdata,
    output logic        s_apb_pslverr,

    output logic [5:0]  band,
    output logic [6:0]  fine,
    output logic [1:0]  sel,
    output logic        div_rst,
    output logic        dll_rst,
    output logic [1:0]  dither,
    output logic        locked
);

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        RESET     = 4'd1,
        SEARCH    = 4'd2,
        CALIBRATE = 4'd3,
        DLL_WAIT  = 4'd4,
        CLOSE     = 4'd5,
        ACQUIRE   = 4'd6,
        LOCKED    = 4'd7,
        FAILED    = 4'd8
    } state_t;

    localparam int RESET_CYCLES = 4;
    // two settling cycles, then two for the count to cross into REF
    localparam int SETTLE = 4;
    localparam int SHORT_WINDOW = 32;
    localparam int LONG_WINDOW = 128;
    localparam int CAL_WINDOW = 256;
    localparam logic [2:0] SHORT_STEPS = 3'd4;
    localparam int PRESET_SETTLE = 2;
    localparam int DLL_TIMEOUT = 256;
    localparam int ACQUIRE_TIMEOUT = 256;
    // A relock starts from the integrator as it was at the loss of lock, not from a preset, and takes
    // up to about 420 cycles in the model with the nominal bandwidth, so it gets more than twice that.
    localparam int RELOCK_TIMEOUT = 1024;
    localparam int LOCK_SAMPLES = 64;
    localparam int SATURATION_SAMPLES = 4;

    localparam logic [5:0] BAND_MIDDLE = 6'd32;
    localparam logic [6:0] FINE_MIDDLE = 7'd64;
    localparam logic [6:0] CAL_FINE_LOW = 7'd16;
    localparam logic [6:0] CAL_FINE_HIGH = 7'd112;
    localparam int CAL_FINE_SPAN = 96;
    localparam logic signed [10:0] PRESET_LOW = 11'sd24;
    localparam logic signed [10:0] PRESET_HIGH = 11'sd104;
    localparam logic signed [10:0] FINE_TOP = 11'sd127;
    localparam logic [6:0] FOLLOW_LOW = 7'd16;
    localparam logic [6:0] FOLLOW_HIGH = 7'd112;
    // 12 counts is 0.49 MHz a code, where one count is already 8% of the gain
    localparam logic signed [12:0] COUNT_FLOOR = 13'sd12;

    state_t state /* verilator public_flat_rw */;
    state_t state_next;
    logic [9:0] timer, timer_next;
    logic [2:0] step, step_next;
    logic [5:0] band_next;
    logic [6:0] fine_next;
    logic [1:0] ratio, ratio_next;
    logic [11:0] window_start, window_start_next;
    logic [11:0] count_low, count_low_next;
    logic [11:0] count_high, count_high_next;
    logic [7:0] kp, kp_next;
    logic [7:0] ki, ki_next;
    logic placed, placed_next;
    logic [1:0] settle, settle_next;
    logic [6:0] lock_run, lock_run_next;
    logic [1:0] saturation_run, saturation_run_next;
    logic relock, relock_next;
    logic div_rst_next;
    logic dll_rst_next;
    logic locked_next;

    logic reset_ref_n;
    logic reset_cnt_n;
    logic [1:0] dll_lock_meta;
    logic [1:0] dll_lock_sync;
    logic [11:0] count;
    logic [11:0] measured;

    txpll_regs_pkg::txpll_regs__in_t hwif_in;
    txpll_regs_pkg::txpll_regs__out_t hwif_out;
    logic [1:0] ratio_setting;
    logic enable;
    logic restart_on_lol;
    logic dither_enable;
    logic modulator_enable;
    logic [6:0] band_step;

    logic [11:0] at_least;
    logic in_window;
    logic saturated;
    logic rail;
    logic step_up;
    logic step_down;
    logic step_cancel;
    logic follow;
    logic [1:0] level;
    logic filter_load_n;

    logic dll_fail_set;
    logic search_fail_set;
    logic cal_fail_set;
    logic acq_fail_set;
    logic lol_set;

    // resets and synchronisers
    reset_synchronizer reset_ref (.clk(clk_ref), .rst_n, .reset_n(reset_ref_n));
    reset_synchronizer reset_cnt (.clk(clk_cnt), .rst_n, .reset_n(reset_cnt_n));

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            dll_lock_meta <= '0;
            dll_lock_sync <= '0;
        end else begin
            dll_lock_meta <= dll_lock;
            dll_lock_sync <= dll_lock_meta;
        end
    end

    // DCO/4 count
    frequency_counter counter (
        .clk_cnt,
        .reset_cnt_n,
        .clk_ref,
        .reset_ref_n,
        .count
    );

    assign measured = count - window_start;

    // registers
    txpll_regs registers (
        .clk(clk_ref),
        .arst_n(reset_ref_n),
        .s_apb_psel,
        .s_apb_penable,
        .s_apb_pwrite,
        .s_apb_pprot,
        .s_apb_paddr,
        .s_apb_pwdata,
        .s_apb_pstrb,
        .s_apb_pready,
        .s_apb_prdata,
        .s_apb_pslverr,
        .hwif_in,
        .hwif_out
    );

    assign ratio_setting = hwif_out.ctrl.ratio.value == 2'd3 ? 2'd1 : hwif_out.ctrl.ratio.value;
    assign enable = hwif_out.ctrl.enable.value;
    assign restart_on_lol = hwif_out.ctrl.restart_on_lol.value;
    assign dither_enable = hwif_out.ctrl.dither_enable.value;
    assign modulator_enable = hwif_out.ctrl.modulator_enable.value;
    assign band_step = hwif_out.band_step.step.value;

    always_comb begin
        hwif_in.status.state.next = state;
        hwif_in.status.locked.next = locked;
        hwif_in.status.dll_lock.next = dll_lock_sync;
        hwif_in.flags.dll_fail.hwset = dll_fail_set;
        hwif_in.flags.search_fail.hwset = search_fail_set;
        hwif_in.flags.cal_fail.hwset = cal_fail_set;
        hwif_in.flags.acq_fail.hwset = acq_fail_set;
        hwif_in.flags.lol.hwset = lol_set;
        hwif_in.dco.band.next = band;
        hwif_in.dco.fine.next = fine;
        hwif_in.gain.kp.next = kp;
        hwif_in.gain.ki.next = ki;
        hwif_in.cal_count.count_low.next = count_low;
        hwif_in.cal_count.count_high.next = count_high;
    end

    // code window for acquisition and loss of lock, four to seven ones
    assign in_window = at_least[3] && !at_least[7];

    // A saturated code is decoded from the code itself, which keeps the count off the
    // loss-of-lock path into the sequencer.
    assign saturated = code == '0 || code == '1;

    // calibration arithmetic
    logic [4:0] divide_by;
    logic signed [12:0] difference;
    logic signed [12:0] offset;
    logic [11:0] offset_magnitude;
    logic divide_start;
    logic kp_done, ki_done, preset_done;
    logic kp_overflow, ki_overflow, preset_overflow;
    logic [7:0] kp_quotient, ki_quotient, preset_quotient;

    assign divide_by = 5'd15 + {3'b0, ratio};
    assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
    assign offset = $signed({2'b0, divide_by, 6'b0}) - $signed({1'b0, count_low});
    assign offset_magnitude = offset < 0 ? 12'(-offset) : 12'(offset);

    divider kp_divider (
        .clk(clk_ref),
        .reset_n(reset_ref_n),
        .start(divide_start),
        .numerator(19'(hwif_out.gain_constant.a_p.value)),
        .denominator(difference[11:0]),
        .done(kp_done),
        .overflow(kp_overflow),
        .quotient(kp_quotient)
    );

    divider ki_divider (
        .clk(clk_ref),
        .reset_n(reset_ref_n),
        .start(divide_start),
        .numerator(19'(hwif_out.gain_constant.a_i.value)),
        .denominator(difference[11:0]),
        .done(ki_done),
        .overflow(ki_overflow),
        .quotient(ki_quotient)
    );

    divider preset_divider (
        .clk(clk_ref),
        .reset_n(reset_ref_n),
        .start(divide_start),
        .numerator(19'(offset_magnitude) * 19'(CAL_FINE_SPAN)),
        .denominator(difference[11:0]),
        .done(preset_done),
        .overflow(preset_overflow),
        .quotient(preset_quotient)
    );

    // preset placement
    logic signed [10:0] preset_offset;
    logic signed [10:0] preset_raw;
    logic signed [10:0] preset_moved;
    logic gain_bad;
    logic place_cal_fail;
    logic place_search_fail;
    logic [5:0] place_band;
    logic [6:0] place_fine;

    always_comb begin
        // an overflowed quotient is 256 or more, beyond the fine range either way
        preset_offset = preset_overflow ? 11'sd256 : $signed({3'b0, preset_quotient});
        preset_raw = 11'(CAL_FINE_LOW) + (offset < 0 ? -preset_offset : preset_offset);
        gain_bad = difference < COUNT_FLOOR || kp_overflow || ki_overflow
                   || kp_quotient == '0 || ki_quotient == '0;
        preset_moved = preset_raw;
        place_band = band;
        place_cal_fail = gain_bad;
        place_search_fail = 1'b0;

        if (preset_raw > PRESET_HIGH) begin
            if (band == 6'd63) begin
                place_search_fail = preset_raw > FINE_TOP;
            end else begin
                preset_moved = preset_raw - $signed({4'b0, band_step});
                place_band = band + 6'd1;
                place_cal_fail = place_cal_fail || preset_moved < PRESET_LOW || preset_moved > PRESET_HIGH;
            end
        end else if (preset_raw < PRESET_LOW) begin
            if (band == 6'd0) begin
                place_search_fail = preset_raw < 11'sd0;
            end else begin
                preset_moved = preset_raw + $signed({4'b0, band_step});
                place_band = band - 6'd1;
                place_cal_fail = place_cal_fail || preset_moved < PRESET_LOW || preset_moved > PRESET_HIGH;
            end
        end
        place_search_fail = place_search_fail && !gain_bad;
        place_fine = preset_moved[6:0];
    end

    // sequencer
    logic [5:0] search_bit;
    logic [9:0] search_window;
    logic [11:0] search_target;
    logic dll_locked;

    assign search_bit = BAND_MIDDLE >> step;
    assign search_window = step < SHORT_STEPS ? 10'(SHORT_WINDOW) : 10'(LONG_WINDOW);
    assign search_target = step < SHORT_STEPS ? {4'b0, divide_by, 3'b0} : {2'b0, divide_by, 5'b0};
    assign dll_locked = &dll_lock_sync;

    // band follow
    // The steps are formed from registers alone, to keep them off the code's path. A
    // saturated code that ends lock in the same cycle cancels the step, and the filter
    // applies that cancel itself for the two saturated counts (step_cancel).
    always_comb begin
        follow = enable && ratio_setting == ratio && state == LOCKED && !rail;
        step_up = follow && fine > FOLLOW_HIGH && band != 6'd63;
        step_down = follow && !step_up && fine < FOLLOW_LOW && band != 6'd0;
        step_cancel = saturation_run == 2'(SATURATION_SAMPLES - 1);
    end

    always_comb begin
        state_next = state;
        timer_next = timer + 10'd1;
        step_next = step;
        band_next = band;
        fine_next = fine;
        ratio_next = ratio;
        window_start_next = window_start;
        count_low_next = count_low;
        count_high_next = count_high;
        kp_next = kp;
        ki_next = ki;
        placed_next = placed;
        settle_next = settle;
        lock_run_next = lock_run;
        saturation_run_next = '0;
        relock_next = relock;
        divide_start = 1'b0;
        dll_fail_set = 1'b0;
        search_fail_set = 1'b0;
        cal_fail_set = 1'b0;
        acq_fail_set = 1'b0;
        lol_set = 1'b0;

        case (state)
            RESET: begin
                fine_next = FINE_MIDDLE;
                if (timer == 10'(RESET_CYCLES - 1)) begin
                    state_next = SEARCH;
                    timer_next = '0;
                    step_next = '0;
                    band_next = BAND_MIDDLE;
                end
            end

            SEARCH: begin
                fine_next = FINE_MIDDLE;
                if (timer == 10'(SETTLE - 1))
                    window_start_next = count;
                if (timer == 10'(SETTLE - 1) + search_window) begin
                    timer_next = '0;
                    band_next = measured > search_target ? band & ~search_bit : band;
                    if (step == 3'd5) begin
                        state_next = CALIBRATE;
                        step_next = '0;
                        fine_next = CAL_FINE_LOW;
                    end else begin
                        band_next = band_next | (search_bit >> 1);
                        step_next = step + 3'd1;
                    end
                end
            end

            CALIBRATE: begin
                if (timer == 10'(SETTLE - 1))
                    window_start_next = count;
                if (timer == 10'(SETTLE - 1 + CAL_WINDOW)) begin
                    timer_next = '0;
                    if (step == 3'd0) begin
                        count_low_next = measured;
                        fine_next = CAL_FINE_HIGH;
                        step_next = 3'd1;
                    end else begin
                        count_high_next = measured;
                        state_next = DLL_WAIT;
                        placed_next = 1'b0;
                        settle_next = '0;
                    end
                end
            end

            DLL_WAIT: begin
                divide_start = timer == '0;
                if (placed && settle != 2'(PRESET_SETTLE))
                    settle_next = settle + 2'd1;
                if (!placed && timer != '0 && kp_done && ki_done && preset_done) begin
                    if (place_cal_fail) begin
                        cal_fail_set = 1'b1;
                        state_next = FAILED;
                    end else if (place_search_fail) begin
                        search_fail_set = 1'b1;
                        state_next = FAILED;
                    end else begin
                        placed_next = 1'b1;
                        band_next = place_band;
                        fine_next = place_fine;
                        kp_next = kp_quotient;
                        ki_next = ki_quotient;
                    end
                end else if (timer == 10'(DLL_TIMEOUT - 1) && !dll_locked) begin
                    dll_fail_set = 1'b1;
                    state_next = FAILED;
                end else if (placed && settle == 2'(PRESET_SETTLE) && dll_locked) begin
                    state_next = CLOSE;
                end
            end

            CLOSE: begin
                state_next = ACQUIRE;
                timer_next = '0;
                lock_run_next = '0;
            end

            ACQUIRE: begin
                lock_run_next = in_window ? lock_run + 7'd1 : '0;
                if (in_window && lock_run == 7'(LOCK_SAMPLES - 1)) begin
                    state_next = LOCKED;
                end else if (timer == (relock ? 10'(RELOCK_TIMEOUT - 1) : 10'(ACQUIRE_TIMEOUT - 1))) begin
                    acq_fail_set = 1'b1;
                    state_next = FAILED;
                end
            end

            LOCKED: begin
                if (saturated)
                    saturation_run_next = saturation_run + 2'd1;
                if ((saturated && saturation_run == 2'(SATURATION_SAMPLES - 1)) || rail) begin
                    lol_set = 1'b1;
                    state_next = ACQUIRE;
                    timer_next = '0;
                    lock_run_next = '0;
                    relock_next = 1'b1;
                end else if (step_up) begin
                    band_next = band + 6'd1;
                end else if (step_down) begin
                    band_next = band - 6'd1;
                end
            end

            IDLE, FAILED: timer_next = timer;

            // An upset state code restarts the sequence and sets lol, so that the loop recovers
            // and the event is kept.
            default: lol_set = 1'b1;
        endcase

        // sequence start
        if (!enable) begin
            state_next = IDLE;
            timer_next = '0;
            band_next = BAND_MIDDLE;
            fine_next = FINE_MIDDLE;
        end else if (state == IDLE || state > FAILED || ratio_setting != ratio || (lol_set && restart_on_lol)) begin
            state_next = RESET;
            timer_next = '0;
            step_next = '0;
            band_next = BAND_MIDDLE;
            fine_next = FINE_MIDDLE;
            ratio_next = ratio_setting;
            placed_next = 1'b0;
            settle_next = '0;
            lock_run_next = '0;
            relock_next = 1'b0;
        end

        // Outputs are registered from the next state so that the divider and DLL resets
        // never glitch.
        div_rst_next = !(state_next == CLOSE || state_next == ACQUIRE || state_next == LOCKED);
        dll_rst_next = state_next == IDLE || state_next == RESET || state_next == SEARCH;
        locked_next = state_next == LOCKED;
    end

    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) begin
            state <= RESET;
            timer <= '0;
            step <= '0;
            band <= BAND_MIDDLE;
            ratio <= 2'd1;
            window_start <= '0;
            count_low <= '0;
            count_high <= '0;
            kp <= '0;
            ki <= '0;
            placed <= 1'b0;
            settle <= '0;
            lock_run <= '0;
            saturation_run <= '0;
            relock <= 1'b0;
            div_rst <= 1'b1;
            dll_rst <= 1'b1;
            locked <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            step <= step_next;
            band <= band_next;
            ratio <= ratio_next;
            window_start <= window_start_next;
            count_low <= count_low_next;
            count_high <= count_high_next;
            kp <= kp_next;
            ki <= ki_next;
            placed <= placed_next;
            settle <= settle_next;
            lock_run <= lock_run_next;
            saturation_run <= saturation_run_next;
            relock <= relock_next;
            div_rst <= div_rst_next;
            dll_rst <= dll_rst_next;
            locked <= locked_next;
        end
    end

    assign sel = ratio;

    // dither
    dither_generator dither_source (
        .clk(clk_ref),
        .reset_n(reset_ref_n),
        .enable(dither_enable),
        .dither,
        .level
    );

    // PI filter
    // The filter loads the sequencer's code in every open-loop state and in close, whose
    // sample was taken while div_n was still held.
    assign filter_load_n = state == ACQUIRE || state == LOCKED;

    loop_filter #(.RESET_FINE(FINE_MIDDLE)) filter (
        .clk(clk_ref),
        .reset_n(reset_ref_n),
        .rst_n(filter_load_n),
        .code,
        .level,
        .kp,
        .ki,
        .preset(fine_next),
        .step_up,
        .step_down,
        .step_cancel,
        .band_step,
        .modulate(modulator_enable),
        .fine,
        .rail,
        .at_least
    );

endmodule
