// Start-up sequencer, lock detector and reference monitor of the waspclk PLL.

module waspclk_ctrl #(
    parameter int PRESET_CYCLES        = 8,      // manual band, 1 to 16
    parameter int SEARCH_SETTLE_CYCLES = 16,     // 1 to 256
    parameter int START_SETTLE_CYCLES  = 128,    // middle preset before a search, 1 to 256
    parameter int RANGE_SETTLE_CYCLES  = 192,    // filter preset to a window end, 1 to 256
    parameter int LOCK_CYCLES          = 64,
    parameter int UNLOCK_CYCLES        = 4
) (
    input  logic        div,
    input  logic        \ref ,                   // ref is a SystemVerilog keyword
    input  logic        rst_n,
    input  logic        pll_en,
    input  logic [4:0]  n_int,
    input  logic [15:0] n_frac,
    input  logic        band_manual,
    input  logic [3:0]  band_set,
    input  logic        wide,
    input  logic        ref_miss,                // gates the pump in the PFD, unused here
    output logic [4:0]  mod,
    output logic [3:0]  band,
    output logic        vco_en,
    output logic        pump_en,
    output logic [1:0]  preset,
    output logic        hold_en,
    output logic        sel,
    output logic        locked,
    output logic        ref_lost,
    output logic        ref_present,
    output logic        cal_fail,
    output logic        using_pll
);

    localparam logic [1:0]        PRESET_OFF    = 2'b00;
    localparam logic [1:0]        PRESET_BOTTOM = 2'b01;
    localparam logic [1:0]        PRESET_MIDDLE = 2'b10;
    localparam logic [1:0]        PRESET_TOP    = 2'b11;
    localparam logic [3:0]        BAND_BYPASS   = 4'd8;
    localparam logic signed [6:0] MOD_MIN       = 7'sd16;
    localparam logic signed [6:0] MOD_MAX       = 7'sd31;
    localparam logic [4:0]        N_INT_MIN     = 5'd19;    // 19 - 3 = 16
    localparam logic [4:0]        N_INT_MAX     = 5'd27;    // 27 + 4 = 31
    localparam int                MISS_SHIFT    = 6;        // 1.6 %, under half of a band step

    typedef enum logic [3:0] {
        BYPASS,
        MANUAL,
        SETTLE,
        ALIGN,
        COUNT,
        CHOOSE,
        RANGE,
        CLOSURE,
        LOCKED,
        HOLDOVER,
        FAILED
    } state_t;

    state_t      state;
    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [1:0]  enable_sync;
    logic        enable;
    logic [1:0]  wide_sync;
    logic [7:0]  settle_count;
    logic        preset_ready;

    // REFERENCE COUNTER
    logic [2:0] ref_gray;
    logic [2:0] ref_binary;
    logic [2:0] ref_next;

    assign ref_binary = {ref_gray[2], ^ref_gray[2:1], ^ref_gray};
    assign ref_next   = ref_binary + 3'd1;

    always_ff @(negedge \ref or negedge rst_n) begin
        if (!rst_n) ref_gray <= '0;
        else        ref_gray <= ref_next ^ (ref_next >> 1);
    end

    // RESET RELEASE
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // The VCO makes the divided clock, so its enable cannot wait for a divided edge
    assign vco_en = rst_n;

    // INPUT SYNCHRONISERS
    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            enable_sync <= '0;
            wide_sync   <= '0;
        end else begin
            enable_sync <= {enable_sync[0], pll_en};
            wide_sync   <= {wide_sync[0], wide};
        end
    end
    assign enable = enable_sync[1];

    // REFERENCE SAMPLES
    logic [2:0] gray_now;      // sampled at this divided edge
    logic [2:0] gray_last;     // sampled at the edge before
    logic       ref_step;      // top bit moved, once every 4 reference periods

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            gray_now  <= '0;
            gray_last <= '0;
        end else begin
            gray_now  <= ref_gray;
            gray_last <= gray_now;
        end
    end
    assign ref_step = gray_now[2] ^ gray_last[2];

    // VCO RATE
    // The measurement is kept as an upper bound on VCO cycles in 16 reference periods, not
    // as a divided count, so it stays valid across a change of modulus and across any step
    // that can only slow the VCO (a lower band, or the bottom preset after the middle one).
    logic [3:0] band_seen;
    logic [1:0] preset_seen;
    logic [4:0] mod_seen;
    logic       faster;        // the VCO may have sped up
    logic       restart;
    logic       rate_started;
    logic [1:0] rate_steps;
    logic [9:0] rate_sum;
    logic [9:0] rate_total;
    logic [9:0] rate_bound;    // (count + 1) * mod over the last full window
    logic       rate_valid;
    logic [4:0] mod_low;
    logic [9:0] slow_limit;
    logic       slow;

    assign faster = pump_en || band > band_seen ||
                    preset != preset_seen && !(preset == PRESET_BOTTOM && preset_seen == PRESET_MIDDLE) ||
                    state == BYPASS && !preset_ready ||
                    state == RANGE && preset == PRESET_TOP;
    assign restart    = faster || band != band_seen || preset != preset_seen || mod != mod_seen;
    assign rate_total = rate_sum > 10'd992 ? 10'd1023 : rate_sum + 10'(mod);

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            band_seen    <= BAND_BYPASS;
            preset_seen  <= PRESET_MIDDLE;
            mod_seen     <= 5'd20;
            rate_started <= 1'b0;
            rate_steps   <= '0;
            rate_sum     <= '0;
            rate_bound   <= '0;
            rate_valid   <= 1'b0;
        end else begin
            band_seen   <= band;
            preset_seen <= preset;
            mod_seen    <= mod;
            if (faster) rate_valid <= 1'b0;

            if (restart) begin
                rate_started <= 1'b0;
                rate_steps   <= '0;
            end else if (ref_step && (!rate_started || rate_steps == 2'd3)) begin
                if (rate_started) begin
                    rate_bound <= rate_total;
                    rate_valid <= 1'b1;
                end
                rate_started <= 1'b1;
                rate_steps   <= '0;
                rate_sum     <= 10'(mod);
            end else begin
                if (ref_step) rate_steps <= rate_steps + 2'd1;
                rate_sum <= rate_total;
            end
        end
    end

    // Slow means 14 or fewer divided periods in 16 reference periods at the present modulus,
    // so the divided period is over 26.7 ns and always holds a falling reference edge. The
    // smaller of the last two moduli covers a divider that takes a new ratio one cycle late.
    // A faster setting drops slow at once, because the period it starts is already short
    // while rate_valid clears only at the edge that ends it.
    assign mod_low    = mod < mod_seen ? mod : mod_seen;
    assign slow_limit = {1'b0, mod_low, 4'd0} - 10'(mod_low);
    assign slow       = rate_valid && !faster && rate_bound <= slow_limit;

    // LOSS OF REFERENCE
    // The live count is compared with the sample taken one edge back (slow) or two edges
    // back. An edge that races this divided edge is then never the only edge in the window,
    // so a count caught half-way cannot raise a false flag. Apart from the sample register,
    // only ref_lost reads the live count, and the pump and hold enables follow it
    // combinationally so that no other flop sees a different answer.
    logic [1:0] arm_count;
    logic       armed;
    logic window_empty;
    logic lost_trigger;
    logic monitor;
    logic leave;
    logic lost_seen;
    logic pump_on;
    logic hold_on;

    assign window_empty = slow ? ref_gray == gray_now : ref_gray == gray_last;
    assign lost_trigger = monitor && window_empty;

    // The samples hold reset values for two edges after the reset release, and pll_en is
    // taken after its first flop here so that a loss at start is flagged one edge sooner.
    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n)    arm_count <= '0;
        else if (!armed) arm_count <= arm_count + 2'd1;
    end
    assign armed   = arm_count == 2'd2;
    assign monitor = armed && (enable_sync[0] || state != BYPASS);

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n)          ref_lost <= 1'b0;
        else if (leave)        ref_lost <= 1'b0;
        else if (lost_trigger) ref_lost <= 1'b1;
    end

    assign pump_en = pump_on && !ref_lost;
    assign hold_en = hold_on && !ref_lost;

    // REFERENCE PRESENT
    logic [2:0] interval_count;
    logic       interval_step;
    logic [4:0] present_count;
    logic       interval_end;

    assign interval_end = interval_count == (locked ? 3'd3 : 3'd7);

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            lost_seen      <= 1'b0;
            interval_count <= '0;
            interval_step  <= 1'b0;
            present_count  <= '0;
        end else begin
            lost_seen <= ref_lost;
            if (ref_lost && !lost_seen) begin
                interval_count <= '0;
                interval_step  <= 1'b0;
                present_count  <= '0;
            end else if (interval_end) begin
                interval_count <= '0;
                interval_step  <= 1'b0;
                if (!(interval_step || ref_step)) present_count <= '0;
                else if (present_count != 5'd16)  present_count <= present_count + 5'd1;
            end else begin
                interval_count <= interval_count + 3'd1;
                interval_step  <= interval_step || ref_step;
            end
        end
    end
    assign ref_present = present_count == 5'd16;

    // FREQUENCY COMPARISON
    // A window of W reference periods holds W * N.f / n_int divided periods at the target.
    // The window adds n_int at each divided edge, so it holds count * n_int without a multiplier.
    logic [4:0]  n_int_held;
    logic [15:0] n_frac_held;
    logic [14:0] window_sum;
    logic [5:0]  window_steps;
    logic        long_window;
    logic [14:0] measured;
    logic [20:0] ratio_word;
    logic [33:0] target_short;
    logic [33:0] target_long;
    logic [33:0] measured_scaled;
    logic        window_done;
    logic        too_fast;
    logic        outside;

    assign measured        = window_sum + 15'(n_int_held);
    assign ratio_word      = {n_int_held, 16'd0} + 21'(n_frac_held);
    assign target_short    = 34'(ratio_word) << 6;
    assign target_long     = 34'(ratio_word) << 8;
    assign measured_scaled = 34'(measured) << 16;
    assign window_done     = ref_step && window_steps == (long_window ? 6'd63 : 6'd15);
    assign too_fast        = measured_scaled > target_short;

    // BAND CHOICE
    logic [1:0]  step;
    logic        extra_pass;
    logic        have_low;
    logic        have_high;
    logic [14:0] low_sum;
    logic [14:0] high_sum;
    logic        range_top;
    logic [3:0]  trial_band;
    logic        pick_high;
    logic [3:0]  chosen_band;
    logic [14:0] chosen_sum;
    logic [33:0] chosen_scaled;
    logic [33:0] chosen_margin;
    logic        miss_high;
    logic        miss_low;

    always_comb begin
        trial_band = band;
        if (too_fast) trial_band[step] = 1'b0;
        if (step != 2'd0) trial_band[step - 2'd1] = 1'b1;
    end

    // The nearer of the final band and the one above it, from the sum of their counts
    assign pick_high = have_high &&
                       35'(16'(low_sum) + 16'(high_sum)) << 16 < 35'(target_short) << 1;
    assign chosen_band   = pick_high ? band + 4'd1 : band;
    assign chosen_sum    = pick_high ? high_sum : low_sum;
    assign chosen_scaled = 34'(chosen_sum) << 16;
    assign chosen_margin = target_short >> MISS_SHIFT;
    assign miss_high     = chosen_band == 4'd15 && chosen_scaled + chosen_margin < target_short;
    assign miss_low      = chosen_band == 4'd0 && chosen_scaled > target_short + chosen_margin;

    assign outside = range_top ? measured_scaled < target_long : measured_scaled > target_long;

    // SEQUENCER
    logic [5:0] lock_count;
    logic [1:0] wide_count;
    logic       mash_on;
    logic       n_int_legal;
    logic       wide_seen;

    // An integer part outside 19 to 27 would wrap the modulus under the MASH swing.
    assign n_int_legal  = n_int >= N_INT_MIN && n_int <= N_INT_MAX;
    assign wide_seen    = wide_sync[1];
    assign preset_ready = settle_count == 8'(START_SETTLE_CYCLES - 1);

    // Leaving the PLL output needs a live reference, so clk_out never moves to a dead one
    assign leave = !enable && (!sel || ref_present) && state != BYPASS;

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            state        <= BYPASS;
            settle_count <= '0;
            n_int_held   <= 5'd20;
            n_frac_held  <= '0;
            band         <= BAND_BYPASS;
            preset       <= PRESET_MIDDLE;
            pump_on      <= 1'b0;
            hold_on      <= 1'b0;
            sel          <= 1'b0;
            locked       <= 1'b0;
            cal_fail     <= 1'b0;
            mash_on      <= 1'b0;
            step         <= '0;
            extra_pass   <= 1'b0;
            have_low     <= 1'b0;
            have_high    <= 1'b0;
            low_sum      <= '0;
            high_sum     <= '0;
            range_top    <= 1'b0;
            long_window  <= 1'b0;
            window_sum   <= '0;
            window_steps <= '0;
            lock_count   <= '0;
            wide_count   <= '0;
        end else if (leave) begin
            state        <= BYPASS;
            band         <= BAND_BYPASS;
            preset       <= PRESET_MIDDLE;
            pump_on      <= 1'b0;
            hold_on      <= 1'b0;
            sel          <= 1'b0;
            locked       <= 1'b0;
            cal_fail     <= 1'b0;
            mash_on      <= 1'b0;
            settle_count <= '0;
        end else if (ref_lost && state != HOLDOVER && state != FAILED) begin
            state   <= HOLDOVER;
            pump_on <= 1'b0;
            hold_on <= 1'b0;
        end else begin
            case (state)
                // The search waits for the middle preset to settle after reset or a return
                // to bypass, or the first counts would see vctrl still moving. It also waits
                // for a rate measured after that, so the first step already knows if it is slow.
                BYPASS: begin
                    n_int_held  <= n_int;
                    n_frac_held <= n_frac;
                    cal_fail    <= 1'b0;
                    if (!preset_ready) settle_count <= settle_count + 8'd1;
                    if (enable) begin
                        if (!n_int_legal) begin
                            state    <= FAILED;
                            cal_fail <= 1'b1;
                        end else if (band_manual) begin
                            state        <= MANUAL;
                            band         <= band_set;
                            settle_count <= '0;
                        end else if (preset_ready && rate_valid) begin
                            state        <= SETTLE;
                            settle_count <= '0;
                            band         <= BAND_BYPASS;
                            step         <= 2'd3;
                            extra_pass   <= 1'b0;
                            have_low     <= 1'b0;
                            have_high    <= 1'b0;
                            long_window  <= 1'b0;
                        end
                    end
                end

                MANUAL: begin
                    settle_count <= settle_count + 8'd1;
                    if (settle_count == 8'(PRESET_CYCLES - 1)) begin
                        state      <= CLOSURE;
                        preset     <= PRESET_OFF;
                        pump_on    <= 1'b1;
                        mash_on    <= 1'b1;
                        lock_count <= '0;
                    end
                end

                // Band search and range check
                SETTLE: begin
                    settle_count <= settle_count + 8'd1;
                    if (settle_count == 8'(SEARCH_SETTLE_CYCLES - 1)) state <= ALIGN;
                end

                RANGE: begin
                    settle_count <= settle_count + 8'd1;
                    if (settle_count == 8'(RANGE_SETTLE_CYCLES - 1)) begin
                        state       <= ALIGN;
                        long_window <= 1'b1;
                    end
                end

                ALIGN: begin
                    window_sum   <= '0;
                    window_steps <= '0;
                    if (ref_step) state <= COUNT;
                end

                COUNT: begin
                    if (!window_sum[14]) window_sum <= measured;
                    if (ref_step) window_steps <= window_steps + 6'd1;
                    settle_count <= '0;

                    if (window_done && long_window) begin
                        if (outside) begin
                            state    <= FAILED;
                            cal_fail <= 1'b1;
                            preset   <= PRESET_MIDDLE;
                        end else begin
                            state      <= CLOSURE;
                            preset     <= PRESET_OFF;
                            pump_on    <= 1'b1;
                            mash_on    <= 1'b1;
                            lock_count <= '0;
                        end
                    end else if (window_done && extra_pass) begin
                        state    <= CHOOSE;
                        low_sum  <= measured;
                        have_low <= 1'b1;
                    end else if (window_done) begin
                        if (too_fast) begin
                            high_sum  <= measured;
                            have_high <= 1'b1;
                        end else begin
                            low_sum  <= measured;
                            have_low <= 1'b1;
                        end
                        band <= trial_band;
                        if (step == 2'd0) begin
                            state <= CHOOSE;
                        end else begin
                            state <= SETTLE;
                            step  <= step - 2'd1;
                        end
                    end
                end

                // Band 0 is never counted when every trial was too fast
                CHOOSE: begin
                    settle_count <= '0;
                    if (!have_low) begin
                        state      <= SETTLE;
                        extra_pass <= 1'b1;
                    end else begin
                        band <= chosen_band;
                        if (miss_high || miss_low) begin
                            state     <= RANGE;
                            range_top <= miss_high;
                            preset    <= miss_high ? PRESET_TOP : PRESET_BOTTOM;
                        end else begin
                            state      <= CLOSURE;
                            preset     <= PRESET_OFF;
                            pump_on    <= 1'b1;
                            mash_on    <= 1'b1;
                            lock_count <= '0;
                        end
                    end
                end

                // Lock detection
                CLOSURE: begin
                    wide_count <= '0;
                    if (wide_seen) begin
                        lock_count <= '0;
                    end else if (lock_count == 6'(LOCK_CYCLES - 1)) begin
                        state   <= LOCKED;
                        locked  <= 1'b1;
                        hold_on <= 1'b1;
                        sel     <= 1'b1;
                    end else begin
                        lock_count <= lock_count + 6'd1;
                    end
                end

                LOCKED: begin
                    lock_count <= '0;
                    if (!wide_seen) begin
                        wide_count <= '0;
                    end else if (wide_count == 2'(UNLOCK_CYCLES - 1)) begin
                        state      <= CLOSURE;
                        locked     <= 1'b0;
                        hold_on    <= 1'b0;
                        wide_count <= '0;
                    end else begin
                        wide_count <= wide_count + 2'd1;
                    end
                end

                // Left by the return to bypass alone
                HOLDOVER, FAILED: ;

                default: state <= BYPASS;
            endcase

        end
    end

    assign using_pll = sel;

    // MODULATOR
    // The modulator sits loaded with its odd start while idle, so it runs from the seed
    // at every closure and reads zero during the search.
    logic signed [3:0] mash_out;
    logic signed [6:0] ratio;

    mash111 mash (
        .clk   (div),
        .rst_n (reset_n),
        .load  (!mash_on),
        .run   (mash_on),
        .frac  (n_frac_held),
        .out   (mash_out)
    );

    // DIVIDER RATIO
    assign ratio = $signed({2'b00, n_int_held}) + 7'(mash_out);

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n)             mod <= 5'd20;
        else if (ratio < MOD_MIN) mod <= MOD_MIN[4:0];
        else if (ratio > MOD_MAX) mod <= MOD_MAX[4:0];
        else                      mod <= ratio[4:0];
    end

endmodule
