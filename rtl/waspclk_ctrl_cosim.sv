// Single-vector wrapper of waspclk_ctrl for ngspice d_cosim.

`timescale 1ps / 1ps

// vlnggen reorders scalar ports, so every signal passes through one input and one
// output vector. Bit map:
//
//   in   signal          out      signal
//   0    div             4:0      mod
//   1    ref             8:5      band
//   2    rst_n           9        pump_en
//   3    pll_en          11:10    preset
//   4    band_manual     12       hold_en
//   5    wide            13       sel
//   6    ref_miss        14       locked
//   10:7 band_set        15       ref_lost
//   15:11 n_int          16       cal_fail
//   31:16 n_frac         17       using_pll
//                        18       ref_present
//                        19       vco_en

module waspclk_ctrl_cosim #(
    parameter int PRESET_CYCLES = 8
) (
    input  logic [31:0] in,
    output logic [19:0] out
);

    waspclk_ctrl #(
        .PRESET_CYCLES (PRESET_CYCLES)
    ) ctrl (
        .div         (in[0]),
        .\ref        (in[1]),
        .rst_n       (in[2]),
        .pll_en      (in[3]),
        .band_manual (in[4]),
        .wide        (in[5]),
        .ref_miss    (in[6]),
        .band_set    (in[10:7]),
        .n_int       (in[15:11]),
        .n_frac      (in[31:16]),
        .mod         (out[4:0]),
        .band        (out[8:5]),
        .pump_en     (out[9]),
        .preset      (out[11:10]),
        .hold_en     (out[12]),
        .sel         (out[13]),
        .locked      (out[14]),
        .ref_lost    (out[15]),
        .cal_fail    (out[16]),
        .using_pll   (out[17]),
        .ref_present (out[18]),
        .vco_en      (out[19])
    );

endmodule
