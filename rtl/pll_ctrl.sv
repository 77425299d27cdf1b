// ============================================================================
// pll_ctrl.sv  control logic of the synthesizer
// ============================================================================

`timescale 1ps / 1ps

module pll_ctrl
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

    // divider domain
    output logic        div_rst_n,
    output logic        dither,
    output logic [4:0]  n_int,
    output logic [23:0] frac
);

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------

    logic ref_rst_n;

    reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    reset_sync div_reset (
        .clk        (div_clk),
        .rst_n      (rst_n),
        .rst_sync_n (div_rst_n)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic        enable, auto_relock, dither_ref, bleed, manual, dcc;
    logic [3:0]  manual_band;
    logic [28:0] ratio;
    logic [ICP_TABLE_BITS-1:0] icp_table;
    logic        ndiv_write, restart;
    logic        lock_ref, loss, lol_ref, ndiv_err;
    logic        ratio_busy;
    logic [3:0]  state;

    ctrl_regs registers (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .enable      (enable),
        .auto_relock (auto_relock),
        .dither      (dither_ref),
        .bleed       (bleed),
        .manual      (manual),
        .dcc         (dcc),
        .manual_band (manual_band),
        .ratio       (ratio),
        .icp_table   (icp_table),
        .ndiv_write  (ndiv_write),
        .restart     (restart),
        .lock        (lock_ref),
        .lol_event   (loss),
        .cal_fail    (cal_fail),
        .ratio_busy  (ratio_busy),
        .band        (band),
        .state       (state),
        .lol         (lol_ref),
        .ndiv_err    (ndiv_err)
    );

    // ------------------------------------------------------------------------
    // Ratio into the divider domain
    // ------------------------------------------------------------------------

    ratio_sync ratio_transfer (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .div_clk     (div_clk),
        .div_rst_n   (div_rst_n),
        .write       (ndiv_write),
        .write_ratio (pwdata[28:0]),
        .busy        (ratio_busy),
        .div_ratio   ({n_int, frac})
    );

    logic [1:0] dither_sync;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            dither_sync <= '0;
        else
            dither_sync <= {dither_sync[0], dither_ref};
    end

    assign dither = dither_sync[1];

    // ------------------------------------------------------------------------
    // Sequencer and band search
    // ------------------------------------------------------------------------

    logic [7:0] div_count;
    logic       armed;

    ctrl_sequencer sequencer (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .enable      (enable),
        .manual      (manual),
        .manual_band (manual_band),
        .auto_relock (auto_relock),
        .ratio       (ratio),
        .icp_table   (icp_table),
        .restart     (ndiv_write | restart),
        .ratio_busy  (ratio_busy),
        .loss        (loss),
        .locked      (lock_ref),
        .div_count   (div_count),
        .hi          (hi),
        .lo          (lo),
        .en          (en),
        .pfd_rst_n   (pfd_rst_n),
        .vtune_force (vtune_force),
        .band        (band),
        .icp         (icp),
        .cal_fail    (cal_fail),
        .armed       (armed),
        .state       (state)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            bleed_en <= 1'b0;
            dcc_en   <= 1'b0;
        end else begin
            bleed_en <= bleed;
            dcc_en   <= dcc & enable;
        end
    end

    // ------------------------------------------------------------------------
    // Lock detector
    // ------------------------------------------------------------------------

    logic ref_lost;

    lock_detect lock_detector (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .armed     (armed),
        .in_window (!hi && !lo),
        .div_count (div_count),
        .lock      (lock_ref),
        .loss      (loss),
        .ref_lost  (ref_lost)
    );

    // The reference flops hold still while the reference is stopped, so the
    // divider-domain watchdog gates the pins directly.
    assign lock = lock_ref & !ref_lost;
    assign lol  = lol_ref | (lock_ref & ref_lost);

endmodule
