// ============================================================================
// ratio_sync.sv  toggle handshake of the ratio into div_clk
// ============================================================================

`timescale 1ps / 1ps

module ratio_sync #(
    parameter logic [28:0] RATIO_RESET = {5'd24, 24'd0}
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        write,
    input  logic [28:0] write_ratio,
    output logic        busy,
    output logic [28:0] div_ratio
);

    // ------------------------------------------------------------------------
    // Reference side
    // ------------------------------------------------------------------------

    logic [28:0] holding;
    logic        holding_valid;
    logic [28:0] sending;
    logic        request;
    logic        ack_meta, ack_sync;
    logic        in_flight;
    logic        acknowledge;

    assign in_flight = request != ack_sync;
    assign busy      = holding_valid | in_flight;

    // A write that lands while a ratio is in flight waits in the holding
    // register, so the toggle never changes twice before it is seen.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            holding       <= RATIO_RESET;
            holding_valid <= 1'b0;
            sending       <= RATIO_RESET;
            request       <= 1'b0;
        end else begin
            if (holding_valid && !in_flight) begin
                sending <= holding;
                request <= ~request;
            end

            if (write) begin
                holding       <= write_ratio;
                holding_valid <= 1'b1;
            end else if (!in_flight) begin
                holding_valid <= 1'b0;
            end
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= acknowledge;
            ack_sync <= ack_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Divider side
    // ------------------------------------------------------------------------

    logic request_meta, request_sync;

    // sending is held still while the toggle is outstanding, so it is sampled
    // here whole without its own synchronizer
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            acknowledge  <= 1'b0;
            div_ratio    <= RATIO_RESET;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            if (request_sync != acknowledge) begin
                div_ratio   <= sending;
                acknowledge <= request_sync;
            end
        end
    end

endmodule
