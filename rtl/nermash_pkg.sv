// ============================================================================
// nermash_pkg.sv  pump table reset codes and index rule
// ============================================================================

`timescale 1ps / 1ps

package nermash_pkg;

    // ------------------------------------------------------------------------
    // Pump table
    // ------------------------------------------------------------------------

    localparam int ICP_ENTRIES    = 16;
    localparam int ICP_CODE_BITS  = 3;

    // Entry 15 is the leftmost field and entry 0 the rightmost.
    localparam logic [47:0] ICP_TABLE_RESET = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3};

    // ------------------------------------------------------------------------
    // Table index from the ratio
    // ------------------------------------------------------------------------

    // The ratio N = n_int + frac / 2^24 is held as an integer in units of
    // 2^-24. Entry k serves N >= ICP_INDEX_BASE + k * ICP_INDEX_STEP, so the
    // index is clamp(floor((N - 23.4) * 16 / 1.2), 0, 15) with both constants
    // rounded to that unit.
    localparam int RATIO_FRAC_BITS = 24;
    localparam int ICP_INDEX_BASE  = 392586854;    // 23.4 * 2^24
    localparam int ICP_INDEX_STEP  = 1258291;      // 1.2 / 16 * 2^24

endpackage
