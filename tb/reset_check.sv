`timescale 1ns / 1ps

module reset_check;

    localparam real REF_PERIOD = 25.0;
    localparam real DIV_PERIOD = 26.1;
    localparam real RELEASE_NS = 37.3;
    localparam int  CHECK_CYCLES = 24;
    localparam int  PORTS = 20;
    localparam real REG_PERIOD = 13.7;
    localparam real FAST_DIV_PERIOD = 19.2;   // band 8 over 19 at ff, in bypass
    localparam int  RELEASES = 25;
    localparam int  RELEASE_CYCLES = 300;

    logic        div = 1'b0;
    logic        \ref = 1'b0;
    logic        rst_n;                   // unknown until the reset is applied
    logic        pll_en = 1'b1;
    logic [4:0]  n_int = 5'd24;
    logic [15:0] n_frac = 16'd58982;
    logic        band_manual = 1'b0;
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

    // TOP WITH THE REGISTER BLOCK
    logic        reg_clk = 1'b0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [4:0]  top_mod;
    logic [3:0]  top_band;
    logic        top_vco_en;
    logic        top_pump_en;
    logic [1:0]  top_preset;
    logic        top_hold_en;
    logic        top_sel;

    waspclk_logic top (
        .div       (div),
        .\ref      (\ref ),
        .rst_n     (rst_n),
        .wide      (wide),
        .ref_miss  (ref_miss),
        .reg_clk   (reg_clk),
        .reg_write (reg_write),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .mod       (top_mod),
        .band      (top_band),
        .vco_en    (top_vco_en),
        .pump_en   (top_pump_en),
        .preset    (top_preset),
        .hold_en   (top_hold_en),
        .sel       (top_sel)
    );

    // CLOCKS
    initial begin
        #3.7;
        forever #(REF_PERIOD / 2.0) \ref = ~\ref ;
    end

    real div_period = DIV_PERIOD;

    initial begin
        #5.9;
        forever #(div_period / 2.0) div = ~div;
    end

    initial begin
        #2.3;
        forever #(REG_PERIOD / 2.0) reg_clk = ~reg_clk;
    end

    // REGISTER PORT
    // Every address is read in turn, so each read path is sampled after the reset.
    bit sweeping = 1'b1;

    always @(negedge reg_clk) if (sweeping && !reg_write) reg_addr <= reg_addr + 3'd1;

    // pll_en is written high once the port is out of reset, so the top starts as dut does
    task automatic start_top();
        repeat (3) @(posedge reg_clk);
        @(negedge reg_clk);
        reg_addr  = 3'd0;
        reg_wdata = 16'h0001;
        reg_write = 1'b1;
        @(negedge reg_clk);
        reg_write = 1'b0;
    endtask

    // CHECKS
    // A reduction XOR is unknown when any bit is X or Z, which also catches an undriven port.
    string names [PORTS] = '{"mod", "band", "vco_en", "pump_en", "preset", "hold_en", "sel",
                             "locked", "ref_lost", "ref_present", "cal_fail", "using_pll",
                             "top mod", "top band", "top vco_en", "top pump_en", "top preset",
                             "top hold_en", "top sel", "reg_rdata"};
    bit    unknown [PORTS];
    int    checks = 0;

    task automatic sample();
        bit now [PORTS];
        now = '{(^mod) === 1'bx, (^band) === 1'bx, (^vco_en) === 1'bx, (^pump_en) === 1'bx,
                (^preset) === 1'bx, (^hold_en) === 1'bx, (^sel) === 1'bx, (^locked) === 1'bx,
                (^ref_lost) === 1'bx, (^ref_present) === 1'bx, (^cal_fail) === 1'bx,
                (^using_pll) === 1'bx, (^top_mod) === 1'bx, (^top_band) === 1'bx,
                (^top_vco_en) === 1'bx, (^top_pump_en) === 1'bx, (^top_preset) === 1'bx,
                (^top_hold_en) === 1'bx, (^top_sel) === 1'bx, (^reg_rdata) === 1'bx};
        foreach (now[port]) begin
            if (now[port] && !unknown[port]) $display("unknown %s at %0t", names[port], $time);
            if (now[port]) unknown[port] = 1'b1;
        end
        checks++;
    endtask

    // pll_en is high through every release, so a flag here is always false
    int false_lost = 0;
    bit lost_seen = 1'b0;
    bit top_lost_seen = 1'b0;

    always @(posedge ref_lost) lost_seen = 1'b1;
    always @(posedge top.ctrl.ref_lost) top_lost_seen = 1'b1;

    function automatic int unknown_ports();
        int total = 0;
        foreach (unknown[port]) total += unknown[port];
        return total;
    endfunction

    initial begin
        #1 rst_n = 1'b0;
        #(RELEASE_NS - 1.0) rst_n = 1'b1;
        #0.1 sample();
        fork
            start_top();
        join_none
        repeat (CHECK_CYCLES) begin
            @(negedge div);
            sample();
            @(posedge div);
            #0.1 sample();
        end

        // RELEASES AT SPREAD PHASES
        div_period = FAST_DIV_PERIOD;
        for (int release_index = 0; release_index < RELEASES; release_index++) begin
            rst_n = 1'b0;
            lost_seen = 1'b0;
            top_lost_seen = 1'b0;
            repeat (3) @(posedge div);
            @(negedge \ref );
            #(0.05 + release_index * REF_PERIOD / RELEASES) rst_n = 1'b1;
            fork
                start_top();
            join_none
            repeat (RELEASE_CYCLES) @(posedge div);
            if (lost_seen) begin
                $display("ref_lost after a release %.2f ns from a falling edge",
                         0.05 + release_index * REF_PERIOD / RELEASES);
                false_lost++;
            end
            if (top_lost_seen) begin
                $display("ref_lost in the top after a release %.2f ns from a falling edge",
                         0.05 + release_index * REF_PERIOD / RELEASES);
                false_lost++;
            end
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknown = %0d", unknown_ports());
        $display("reset_releases = %0d", RELEASES);
        $display("reset_false_lost = %0d", false_lost);
        $finish;
    end

endmodule
