// Control logic of waspclk with its register block, the top that is hardened.

module waspclk_logic (
    input  logic        div,
    input  logic        \ref ,
    input  logic        rst_n,
    input  logic        wide,
    input  logic        ref_miss,
    input  logic        reg_clk,
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [4:0]  mod,
    output logic [3:0]  band,
    output logic        vco_en,
    output logic        pump_en,
    output logic [1:0]  preset,
    output logic        hold_en,
    output logic        sel
);

    logic        pll_en;
    logic [4:0]  n_int;
    logic [15:0] n_frac;
    logic        band_manual;
    logic [3:0]  band_set;
    logic        locked;
    logic        ref_lost;
    logic        ref_present;
    logic        cal_fail;
    logic        using_pll;

    waspclk_regs registers (
        .reg_clk     (reg_clk),
        .div         (div),
        .rst_n       (rst_n),
        .reg_write   (reg_write),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata),
        .pll_en      (pll_en),
        .n_int       (n_int),
        .n_frac      (n_frac),
        .band_manual (band_manual),
        .band_set    (band_set),
        .locked      (locked),
        .band        (band),
        .cal_fail    (cal_fail),
        .ref_lost    (ref_lost),
        .ref_present (ref_present),
        .using_pll   (using_pll)
    );

    waspclk_ctrl ctrl (
        .div         (div),
        .\ref        (\ref ),
        .rst_n       (rst_n),
        .pll_en      (pll_en),
        .n_int       (n_int),
        .n_frac      (n_frac),
        .band_manual (band_manual),
        .band_set    (band_set),
        .wide        (wide),
        .ref_miss    (ref_miss),
        .mod         (mod),
        .band        (band),
        .vco_en      (vco_en),
        .pump_en     (pump_en),
        .preset      (preset),
        .hold_en     (hold_en),
        .sel         (sel),
        .locked      (locked),
        .ref_lost    (ref_lost),
        .ref_present (ref_present),
        .cal_fail    (cal_fail),
        .using_pll   (using_pll)
    );

endmodule
