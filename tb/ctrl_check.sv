`timescale 1ns / 1ps

module ctrl_check;

    localparam int  PRESET_CYCLES = 8;
    localparam real REF_PERIOD    = 25.0;

    logic        div = 1'b0;
    logic        \ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        pll_en = 1'b0;
    logic [4:0]  n_int = 5'd24;
    logic [15:0] n_frac = 16'd58982;
    logic        band_manual = 1'b0;
    logic [3:0]  band_set = 4'd12;
    logic        wide = 1'b0;
    logic        ref_miss = 1'b0;

    logic [4:0]  mod;
    logic [3:0]  band;
    logic        vco_en;
    logic        pump_en;
    logic [1:0]  preset;
    logic        hold_en;
    logic        sel;
    logic        locked;
    logic        ref_lost;
    logic        ref_present;
    logic        cal_fail;
    logic        using_pll;

    real skew_ns [2]   = '{0.4, 1.0};
    real fixed_mhz [4] = '{22.3, 31.7, 52.1, 68.3};
    int  passed = 0;
    int  failed = 0;
    time last_rise = 0;
    bit  watch_x = 1'b0;

    // COUNTER STAGE DELAY
    // One Gray bit moves at each falling edge, so a clock-to-output delay on every counter
    // stage is modelled by delaying the falling edge by the delay of the stage that moves.
    real  stage_delay = 0.0;   // stage k switches (k + 1) times this after the edge
    logic ref_counted = 1'b0;
    logic [2:0] gray_before = 3'bx;
    int   gray_jumps = 0;

    function automatic int moving_stage();
        logic [2:0] binary;
        logic [2:0] next;
        binary = {dut.ref_gray[2], ^dut.ref_gray[2:1], ^dut.ref_gray};
        next   = binary + 3'd1;
        next   = (next ^ (next >> 1)) ^ dut.ref_gray;
        return next[0] ? 0 : next[1] ? 1 : 2;
    endfunction

    always @(\ref ) begin
        if (\ref === 1'b0 && stage_delay > 0.0)
            ref_counted <= #(stage_delay * (moving_stage() + 1)) 1'b0;
        else
            ref_counted <= \ref ;
    end

    // Icarus miscounts $countones on an expression, so the moved bits are added by hand.
    always @(dut.ref_gray) begin
        logic [2:0] moved;
        moved = dut.ref_gray ^ gray_before;
        if (rst_n === 1'b1 && ^gray_before !== 1'bx && moved[0] + moved[1] + moved[2] != 2'd1)
            gray_jumps++;
        gray_before = dut.ref_gray;
    end

    waspclk_ctrl #(
        .PRESET_CYCLES (PRESET_CYCLES)
    ) dut (.*, .\ref (ref_counted));

    // TOP WITH THE REGISTER BLOCK
    // It shares the clocks, reset and wide with dut, and the loop follows it while drive_top is set.
    logic        reg_clk = 1'b0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [4:0]  top_mod;
    logic [3:0]  top_band;
    logic        top_vco_en;
    logic        top_pump_en;
    logic [1:0]  top_preset;
    logic        top_hold_en;
    logic        top_sel;
    bit          drive_top = 1'b0;
    real         reg_period = 19.3;

    waspclk_logic top (
        .div       (div),
        .\ref      (ref_counted),
        .rst_n     (rst_n),
        .wide      (wide),
        .ref_miss  (ref_miss),
        .reg_clk   (reg_clk),
        .reg_write (reg_write),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .mod       (top_mod),
        .band      (top_band),
        .vco_en    (top_vco_en),
        .pump_en   (top_pump_en),
        .preset    (top_preset),
        .hold_en   (top_hold_en),
        .sel       (top_sel)
    );

    initial forever #(reg_period / 2.0) reg_clk = ~reg_clk;

    logic [4:0] loop_mod;
    logic [3:0] loop_band;
    logic [1:0] loop_preset;
    logic       loop_pump;

    assign loop_mod    = drive_top ? top_mod : mod;
    assign loop_band   = drive_top ? top_band : band;
    assign loop_preset = drive_top ? top_preset : preset;
    assign loop_pump   = drive_top ? top_pump_en : pump_en;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, message);
        end
    endtask

    // REFERENCE
    bit  ref_running = 1'b1;
    bit  ref_stop_high = 1'b0;
    real ref_first_missing = 0.0;

    initial begin
        #5;
        forever begin
            if (!ref_running) begin
                ref_first_missing = $realtime;
                wait (ref_running);
            end
            \ref = 1'b1;
            #(REF_PERIOD / 2.0);
            if (!ref_running && ref_stop_high) begin
                ref_first_missing = $realtime;
                wait (ref_running);
            end
            \ref = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    // VCO AND DIVIDER
    // Bands are 3 % apart, and the window moves the frequency 0.2 /V about 0.85 V.
    real corner_scale = 1.0;
    real vctrl = 0.85;
    bit  aligned = 1'b0;
    bit  vctrl_frozen = 1'b0;
    bit  align_request = 1'b0;
    real fixed_period = 0.0;

    function automatic real vco_mhz(input int code, input real control);
        return corner_scale * 695.7 * (1.03 ** code) * (1.0 + 0.2 * (control - 0.85));
    endfunction

    // The top's target is the ratio its sequencer holds, whatever was written since
    function automatic real target_mhz();
        if (drive_top) return 40.0 * (top.ctrl.n_int_held + top.ctrl.n_frac_held / 65536.0);
        return 40.0 * (n_int + n_frac / 65536.0);
    endfunction

    initial begin
        real period;
        #1;
        forever begin
            if (align_request) begin
                @(posedge \ref );
                #0.3;
                align_request = 1'b0;
                aligned = 1'b1;
            end
            if (aligned)          period = REF_PERIOD;
            else if (fixed_period > 0.0) period = fixed_period;
            else if (^loop_mod === 1'bx) period = 20.0 * 1000.0 / vco_mhz(loop_band === 4'bx ? 8 : loop_band, vctrl);
            else                  period = loop_mod * 1000.0 / vco_mhz(loop_band, vctrl);
            div = 1'b1;
            #(period / 2.0);
            div = 1'b0;
            #(period / 2.0);
        end
    end

    // LOOP
    // The control voltage follows the preset taps, and with the pump on it settles towards
    // the target over about 30 divided cycles. wide is high while the error exceeds 0.4 %.
    bit force_wide = 1'b0;

    always @(posedge div) begin
        real goal;
        if (vctrl_frozen)          ;
        else if (loop_preset === 2'b01) vctrl = 0.45;
        else if (loop_preset === 2'b10) vctrl = 0.85;
        else if (loop_preset === 2'b11) vctrl = 1.25;
        else if (loop_pump === 1'b1 && !aligned) begin
            goal = 0.85 + (target_mhz() / vco_mhz(loop_band, 0.85) - 1.0) / 0.2;
            if (goal > 1.25) goal = 1.25;
            if (goal < 0.45) goal = 0.45;
            vctrl = vctrl + 0.03 * (goal - vctrl);
        end
        wide <= force_wide ||
                (loop_pump === 1'b1 && !aligned &&
                 (vco_mhz(loop_band, vctrl) / target_mhz() - 1.0 > 0.004 ||
                  vco_mhz(loop_band, vctrl) / target_mhz() - 1.0 < -0.004));
    end

    // OUTPUT MONITORS
    always @(posedge div) last_rise = $time;

    always @(mod) if (watch_x) check($time == last_rise, $sformatf("mod changed to %0d off a div edge", mod));

    // Icarus returns 1 from $isunknown on a known concatenation, so test the parity instead.
    function automatic bit known_outputs();
        return (^{mod, band, vco_en, pump_en, preset, hold_en, sel, locked, ref_lost, ref_present,
                  cal_fail, using_pll}) !== 1'bx;
    endfunction

    function automatic bit known_top_outputs();
        return (^{top_mod, top_band, top_vco_en, top_pump_en, top_preset, top_hold_en, top_sel,
                  reg_rdata}) !== 1'bx;
    endfunction

    always @(negedge div) if (watch_x) check(known_outputs(), "unknown output");
    always @(negedge div) if (watch_x) check(known_top_outputs(), "unknown output of waspclk_logic");

    bit  watch_lost = 1'b1;
    always @(posedge ref_lost) if (watch_lost) begin
        check(1'b0, "false ref_lost");
        $display("  in %s on band %0d, slow %b", dut.state.name(), band, dut.slow);
    end

    always @(posedge top.ctrl.ref_lost) if (watch_lost) begin
        check(1'b0, "false ref_lost in waspclk_logic");
        $display("  in %s on band %0d, slow %b", top.ctrl.state.name(), top_band, top.ctrl.slow);
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge div);
    endtask

    task automatic expect_bypass(input string phase);
        check(band == 4'd8 && preset == 2'b10 && !pump_en && !hold_en && !sel && !using_pll,
              $sformatf("%s: band %0d preset %b pump_en %b", phase, band, preset, pump_en));
        check(mod == n_int, $sformatf("%s: mod %0d with n_int %0d", phase, mod, n_int));
    endtask

    task automatic leave(input string phase);
        pll_en = 1'b0;
        aligned = 1'b0;
        force_wide = 1'b0;
        cycles(5);
        expect_bypass(phase);
        check(!ref_lost && !cal_fail && !locked, $sformatf("%s: flags not cleared", phase));
    endtask

    // Band that an exact comparison at the preset picks, the nearer of the pair around the target
    function automatic int exact_band();
        int below = -1;
        for (int code = 0; code < 16; code++)
            if (vco_mhz(code, 0.85) <= target_mhz()) below = code;
        if (below < 0)   return 0;
        if (below == 15) return 15;
        if (vco_mhz(below + 1, 0.85) - target_mhz() < target_mhz() - vco_mhz(below, 0.85))
            return below + 1;
        return below;
    endfunction

    function automatic real band_error(input int code);
        return (vco_mhz(code, 0.85) - target_mhz()) / target_mhz();
    endfunction

    // Wait for the pump to start, counting the cycles spent on the new band with vctrl preset
    task automatic closure(input string phase);
        int settle = 0;

        while (!pump_en && settle < 40) begin
            cycles(1);
            if (band == band_set) begin
                settle++;
                check(preset == 2'b10 && !pump_en || pump_en && preset == 2'b00,
                      $sformatf("%s: preset %b pump_en %b while settling", phase, preset, pump_en));
            end
        end
        check(settle == PRESET_CYCLES + 1, $sformatf("%s: preset held %0d cycles", phase, settle - 1));
        check(dut.mash.acc1[0] == 1'b1 && dut.mash.acc2 == '0 && dut.mash.acc3 == '0,
              $sformatf("%s: first accumulator not odd", phase));
        check(preset == 2'b00 && pump_en && !hold_en && band == band_set,
              $sformatf("%s: preset %b pump_en %b hold_en %b band %0d",
                        phase, preset, pump_en, hold_en, band));
    endtask

    // Search from pll_en to the pump starting, then lock
    task automatic cold_start(input string phase, output int chosen, output real lock_us);
        realtime start = $realtime;
        int      guard = 0;

        pll_en = 1'b1;
        while (!pump_en && !cal_fail && guard < 20000) begin
            cycles(1);
            guard++;
            if (dut.state == dut.COUNT || dut.state == dut.SETTLE)
                check(mod == n_int && preset == 2'b10 || dut.long_window,
                      $sformatf("%s: mod %0d preset %b during search", phase, mod, preset));
        end
        chosen = band;
        check(pump_en && !cal_fail, $sformatf("%s: no closure, cal_fail %b", phase, cal_fail));
        check(dut.mash.acc1[0] == 1'b1 && dut.mash.acc2 == '0,
              $sformatf("%s: first accumulator not odd", phase));
        guard = 0;
        while (!locked && guard < 4000) begin
            cycles(1);
            guard++;
            check(locked || !sel && !hold_en, $sformatf("%s: sel or hold_en before lock", phase));
        end
        lock_us = ($realtime - start) / 1000.0;
        check(locked && sel && hold_en && using_pll && pump_en && preset == 2'b00,
              $sformatf("%s: locked %b sel %b hold_en %b", phase, locked, sel, hold_en));
    endtask

    // Stop the reference in lock and time the flag from the first missing edge
    task automatic lose_reference(input bit stop_high, input string phase, output real periods);
        realtime flagged;

        align_request = 1'b1;
        wait (aligned);
        cycles(200);
        check(!ref_lost && ref_present, $sformatf("%s: ref_present low in lock", phase));

        watch_lost = 1'b0;
        ref_stop_high = stop_high;
        if (stop_high) @(posedge \ref );
        else           @(negedge \ref );
        #1 ref_running = 1'b0;
        @(posedge ref_lost);
        flagged = $realtime;
        periods = (flagged - ref_first_missing) / REF_PERIOD;
        cycles(1);
        check(periods <= 3.0, $sformatf("%s: flag %.2f periods after the first missing edge",
                                        phase, periods));
        check(!pump_en && !hold_en && sel && using_pll && locked,
              $sformatf("%s: pump_en %b hold_en %b sel %b", phase, pump_en, hold_en, sel));

        // pll_en low with the reference still missing keeps clk_out on the PLL
        #5 pll_en = 1'b0;
        cycles(200);
        check(sel && using_pll && ref_lost && !ref_present && !pump_en,
              $sformatf("%s: sel %b ref_present %b with the reference missing", phase, sel, ref_present));

        // Back in bypass 16 intervals after the reference returns
        ref_running = 1'b1;
        cycles(16 * 4 - 2);
        check(sel, $sformatf("%s: left the PLL before 16 intervals", phase));
        cycles(16 * 4 + 8);
        expect_bypass({phase, " return"});
        check(!ref_lost && ref_present, $sformatf("%s: ref_lost %b ref_present %b after return",
                                                  phase, ref_lost, ref_present));
        aligned = 1'b0;
        watch_lost = 1'b1;
    endtask

    // REGISTER PORT
    localparam logic [2:0]  ADDRESS_CONTROL = 3'd0;
    localparam logic [2:0]  ADDRESS_N_INT   = 3'd1;
    localparam logic [2:0]  ADDRESS_N_FRAC  = 3'd2;
    localparam logic [2:0]  ADDRESS_BAND    = 3'd3;
    localparam logic [2:0]  ADDRESS_STATUS  = 3'd4;
    localparam logic [15:0] LOCKED      = 16'h0001;
    localparam logic [15:0] CAL_FAIL    = 16'h0002;
    localparam logic [15:0] REF_LOST    = 16'h0004;
    localparam logic [15:0] REF_PRESENT = 16'h0008;
    localparam logic [15:0] USING_PLL   = 16'h0010;
    localparam logic [15:0] PENDING     = 16'h0020;

    task automatic write_register(input logic [2:0] address, input logic [15:0] value);
        @(negedge reg_clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge reg_clk);
        reg_write = 1'b0;
    endtask

    // The read data is registered, so it is taken one port cycle after the address
    task automatic read_register(input logic [2:0] address, output logic [15:0] value);
        @(negedge reg_clk);
        reg_addr = address;
        @(negedge reg_clk);
        value = reg_rdata;
    endtask

    function automatic logic [15:0] status_word(input logic [3:0] code, input logic [15:0] flags);
        return {4'd0, code, 8'd0} | flags;
    endfunction

    // The status the top's own sequencer shows now, for a check that the case is where it seems
    function automatic logic [15:0] status_now();
        return status_word(top.ctrl.band,
                           (top.ctrl.locked ? LOCKED : '0) | (top.ctrl.cal_fail ? CAL_FAIL : '0) |
                           (top.ctrl.ref_lost ? REF_LOST : '0) |
                           (top.ctrl.ref_present ? REF_PRESENT : '0) |
                           (top.ctrl.using_pll ? USING_PLL : '0));
    endfunction

    // The read waits out the crossing, a launch flop and two port flops, and the sequencer
    // must show the same status before and after it.
    task automatic expect_status(input string phase, input logic [15:0] expected);
        logic [15:0] shown;
        logic [15:0] value;
        shown = status_now();
        cycles(2);
        repeat (3) @(posedge reg_clk);
        read_register(ADDRESS_STATUS, value);
        check(shown == expected && status_now() == expected,
              $sformatf("%s: sequencer shows status %h then %h, case expects %h",
                        phase, shown, status_now(), expected));
        check(value == expected, $sformatf("%s: STATUS read %h, expected %h", phase, value, expected));
        $display("%s: STATUS read %h", phase, value);
    endtask

    // The behavioural loop holds frequency but not phase, so ref_present can drop in lock as
    // the divided edges drift across the reference steps. A read in lock aligns them first.
    task automatic expect_status_aligned(input string phase, input logic [15:0] expected);
        align_request = 1'b1;
        wait (aligned);
        cycles(200);
        expect_status(phase, expected);
        aligned = 1'b0;
    endtask

    // Reads STATUS until the masked bits match, up to the given number of reads
    task automatic poll_status(input string phase, input logic [15:0] mask, input logic [15:0] expected,
                               input int reads);
        logic [15:0] value;
        int          count = 0;
        do begin
            read_register(ADDRESS_STATUS, value);
            count++;
        end while ((value & mask) != expected && count < reads);
        check((value & mask) == expected, $sformatf("%s: STATUS %h after %0d reads, wanted %h under %h",
                                                    phase, value, count, expected, mask));
    endtask

    task automatic wait_top_lock(input string phase);
        int guard = 0;
        while (!top.ctrl.locked && guard < 20000) begin
            cycles(1);
            guard++;
        end
        check(top.ctrl.locked, $sformatf("%s: waspclk_logic did not lock", phase));
    endtask

    task automatic mean_ratio(input int count, output real ratio);
        int sum = 0;
        repeat (count) begin
            @(negedge div);
            sum += top_mod;
        end
        ratio = real'(sum) / count;
    endtask

    task automatic stop_top(input string phase);
        write_register(ADDRESS_CONTROL, 16'h0000);
        poll_status(phase, 16'hFFFF, status_word(4'd8, REF_PRESENT), 400);
    endtask

    // Lock at N.f 22.5, write N.f 24.9 and manual band 12 in lock, then restart
    task automatic write_in_lock(input string phase);
        real ratio_before;
        real ratio_during;
        real ratio_after;
        int  band_before;
        int  drops = 0;
        int  moves = 0;

        write_register(ADDRESS_BAND, 16'h0008);
        write_register(ADDRESS_N_INT, 16'd22);
        write_register(ADDRESS_N_FRAC, 16'd32768);
        write_register(ADDRESS_CONTROL, 16'h0001);
        wait_top_lock(phase);
        cycles(100);
        band_before = top_band;
        check(band_before == exact_band() ||
              (band_before == exact_band() + 1 || band_before == exact_band() - 1) &&
              $abs(band_error(band_before)) - $abs(band_error(exact_band())) < 1.0 / 64.0,
              $sformatf("%s: band %0d, exact %0d", phase, band_before, exact_band()));
        mean_ratio(4096, ratio_before);
        expect_status_aligned({phase, ", locked"}, status_word(band_before, LOCKED | REF_PRESENT | USING_PLL));

        fork : watch
            forever begin @(negedge top.ctrl.locked); drops++; end
            forever begin @(top_band); moves++; end
        join_none
        write_register(ADDRESS_N_INT, 16'd24);
        write_register(ADDRESS_N_FRAC, 16'd58982);
        write_register(ADDRESS_BAND, 16'h001C);
        poll_status({phase, ", write in lock"}, PENDING, '0, 40);
        check(top.registers.n_int == 5'd24 && top.registers.n_frac == 16'd58982 &&
              top.registers.band_manual && top.registers.band_set == 4'd12,
              $sformatf("%s: the write did not reach the divided clock", phase));
        mean_ratio(4096, ratio_during);
        disable watch;
        check(drops == 0 && moves == 0 && top.ctrl.locked,
              $sformatf("%s: %0d lock drops and %0d band moves after the write", phase, drops, moves));
        check($abs(ratio_before - 22.5) < 0.002 && $abs(ratio_during - 22.5) < 0.002,
              $sformatf("%s: ratio %.4f before and %.4f after the write in lock", phase,
                        ratio_before, ratio_during));

        // Restart as software must, waiting for pending and using_pll low between the writes
        write_register(ADDRESS_CONTROL, 16'h0000);
        poll_status({phase, ", restart"}, PENDING | USING_PLL, '0, 400);
        write_register(ADDRESS_CONTROL, 16'h0001);
        wait_top_lock(phase);
        cycles(100);
        mean_ratio(4096, ratio_after);
        check($abs(ratio_after - (24.0 + 58982.0 / 65536.0)) < 0.002 && top_band == 4'd12,
              $sformatf("%s: ratio %.4f on band %0d after the restart", phase, ratio_after, top_band));
        expect_status_aligned({phase, ", restarted"}, status_word(4'd12, LOCKED | REF_PRESENT | USING_PLL));
        $display("%s: ratio %.4f on band %0d, %.4f after the write in lock, %.4f on band %0d after the restart",
                 phase, ratio_before, band_before, ratio_during, ratio_after, top_band);
        stop_top(phase);
    endtask

    initial begin
        int  low;
        int  high;
        int  chosen;
        real lock_us;
        real periods;
        real worst;

        // RESET
        #3 rst_n = 1'b0;
        #1 watch_x = 1'b1;
        check(known_outputs(), "unknown output in reset");
        check(known_top_outputs(), "unknown output of waspclk_logic in reset");
        check(mod == 5'd20 && band == 4'd8 && preset == 2'b10 && !pump_en && !vco_en, "reset values");
        cycles(3);
        rst_n = 1'b1;
        #1 check(vco_en, "vco_en low after reset");
        cycles(4);
        expect_bypass("bypass");
        cycles(150);
        check(ref_present, "ref_present low in bypass");

        // MANUAL BAND
        band_manual = 1'b1;
        pll_en = 1'b1;
        closure("manual closure");

        low = 31;
        high = 0;
        repeat (4096) begin
            cycles(1);
            if (mod < low)  low  = mod;
            if (mod > high) high = mod;
        end
        check(low >= n_int - 3 && low <= n_int - 2 && high == n_int + 4,
              $sformatf("mod range %0d to %0d", low, high));
        check(locked && sel && hold_en, "manual band did not lock");
        leave("pll_en low");

        band_set = 4'd3;
        n_frac   = 16'd30720;
        pll_en   = 1'b1;
        closure("second manual closure");
        cycles(100);
        leave("second pll_en low");
        band_manual = 1'b0;

        // COLD STARTS
        for (int corner = 0; corner < 3; corner++) begin
            corner_scale = corner == 0 ? 1.0 : corner == 1 ? 0.88 : 1.12;
            for (int point = 0; point < 4; point++) begin
                string phase;
                case (point)
                    0: begin n_int = 5'd20; n_frac = 16'd0;     end
                    1: begin n_int = 5'd22; n_frac = 16'd32768; end
                    2: begin n_int = 5'd24; n_frac = 16'd58982; end
                    3: begin n_int = 5'd25; n_frac = 16'd0;     end
                endcase
                phase = $sformatf("cold start %.3f at scale %.2f", target_mhz() / 40.0, corner_scale);
                cold_start(phase, chosen, lock_us);
                check(chosen == exact_band() ||
                      (chosen == exact_band() + 1 || chosen == exact_band() - 1) &&
                      $abs(band_error(chosen)) - $abs(band_error(exact_band())) < 1.0 / 64.0,
                      $sformatf("%s: band %0d, exact %0d", phase, chosen, exact_band()));
                $display("%s: band %0d (exact %0d), locked after %.1f us", phase, chosen,
                         exact_band(), lock_us);
                leave(phase);
            end
        end
        corner_scale = 1.0;

        // REFERENCE LOSS IN LOCK
        n_int = 5'd24;
        n_frac = 16'd58982;
        cold_start("loss, stopped low", chosen, lock_us);
        lose_reference(1'b0, "loss, stopped low", periods);
        $display("loss in lock, stopped low: flag %.2f periods after the first missing edge", periods);
        cold_start("loss, stopped high", chosen, lock_us);
        lose_reference(1'b1, "loss, stopped high", periods);
        $display("loss in lock, stopped high: flag %.2f periods after the first missing edge", periods);

        // LOSS OF LOCK
        cold_start("unlock", chosen, lock_us);
        cycles(20);
        force_wide = 1'b1;
        cycles(3 + 2);
        check(locked, "locked fell before four wide cycles");
        cycles(2);
        check(!locked && !hold_en && sel && pump_en, "four wide cycles did not drop locked");
        force_wide = 1'b0;
        cycles(80);
        check(locked && hold_en && sel, "no relock without a search");
        leave("unlock");

        // LOSS DURING CLOSURE
        cold_start("closure loss", chosen, lock_us);
        leave("closure loss");
        pll_en = 1'b1;
        wait (pump_en);
        cycles(10);
        watch_lost = 1'b0;
        @(negedge \ref );
        #1 ref_running = 1'b0;
        @(posedge ref_lost);
        periods = ($realtime - ref_first_missing) / REF_PERIOD;
        check(periods <= 3.0, $sformatf("closure loss: flag %.2f periods", periods));
        $display("loss in closure: flag %.2f periods after the first missing edge", periods);
        cycles(1);
        check(!pump_en && !sel, "closure loss: pump still on");
        ref_running = 1'b1;
        leave("closure loss");
        watch_lost = 1'b1;

        // LOSS DURING A SLOW SEARCH
        // n_int 27 at the slow table keeps the divided clock near 29 MHz on band 8
        corner_scale = 0.88;
        n_int = 5'd27;
        n_frac = 16'd0;
        pll_en = 1'b1;
        wait (dut.state == dut.COUNT);
        cycles(20);
        check(dut.slow, "slow search not recognised");
        watch_lost = 1'b0;
        @(negedge \ref );
        #1 ref_running = 1'b0;
        @(posedge ref_lost);
        periods = ($realtime - ref_first_missing) / REF_PERIOD;
        check(periods <= 3.0, $sformatf("slow search loss: flag %.2f periods", periods));
        $display("loss in a 29 MHz search: flag %.2f periods after the first missing edge", periods);
        ref_running = 1'b1;
        leave("slow search loss");
        watch_lost = 1'b1;

        // LOSS AT THE SLOWEST SEARCH
        // vctrl held at the bottom puts band 8 at 24 MHz over 27
        corner_scale = 0.80;
        vctrl = 0.45;
        vctrl_frozen = 1'b1;
        pll_en = 1'b1;
        wait (dut.state == dut.COUNT);
        cycles(20);
        check(dut.slow, "24 MHz search not recognised as slow");
        watch_lost = 1'b0;
        @(negedge \ref );
        #1 ref_running = 1'b0;
        @(posedge ref_lost);
        periods = ($realtime - ref_first_missing) / REF_PERIOD;
        $display("loss in a 24 MHz search: flag %.2f periods after the first missing edge", periods);
        check(periods <= 3.0, $sformatf("24 MHz search loss: flag %.2f periods", periods));
        ref_running = 1'b1;
        leave("24 MHz search loss");
        watch_lost = 1'b1;

        // NO FALSE FLAG AT THE FASTEST DIVIDED CLOCK
        // Band 15 held at the window top with the fast table divides to 69 MHz over 19
        corner_scale = 1.12;
        vctrl = 1.25;
        n_int = 5'd19;
        n_frac = 16'd0;
        band_manual = 1'b1;
        band_set = 4'd15;
        pll_en = 1'b1;
        cycles(8000);
        check(!ref_lost && pump_en, "69 MHz: pump off");
        leave("69 MHz");
        band_manual = 1'b0;
        vctrl_frozen = 1'b0;
        corner_scale = 0.88;
        n_int = 5'd27;

        // RANGE CHECK
        // 25.5 at the slow table lies beyond band 15 at the preset and within the window top
        n_int = 5'd25;
        n_frac = 16'd32768;
        cold_start("range check", chosen, lock_us);
        check(chosen == 15, $sformatf("range check: band %0d", chosen));
        $display("range check at 25.5, slow table: band %0d, locked after %.1f us", chosen, lock_us);
        leave("range check");

        n_int = 5'd27;
        n_frac = 16'd58982;
        pll_en = 1'b1;
        wait (cal_fail || pump_en);
        check(cal_fail && !pump_en && band == 15 && !sel && preset == 2'b10,
              $sformatf("27.9: cal_fail %b band %0d", cal_fail, band));
        leave("27.9");
        corner_scale = 1.0;

        // INTEGER PART OUT OF RANGE
        n_int  = 5'd28;
        pll_en = 1'b1;
        cycles(20);
        check(cal_fail, "n_int 28 did not set cal_fail");
        expect_bypass("n_int 28");
        leave("n_int 28");
        n_int  = 5'd18;
        pll_en = 1'b1;
        cycles(20);
        check(cal_fail, "n_int 18 did not set cal_fail");
        expect_bypass("n_int 18");
        leave("n_int 18");
        n_int  = 5'd27;
        n_frac = 16'd65535;
        band_manual = 1'b1;
        band_set = 4'd15;
        pll_en = 1'b1;
        closure("n_int 27");
        check(!cal_fail, "n_int 27 set cal_fail");
        repeat (4096) begin
            cycles(1);
            check(mod >= 5'd16, $sformatf("mod %0d below 16 at n_int 27", mod));
        end
        leave("n_int 27");
        band_manual = 1'b0;

        // SKEWED COUNTER STAGES
        // Fixed divided clocks from 22.3 to 68.3 MHz run through the whole sequence with the
        // reference running. The slow ones must use the one-period window.
        n_int  = 5'd25;
        n_frac = 16'd0;
        foreach (skew_ns[delay]) begin
            foreach (fixed_mhz[rate]) begin
                int slow_edges;
                slow_edges   = 0;
                stage_delay  = skew_ns[delay];
                fixed_period = 1000.0 / fixed_mhz[rate];
                pll_en = 1'b1;
                repeat (10000) begin
                    cycles(1);
                    slow_edges += dut.slow;
                end
                check(!ref_lost, $sformatf("skew %.1f ns at %.1f MHz: ref_lost", skew_ns[delay], fixed_mhz[rate]));
                check(fixed_mhz[rate] < 35.0 ? slow_edges > 5000 : slow_edges == 0,
                      $sformatf("skew %.1f ns at %.1f MHz: %0d slow edges", skew_ns[delay],
                                fixed_mhz[rate], slow_edges));
                $display("skew %.1f ns a stage at %.1f MHz: 10000 edges, %0d slow, ref_lost %b",
                         skew_ns[delay], fixed_mhz[rate], slow_edges, ref_lost);
                leave($sformatf("skew %.1f ns at %.1f MHz", skew_ns[delay], fixed_mhz[rate]));
            end
        end
        stage_delay  = 0.0;
        fixed_period = 0.0;
        check(gray_jumps == 0, $sformatf("%0d reference counter changes moved more than one bit", gray_jumps));

        // LOSS IN THE FIRST SEARCH STEP
        // Band 8 over 25 at 31.7 MHz (T 31.5 ns), the slow corner's first step at N.f 25.0.
        // Each trial stops the reference low after a falling edge at its own phase in the
        // divided period.
        corner_scale = 793.65 / vco_mhz(8, 0.85);
        worst = 0.0;
        for (int trial = 0; trial < 25; trial++) begin
            real goal;
            real phase;
            int  tries;
            tries = 0;
            goal = (trial + 0.5) / 25.0;
            pll_en = 1'b1;
            wait (dut.state == dut.SETTLE);
            watch_lost = 1'b0;
            do begin
                @(negedge \ref );
                phase = ($realtime - last_rise) / 31.5;
                tries++;
            end while ((phase < goal - 0.02 || phase > goal + 0.02) && tries < 200);
            #1 ref_running = 1'b0;
            check(tries < 200 && band == 4'd8 && !pump_en &&
                  (dut.state == dut.SETTLE || dut.state == dut.ALIGN || dut.state == dut.COUNT),
                  $sformatf("first step trial %0d: phase %.2f not reached in the first step", trial, goal));
            @(posedge ref_lost);
            periods = ($realtime - ref_first_missing) / REF_PERIOD;
            if (periods > worst) worst = periods;
            check(periods <= 3.0, $sformatf("first step, phase %.2f: flag %.2f periods", phase, periods));
            ref_running = 1'b1;
            leave("first step loss");
            watch_lost = 1'b1;
        end
        $display("loss in the first search step at 31.7 MHz, 25 phases: worst flag %.2f periods", worst);

        // LOSS AFTER A NEW RATIO
        // The divider runs at 20 in bypass (39.7 MHz), and pll_en rises with n_int at 25
        worst = 0.0;
        for (int offset = 0; offset <= 400; offset += 25) begin
            n_int = 5'd20;
            cycles(300);
            check(dut.rate_valid && mod == 5'd20, "bypass rate not measured at a ratio of 20");
            n_int = 5'd25;
            pll_en = 1'b1;
            watch_lost = 1'b0;
            #(offset);
            @(negedge \ref );
            #1 ref_running = 1'b0;
            @(posedge ref_lost);
            periods = ($realtime - ref_first_missing) / REF_PERIOD;
            if (periods > worst) worst = periods;
            check(periods <= 3.0, $sformatf("%0d ns after pll_en with a new ratio: flag %.2f periods",
                                            offset, periods));
            ref_running = 1'b1;
            leave("new ratio loss");
            watch_lost = 1'b1;
        end
        $display("loss 0 to 400 ns after pll_en, ratio 20 to 25 at 31.7 MHz: worst flag %.2f periods", worst);

        // RESET WITH PLL_EN HIGH
        // Band 8 over 19 at the fast table runs near 52 MHz in bypass
        corner_scale = 1.12;
        n_int  = 5'd19;
        pll_en = 1'b1;
        for (int trial = 0; trial < 25; trial++) begin
            watch_x = 1'b0;
            rst_n = 1'b0;
            cycles(3);
            @(negedge \ref );
            #(0.05 + trial * REF_PERIOD / 25.0) rst_n = 1'b1;
            cycles(1);
            watch_x = 1'b1;
            cycles(300);
            check(!ref_lost, $sformatf("release %.1f ns after a falling edge: ref_lost",
                                       0.05 + trial * REF_PERIOD / 25.0));
        end
        leave("reset with pll_en high");

        // REGISTER BLOCK
        // The loop follows waspclk_logic from here, whose settings come through its port.
        // dut stays in bypass with pll_en low.
        corner_scale = 1.0;
        drive_top = 1'b1;
        cycles(300);
        begin
            logic [15:0] value;
            logic [15:0] resets [8];
            resets = '{16'h0000, 16'h0014, 16'h0000, 16'h0008, 16'h0808, 16'h0000, 16'h0000, 16'h0000};
            foreach (resets[address]) begin
                read_register(address, value);
                check(value == resets[address], $sformatf("address %0d reads %h after reset, expected %h",
                                                          address, value, resets[address]));
            end
            write_register(ADDRESS_CONTROL, 16'hFFFE);
            write_register(ADDRESS_N_FRAC, 16'hA5A5);
            write_register(ADDRESS_BAND, 16'hFFE3);
            write_register(ADDRESS_STATUS, 16'hFFFF);
            write_register(3'd7, 16'hFFFF);
            read_register(ADDRESS_CONTROL, value);
            check(value == 16'h0000, $sformatf("CONTROL reads %h after writing FFFE", value));
            read_register(ADDRESS_N_FRAC, value);
            check(value == 16'hA5A5, $sformatf("N_FRAC reads %h after writing A5A5", value));
            read_register(ADDRESS_BAND, value);
            check(value == 16'h0003, $sformatf("BAND reads %h after writing FFE3", value));
            read_register(3'd7, value);
            check(value == 16'h0000, $sformatf("address 7 reads %h after writing FFFF", value));
        end
        expect_status("bypass", status_word(4'd8, REF_PRESENT));

        // Manual band 3 at N.f 19.0
        write_register(ADDRESS_N_INT, 16'd19);
        write_register(ADDRESS_N_FRAC, 16'd0);
        write_register(ADDRESS_BAND, 16'h0013);
        write_register(ADDRESS_CONTROL, 16'h0001);
        wait_top_lock("manual band 3");
        cycles(100);
        expect_status_aligned("manual band 3, locked", status_word(4'd3, LOCKED | REF_PRESENT | USING_PLL));

        force_wide = 1'b1;
        cycles(8);
        expect_status("manual band 3, wide", status_word(4'd3, REF_PRESENT | USING_PLL));
        force_wide = 1'b0;
        cycles(80);

        watch_lost = 1'b0;
        @(negedge \ref );
        #1 ref_running = 1'b0;
        wait (top.ctrl.ref_lost);
        cycles(10);
        expect_status("manual band 3, reference stopped", status_word(4'd3, LOCKED | REF_LOST | USING_PLL));
        ref_running = 1'b1;
        stop_top("manual band 3");
        watch_lost = 1'b1;
        expect_status("manual band 3, stopped", status_word(4'd8, REF_PRESENT));

        // Calibration failure on n_int 28
        write_register(ADDRESS_N_INT, 16'd28);
        write_register(ADDRESS_BAND, 16'h0008);
        write_register(ADDRESS_CONTROL, 16'h0001);
        poll_status("n_int 28", CAL_FAIL, CAL_FAIL, 40);
        expect_status("n_int 28", status_word(4'd8, CAL_FAIL | REF_PRESENT));
        stop_top("n_int 28");
        expect_status("n_int 28, stopped", status_word(4'd8, REF_PRESENT));

        // Writes in lock at port clocks faster and slower than the divided clock
        reg_period = 19.3;
        write_in_lock("write in lock, reg_clk 19.3 ns");
        reg_period = 3.1;
        write_in_lock("write in lock, reg_clk 3.1 ns");
        reg_period = 97.3;
        write_in_lock("write in lock, reg_clk 97.3 ns");
        drive_top = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "ctrl_check failed");
        $finish;
    end

endmodule
