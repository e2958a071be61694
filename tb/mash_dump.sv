// Writes the MASH output after a loop closure, one word a cycle, for the spur budget.
`timescale 1ns / 1ps

module mash_dump;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              load = 1'b0;
    logic              run = 1'b0;
    logic [15:0]       frac = '0;
    logic signed [3:0] out;

    int fraction;
    int cycles;
    int handle;
    string path;

    mash111 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .run   (run),
        .frac  (frac),
        .out   (out)
    );

    always #5 clk = ~clk;

    initial begin
        // ARGUMENTS
        if (!$value$plusargs("frac=%d", fraction)) $fatal(1, "mash_dump: +frac= missing");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "mash_dump: +cycles= missing");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "mash_dump: +out= missing");
        if (fraction < 0 || fraction > 65535) $fatal(1, "mash_dump: fraction %0d out of range", fraction);
        if (cycles < 1) $fatal(1, "mash_dump: cycles %0d", cycles);
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "mash_dump: cannot open %s", path);

        // RESET, THEN RUN ON ANOTHER FRACTION
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        frac  = 16'd12345;
        run   = 1'b1;
        repeat (100) @(negedge clk);

        // CLOSURE
        frac = fraction[15:0];
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;

        // DUMP
        $fdisplay(handle, "# mash111 n_frac %0d cycles %0d", fraction, cycles);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            $fdisplay(handle, "%0d", out);
        end
        $fdisplay(handle, "# end");
        $fclose(handle);
        $finish;
    end

endmodule
