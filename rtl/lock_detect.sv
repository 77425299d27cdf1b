// ============================================================================
// lock_detect.sv  count-based lock and loss-of-lock detector
// ============================================================================

`timescale 1ps / 1ps

module lock_detect #(
    parameter int WINDOW       = 64,
    parameter int REF_TIMEOUT  = 16
) (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       armed,
    input  logic       in_window,
    output logic [7:0] div_count,
    output logic       lock,
    output logic       loss,
    output logic       ref_lost
);

    // ------------------------------------------------------------------------
    // Divider cycle counter
    // ------------------------------------------------------------------------

    logic [7:0] count_binary;
    logic [7:0] count_gray;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            count_binary <= '0;
            count_gray   <= '0;
        end else begin
            count_binary <= count_binary + 8'd1;
            count_gray   <= count_binary ^ (count_binary >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Count into the reference domain
    // ------------------------------------------------------------------------

    logic [7:0] gray_meta, gray_sync;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= count_gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : gray_to_binary
        assign div_count[bit_index] = ^gray_sync[7:bit_index];
    end

    // ------------------------------------------------------------------------
    // Reference watchdog
    // ------------------------------------------------------------------------

    // A stopped reference also stops this detector, so the divider domain
    // watches a reference-derived square wave and flags its absence itself.
    // The wave changes every fourth reference cycle, because a toggle at the
    // reference rate is aliased to a constant when the divider edges straddle
    // the reference edges alternately (ratio n + 0.5 with the bleed off).
    logic [2:0] ref_divider;
    logic [2:0] toggle_sync;
    logic [4:0] quiet;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_divider <= '0;
        else
            ref_divider <= ref_divider + 3'd1;
    end

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_sync <= '0;
            quiet       <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_divider[2]};
            if (toggle_sync[2] != toggle_sync[1])
                quiet <= '0;
            else if (quiet != '1)
                quiet <= quiet + 5'd1;
            ref_lost <= quiet >= 5'(REF_TIMEOUT);
        end
    end

    logic [1:0] lost_sync;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            lost_sync <= '0;
        else
            lost_sync <= {lost_sync[0], ref_lost};
    end

    // ------------------------------------------------------------------------
    // Windows of reference cycles
    // ------------------------------------------------------------------------

    logic [5:0] window;
    logic [7:0] window_start;
    logic [7:0] window_count;
    logic       window_inside;
    logic       window_end;

    assign window_count = div_count - window_start;
    assign window_end   = window == 6'(WINDOW - 1);

    // last four windows, newest first
    logic [3:0][7:0] history;
    logic [3:0]      history_good;
    logic [9:0]      total;
    logic            accepted;
    logic            off_by_two;

    assign accepted   = window_count >= 8'd63 && window_count <= 8'd65 && window_inside && in_window;
    assign off_by_two = window_count <= 8'd62 || window_count >= 8'd66;
    assign total      = 10'(window_count) + 10'(history[0]) + 10'(history[1]) + 10'(history[2]);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window        <= '0;
            window_start  <= '0;
            window_inside <= 1'b1;
            history       <= '0;
            history_good  <= '0;
            lock          <= 1'b0;
            loss          <= 1'b0;
        end else if (!armed) begin
            window        <= '0;
            window_start  <= div_count;
            window_inside <= 1'b1;
            history_good  <= '0;
            lock          <= 1'b0;
            loss          <= 1'b0;
        end else begin
            loss <= 1'b0;

            // loss of lock
            if (lock && (!in_window || lost_sync[1])) begin
                lock <= 1'b0;
                loss <= 1'b1;
            end

            window        <= window + 6'd1;
            window_inside <= window_inside & in_window;

            if (window_end) begin
                window        <= '0;
                window_start  <= div_count;
                window_inside <= 1'b1;
                history       <= {history[2:0], window_count};
                history_good  <= {history_good[2:0], accepted};

                if (lock && off_by_two) begin
                    lock         <= 1'b0;
                    loss         <= 1'b1;
                    history_good <= '0;
                end else if (!lock && accepted && &history_good[2:0]
                             && total >= 10'd255 && total <= 10'd257) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule
