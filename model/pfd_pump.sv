// Tristate PFD with its registered wide flag and missing-edge latch, and the pump as charge per comparison.

`timescale 1ps / 1fs

module pfd_pump #(
    parameter bit NO_BOOST = 0      // vctrl path only, for the lock time without the boost
) (
    input  logic ref_clk,
    input  logic div,
    input  logic hold_en,
    input  logic en,
    input  real  seg_start,
    input  real  ctrl_a,
    input  real  ctrl_c,
    input  real  slope,
    input  real  seg_tau,
    output real  i_ctrl,
    output real  i_int,
    output logic up,
    output logic dn,
    output logic wide,
    output logic ref_miss,
    output real  error_s,          // last comparison, positive when the reference leads
    output int   comparisons
);

    import waspclk_params::*;

    typedef enum {IDLE, UP_LEAD, DN_LEAD, OVERLAP} state_t;

    state_t state;
    bit     boost_off;
    int     pulse, generation, breakpoint_event, overlap_event, wide_event, miss_event, wide_clear;
    int     wide_generation;
    int     knot;                   // table knot at the start of the present segment
    real    pulse_start, level;
    real    pulse_ctrl, pulse_int;  // current of the pulse with the pump enabled

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real control_now();
        return ctrl_a + slope * (now() - seg_start) + ctrl_c * $exp(-(now() - seg_start) / seg_tau);
    endfunction

    task automatic drive();
        if (en === 1'b1 && ref_miss) begin
            i_ctrl = 0.0;
            i_int = 0.0;
        end else if (en === 1'b1) begin
            i_ctrl = pulse_ctrl;
            i_int = boost_off ? 0.0 : pulse_int;
        end else begin
            i_ctrl = -pump_leak_a;
            i_int = 0.0;
        end
    endtask

    // Current from the present knot of the table to the next one away from zero. Beyond the last
    // knot the end segment's current holds.
    task automatic lead_segment();
        int  step, inner, outer;
        bit  last;
        real width;
        step = state == UP_LEAD ? 1 : -1;
        last = knot + step < 0 || knot + step >= pump_knots;
        inner = last ? pump_knot[knot - step] : pump_knot[knot];
        outer = last ? pump_knot[knot] : pump_knot[knot + step];
        width = step * (pump_error[outer] - pump_error[inner]);
        pulse_ctrl = (column_charge(level, outer, 0) - column_charge(level, inner, 0)) / width;
        pulse_int = (column_charge(level, outer, 1) - column_charge(level, inner, 1)) / width;
        // Each breakpoint takes a generation of its own. Rescheduled with an unchanged value,
        // the event would never fire, and the pulse would keep its second segment's current.
        if (!last) begin
            knot += step;
            generation++;
            breakpoint_event <= #((pulse_start + step * pump_error[outer] - now()) * 1e12) generation;
        end
        drive();
    endtask

    task automatic start_lead(state_t lead);
        state = lead;
        pulse++;
        generation++;
        pulse_start = now();
        level = control_now();
        knot = pump_zero_knot;
        if (lead == UP_LEAD) up = !ref_miss;
        else dn = !ref_miss;
        lead_segment();
        wide_event <= #(pfd_wide_s * 1e12) pulse;
        miss_event <= #(pfd_miss_s * 1e12) pulse;
    endtask

    task automatic end_lead();
        error_s = state == UP_LEAD ? now() - pulse_start : pulse_start - now();
        comparisons++;
        state = OVERLAP;
        generation++;
        up = !ref_miss;
        dn = !ref_miss;
        pulse_ctrl = column_charge(level, pump_zero, 0) / pump_reset_s;
        pulse_int = column_charge(level, pump_zero, 1) / pump_reset_s;
        drive();
        overlap_event <= #(pump_reset_s * 1e12) generation;
    endtask

    task automatic go_idle();
        state = IDLE;
        generation++;
        up = 1'b0;
        dn = 1'b0;
        pulse_ctrl = 0.0;
        pulse_int = 0.0;
        drive();
    endtask

    initial begin
        boost_off = NO_BOOST || $test$plusargs("no_boost");
        state = IDLE;
        pulse = 0;
        generation = 0;
        wide_generation = 0;
        up = 1'b0;
        dn = 1'b0;
        wide = 1'b0;
        ref_miss = 1'b0;
        error_s = 0.0;
        comparisons = 0;
        pulse_ctrl = 0.0;
        pulse_int = 0.0;
        i_ctrl = 0.0;
        i_int = 0.0;
    end

    // EDGES
    // The latch only gates UP and DN. The PFD flip-flops keep running under it, so the edge
    // that ends a gated pulse still ends that comparison, and the reference edge that
    // releases the latch never starts a pulse of its own.
    always @(posedge ref_clk) begin
        if (ref_miss) begin
            ref_miss = 1'b0;
            drive();
        end
        case (state)
            IDLE:    start_lead(UP_LEAD);
            DN_LEAD: end_lead();
            default: ;
        endcase
    end

    always @(posedge div)
        case (state)
            IDLE:    start_lead(DN_LEAD);
            UP_LEAD: end_lead();
            default: ;
        endcase

    always @(en) drive();

    // TIMED EVENTS
    always @(breakpoint_event)
        if (breakpoint_event == generation && (state == UP_LEAD || state == DN_LEAD)) lead_segment();

    always @(overlap_event)
        if (overlap_event == generation && state == OVERLAP) go_idle();

    // The flag is registered in the PFD, so it outlives the pulse by a reference period.
    always @(wide_event)
        if (wide_event == pulse && state != IDLE) begin
            wide = 1'b1;
            wide_generation++;
            wide_clear <= #(1e12 / fref_hz) wide_generation;
        end

    always @(wide_clear)
        if (wide_clear == wide_generation) wide = 1'b0;

    always @(miss_event)
        if (miss_event == pulse && hold_en === 1'b1 && (state == UP_LEAD || state == DN_LEAD)) begin
            ref_miss = 1'b1;
            up = 1'b0;
            dn = 1'b0;
            drive();
        end

endmodule
