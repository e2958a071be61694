// Lock time and loss-of-reference cases of the model bench.

`timescale 1ps / 1fs

module model_figures;

    localparam real PERIOD_PS = 25000.0;
    localparam real LOCK_LIMIT_US = 100.0;
    localparam real HOLD_US = 10.0;

    logic        ref_clk, rst_n, pll_en, band_manual, emit;
    logic [4:0]  n_int;
    logic [15:0] n_frac;
    logic [3:0]  band_set;
    real         temperature, aperture;

    logic        clk_out, locked, using_pll, ref_present, ref_lost, cal_fail;
    logic [3:0]  band;
    logic        div, ref_logic, vco_en, pump_en, hold_en, sel, used_pll, wide, ref_miss;
    logic [1:0]  preset;
    logic [4:0]  mod;
    real         error_s, vco_hz;
    int          comparisons, aperture_hits;

    waspclk_model model (.*, .temp_c (temperature), .aperture_s (aperture));

    // REFERENCE
    bit  ref_running = 1;
    bit  stop_high = 0;
    real last_rise_ps;

    initial begin
        ref_clk = 1'b0;
        forever begin
            if (!ref_running) wait (ref_running);
            ref_clk = 1'b1;
            last_rise_ps = $realtime;
            #(PERIOD_PS / 2);
            if (!ref_running && stop_high) wait (ref_running);
            ref_clk = 1'b0;
            #(PERIOD_PS / 2);
        end
    end

    function automatic real frequency();
        return model.oscillator.frequency_now();
    endfunction

    // STEPS
    task automatic power_up(int integer_part, int fraction, bit manual, int manual_band);
        ref_running = 1;
        stop_high = 0;
        pll_en = 1'b0;
        rst_n = 1'b0;
        emit = 1'b0;
        aperture = 0.0;
        n_int = integer_part;
        n_frac = fraction;
        band_manual = manual;
        band_set = manual_band;
        #1;
        model.loop_filter.set_state(0.0, 0.0);
        #200000;
        rst_n = 1'b1;
        #5000000;
        pll_en = 1'b1;
    endtask

    // Lock time in us from pll_en, or -1 if locked did not rise within the limit
    task automatic wait_lock(output real lock_us);
        real start = $realtime;
        lock_us = -1.0;
        fork : waiting
            begin wait (locked === 1'b1); lock_us = ($realtime - start) * 1e-6; end
            begin #(LOCK_LIMIT_US * 1e6); end
        join_any
        disable waiting;
    endtask

    `include "settling.svh"

    // COLD START
    // Lock time is the settling time from pll_en by the logic bench's test, not the rise of
    // locked, which comes once pulses stay under 5 ns while the loop may still be pulling in.
    task automatic cold_start(int integer_part, int fraction);
        real start, flag_us = -1.0, lock_us, drift_ns, vint_rate;
        bit  settled;
        power_up(integer_part, fraction, 0, 0);
        start = $realtime;
        fork : flag
            begin wait (locked === 1'b1); flag_us = ($realtime - start) * 1e-6; end
        join_none
        watch_settling(start, lock_us, settled, drift_ns, vint_rate);
        disable flag;
        if (locked !== 1'b1) lock_us = -1.0;
        $display("lock n_int=%0d n_frac=%0d lock_us=%.4f band=%0d cal_fail=%b flag_us=%.4f", integer_part,
                 fraction, lock_us, band, cal_fail, flag_us);
    endtask

    // LOSS OF REFERENCE
    task automatic reference_loss(bit high, int integer_part, int fraction, int manual_band);
        real lock_us, stopped_ps, flag_ps, start_hz, flag_hz, excursion, drift;
        power_up(integer_part, fraction, 1, manual_band);
        wait_lock(lock_us);
        if (lock_us < 0.0) begin
            $display("lor %s lock_us=-1", high ? "high" : "low");
            return;
        end
        #2000000;
        @(posedge ref_clk);
        if (!high) @(negedge ref_clk);
        stop_high = high;
        ref_running = 0;
        stopped_ps = last_rise_ps + PERIOD_PS;
        #(stopped_ps - $realtime);
        start_hz = frequency();
        excursion = 0.0;
        while (ref_lost !== 1'b1 && $realtime < stopped_ps + 20 * PERIOD_PS) begin
            excursion = $max(excursion, $abs(frequency() - start_hz) / start_hz);
            #50;
        end
        if (ref_lost !== 1'b1) begin
            $display("lor %s flag_periods=-1", high ? "high" : "low");
            return;
        end
        flag_ps = $realtime;
        flag_hz = frequency();
        drift = 0.0;
        while ($realtime < flag_ps + HOLD_US * 1e6) begin
            drift = $max(drift, $abs(frequency() - flag_hz) / flag_hz);
            #1000;
        end
        $display("lor %s band=%0d lock_us=%.4f flag_periods=%.4f excursion_pct=%.5f drift_pct=%.5f pump_en=%b",
                 high ? "high" : "low", band, lock_us, (flag_ps - stopped_ps) / PERIOD_PS, 100.0 * excursion,
                 100.0 * drift, pump_en);
    endtask

    // LOCKED PULSES
    // The longest lead of either sign over 10,000 comparisons of a settled loop, and how often
    // the wide flag and the missing-edge latch rose meanwhile.
    localparam int  LOCKED_COMPARISONS = 10000;
    localparam real LOCKED_SETTLE_US = 20.0;

    task automatic locked_pulses(int integer_part, int fraction, int manual_band);
        real lock_us, longest = 0.0;
        int  first, wide_count = 0, miss_count = 0;
        power_up(integer_part, fraction, 1, manual_band);
        wait_lock(lock_us);
        if (lock_us < 0.0) begin
            $display("locked lock_us=-1");
            return;
        end
        #(LOCKED_SETTLE_US * 1e6);
        first = comparisons;
        fork : counting
            forever begin @(posedge wide); wide_count++; end
            forever begin @(posedge ref_miss); miss_count++; end
            forever begin @(comparisons); longest = $max(longest, $abs(error_s)); end
        join_none
        wait (comparisons >= first + LOCKED_COMPARISONS);
        disable counting;
        $display("locked band=%0d lock_us=%.4f vctrl=%.4f hold_en=%b comparisons=%0d longest_ns=%.4f wide=%0d miss=%0d",
                 band, lock_us, model.loop_filter.ctrl_at($realtime * 1e-12), hold_en, comparisons - first,
                 longest * 1e9, wide_count, miss_count);
    endtask

    // CASES
    initial begin
        string cases, values;
        int integer_part, fraction, manual_band;
        if (!$value$plusargs("temp_c=%f", temperature)) $fatal(1, "model_figures: no +temp_c=<C>");
        if (!$value$plusargs("cases=%s", cases)) $fatal(1, "model_figures: no +cases=lock, lor or locked");
        if (!$value$plusargs("nf=%s", values)) $fatal(1, "model_figures: no +nf=<n_int>,<n_frac>[,<band>]");
        if (cases == "lock") begin
            if ($sscanf(values, "%d,%d", integer_part, fraction) != 2)
                $fatal(1, "model_figures: +nf=%s is not <n_int>,<n_frac>", values);
            cold_start(integer_part, fraction);
        end else if (cases == "lor") begin
            if ($sscanf(values, "%d,%d,%d", integer_part, fraction, manual_band) != 3)
                $fatal(1, "model_figures: +nf=%s is not <n_int>,<n_frac>,<band>", values);
            reference_loss(1, integer_part, fraction, manual_band);
            reference_loss(0, integer_part, fraction, manual_band);
        end else if (cases == "locked") begin
            if ($sscanf(values, "%d,%d,%d", integer_part, fraction, manual_band) != 3)
                $fatal(1, "model_figures: +nf=%s is not <n_int>,<n_frac>,<band>", values);
            locked_pulses(integer_part, fraction, manual_band);
        end else begin
            $fatal(1, "model_figures: unknown +cases=%s", cases);
        end
        $display("done");
        $finish;
    end

endmodule
