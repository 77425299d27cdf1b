// ============================================================================
// mod_cosim.sv  modulator and divider control for ngspice d_cosim
// ============================================================================

`timescale 1ps / 1ps

// The ports are one input vector and one output vector because the d_cosim
// shims map bits by position, MSB first.
module mod_cosim (
    input  wire [31:0] din,
    output wire [3:0]  p
);

    wire              div_clk = din[31];
    wire              rst_n   = din[30];
    wire              dither  = din[29];
    wire       [4:0]  n_int   = din[28:24];
    wire       [23:0] frac    = din[23:0];
    wire signed [3:0] u;

    mash111 modulator (
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .dither  (dither),
        .frac    (frac),
        .u       (u)
    );

    divctl control (
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .n_int   (n_int),
        .u       (u),
        .p       (p)
    );

endmodule
