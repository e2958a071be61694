// Multi-modulus divider that asks the VCO for the phase of each divided edge.

`timescale 1ps / 1fs

module divider (
    input  logic [4:0] mod,
    input  int         reached_id,
    output real        target,
    output int         target_id,
    output logic       div
);

    import waspclk_params::*;

    // The chain reads the ratio from 13 input periods after a divided edge, so a ratio loaded by the
    // logic right after the edge sets the period that this edge starts. 5 ns lies inside that window
    // up to 2.6 GHz.
    localparam real LOAD_S = 5e-9;
    localparam real HIGH_S = 8e-9;

    real base;

    initial begin
        div = 1'b0;
        base = 0.0;
        target_id = 0;
        target = 0.0;
        #1;
        if ($isunknown(mod)) $fatal(1, "divider: ratio unknown after reset");
        target = mod;
        target_id = 1;
    end

    always @(reached_id)
        if (reached_id == target_id) begin
            base = target;
            #(div_delay_s * 1e12) div = 1'b1;
            #(LOAD_S * 1e12);
            if ($isunknown(mod)) $fatal(1, "divider: ratio unknown at %t", $realtime);
            target = base + mod;
            target_id++;
            #((HIGH_S - LOAD_S) * 1e12) div = 1'b0;
        end

endmodule
