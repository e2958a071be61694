// Settling test shared by the logic bench and the model bench's cold starts.

    // PHASE ERRORS
    localparam int WINDOW = 256;
    real errors [WINDOW];
    always @(comparisons) errors[comparisons % WINDOW] = error_s;

    // Difference of the mean phase error between the two halves of the last 256 comparisons
    function automatic real error_drift();
        real first = 0.0, second = 0.0;
        for (int i = 0; i < WINDOW; i++) begin
            int index = (comparisons - i) % WINDOW;
            if (index < 0) index += WINDOW;
            if (i < WINDOW / 2) second += errors[index];
            else first += errors[index];
        end
        return (second - first) / (WINDOW / 2);
    endfunction

    function automatic real vint_now();
        return model.loop_filter.int_at($realtime * 1e-12);
    endfunction

    // Mean phase error of the last count comparisons
    function automatic real error_mean(int count);
        real sum = 0.0;
        for (int i = 0; i < count; i++) begin
            int index = (comparisons - i) % WINDOW;
            if (index < 0) index += WINDOW;
            sum += errors[index];
        end
        return sum / count;
    endfunction

    // The loop is settled at a sample when the pump is on with a full window of comparisons
    // since closure, the means of the last two runs of 128 comparisons differ by less than
    // 0.2 ns, and vint moved less than 1 mV over the last microsecond. Lock time is the start
    // of the last run of settled samples before the 40 us bound.
    localparam real SAMPLE_PS = 250000.0;
    localparam int  SAMPLES = 160;
    localparam int  RATE_SAMPLES = 4;

    int closure_comparisons = 0;
    always @(posedge pump_en) closure_comparisons = comparisons;

    // Samples vint and the phase error every 0.25 us for 40 us from start.
    task automatic watch_settling(input real start, output real lock_us, output bit settled,
                                  output real drift_ns, output real vint_rate);
        real vint_seen [SAMPLES + 1];
        lock_us = -1.0;
        vint_seen[0] = vint_now();
        for (int sample = 1; sample <= SAMPLES; sample++) begin
            #(SAMPLE_PS);
            vint_seen[sample] = vint_now();
            drift_ns = error_drift() * 1e9;
            vint_rate = sample < RATE_SAMPLES ? 1e9
                        : (vint_seen[sample] - vint_seen[sample - RATE_SAMPLES]) * 1e3;
            settled = pump_en === 1'b1 && comparisons - closure_comparisons >= WINDOW
                      && drift_ns < 0.2 && drift_ns > -0.2 && vint_rate < 1.0 && vint_rate > -1.0;
            if (!settled) lock_us = -1.0;
            else if (lock_us < 0.0) lock_us = ($realtime - start) * 1e-6;
        end
    endtask
