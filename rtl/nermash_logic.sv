// ============================================================================
// nermash_logic.sv  control logic, modulator and divider control
// ============================================================================

`timescale 1ps / 1ps

module nermash_logic
    import nermash_pkg::*;
(
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // analog control
    input  logic        hi,
    input  logic        lo,
    output logic        en,
    output logic        pfd_rst_n,
    output logic [3:0]  band,
    output logic [ICP_CODE_BITS-1:0] icp,
    output logic        bleed_en,
    output logic        vtune_force,
    output logic        dcc_en,

    // status pins
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,

    // divider modulus
    output logic [3:0]  p
);

    logic               div_rst_n;
    logic               dither;
    logic        [4:0]  n_int;
    logic        [23:0] frac;
    logic signed [3:0]  u;

    pll_ctrl control (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .div_clk     (div_clk),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .hi          (hi),
        .lo          (lo),
        .en          (en),
        .pfd_rst_n   (pfd_rst_n),
        .band        (band),
        .icp         (icp),
        .bleed_en    (bleed_en),
        .vtune_force (vtune_force),
        .dcc_en      (dcc_en),
        .lock        (lock),
        .lol         (lol),
        .cal_fail    (cal_fail),
        .div_rst_n   (div_rst_n),
        .dither      (dither),
        .n_int       (n_int),
        .frac        (frac)
    );

    mash111 modulator (
        .div_clk (div_clk),
        .rst_n   (div_rst_n),
        .dither  (dither),
        .frac    (frac),
        .u       (u)
    );

    divctl divider_control (
        .div_clk (div_clk),
        .rst_n   (div_rst_n),
        .n_int   (n_int),
        .u       (u),
        .p       (p)
    );

endmodule
