// ============================================================================
// mash111.sv  pipelined MASH 1-1-1 delta-sigma modulator
// ============================================================================

`timescale 1ps / 1ps

module mash111 #(
    parameter logic [22:0] LFSR_SEED = 23'h7fffff
) (
    input  logic               div_clk,
    input  logic               rst_n,
    input  logic               dither,
    input  logic        [23:0] frac,
    output logic signed [3:0]  u
);

    // ------------------------------------------------------------------------
    // Dither source
    // ------------------------------------------------------------------------

    // Fibonacci LFSR on x^23 + x^18 + 1, period 2^23 - 1
    logic [22:0] lfsr;
    logic        dither_bit;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= LFSR_SEED;
        else
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end

    assign dither_bit = dither & lfsr[22];

    // ------------------------------------------------------------------------
    // Accumulator stages
    // ------------------------------------------------------------------------

    // Each stage adds the registered residue of the stage before it, so the
    // adders never chain within one cycle.
    logic [23:0] acc1, acc2, acc3;
    logic        carry1, carry2, carry3;
    logic [24:0] sum1, sum2, sum3;

    assign sum1 = {1'b0, acc1} + {1'b0, frac} + {24'd0, dither_bit};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1   <= '0;
            acc2   <= '0;
            acc3   <= '0;
            carry1 <= 1'b0;
            carry2 <= 1'b0;
            carry3 <= 1'b0;
        end else begin
            {carry1, acc1} <= sum1;
            {carry2, acc2} <= sum2;
            {carry3, acc3} <= sum3;
        end
    end

    // ------------------------------------------------------------------------
    // Noise cancellation
    // ------------------------------------------------------------------------

    // Stages 2 and 3 see the residues one and two cycles late, so carry1 is
    // delayed by two cycles and carry2 by one before the differences are taken.
    logic              carry1_d1, carry1_d2;
    logic              carry2_d1, carry2_d2;
    logic              carry3_d1, carry3_d2;
    logic signed [3:0] u_next;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            carry1_d1 <= 1'b0;
            carry1_d2 <= 1'b0;
            carry2_d1 <= 1'b0;
            carry2_d2 <= 1'b0;
            carry3_d1 <= 1'b0;
            carry3_d2 <= 1'b0;
        end else begin
            carry1_d1 <= carry1;
            carry1_d2 <= carry1_d1;
            carry2_d1 <= carry2;
            carry2_d2 <= carry2_d1;
            carry3_d1 <= carry3;
            carry3_d2 <= carry3_d1;
        end
    end

    assign u_next = $signed({3'b000, carry1_d2})
                  + $signed({3'b000, carry2_d1}) - $signed({3'b000, carry2_d2})
                  + $signed({3'b000, carry3})    - $signed({2'b00, carry3_d1, 1'b0})
                  + $signed({3'b000, carry3_d2});

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            u <= '0;
        else
            u <= u_next;
    end

endmodule
