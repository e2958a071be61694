// Model parameter file reader and table look-ups.

package waspclk_params;

    localparam int BANDS      = 16;
    localparam int VCO_POINTS = 8;     // control voltages a band
    localparam int PUMP_ROWS  = 512;   // raw pump_q records
    localparam int PUMP_GRID  = 8;     // control voltages of the pump table
    localparam int PUMP_ERRS  = 64;    // phase errors a control voltage

    string corner;
    real   temp_c, vdd_v, fref_hz;
    real   window_min, window_max;
    real   vco_tempco_per_c;
    int    vco_count [BANDS];
    real   vco_vctrl [BANDS*VCO_POINTS];
    real   vco_hz    [BANDS*VCO_POINTS];
    real   pump_reset_s, pump_leak_a, pump_leak_hot_a;
    real   filter_r_ohm, filter_c1_f, filter_c2_f;
    real   preset_v [4];
    real   preset_tau_s;
    real   div_delay_s, pfd_wide_s, pfd_miss_s;

    int    pump_levels, pump_errors;
    int    pump_knots;
    int    pump_zero;               // column of zero error
    int    pump_zero_knot;          // knot of zero error
    int    pump_knot [PUMP_ERRS];   // columns where the slope of some row changes
    real   pump_level [PUMP_GRID];
    real   pump_error [PUMP_ERRS];
    real   pump_q_ctrl [PUMP_GRID*PUMP_ERRS];
    real   pump_q_int  [PUMP_GRID*PUMP_ERRS];

    bit    loaded;

    localparam int KEYS = 19;
    string key_names [KEYS] = '{"corner", "temp_c", "vdd_v", "fref_hz", "vco_point", "vco_tempco_per_c",
                                "window_v", "pump_q", "pump_reset_s", "pump_leak_a", "pump_leak_hot_a",
                                "filter_r_ohm", "filter_c1_f", "filter_c2_f", "preset_v", "preset_tau_s",
                                "div_delay_s", "pfd_wide_s", "pfd_miss_s"};

    real   raw_level [PUMP_ROWS];
    real   raw_error [PUMP_ROWS];
    real   raw_ctrl  [PUMP_ROWS];
    real   raw_int   [PUMP_ROWS];
    int    raw_count;

    real   window_points [3] = '{0.45, 0.85, 1.25};

    // PARSING
    function automatic string strip_comment(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == 8'd35 || line[i] == 8'd10 || line[i] == 8'd13)    // hash, line feed, return
                return line.substr(0, i - 1);
        return line;
    endfunction

    function automatic bit blank(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != 8'd32 && line[i] != 8'd9) return 0;
        return 1;
    endfunction

    task automatic refuse(string path, int number, string message);
        $fatal(1, "%s:%0d: %s", path, number, message);
    endtask

    task automatic load(string path);
        int    fd, number, count;
        string line, key, extra, text;
        real   a, b, c, d;
        bit    seen [KEYS];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);

        foreach (vco_count[i]) vco_count[i] = 0;
        foreach (seen[i]) seen[i] = 0;
        foreach (preset_v[i]) preset_v[i] = -1.0;
        raw_count = 0;
        number = 0;

        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;
            line = strip_comment(line);
            if (blank(line)) continue;
            key = "";
            void'($sscanf(line, "%s", key));

            if (key == "corner") begin
                count = $sscanf(line, "%s %s %s", key, text, extra);
                if (count != 2) refuse(path, number, "corner takes one name");
                corner = text;
            end else if (key == "window_v") begin
                count = $sscanf(line, "%s %f %f %s", key, a, b, extra);
                if (count != 3) refuse(path, number, "window_v takes two numbers");
                window_min = a;
                window_max = b;
            end else if (key == "vco_point") begin
                count = $sscanf(line, "%s %f %f %f %s", key, a, b, c, extra);
                if (count != 4) refuse(path, number, "vco_point takes band, vctrl and frequency");
                if (a != $rtoi(a) || a < 0 || a >= BANDS) refuse(path, number, "band out of 0 to 15");
                if (vco_count[$rtoi(a)] == VCO_POINTS) refuse(path, number, "too many points for the band");
                vco_vctrl[$rtoi(a)*VCO_POINTS + vco_count[$rtoi(a)]] = b;
                vco_hz[$rtoi(a)*VCO_POINTS + vco_count[$rtoi(a)]] = c;
                vco_count[$rtoi(a)]++;
            end else if (key == "pump_q") begin
                count = $sscanf(line, "%s %f %f %f %f %s", key, a, b, c, d, extra);
                if (count != 5) refuse(path, number, "pump_q takes vctrl, error and two charges");
                if (raw_count == PUMP_ROWS) refuse(path, number, "too many pump_q records");
                raw_level[raw_count] = a;
                raw_error[raw_count] = b;
                raw_ctrl[raw_count] = c;
                raw_int[raw_count] = d;
                raw_count++;
            end else if (key == "preset_v") begin
                count = $sscanf(line, "%s %f %f %s", key, a, b, extra);
                if (count != 3 || a != $rtoi(a) || a < 1 || a > 3)
                    refuse(path, number, "preset_v takes a code of 1 to 3 and a voltage");
                preset_v[$rtoi(a)] = b;
            end else begin
                count = $sscanf(line, "%s %f %s", key, a, extra);
                if      (key == "temp_c")           temp_c = a;
                else if (key == "vdd_v")            vdd_v = a;
                else if (key == "fref_hz")          fref_hz = a;
                else if (key == "vco_tempco_per_c") vco_tempco_per_c = a;
                else if (key == "pump_reset_s")     pump_reset_s = a;
                else if (key == "pump_leak_a")      pump_leak_a = a;
                else if (key == "pump_leak_hot_a")  pump_leak_hot_a = a;
                else if (key == "filter_r_ohm")     filter_r_ohm = a;
                else if (key == "filter_c1_f")      filter_c1_f = a;
                else if (key == "filter_c2_f")      filter_c2_f = a;
                else if (key == "preset_tau_s")     preset_tau_s = a;
                else if (key == "div_delay_s")      div_delay_s = a;
                else if (key == "pfd_wide_s")       pfd_wide_s = a;
                else if (key == "pfd_miss_s")       pfd_miss_s = a;
                else refuse(path, number, {"unknown key ", key});
                if (count != 2) refuse(path, number, {key, " takes one number"});
            end
            for (int i = 0; i < KEYS; i++)
                if (key_names[i] == key) seen[i] = 1;
        end
        $fclose(fd);

        // REQUIRED KEYS
        for (int i = 0; i < KEYS; i++)
            if (!seen[i]) $fatal(1, "%s: missing key %s", path, key_names[i]);
        for (int code = 1; code <= 3; code++)
            if (preset_v[code] < 0) $fatal(1, "%s: missing preset_v %0d", path, code);

        sort_vco(path);
        build_pump(path);
        loaded = 1;
    endtask

    // Scaled tables stand in for VCOs faster or slower than any corner
    task automatic scale_vco(real factor);
        foreach (vco_hz[i]) vco_hz[i] *= factor;
    endtask

    task automatic sort_vco(string path);
        real v, f;
        for (int band = 0; band < BANDS; band++) begin
            int base = band * VCO_POINTS;
            if (vco_count[band] < 3) $fatal(1, "%s: band %0d has fewer than 3 points", path, band);
            for (int i = 1; i < vco_count[band]; i++)
                for (int j = i; j > 0 && vco_vctrl[base+j] < vco_vctrl[base+j-1]; j--) begin
                    v = vco_vctrl[base+j]; vco_vctrl[base+j] = vco_vctrl[base+j-1]; vco_vctrl[base+j-1] = v;
                    f = vco_hz[base+j];    vco_hz[base+j]    = vco_hz[base+j-1];    vco_hz[base+j-1]    = f;
                end
            for (int i = 1; i < vco_count[band]; i++)
                if (vco_vctrl[base+i] == vco_vctrl[base+i-1])
                    $fatal(1, "%s: band %0d has two points at %g V", path, band, vco_vctrl[base+i]);
            foreach (window_points[k]) begin
                bit found = 0;
                for (int i = 0; i < vco_count[band]; i++)
                    if (vco_vctrl[base+i] == window_points[k]) found = 1;
                if (!found) $fatal(1, "%s: band %0d has no point at %g V", path, band, window_points[k]);
            end
        end
    endtask

    // Every control voltage must carry the same phase errors, so the table is a full grid.
    task automatic build_pump(string path);
        int row, column, place;
        bit filled [PUMP_GRID*PUMP_ERRS];

        pump_levels = 0;
        pump_errors = 0;
        for (int i = 0; i < raw_count; i++) begin
            if (level_index(raw_level[i]) < 0) begin
                if (pump_levels == PUMP_GRID) $fatal(1, "%s: too many pump_q control voltages", path);
                for (place = pump_levels; place > 0 && pump_level[place-1] > raw_level[i]; place--)
                    pump_level[place] = pump_level[place-1];
                pump_level[place] = raw_level[i];
                pump_levels++;
            end
            if (error_index(raw_error[i]) < 0) begin
                if (pump_errors == PUMP_ERRS) $fatal(1, "%s: too many pump_q phase errors", path);
                for (place = pump_errors; place > 0 && pump_error[place-1] > raw_error[i]; place--)
                    pump_error[place] = pump_error[place-1];
                pump_error[place] = raw_error[i];
                pump_errors++;
            end
        end
        if (pump_levels < 3) $fatal(1, "%s: pump_q needs at least 3 control voltages", path);
        if (pump_levels * pump_errors != raw_count)
            $fatal(1, "%s: pump_q is not a full grid (%0d records for %0d x %0d)", path, raw_count,
                   pump_levels, pump_errors);

        foreach (filled[i]) filled[i] = 0;
        for (int i = 0; i < raw_count; i++) begin
            row = level_index(raw_level[i]);
            column = error_index(raw_error[i]);
            if (filled[row*PUMP_ERRS + column])
                $fatal(1, "%s: pump_q repeats %g V, %g s", path, raw_level[i], raw_error[i]);
            filled[row*PUMP_ERRS + column] = 1;
            pump_q_ctrl[row*PUMP_ERRS + column] = raw_ctrl[i];
            pump_q_int[row*PUMP_ERRS + column] = raw_int[i];
        end
        pump_zero = error_index(0.0);
        if (pump_zero < 0) $fatal(1, "%s: pump_q needs a zero phase error", path);

        pump_knots = 0;
        for (int column = 0; column < pump_errors; column++) begin
            bit knot = column == 0 || column == pump_errors - 1 || pump_error[column] == 0.0;
            for (int row = 0; row < pump_levels && !knot; row++)
                knot = !collinear(row, column);
            if (knot) begin
                if (column == pump_zero) pump_zero_knot = pump_knots;
                pump_knot[pump_knots] = column;
                pump_knots++;
            end
        end
    endtask

    function automatic bit collinear(int row, int column);
        int  base = row * PUMP_ERRS + column;
        real left = pump_error[column] - pump_error[column-1];
        real right = pump_error[column+1] - pump_error[column];
        real ctrl_left = (pump_q_ctrl[base] - pump_q_ctrl[base-1]) * right;
        real ctrl_right = (pump_q_ctrl[base+1] - pump_q_ctrl[base]) * left;
        real int_left = (pump_q_int[base] - pump_q_int[base-1]) * right;
        real int_right = (pump_q_int[base+1] - pump_q_int[base]) * left;
        return close(ctrl_left, ctrl_right) && close(int_left, int_right);
    endfunction

    function automatic bit close(real x, real y);
        real size = (x < 0.0 ? -x : x) + (y < 0.0 ? -y : y);
        return (x - y) * (x - y) <= 1e-12 * size * size + 1e-60;
    endfunction

    // Charge of a table column, interpolated in the control voltage
    function automatic real column_charge(real vctrl, int column, bit boost);
        int  row;
        real weight, low, high;
        if (vctrl <= pump_level[0]) begin
            row = 0; weight = 0.0;
        end else if (vctrl >= pump_level[pump_levels-1]) begin
            row = pump_levels - 2; weight = 1.0;
        end else begin
            row = 0;
            while (vctrl > pump_level[row+1]) row++;
            weight = (vctrl - pump_level[row]) / (pump_level[row+1] - pump_level[row]);
        end
        low = boost ? pump_q_int[row*PUMP_ERRS + column] : pump_q_ctrl[row*PUMP_ERRS + column];
        high = boost ? pump_q_int[(row+1)*PUMP_ERRS + column] : pump_q_ctrl[(row+1)*PUMP_ERRS + column];
        return low + weight * (high - low);
    endfunction

    function automatic int level_index(real value);
        for (int i = 0; i < pump_levels; i++)
            if (pump_level[i] == value) return i;
        return -1;
    endfunction

    function automatic int error_index(real value);
        for (int i = 0; i < pump_errors; i++)
            if (pump_error[i] == value) return i;
        return -1;
    endfunction

    // LOOK-UPS
    function automatic real vco_frequency(int band, real vctrl);
        int base = band * VCO_POINTS;
        int last = base + vco_count[band] - 1;
        if (vctrl <= vco_vctrl[base]) return vco_hz[base];
        if (vctrl >= vco_vctrl[last]) return vco_hz[last];
        for (int i = base; i < last; i++)
            if (vctrl <= vco_vctrl[i+1])
                return vco_hz[i] + (vco_hz[i+1] - vco_hz[i]) * (vctrl - vco_vctrl[i]) /
                       (vco_vctrl[i+1] - vco_vctrl[i]);
        return vco_hz[last];
    endfunction

    // Slope of the band's table at vctrl, zero beyond its end points
    function automatic real vco_gain(int band, real vctrl);
        int origin = band * VCO_POINTS;
        int last = origin + vco_count[band] - 1;
        int i = origin;
        if (vctrl <= vco_vctrl[origin] || vctrl >= vco_vctrl[last]) return 0.0;
        while (vctrl > vco_vctrl[i+1]) i++;
        return (vco_hz[i+1] - vco_hz[i]) / (vco_vctrl[i+1] - vco_vctrl[i]);
    endfunction

    // Charges of one comparison at a control voltage, clamped to the table's control voltages
    // and extended beyond its largest errors with the end segment's slope.
    task automatic pump_charge(input real vctrl, input real error, output real q_ctrl, output real q_int);
        int  row;
        real weight, low_ctrl, low_int, high_ctrl, high_int;
        if (vctrl <= pump_level[0]) begin
            row = 0; weight = 0.0;
        end else if (vctrl >= pump_level[pump_levels-1]) begin
            row = pump_levels - 2; weight = 1.0;
        end else begin
            row = 0;
            while (vctrl > pump_level[row+1]) row++;
            weight = (vctrl - pump_level[row]) / (pump_level[row+1] - pump_level[row]);
        end
        row_charge(row, error, low_ctrl, low_int);
        row_charge(row + 1, error, high_ctrl, high_int);
        q_ctrl = low_ctrl + weight * (high_ctrl - low_ctrl);
        q_int = low_int + weight * (high_int - low_int);
    endtask

    task automatic row_charge(input int row, input real error, output real q_ctrl, output real q_int);
        int  column, base;
        real weight;
        base = row * PUMP_ERRS;
        if (error <= pump_error[1]) column = 0;
        else if (error >= pump_error[pump_errors-2]) column = pump_errors - 2;
        else begin
            column = 0;
            while (error > pump_error[column+1]) column++;
        end
        weight = (error - pump_error[column]) / (pump_error[column+1] - pump_error[column]);
        q_ctrl = pump_q_ctrl[base+column] + weight * (pump_q_ctrl[base+column+1] - pump_q_ctrl[base+column]);
        q_int = pump_q_int[base+column] + weight * (pump_q_int[base+column+1] - pump_q_int[base+column]);
    endtask

endpackage
