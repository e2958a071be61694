// Two-node loop filter solved in closed form between changes of its currents.

`timescale 1ps / 1fs

module filter (
    input  real        i_ctrl,      // into vctrl and C2
    input  real        i_int,       // into vint and C1
    input  logic [1:0] preset,
    input  logic       joined,      // vctrl and vint joined by the switch across R
    output real        seg_start,
    output real        ctrl_a,
    output real        ctrl_c,
    output real        int_a,
    output real        int_c,
    output real        slope,
    output real        seg_tau,
    output int         segment
);

    import waspclk_params::*;

    // Each node follows a + slope (t - seg_start) + c exp(-(t - seg_start) / seg_tau) until the next change.
    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real ctrl_at(real t);
        return ctrl_a + slope * (t - seg_start) + ctrl_c * $exp(-(t - seg_start) / seg_tau);
    endfunction

    function automatic real int_at(real t);
        return int_a + slope * (t - seg_start) + int_c * $exp(-(t - seg_start) / seg_tau);
    endfunction

    task automatic restart(real v_ctrl, real v_int);
        real total, mean, difference, settled, target;
        seg_start = now();
        if (preset != 2'b00) begin
            target = preset_v[preset];
            ctrl_a = target;
            ctrl_c = v_ctrl - target;
            int_a = target;
            int_c = v_int - target;
            slope = 0.0;
            seg_tau = preset_tau_s;
        end else if (joined) begin
            // The switch is 1.8 kOhm at worst (ss, mid-window), 9 ns on C2, so the nodes are taken as equal at once
            total = filter_c1_f + filter_c2_f;
            mean = (filter_c1_f * v_int + filter_c2_f * v_ctrl) / total;
            slope = (i_ctrl + i_int) / total;
            ctrl_a = mean;
            ctrl_c = 0.0;
            int_a = mean;
            int_c = 0.0;
            seg_tau = filter_r_ohm * filter_c1_f * filter_c2_f / total;
        end else begin
            total = filter_c1_f + filter_c2_f;
            mean = (filter_c1_f * v_int + filter_c2_f * v_ctrl) / total;
            difference = v_ctrl - v_int;
            settled = filter_r_ohm * (i_ctrl * filter_c1_f - i_int * filter_c2_f) / total;
            seg_tau = filter_r_ohm * filter_c1_f * filter_c2_f / total;
            slope = (i_ctrl + i_int) / total;
            ctrl_a = mean + filter_c1_f / total * settled;
            ctrl_c = filter_c1_f / total * (difference - settled);
            int_a = mean - filter_c2_f / total * settled;
            int_c = -filter_c2_f / total * (difference - settled);
        end
        segment++;
    endtask

    // Power-up state, also used by a testbench to start from a known charge
    task automatic set_state(real v_ctrl, real v_int);
        restart(v_ctrl, v_int);
    endtask

    initial begin
        segment = 0;
        seg_start = 0.0;
        ctrl_a = 0.0;
        ctrl_c = 0.0;
        int_a = 0.0;
        int_c = 0.0;
        slope = 0.0;
        seg_tau = 1.0;
    end

    always @(i_ctrl, i_int, preset, joined)
        if (loaded) restart(ctrl_at(now()), int_at(now()));

endmodule
