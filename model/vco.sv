// Ring VCO and output buffer as a phase integrator over the filter's trajectory.

`timescale 1ps / 1fs

module vco (
    input  logic       en,
    input  logic [3:0] band,
    input  real        temp_c,
    input  real        seg_start,
    input  real        ctrl_a,
    input  real        ctrl_c,
    input  real        slope,
    input  real        seg_tau,
    input  int         segment,
    input  real        target,       // phase in cycles of the next divided edge
    input  int         target_id,
    input  logic       emit,         // real output edges, for the clock mux
    output int         reached_id,
    output logic       clk,
    output real        freq_hz
);

    import waspclk_params::*;

    localparam real HORIZON_S = 200e-6;  // longest look-ahead for the next divided edge

    real  start, a, c, rise, tau;        // own copy of the filter trajectory
    logic running;
    logic [3:0] band_now;
    real  temp_now;
    real  check_time, check_phase;       // phase in cycles at check_time
    int   generation, fire;

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real control_at(real t);
        return a + rise * (t - start) + c * $exp(-(t - start) / tau);
    endfunction

    function automatic real frequency_at(real t);
        if (!running) return 0.0;
        return vco_frequency(band_now, control_at(t)) * (1.0 + vco_tempco_per_c * (temp_now - waspclk_params::temp_c));
    endfunction

    function automatic real frequency_now();
        return frequency_at(now());
    endfunction

    // Between two events the frequency follows one straight piece of the band's table, taken at the
    // control voltage of the first event, so the phase integral and its inverse are exact for that piece.
    real piece_base, piece_gain, piece_scale;

    task automatic take_piece();
        real vctrl = control_at(now());
        piece_gain = running ? vco_gain(band_now, vctrl) : 0.0;
        piece_base = running ? vco_frequency(band_now, vctrl) - piece_gain * vctrl : 0.0;
        piece_scale = 1.0 + vco_tempco_per_c * (temp_now - waspclk_params::temp_c);
    endtask

    function automatic real cycles(real t0, real t1);
        real x0, x1, area;
        if (t1 <= t0) return 0.0;
        x0 = t0 - start;
        x1 = t1 - start;
        area = a * (x1 - x0) + rise * (x1 * x1 - x0 * x0) / 2.0 + c * tau * ($exp(-x0 / tau) - $exp(-x1 / tau));
        return piece_scale * (piece_base * (t1 - t0) + piece_gain * area);
    endfunction

    task automatic advance();
        check_phase += cycles(check_time, now());
        check_time = now();
    endtask

    // Time at which the phase reaches the goal, or a negative value if it never does
    function automatic real crossing(real goal);
        real rest, guess, f, x, correction;
        rest = goal - check_phase;
        if (rest <= 0.0) return check_time;
        x = check_time - start;
        f = piece_scale * (piece_base + piece_gain * (a + rise * x + c * $exp(-x / tau)));
        if (f <= 0.0) return -1.0;
        guess = rest / f;
        for (int i = 0; i < 8; i++) begin
            x = check_time + guess - start;
            f = piece_scale * (piece_base + piece_gain * (a + rise * x + c * $exp(-x / tau)));
            if (f <= 0.0 || guess > HORIZON_S) return -1.0;
            correction = (cycles(check_time, check_time + guess) - rest) / f;
            guess -= correction;
            if (correction < 1e-16 && correction > -1e-16) break;
        end
        return check_time + guess;
    endfunction

    task automatic schedule();
        real edge_time;
        generation++;
        if (target_id == reached_id || !running) return;
        edge_time = crossing(target);
        if (edge_time < 0.0) return;
        fire <= #((edge_time - now()) * 1e12) generation;
    endtask

    initial begin
        running = 0;
        band_now = 4'd8;
        temp_now = 27.0;
        start = 0.0; a = 0.0; c = 0.0; rise = 0.0; tau = 1.0;
        check_time = 0.0;
        check_phase = 0.0;
        generation = 0;
        reached_id = 0;
        clk = 1'b0;
        freq_hz = 0.0;
    end

    // TRAJECTORY CHANGES
    always @(segment, band, en, temp_c, target_id) begin
        advance();
        start = seg_start;
        a = ctrl_a;
        c = ctrl_c;
        rise = slope;
        tau = seg_tau;
        band_now = band;
        running = en === 1'b1;
        temp_now = temp_c;
        take_piece();
        schedule();
    end

    always @(fire)
        if (fire == generation) begin
            advance();
            check_phase = target;
            reached_id = target_id;
            freq_hz = frequency_now();
            take_piece();
        end

    // OUTPUT EDGES
    // The emitted clock follows the current frequency. It is not tied to the divider's phase.
    always @(posedge emit)
        while (emit) begin
            if (frequency_now() > 0.0) begin
                #(0.5e12 / frequency_now()) clk = ~clk;
            end else begin
                @(segment, en);
            end
        end

endmodule
