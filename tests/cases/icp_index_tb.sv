// ============================================================================
// icp_index_tb.sv  pump table entry and code for listed ratios
// ============================================================================

`timescale 1ns / 1ps

module icp_index_tb;

    import nermash_pkg::*;

    string                     path;
    int                        file;
    logic [28:0]               ratio;
    logic [ICP_INDEX_BITS-1:0] entry;
    logic [ICP_CODE_BITS-1:0]  code;

    // ------------------------------------------------------------------------
    // One line per ratio word
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("ratios=%s", path))
            $fatal(1, "no +ratios= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        while ($fscanf(file, "%d", ratio) == 1) begin
            entry = icp_index(32'(ratio));
            code  = ICP_TABLE_RESET[ICP_CODE_BITS * entry +: ICP_CODE_BITS];
            $display("%0d %0d %0d", ratio, entry, code);
        end

        $fclose(file);
        $finish;
    end

endmodule
