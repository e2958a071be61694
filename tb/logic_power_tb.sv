// Drives the synthesised control logic through a closed-loop run for its switching activity.

`timescale 1ns / 1ps

`ifndef PERIOD_NS
`define PERIOD_NS 25.0
`endif

`ifndef VCD_FILE
`define VCD_FILE "logic_power.vcd"
`endif

module logic_power_tb;

    localparam int WINDOW_CYCLES = 4096;

    logic        div = 1'b0;
    logic        \ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        pll_en = 1'b0;
    logic [4:0]  n_int = 5'd24;
    logic [15:0] n_frac = 16'd58982;    // N.f = 24.9
    logic        band_manual = 1'b1;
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

    waspclk_ctrl dut (.*);

    always #(`PERIOD_NS / 2.0) div = ~div;

    // In lock the reference runs at the divided rate, with its falling edge between divided edges
    initial begin
        #(`PERIOD_NS / 4.0);
        forever #(`PERIOD_NS / 2.0) \ref = ~\ref ;
    end

    initial begin
        int settle;

        // RESET AND START
        repeat (3) @(negedge div);
        rst_n = 1'b1;
        repeat (3) @(negedge div);
        pll_en = 1'b1;

        settle = 0;
        while (!pump_en && settle < 100) begin
            @(negedge div);
            settle++;
        end
        if (!pump_en) $fatal(1, "pump_en never rose");
        while (!locked && settle < 200) begin
            @(negedge div);
            settle++;
        end
        if (!locked) $fatal(1, "locked never rose");
        repeat (16) @(negedge div);

        // CLOSED-LOOP WINDOW
        // Start the dump on a falling edge, so the window holds exactly WINDOW_CYCLES rising edges.
        $dumpfile(`VCD_FILE);
        $dumpvars(2, dut);
        repeat (WINDOW_CYCLES) @(negedge div);
        $dumpflush;
        $display("window = %0d cycles", WINDOW_CYCLES);
        $finish;
    end

endmodule
