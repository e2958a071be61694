// Glitch-free clock mux with a two-flop synchroniser on each input clock.

`timescale 1ps / 1fs

module clkmux (
    input  logic ref_clk,
    input  logic pll_clk,
    input  logic sel,
    output logic out,
    output logic used_pll
);

    logic [1:0] ref_sync;
    logic [1:0] pll_sync;

    initial begin
        ref_sync = 2'b00;
        pll_sync = 2'b00;
    end

    always @(negedge ref_clk) ref_sync <= {ref_sync[0], !sel && !pll_sync[1]};
    always @(negedge pll_clk) pll_sync <= {pll_sync[0], sel && !ref_sync[1]};

    assign out = (ref_clk && ref_sync[1]) || (pll_clk && pll_sync[1]);
    assign used_pll = pll_sync[1];

endmodule
