// Real-number model of waspclk around the real control logic.

`timescale 1ps / 1fs

module waspclk_model #(
    parameter bit NO_BOOST = 0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        pll_en,
    input  logic [4:0]  n_int,
    input  logic [15:0] n_frac,
    input  logic        band_manual,
    input  logic [3:0]  band_set,
    input  real         temp_c,
    input  logic        emit,           // real VCO edges for the clock mux
    input  real         aperture_s,     // setup window of the reference latch, 0 for none
    output logic        clk_out,
    output logic        locked,
    output logic        using_pll,
    output logic        ref_present,
    output logic        ref_lost,
    output logic        cal_fail,
    output logic [3:0]  band,

    // HOOKS
    output logic        div,
    output logic        ref_logic,
    output logic        vco_en,
    output logic        pump_en,
    output logic        hold_en,
    output logic        sel,
    output logic        used_pll,
    output logic        wide,
    output logic        ref_miss,
    output logic [1:0]  preset,
    output logic [4:0]  mod,
    output real         error_s,
    output int          comparisons,
    output real         vco_hz,
    output int          aperture_hits
);

    import waspclk_params::*;

    real  seg_start, ctrl_a, ctrl_c, int_a, int_c, slope, seg_tau;
    int   segment;
    real  i_ctrl, i_int;
    real  target;
    int   target_id, reached_id;
    logic up, dn, pll_clk;

    // PARAMETERS
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "waspclk_model: no +params=<path>");
        load(path);
    end

    // LOOP
    pfd_pump #(.NO_BOOST(NO_BOOST)) pump (
        .ref_clk (ref_clk), .div (div), .hold_en (hold_en), .en (pump_en),
        .seg_start (seg_start), .ctrl_a (ctrl_a), .ctrl_c (ctrl_c), .slope (slope), .seg_tau (seg_tau),
        .i_ctrl (i_ctrl), .i_int (i_int), .up (up), .dn (dn), .wide (wide), .ref_miss (ref_miss),
        .error_s (error_s), .comparisons (comparisons)
    );

    filter loop_filter (
        .i_ctrl (i_ctrl), .i_int (i_int), .preset (preset), .joined (ref_miss),
        .seg_start (seg_start), .ctrl_a (ctrl_a), .ctrl_c (ctrl_c), .int_a (int_a), .int_c (int_c),
        .slope (slope), .seg_tau (seg_tau), .segment (segment)
    );

    vco oscillator (
        .en (vco_en), .band (band), .temp_c (temp_c),
        .seg_start (seg_start), .ctrl_a (ctrl_a), .ctrl_c (ctrl_c), .slope (slope), .seg_tau (seg_tau),
        .segment (segment), .target (target), .target_id (target_id),
        .emit (emit || sel !== used_pll), .reached_id (reached_id), .clk (pll_clk), .freq_hz (vco_hz)
    );

    divider chain (
        .mod (mod), .reached_id (reached_id), .target (target), .target_id (target_id), .div (div)
    );

    clkmux mux (
        .ref_clk (ref_clk), .pll_clk (pll_clk), .sel (sel), .out (clk_out), .used_pll (used_pll)
    );

    // REFERENCE TO THE LOGIC
    // The logic sees the reference 100 ps late. A falling edge that reaches it within half the
    // aperture of a divided rising edge is moved just after or just before that edge at random
    // (fixed seed), so the samples at that edge read the old or the new count of the Gray
    // counter as a latch inside its setup window would. The edge is never dropped.
    // The divided edge is known div_delay_s ahead, which must cover the wire and half the aperture.
    localparam real WIRE_S = 100e-12;
    localparam real SIDE_S = 1e-12;

    int  seed = 1;
    real next_div;
    int  fall_event;

    initial begin
        ref_logic = 1'b0;
        next_div = -1.0;
        aperture_hits = 0;
        fall_event = 0;
    end

    always @(reached_id) if (reached_id == target_id) next_div = $realtime * 1e-12 + div_delay_s;

    always @(posedge ref_clk) ref_logic <= #(WIRE_S * 1e12) 1'b1;

    always @(negedge ref_clk) begin
        real seen;
        seen = $realtime * 1e-12 + WIRE_S;
        if (aperture_s / 2.0 + WIRE_S > div_delay_s)
            $fatal(1, "waspclk_model: aperture %g s too wide for div_delay_s %g s", aperture_s, div_delay_s);
        if (aperture_s > 0.0 && next_div > $realtime * 1e-12
                && seen >= next_div - aperture_s / 2.0 && seen <= next_div + aperture_s / 2.0) begin
            aperture_hits++;
            if ($random(seed) & 1) seen = seen > next_div + SIDE_S ? seen : next_div + SIDE_S;
            else seen = seen < next_div - SIDE_S ? seen : next_div - SIDE_S;
        end
        fall_event <= #((seen - $realtime * 1e-12) * 1e12) fall_event + 1;
    end

    always @(fall_event) ref_logic = 1'b0;

    // CONTROL LOGIC
    waspclk_ctrl ctrl (
        .div (div), .\ref  (ref_logic), .rst_n (rst_n), .pll_en (pll_en),
        .n_int (n_int), .n_frac (n_frac), .band_manual (band_manual), .band_set (band_set),
        .wide (wide), .ref_miss (ref_miss),
        .mod (mod), .band (band), .vco_en (vco_en), .pump_en (pump_en), .preset (preset),
        .hold_en (hold_en), .sel (sel), .locked (locked), .ref_lost (ref_lost),
        .ref_present (ref_present), .cal_fail (cal_fail), .using_pll (using_pll)
    );

endmodule
