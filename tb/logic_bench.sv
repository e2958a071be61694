// Self-checking bench of the control logic closed around the real-number models.

`timescale 1ps / 1fs

module logic_bench;

    import waspclk_params::*;

    localparam real PERIOD_PS = 25000.0;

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

    int failures = 0;
    int cases = 0;
    string corner_names [4] = '{"tt", "ss", "ff", "fold"};
    string table_path [4];

    function automatic int corner_index(string corner);
        for (int i = 0; i < 4; i++)
            if (corner_names[i] == corner) return i;
        $fatal(1, "logic_bench: no table %s", corner);
    endfunction

    // REFERENCE
    bit  ref_running = 1;
    bit  stop_high = 0;
    real shift_ps = 0.0;             // added once to the next high phase
    real last_rise_ps;

    initial begin
        ref_clk = 1'b0;
        forever begin
            if (!ref_running) wait (ref_running);
            ref_clk = 1'b1;
            last_rise_ps = $realtime;
            #(PERIOD_PS / 2 + shift_ps);
            shift_ps = 0.0;
            if (!ref_running && stop_high) wait (ref_running);
            ref_clk = 1'b0;
            #(PERIOD_PS / 2);
        end
    end

    // OUTPUT PULSES
    bit  watching = 0;
    real shortest_ps, last_edge_ps;

    always @(clk_out)
        if (watching) begin
            if ($realtime - last_edge_ps < shortest_ps) shortest_ps = $realtime - last_edge_ps;
            last_edge_ps = $realtime;
        end

    task automatic watch_pulses();
        shortest_ps = 1e12;
        last_edge_ps = $realtime;
        watching = 1;
    endtask

    `include "settling.svh"

    // STEPS
    real start_temperature = -1e9;     // the table's own temp_c unless a case sets it
    real table_scale = 1.0;            // every VCO frequency of the table

    task automatic check(bit condition, string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic power_up(string corner, int integer_part, int fraction, bit manual, int manual_band);
        load(table_path[corner_index(corner)]);
        scale_vco(table_scale);
        temperature = start_temperature > -1000.0 ? start_temperature : waspclk_params::temp_c;
        ref_running = 1;
        pll_en = 1'b0;
        rst_n = 1'b0;
        emit = 1'b0;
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
    task automatic wait_lock(input real limit_us, output real lock_us);
        real start = $realtime;
        lock_us = -1.0;
        fork : waiting
            begin wait (locked === 1'b1); lock_us = ($realtime - start) * 1e-6; end
            begin #(limit_us * 1e6); end
        join_any
        disable waiting;
    endtask

    function automatic real nf(int integer_part, int fraction);
        return integer_part + fraction / 65536.0;
    endfunction

    // Band that an exact comparison at the middle preset picks, and whether the neighbour also fits
    function automatic int nearest_band(real ratio);
        real goal = ratio * fref_hz, best = 1e30, distance;
        int pick = 0;
        for (int b = 0; b < BANDS; b++) begin
            distance = vco_frequency(b, preset_v[2]) - goal;
            distance = distance < 0.0 ? -distance : distance;
            if (distance < best) begin best = distance; pick = b; end
        end
        return pick;
    endfunction

    function automatic bit band_accepted(int got, real ratio);
        int pick = nearest_band(ratio);
        real goal = ratio * fref_hz;
        real mine, theirs;
        if (got == pick) return 1;
        if (got != pick - 1 && got != pick + 1) return 0;
        mine = vco_frequency(pick, preset_v[2]) - goal;
        theirs = vco_frequency(got, preset_v[2]) - goal;
        mine = mine < 0.0 ? -mine : mine;
        theirs = theirs < 0.0 ? -theirs : theirs;
        return theirs - mine < 0.016 * goal;
    endfunction

    // CASE 1: COLD START
    task automatic cold_start(string corner, int integer_part, int fraction);
        real start, flag_us = -1.0, lock_us = -1.0, drift_ns, vint_rate, mean_ns;
        bit  settled;
        power_up(corner, integer_part, fraction, 0, 0);
        start = $realtime;
        fork : flag
            begin wait (locked === 1'b1); flag_us = ($realtime - start) * 1e-6; end
        join_none

        watch_settling(start, lock_us, settled, drift_ns, vint_rate);
        disable flag;
        mean_ns = error_mean(WINDOW / 2) * 1e9;

        check(locked === 1'b1 && settled,
              $sformatf("cold start %s N.f %.5f: locked %b, settled %0d at 40 us", corner,
                        nf(integer_part, fraction), locked, settled));
        check(band_accepted(band, nf(integer_part, fraction)),
              $sformatf("cold start %s N.f %.5f: band %0d, exact comparison gives %0d", corner,
                        nf(integer_part, fraction), band, nearest_band(nf(integer_part, fraction))));
        check(cal_fail === 1'b0, $sformatf("cold start %s: cal_fail set", corner));
        $display({"cold_start %s nf=%.5f band=%0d expected=%0d flag_us=%.2f lock_us=%.2f locked=%b settled=%0d ",
                  "mean_ns=%.3f drift_ns=%.3f vint_mv_per_us=%.3f"}, corner, nf(integer_part, fraction), band,
                 nearest_band(nf(integer_part, fraction)), flag_us, lock_us, locked, settled, mean_ns, drift_ns,
                 vint_rate);
    endtask

    // Band 8 runs at 0.87 of the reference after division by 25, so the first step must go up.
    task automatic slow_count();
        int first_band, second_band;
        power_up("fold", 25, 0, 0, 0);
        first_band = band;
        wait (band != first_band || cal_fail === 1'b1);
        second_band = band;
        check(first_band == 8 && second_band > 8,
              $sformatf("slow divided clock: search went from band %0d to %0d", first_band, second_band));
        $display("slow_count first=%0d second=%0d", first_band, second_band);
    endtask

    // Stops the reference high or low and returns the reference periods from the first
    // missing rising edge to ref_lost, or -1 if it did not come within 20 periods.
    task automatic stop_reference(bit high, output real flag_periods);
        real stopped_ps;
        @(posedge ref_clk);
        if (!high) @(negedge ref_clk);
        stop_high = high;
        ref_running = 0;
        stopped_ps = last_rise_ps + PERIOD_PS;
        fork : flag
            wait (ref_lost === 1'b1);
            #(20 * PERIOD_PS);
        join_any
        disable flag;
        flag_periods = ref_lost === 1'b1 ? ($realtime - stopped_ps) / PERIOD_PS : -1.0;
    endtask

    // CASE 2: REFERENCE LOSS AND RETURN
    task automatic reference_loss(bit high);
        real  lock_us, flag_periods;
        logic lost_held, pump_held;
        power_up("tt", 22, 32768, 0, 0);
        wait_lock(40.0, lock_us);
        #2000000;
        stop_reference(high, flag_periods);
        #2000000;
        lost_held = ref_lost;
        pump_held = pump_en;
        check(lock_us >= 0.0, $sformatf("reference loss (%s): no lock before the stop", high ? "high" : "low"));
        check(ref_lost === 1'b1 && pump_en === 1'b0,
              $sformatf("reference loss (%s): ref_lost %b pump_en %b", high ? "high" : "low", ref_lost, pump_en));
        check(flag_periods >= 0.0 && flag_periods <= 3.0,
              $sformatf("reference loss (%s): flag after %.2f periods", high ? "high" : "low", flag_periods));

        emit = 1'b1;
        watch_pulses();
        ref_running = 1;
        #2000000;
        pll_en = 1'b0;
        #3000000;
        watching = 0;
        emit = 1'b0;
        check(using_pll === 1'b0 && used_pll === 1'b0,
              $sformatf("reference return (%s): using_pll %b used_pll %b", high ? "high" : "low", using_pll, used_pll));
        check(shortest_ps >= 400.0,
              $sformatf("reference return (%s): shortest output pulse %.0f ps", high ? "high" : "low", shortest_ps));
        $display("reference_loss %s flag_periods=%.2f ref_lost=%b pump_en=%b shortest_ps=%.0f using_pll=%b",
                 high ? "high" : "low", flag_periods, lost_held, pump_held, shortest_ps, using_pll);
    endtask

    // CASE 3: NO BAND
    task automatic no_band();
        power_up("tt", 30, 0, 0, 0);
        #10000000;
        check(cal_fail === 1'b1 && using_pll === 1'b0 && sel === 1'b0,
              $sformatf("N.f 30.0: cal_fail %b using_pll %b", cal_fail, using_pll));
        $display("no_band nf=30.0 cal_fail=%b using_pll=%b", cal_fail, using_pll);

        power_up("ss", 27, 58982, 0, 0);
        #40000000;
        check(cal_fail === 1'b1 && band == 4'd15 && using_pll === 1'b0,
              $sformatf("N.f 27.9 at ss: cal_fail %b band %0d using_pll %b", cal_fail, band, using_pll));
        $display("no_band nf=27.9 corner=ss cal_fail=%b band=%0d using_pll=%b", cal_fail, band, using_pll);
    endtask

    // REVIEW CASES
    // Cycles count divided edges from the first reference edge on the new phase, and each is
    // read 1 ps after the edge so that the logic's own update at that edge is seen.
    task automatic phase_step(real step_ps);
        real   lock_us;
        int    cycles_to_drop = -1, cycles_to_lost = -1, first;
        string widths = "", seen = "";
        power_up("tt", 22, 32768, 0, 0);
        wait_lock(40.0, lock_us);
        #2000000;
        @(negedge ref_clk);
        first = comparisons + 2;
        fork : widths_after
            forever begin
                @(comparisons);
                if (comparisons >= first && comparisons < first + 10)
                    widths = {widths, widths == "" ? "" : ",", $sformatf("%.1f", error_s * 1e9)};
            end
        join_none
        shift_ps = step_ps;
        @(posedge ref_clk);
        @(posedge ref_clk);
        for (int i = 1; i <= 12; i++) begin
            @(posedge div);
            #1;
            seen = {seen, model.ctrl.wide_sync[1] === 1'b1 ? "1" : "0"};
            if (locked !== 1'b1 && cycles_to_drop < 0) cycles_to_drop = i;
            if (ref_lost === 1'b1 && cycles_to_lost < 0) cycles_to_lost = i;
        end
        #(10 * PERIOD_PS);
        disable widths_after;
        $display("R4 step_ns=%+.0f locked_drop_cycles=%0d ref_lost_cycles=%0d widths_ns=%s wide_seen=%s",
                 step_ps / 1000.0, cycles_to_drop, cycles_to_lost, widths, seen);
    endtask

    task automatic enable_in_holdover(real delay_ps, string name);
        real lock_us;
        bit  stayed = 1;
        power_up("tt", 22, 32768, 0, 0);
        wait_lock(40.0, lock_us);
        #2000000;
        @(negedge ref_clk);
        stop_high = 0;
        ref_running = 0;
        wait (ref_lost === 1'b1);
        #(delay_ps);
        pll_en = 1'b0;
        emit = 1'b1;
        repeat (400) begin
            #5000;
            if (using_pll !== 1'b1) stayed = 0;
        end
        emit = 1'b0;
        ref_running = 1;
        $display("%s delay_ns=%.0f using_pll_stayed=%0d", name, delay_ps / 1000.0, stayed);
    endtask

    // The divided clock leads by 15 ns from the middle of the lock count. Clean cycles are the
    // comparisons from the last pulse that set wide to the rise of locked.
    task automatic closure_step(real step_ps);
        int  at_step, clean = 0, wide_pulses = 0, after = -1, lowest = 64;
        bit  counting = 0;
        power_up("tt", 22, 32768, 0, 0);
        wait (model.ctrl.state == model.ctrl.CLOSURE && model.ctrl.lock_count == 6'd40);
        @(negedge ref_clk);
        at_step = comparisons;
        shift_ps = step_ps;
        fork : watch
            forever begin @(model.pump.wide_generation); clean = 0; wide_pulses++; counting = 1; end
            forever begin @(comparisons); clean++; end
            begin
                wait (locked === 1'b1);
                after = comparisons - at_step;
                lowest = clean;
            end
            #40000000;
        join_any
        disable watch;
        $display("R4 closure step_ns=%+.0f wide_pulses=%0d locked_after_cycles=%0d clean_cycles=%0d locked=%b",
                 step_ps / 1000.0, wide_pulses, after, counting ? lowest : -1, locked);
    endtask

    // False flags and aperture hits from pll_en over a search and 1 ms of lock
    task automatic long_lock(int integer_part, int fraction);
        real lock_us;
        int  false_flags = 0, hits;
        power_up("tt", integer_part, fraction, 0, 0);
        hits = aperture_hits;
        fork : run
            forever begin @(posedge ref_lost); false_flags++; end
            begin
                wait_lock(40.0, lock_us);
                #1000000000;
            end
        join_any
        disable run;
        $display("C2 lock nf=%.5f lock_us=%.2f false_ref_lost=%0d aperture_hits=%0d locked=%b",
                 nf(integer_part, fraction), lock_us, false_flags, aperture_hits - hits, locked);
    endtask

    // False flags and aperture hits from pll_en to closure over several starts, with the
    // divided clock of each count
    task automatic search_aperture(string corner, real scale, int integer_part, int fraction, int starts);
        int  false_flags = 0, hits = 0, accepted = 0, at_start;
        real slowest = 1e30, fastest = 0.0;
        table_scale = scale;
        repeat (starts) begin
            power_up(corner, integer_part, fraction, 0, 0);
            at_start = aperture_hits;
            fork : run
                forever begin @(posedge ref_lost); false_flags++; end
                forever begin
                    wait (model.ctrl.state == model.ctrl.COUNT);
                    repeat (4) @(posedge div);
                    if (vco_hz / mod < slowest) slowest = vco_hz / mod;
                    if (vco_hz / mod > fastest) fastest = vco_hz / mod;
                    wait (model.ctrl.state != model.ctrl.COUNT);
                end
                wait (pump_en === 1'b1 || cal_fail === 1'b1);
                #60000000;
            join_any
            disable run;
            hits += aperture_hits - at_start;
            accepted += band_accepted(band, nf(integer_part, fraction)) && cal_fail === 1'b0;
        end
        table_scale = 1.0;
        $display({"C2 search corner=%s scale=%.2f nf=%.5f starts=%0d div_mhz=%.1f..%.1f bands_accepted=%0d ",
                  "false_ref_lost=%0d aperture_hits=%0d"}, corner, scale, nf(integer_part, fraction), starts,
                 slowest * 1e-6, fastest * 1e-6, accepted, false_flags, hits);
    endtask

    task automatic loss_in_closure(bit high);
        real  flag_periods;
        logic was_locked;
        power_up("tt", 22, 32768, 0, 0);
        wait (pump_en === 1'b1);
        #300000;
        was_locked = locked;
        stop_reference(high, flag_periods);
        #1000;
        $display("S4 stopped=%s flag_periods=%.2f locked_at_stop=%b pump_en=%b",
                 high ? "high" : "low", flag_periods, was_locked, pump_en);
    endtask

    // Control voltage at which the band runs at goal_hz, found by bisection in the window
    function automatic real control_for(int band_now, real goal_hz);
        real low = window_min, high = window_max, middle;
        repeat (40) begin
            middle = (low + high) / 2.0;
            if (vco_frequency(band_now, middle) < goal_hz) low = middle;
            else high = middle;
        end
        return middle;
    endfunction

    // The holdover frequency is moved 1 % by shifting both filter nodes along the band's table,
    // upwards unless the band cannot reach it inside the window.
    task automatic holdover_return();
        real lock_us, flag_periods, goal_hz, held_v, offset_pct;
        power_up("ss", 22, 32768, 0, 0);
        wait_lock(40.0, lock_us);
        #2000000;
        stop_reference(0, flag_periods);
        goal_hz = nf(22, 32768) * fref_hz;
        held_v = vco_frequency(band, window_max) > 1.01 * goal_hz ? control_for(band, 1.01 * goal_hz)
                                                                 : control_for(band, 0.99 * goal_hz);
        model.loop_filter.set_state(held_v, held_v);
        repeat (2) @(posedge div);
        offset_pct = (vco_hz / goal_hz - 1.0) * 100.0;

        emit = 1'b1;
        watch_pulses();
        ref_running = 1;
        #2000000;
        pll_en = 1'b0;
        #3000000;
        watching = 0;
        emit = 1'b0;
        $display("C3 corner=ss holdover_offset_pct=%+.2f flag_periods=%.2f bypass=%0d shortest_ps=%.0f",
                 offset_pct, flag_periods, using_pll === 1'b0 && used_pll === 1'b0, shortest_ps);
    endtask

    task automatic loss_in_search(bit high);
        real  flag_periods, period_ns;
        logic fast_window;
        power_up("ss", 25, 0, 0, 0);
        wait (model.ctrl.state == model.ctrl.COUNT);
        #1000000;
        period_ns = mod / vco_hz * 1e9;
        fast_window = !model.ctrl.slow;
        stop_reference(high, flag_periods);
        $display("C6 corner=ss nf=25.0 stopped=%s band=%0d div_period_ns=%.1f slow=%b flag_periods=%.2f pump_en=%b sel=%b",
                 high ? "high" : "low", band, period_ns, !fast_window, flag_periods, pump_en, sel);
    endtask

    // Temperature climbs in 1 C steps from -40 C to 125 C after lock.
    task automatic temperature_drift(real ramp_us);
        real  lock_us, start_v, start_hz;
        int   drops = 0, flags = 0;
        start_temperature = -40.0;
        power_up("tt", 22, 32768, 0, 0);
        start_temperature = -1e9;
        wait_lock(40.0, lock_us);
        #2000000;
        start_v = model.loop_filter.ctrl_at($realtime * 1e-12);
        start_hz = vco_hz;
        fork : ramp
            forever begin @(negedge locked); drops++; end
            forever begin @(posedge ref_lost); flags++; end
            while (temperature < 125.0) begin
                #(ramp_us * 1e6 / 165.0);
                temperature += 1.0;
            end
        join_any
        #2000000;
        disable ramp;
        $display({"S2 corner=tt ramp_us=%.0f lock_us=%.2f band=%0d vctrl_start=%.3f vctrl_end=%.3f ",
                  "locked_drops=%0d ref_lost_flags=%0d locked=%b"}, ramp_us, lock_us, band, start_v,
                 model.loop_filter.ctrl_at($realtime * 1e-12), drops, flags, locked);
    endtask

    // RUN
    initial begin
        string text;
        foreach (corner_names[i]) begin
            if (!$value$plusargs({"table_", corner_names[i], "=%s"}, text))
                $fatal(1, "logic_bench: no +table_%s=<path>", corner_names[i]);
            table_path[i] = text;
        end
        aperture = 150e-12;

        for (int i = 0; i < 3; i++) begin
            cold_start(corner_names[i], 20, 0);
            cold_start(corner_names[i], 22, 32768);
            cold_start(corner_names[i], 24, 58982);
            cold_start(corner_names[i], 25, 0);
        end
        slow_count();
        cases++;

        reference_loss(1);
        reference_loss(0);
        cases++;

        no_band();
        cases++;

        phase_step(10000.0);
        phase_step(-10000.0);
        closure_step(15000.0);
        enable_in_holdover(0.0, "R5");
        enable_in_holdover(5000.0, "S5");
        loss_in_closure(1);
        loss_in_closure(0);
        holdover_return();
        loss_in_search(1);
        loss_in_search(0);
        temperature_drift(200.0);
        search_aperture("ff", 1.0, 24, 58982, 6);
        search_aperture("ff", 1.25, 19, 32768, 6);
        if (!$test$plusargs("short")) begin
            long_lock(20, 34816);
            long_lock(24, 58982);
        end

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
