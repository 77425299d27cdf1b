// ============================================================================
// mash_tb.sv  cycle trace of mod_cosim for the Python comparison
// ============================================================================

`timescale 1ns / 1ps

module mash_tb;

    // ------------------------------------------------------------------------
    // Run settings from plusargs
    // ------------------------------------------------------------------------

    int unsigned cycles    = 1000;
    int unsigned frac_a    = 0;
    int unsigned frac_b    = 0;
    int unsigned switch_at = 0;
    int unsigned n_value   = 24;
    int unsigned dither_on = 0;

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic        dither = 1'b0;
    logic [4:0]  n_int  = 5'd24;
    logic [23:0] frac   = '0;
    wire  [3:0]  p;

    mod_cosim dut (
        .din ({clk, rst_n, dither, n_int, frac}),
        .p   (p)
    );

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Stimulus and trace
    // ------------------------------------------------------------------------

    // Inputs change on the falling edge and outputs are printed 1 ns after
    // the rising edge, so line k holds the state after edge k.
    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("frac=%d", frac_a));
        frac_b = frac_a;
        void'($value$plusargs("frac_b=%d", frac_b));
        void'($value$plusargs("switch_at=%d", switch_at));
        void'($value$plusargs("n_int=%d", n_value));
        void'($value$plusargs("dither=%d", dither_on));

        frac   = frac_a[23:0];
        n_int  = n_value[4:0];
        dither = dither_on[0];

        repeat (3) @(posedge clk);
        @(negedge clk);
        $display("0 %0d %0d", dut.u, p);
        rst_n = 1'b1;

        for (int k = 1; k <= cycles; k++) begin
            if (switch_at != 0 && k >= switch_at)
                frac = frac_b[23:0];
            @(posedge clk);
            #1 $display("%0d %0d %0d", k, dut.u, p);
            @(negedge clk);
        end
        $finish(0);
    end

endmodule
