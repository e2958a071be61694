// One comparison of the model PFD and pump into the model filter, for the charge it leaves.

`timescale 1ps / 1fs

module pump_pulse;

    import waspclk_params::*;

    logic ref_clk = 1'b0;
    logic div = 1'b0;
    real  seg_start, ctrl_a, ctrl_c, int_a, int_c, slope, seg_tau, i_ctrl, i_int, error_s;
    int   segment, comparisons;
    logic up, dn, wide, ref_miss;

    pfd_pump pump (
        .ref_clk (ref_clk), .div (div), .hold_en (1'b0), .en (1'b1),
        .seg_start (seg_start), .ctrl_a (ctrl_a), .ctrl_c (ctrl_c), .slope (slope), .seg_tau (seg_tau),
        .i_ctrl (i_ctrl), .i_int (i_int), .up (up), .dn (dn), .wide (wide), .ref_miss (ref_miss),
        .error_s (error_s), .comparisons (comparisons)
    );

    filter loop_filter (
        .i_ctrl (i_ctrl), .i_int (i_int), .preset (2'b00),
        .seg_start (seg_start), .ctrl_a (ctrl_a), .ctrl_c (ctrl_c), .int_a (int_a), .int_c (int_c),
        .slope (slope), .seg_tau (seg_tau), .segment (segment)
    );

    initial begin
        string path;
        real   error, level, now;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "pump_pulse: no +params=<path>");
        if (!$value$plusargs("error=%f", error)) $fatal(1, "pump_pulse: no +error=<s>");
        if (!$value$plusargs("level=%f", level)) $fatal(1, "pump_pulse: no +level=<V>");
        load(path);
        loop_filter.set_state(level, level);

        // Reference first for a positive error, an UP pulse
        #10000;
        if (error > 0.0) begin
            ref_clk = 1'b1;
            #(error * 1e12) div = 1'b1;
        end else begin
            div = 1'b1;
            #(-error * 1e12) ref_clk = 1'b1;
        end
        #5000;
        ref_clk = 1'b0;
        div = 1'b0;

        #100000;
        now = $realtime * 1e-12;
        $display("charge %.6e %.6e", (loop_filter.ctrl_at(now) - level) * filter_c2_f
                 + (loop_filter.int_at(now) - level) * filter_c1_f, error_s);
        $finish;
    end

endmodule
