// ============================================================================
// divider_model.sv  behavioural multi-modulus divider for the loop model
// ============================================================================
`timescale 1ps/1ps

module divider_model (
    input  logic       vco_clk,
    input  logic       rst_n,
    input  logic [3:0] p,
    output logic       div_out
);

    logic [4:0] count;
    logic [5:0] ratio;

    // p is read mid-period, well after the modulator has updated it
    always_ff @(posedge vco_clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= 5'd0;
            ratio   <= 6'd24;
            div_out <= 1'b0;
        end else begin
            if (count == 5'd8)
                ratio <= 6'd16 + {2'b00, p};
            if ({1'b0, count} == ratio - 6'd1)
                count <= 5'd0;
            else
                count <= count + 5'd1;
            div_out <= (count == ratio - 6'd1) || (count < 5'd7);
        end
    end

endmodule
