// ============================================================================
// ctrl_sequencer.sv  start-up sequencer and closed-loop band search
// ============================================================================

`timescale 1ps / 1ps

module ctrl_sequencer
    import nermash_pkg::*;
#(
    parameter int BIAS_CYCLES    = 63,
    parameter int OSC_COUNTS     = 16,
    parameter int FORCE_CYCLES   = 7,
    parameter int ACQUIRE_CYCLES = 75,
    parameter int DWELL_CYCLES   = 63,
    parameter int OUTSIDE_CYCLES = 40,
    parameter int TRIAL_CYCLES   = 250,
    parameter int WAIT_CYCLES    = 255,
    parameter int LOCK_CYCLES    = 2048
) (
    input  logic                      ref_clk,
    input  logic                      ref_rst_n,

    input  logic                      enable,
    input  logic                      manual,
    input  logic [3:0]                manual_band,
    input  logic                      auto_relock,
    input  logic [28:0]               ratio,
    input  logic [ICP_TABLE_BITS-1:0] icp_table,
    input  logic                      restart,
    input  logic                      ratio_busy,
    input  logic                      loss,
    input  logic                      locked,
    input  logic [7:0]                div_count,
    input  logic                      hi,
    input  logic                      lo,

    output logic                      en,
    output logic                      pfd_rst_n,
    output logic                      vtune_force,
    output logic [3:0]                band,
    output logic [ICP_CODE_BITS-1:0]  icp,
    output logic                      cal_fail,
    output logic                      armed,
    output logic [3:0]                state
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------

    localparam logic [3:0] OFF        = 4'd0;
    localparam logic [3:0] BIAS       = 4'd1;
    localparam logic [3:0] OSC        = 4'd2;
    localparam logic [3:0] WAIT_RATIO = 4'd3;
    localparam logic [3:0] PRESET     = 4'd4;
    localparam logic [3:0] ACQUIRE    = 4'd5;
    localparam logic [3:0] DWELL      = 4'd6;
    localparam logic [3:0] TABLE      = 4'd7;
    localparam logic [3:0] LOCKING    = 4'd8;
    localparam logic [3:0] FAIL       = 4'd9;

    // PRESET to FAIL are the states after start-up, and ACQUIRE to LOCKING
    // close the loop, so both sets are selected by range.

    // Limits. OSC and WAIT_RATIO end within about 20 divider cycles once the
    // oscillator runs (it starts in under 20 ns at every corner), so 255
    // reference cycles (2.04 us) only run out when div_clk never comes.
    // LOCKING's 2048 cycles (16.4 us) from the end of the search exceed the
    // whole 10 us lock budget from enable plus the detector's four windows
    // of 64 cycles, so a loop that can lock at the slowest corner does.

    // ------------------------------------------------------------------------
    // Pump table index from the ratio
    // ------------------------------------------------------------------------

    logic [ICP_INDEX_BITS-1:0] icp_entry;

    assign icp_entry = icp_index(32'(ratio));

    // The first trial is the band that holds the ratio at the design values,
    // band 10 at 23.4 down to band 5 at 24.6, so that a typical part ends its
    // search on it. A corner's shift of a few bands is found by the bisection
    // that follows.
    logic [3:0] first_band;

    assign first_band = 4'd10 - 4'((6'd3 * 6'(icp_entry)) >> 3);

    // ------------------------------------------------------------------------
    // Trial decision
    // ------------------------------------------------------------------------

    logic [10:0] timer;
    logic [7:0] run;
    logic       last_high;
    logic       last_outside;
    logic       settled;
    logic       decided;

    // A trial is decided by vtune staying outside the window on one side, so
    // the overshoot of a band that does hold the target is not taken for a
    // frequency error. A trial that keeps crossing is decided at its time
    // limit by the side it left last.
    assign settled = !hi && !lo && (last_outside ? 8'd1 : run + 8'd1) >= 8'(DWELL_CYCLES);
    assign decided = (hi || lo) && ((hi == last_high && last_outside) ? run + 8'd1 : 8'd1) >= 8'(OUTSIDE_CYCLES)
                   || timer == 11'(TRIAL_CYCLES - 1);

    // ------------------------------------------------------------------------
    // Search bounds
    // ------------------------------------------------------------------------

    // Band 0 has the highest frequency. vtune above the window asks for more
    // frequency, so the search moves toward lower codes.
    logic [3:0] lowest, highest;
    logic [3:0] lowest_next, highest_next;
    logic       higher_frequency;
    logic       at_edge;
    logic       gap;
    logic       retried;
    logic [3:0] neighbour;

    always_comb begin
        higher_frequency = hi || (!lo && last_high);
        lowest_next      = lowest;
        highest_next     = highest;
        if (higher_frequency)
            highest_next = band - 4'd1;
        else
            lowest_next  = band + 4'd1;
    end

    assign at_edge   = higher_frequency ? band == 4'd0 : band == 4'd15;
    assign gap       = lowest_next > highest_next;
    assign neighbour = higher_frequency ? band - 4'd1 : band + 4'd1;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    logic [7:0] count_start;
    logic [3:0] state_next;
    logic       waited_out;
    logic       lock_seen;
    logic       timed_out;
    logic       manual_search;

    assign waited_out = timer == 11'(WAIT_CYCLES - 1);

    always_comb begin
        state_next = state;
        case (state)
            OFF:        if (enable) state_next = BIAS;
            BIAS:       if (timer == 11'(BIAS_CYCLES - 1)) state_next = OSC;
            OSC:        if (div_count - count_start >= 8'(OSC_COUNTS) && !ratio_busy)
                            state_next = PRESET;
                        else if (waited_out)
                            state_next = FAIL;
            WAIT_RATIO: if (!ratio_busy)
                            state_next = PRESET;
                        else if (waited_out)
                            state_next = FAIL;
            PRESET:     if (timer == 11'(FORCE_CYCLES - 1)) state_next = ACQUIRE;
            ACQUIRE:    if (timer == 11'(ACQUIRE_CYCLES - 1))
                            state_next = manual_search ? TABLE : DWELL;
            DWELL:
                if (settled) begin
                    state_next = TABLE;
                end else if (decided) begin
                    if (at_edge)
                        state_next = FAIL;
                    else if (gap && retried)
                        state_next = TABLE;
                    else
                        state_next = PRESET;
                end
            TABLE:      state_next = LOCKING;
            // A loop that never locks is searched once more under
            // auto_relock, because a trial can be misread in a phase
            // transient, and flagged after that.
            LOCKING:
                if (loss && auto_relock)
                    state_next = WAIT_RATIO;
                else if (!lock_seen && timer == 11'(LOCK_CYCLES - 1))
                    state_next = auto_relock && !timed_out ? WAIT_RATIO : FAIL;
            FAIL:       ;
            default:    state_next = OFF;
        endcase

        // a new ratio or a restart aborts whatever runs after start-up
        if (restart && state_next >= PRESET)
            state_next = WAIT_RATIO;
        if (!enable)
            state_next = OFF;
    end

    // ------------------------------------------------------------------------
    // State, timer and search registers
    // ------------------------------------------------------------------------

    logic search_start;

    assign search_start = state_next == PRESET && (state == OSC || state == WAIT_RATIO);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state         <= OFF;
            timer         <= '0;
            count_start   <= '0;
            lowest        <= '0;
            highest       <= 4'd15;
            band          <= 4'd7;
            icp           <= ICP_CODE_BITS'(3);
            cal_fail      <= 1'b0;
            run           <= '0;
            last_high     <= 1'b0;
            last_outside  <= 1'b0;
            retried       <= 1'b0;
            lock_seen     <= 1'b0;
            timed_out     <= 1'b0;
            manual_search <= 1'b0;
        end else begin
            state <= state_next;
            // a new request during OSC or WAIT_RATIO restarts their limit
            timer <= state_next == state && !(restart && state >= OSC) ? timer + 11'd1 : '0;

            // runs of vcomp samples on one side
            if (state != DWELL) begin
                run          <= '0;
                last_high    <= 1'b0;
                last_outside <= 1'b0;
            end else begin
                if ((hi || lo) == last_outside && (!(hi || lo) || hi == last_high))
                    run <= run == '1 ? run : run + 8'd1;
                else
                    run <= 8'd1;
                last_outside <= hi || lo;
                if (hi || lo)
                    last_high <= hi;
            end

            if (state != OSC)
                count_start <= div_count;

            if (state_next == OFF)
                cal_fail <= 1'b0;

            // limit of LOCKING
            if (state != LOCKING)
                lock_seen <= 1'b0;
            else if (locked)
                lock_seen <= 1'b1;
            if (state_next == OFF || restart || (state == LOCKING && locked))
                timed_out <= 1'b0;
            else if (state == LOCKING && state_next == WAIT_RATIO && !loss)
                timed_out <= 1'b1;

            // new search over every band
            if (search_start) begin
                lowest        <= '0;
                highest       <= 4'd15;
                band          <= manual ? manual_band : first_band;
                manual_search <= manual;
                icp           <= icp_table[ICP_CODE_BITS * icp_entry +: ICP_CODE_BITS];
                cal_fail      <= 1'b0;
                retried       <= 1'b0;
            end

            // Next trial band. When two neighbours have both been rejected,
            // one of the readings was a phase transient longer than the
            // acquisition wait, so the other neighbour is tried once more.
            if (state == DWELL && state_next == PRESET) begin
                if (gap) begin
                    lowest  <= neighbour;
                    highest <= neighbour;
                    band    <= neighbour;
                    retried <= 1'b1;
                end else begin
                    lowest  <= lowest_next;
                    highest <= highest_next;
                    band    <= 4'((5'(lowest_next) + 5'(highest_next)) >> 1);
                end
            end

            if (state_next == FAIL && state != FAIL)
                cal_fail <= 1'b1;

            if (state_next == TABLE)
                icp <= icp_table[ICP_CODE_BITS * icp_entry +: ICP_CODE_BITS];
        end
    end

    // ------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------

    logic closing;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            en          <= 1'b0;
            closing     <= 1'b0;
            vtune_force <= 1'b0;
            armed       <= 1'b0;
        end else begin
            en          <= state_next != OFF;
            closing     <= state_next >= ACQUIRE && state_next <= LOCKING;
            vtune_force <= state_next == PRESET;
            armed       <= state_next == LOCKING;
        end
    end

    // The detector is released on the falling edge, half a period away from
    // every reference edge. A release on the rising edge loses that reference
    // edge, so a locked loop's divider edge just after it is taken first and
    // read as a phase error of nearly a whole period.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            pfd_rst_n <= 1'b0;
        else
            pfd_rst_n <= closing;
    end

endmodule
