// ============================================================================
// divctl.sv  divider modulus register p = n_int + u - 16
// ============================================================================

`timescale 1ps / 1ps

module divctl #(
    parameter logic [3:0] P_RESET = 4'd8
) (
    input  logic              div_clk,
    input  logic              rst_n,
    input  logic       [4:0]  n_int,
    input  logic signed [3:0] u,
    output logic       [3:0]  p
);

    // n_int is 19 to 27 and u is -3 to +4, so the modulus always fits 0 to 15
    // and its top two bits are dropped
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [5:0] modulus;
    /* verilator lint_on UNUSEDSIGNAL */

    assign modulus = $signed({1'b0, n_int}) + $signed({{2{u[3]}}, u}) - 6'sd16;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            p <= P_RESET;
        else
            p <= modulus[3:0];
    end

endmodule
