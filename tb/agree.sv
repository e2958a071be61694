// Block models closed around a fixed band from the start of a transistor loop run.

`timescale 1ps / 1fs

module agree;

    import waspclk_params::*;

    localparam int  WORDS = 4096;
    localparam real HIGH_PS = 8000.0;      // replayed divided edge, as long as the divider's

    logic       ref_clk = 1'b0;
    logic       replay = 1'b0;
    logic       pump_on = 1'b0;
    logic       vco_on = 1'b0;
    logic [3:0] band = 4'd0;
    logic [4:0] mod = 5'd20;
    real        temperature = 27.0;

    real  seg_start, ctrl_a, ctrl_c, int_a, int_c, slope, seg_tau;
    int   segment;
    real  i_ctrl, i_int, target, error_s, vco_hz;
    int   target_id, reached_id, comparisons;
    logic up, dn, wide, ref_miss, model_div, vco_clk;

    // CASE
    int  case_band, word_count, edge_count, ref_count;
    int  words [WORDS];
    real state_s, state_ctrl, state_int, pump_s, handover_s, ref_first_s, ref_period_s;
    bit  have_band, have_state, have_pump, have_handover, have_reference;

    // LOOP
    pfd_pump pump (
        .ref_clk (ref_clk), .div (replay || model_div), .hold_en (1'b0), .en (pump_on),
        .seg_start (seg_start), .ctrl_a (ctrl_a), .ctrl_c (ctrl_c), .slope (slope), .seg_tau (seg_tau),
        .i_ctrl (i_ctrl), .i_int (i_int), .up (up), .dn (dn), .wide (wide), .ref_miss (ref_miss),
        .error_s (error_s), .comparisons (comparisons)
    );

    filter loop_filter (
        .i_ctrl (i_ctrl), .i_int (i_int), .preset (2'b00), .joined (ref_miss),
        .seg_start (seg_start), .ctrl_a (ctrl_a), .ctrl_c (ctrl_c), .int_a (int_a), .int_c (int_c),
        .slope (slope), .seg_tau (seg_tau), .segment (segment)
    );

    vco oscillator (
        .en (vco_on), .band (band), .temp_c (temperature),
        .seg_start (seg_start), .ctrl_a (ctrl_a), .ctrl_c (ctrl_c), .slope (slope), .seg_tau (seg_tau),
        .segment (segment), .target (target), .target_id (target_id), .emit (1'b0),
        .reached_id (reached_id), .clk (vco_clk), .freq_hz (vco_hz)
    );

    divider chain (
        .mod (mod), .reached_id (reached_id), .target (target), .target_id (target_id), .div (model_div)
    );

    // CASE FILE
    task automatic read_case(string path);
        int    fd, number, count, value;
        string line, key, extra;
        real   a, b, c;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "agree: cannot open %s", path);
        number = 0;
        word_count = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;
            line = strip_comment(line);
            if (blank(line)) continue;
            key = "";
            void'($sscanf(line, "%s", key));
            if (key == "band") begin
                count = $sscanf(line, "%s %d %s", key, value, extra);
                if (count != 2 || value < 0 || value >= BANDS) $fatal(1, "%s:%0d: band takes 0 to 15", path, number);
                case_band = value;
                have_band = 1;
            end else if (key == "state") begin
                count = $sscanf(line, "%s %f %f %f %s", key, a, b, c, extra);
                if (count != 4) $fatal(1, "%s:%0d: state takes time, vctrl and vint", path, number);
                state_s = a;
                state_ctrl = b;
                state_int = c;
                have_state = 1;
            end else if (key == "pump_on") begin
                count = $sscanf(line, "%s %f %s", key, a, extra);
                if (count != 2) $fatal(1, "%s:%0d: pump_on takes a time", path, number);
                pump_s = a;
                have_pump = 1;
            end else if (key == "handover") begin
                count = $sscanf(line, "%s %f %s", key, a, extra);
                if (count != 2) $fatal(1, "%s:%0d: handover takes a time", path, number);
                handover_s = a;
                have_handover = 1;
            end else if (key == "reference") begin
                count = $sscanf(line, "%s %f %f %d %s", key, a, b, value, extra);
                if (count != 4 || b <= 0.0 || value < 1)
                    $fatal(1, "%s:%0d: reference takes first edge, period and count", path, number);
                ref_first_s = a;
                ref_period_s = b;
                ref_count = value;
                have_reference = 1;
            end else if (key == "word") begin
                count = $sscanf(line, "%s %d %s", key, value, extra);
                if (count != 2 || value < 16 || value > 31) $fatal(1, "%s:%0d: word takes 16 to 31", path, number);
                if (word_count == WORDS) $fatal(1, "%s:%0d: more than %0d words", path, number, WORDS);
                words[word_count] = value;
                word_count++;
            end else begin
                $fatal(1, "%s:%0d: unknown key %s", path, number, key);
            end
        end
        $fclose(fd);
        if (!(have_band && have_state && have_pump && have_handover && have_reference) || word_count == 0)
            $fatal(1, "%s: needs band, state, pump_on, handover, reference and words", path);
        if (handover_s - div_delay_s <= state_s)
            $fatal(1, "%s: the model VCO would start before its state is set", path);
    endtask

    // RUN
    initial begin
        string params, case_path;
        real   scale;
        if (!$value$plusargs("params=%s", params)) $fatal(1, "agree: no +params=<path>");
        if (!$value$plusargs("case=%s", case_path)) $fatal(1, "agree: no +case=<path>");
        load(params);
        if ($value$plusargs("vco_scale=%f", scale)) scale_vco(scale);
        read_case(case_path);
        edge_count = 0;
        band = case_band;
        mod = words[0];
        temperature = temp_c;

        fork
            for (int i = 0; i < ref_count; i++) begin
                #(ref_first_s * 1e12 + i * ref_period_s * 1e12 - $realtime) ref_clk = 1'b1;
                #(ref_period_s * 0.5e12) ref_clk = 1'b0;
            end
            begin
                #(state_s * 1e12 - $realtime) loop_filter.set_state(state_ctrl, state_int);
            end
            begin
                #(pump_s * 1e12 - $realtime) pump_on = 1'b1;
            end
            begin
                #((handover_s - div_delay_s) * 1e12 - $realtime) vco_on = 1'b1;
            end
            begin
                #(handover_s * 1e12 - $realtime) replay = 1'b1;
                #(HIGH_PS) replay = 1'b0;
            end
        join_none

        #(ref_first_s * 1e12 + (ref_count + 1) * ref_period_s * 1e12);
        $fatal(1, "agree: %0d of %0d divided edges before the reference ran out", edge_count, word_count);
    end

    // Each model edge loads the word of the period it starts, ahead of the divider's read.
    always @(posedge model_div) begin
        $display("edge %.12e %.6f %.6f", $realtime * 1e-12, loop_filter.ctrl_at($realtime * 1e-12),
                 loop_filter.int_at($realtime * 1e-12));
        edge_count++;
        if (edge_count == word_count) begin
            $display("done");
            $finish;
        end
        mod = words[edge_count];
    end

endmodule
