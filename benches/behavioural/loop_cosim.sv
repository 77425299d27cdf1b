// ============================================================================
// loop_cosim.sv  modulator with a behavioural divider for d_cosim
// ============================================================================
`timescale 1ps/1ps

// One d_cosim instance serves a deck, since the Icarus shim runs a single
// simulation, so the behavioural divider shares the modulator's wrapper here.
module loop_cosim (
    input  wire [31:0] din,
    output wire [4:0]  dout
);

    wire              vco_clk = din[31];
    wire              rst_n   = din[30];
    wire              dither  = din[29];
    wire       [4:0]  n_int   = din[28:24];
    wire       [23:0] frac    = din[23:0];
    wire signed [3:0] u;
    wire       [3:0]  p;
    logic             div_clk;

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

    divider_model divider (
        .vco_clk (vco_clk),
        .rst_n   (rst_n),
        .p       (p),
        .div_out (div_clk)
    );

    assign dout = {div_clk, p};

endmodule
