// ============================================================================
// ctrl_regs.sv  APB register block of the control logic
// ============================================================================

`timescale 1ps / 1ps

module ctrl_regs
    import nermash_pkg::*;
(
    input  logic                      ref_clk,
    input  logic                      ref_rst_n,

    // APB
    input  logic                      psel,
    input  logic                      penable,
    input  logic                      pwrite,
    input  logic [7:0]                paddr,
    input  logic [31:0]               pwdata,
    output logic [31:0]               prdata,
    output logic                      pready,
    output logic                      pslverr,

    // control fields
    output logic                      enable,
    output logic                      auto_relock,
    output logic                      dither,
    output logic                      bleed,
    output logic                      manual,
    output logic                      dcc,
    output logic [3:0]                manual_band,
    output logic [28:0]               ratio,
    output logic [ICP_TABLE_BITS-1:0] icp_table,
    output logic                      ndiv_write,
    output logic                      restart,

    // status
    input  logic                      lock,
    input  logic                      lol_event,
    input  logic                      cal_fail,
    input  logic                      ratio_busy,
    input  logic [3:0]                band,
    input  logic [3:0]                state,
    output logic                      lol,
    output logic                      ndiv_err
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [7:0] ADDR_CTRL      = 8'h00;
    localparam logic [7:0] ADDR_NDIV      = 8'h04;
    localparam logic [7:0] ADDR_BAND      = 8'h08;
    localparam logic [7:0] ADDR_ICP_LOW   = 8'h0C;
    localparam logic [7:0] ADDR_ICP_HIGH  = 8'h10;
    localparam logic [7:0] ADDR_STATUS    = 8'h14;

    localparam logic [28:0] RATIO_RESET   = {5'd24, 24'd0};

    // Each ICP word holds eight codes in 4-bit slots, entries 0 to 7 in
    // ADDR_ICP_LOW and 8 to 15 in ADDR_ICP_HIGH.
    localparam int ICP_SLOT_BITS = 4;
    localparam int ICP_PER_WORD  = 8;

    if (ICP_CODE_BITS > ICP_SLOT_BITS || ICP_ENTRIES != 2 * ICP_PER_WORD) begin : icp_map_check
        $error("the pump table does not fit the two ICP registers");
    end

    logic mapped;
    logic access;
    logic write;
    logic ndiv_valid;

    always_comb begin
        case (paddr)
            ADDR_CTRL, ADDR_NDIV, ADDR_BAND,
            ADDR_ICP_LOW, ADDR_ICP_HIGH, ADDR_STATUS: mapped = 1'b1;
            default:                                  mapped = 1'b0;
        endcase
    end

    assign access     = psel & penable;
    assign ndiv_valid = pwdata[28:24] >= 5'd19 && pwdata[28:24] <= 5'd27;
    assign pready     = 1'b1;
    assign pslverr    = access & (!mapped | (pwrite & paddr == ADDR_NDIV & !ndiv_valid));
    assign write      = access & pwrite & !pslverr;
    assign ndiv_write = write & paddr == ADDR_NDIV;

    // A change of manual starts a new search, so that a search never ends on
    // a trial band that the new mode did not choose.
    assign restart    = write & paddr == ADDR_CTRL & (pwdata[1] | pwdata[5] != manual);

    // ------------------------------------------------------------------------
    // Writable registers
    // ------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            enable      <= 1'b0;
            auto_relock <= 1'b0;
            dither      <= 1'b1;
            bleed       <= 1'b1;
            manual      <= 1'b0;
            dcc         <= 1'b1;
            manual_band <= 4'd7;
            ratio       <= RATIO_RESET;
            icp_table   <= ICP_TABLE_RESET;
        end else if (write) begin
            case (paddr)
                ADDR_CTRL: begin
                    enable      <= pwdata[0];
                    auto_relock <= pwdata[2];
                    dither      <= pwdata[3];
                    bleed       <= pwdata[4];
                    manual      <= pwdata[5];
                    dcc         <= pwdata[6];
                end
                ADDR_NDIV:     ratio       <= pwdata[28:0];
                ADDR_BAND:     manual_band <= pwdata[3:0];
                ADDR_ICP_LOW:
                    for (int entry = 0; entry < ICP_PER_WORD; entry++)
                        icp_table[ICP_CODE_BITS * entry +: ICP_CODE_BITS]
                            <= pwdata[ICP_SLOT_BITS * entry +: ICP_CODE_BITS];
                ADDR_ICP_HIGH:
                    for (int entry = 0; entry < ICP_PER_WORD; entry++)
                        icp_table[ICP_CODE_BITS * (entry + ICP_PER_WORD) +: ICP_CODE_BITS]
                            <= pwdata[ICP_SLOT_BITS * entry +: ICP_CODE_BITS];
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Sticky status
    // ------------------------------------------------------------------------

    logic clear_lol, clear_ndiv_err;

    assign clear_lol      = write & paddr == ADDR_STATUS & pwdata[1];
    assign clear_ndiv_err = write & paddr == ADDR_STATUS & pwdata[3];

    // a new event wins over a clear in the same cycle
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            lol      <= 1'b0;
            ndiv_err <= 1'b0;
        end else begin
            if (lol_event)
                lol <= 1'b1;
            else if (clear_lol)
                lol <= 1'b0;

            if (access & pwrite & paddr == ADDR_NDIV & !ndiv_valid)
                ndiv_err <= 1'b1;
            else if (clear_ndiv_err)
                ndiv_err <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------

    always_comb begin
        prdata = '0;
        if (access && !pwrite) begin
            case (paddr)
                ADDR_CTRL:
                    prdata[6:0] = {dcc, manual, bleed, dither, auto_relock, 1'b0, enable};
                ADDR_NDIV:
                    prdata[28:0] = ratio;
                ADDR_BAND:
                    prdata[11:0] = {band, 4'd0, manual_band};
                ADDR_ICP_LOW:
                    for (int entry = 0; entry < ICP_PER_WORD; entry++)
                        prdata[ICP_SLOT_BITS * entry +: ICP_CODE_BITS]
                            = icp_table[ICP_CODE_BITS * entry +: ICP_CODE_BITS];
                ADDR_ICP_HIGH:
                    for (int entry = 0; entry < ICP_PER_WORD; entry++)
                        prdata[ICP_SLOT_BITS * entry +: ICP_CODE_BITS]
                            = icp_table[ICP_CODE_BITS * (entry + ICP_PER_WORD) +: ICP_CODE_BITS];
                ADDR_STATUS:
                    prdata[11:0] = {state, 3'd0, ratio_busy, ndiv_err, cal_fail, lol, lock};
                default: ;
            endcase
        end
    end

endmodule
