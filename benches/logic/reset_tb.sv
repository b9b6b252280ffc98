// -----------------------------------------------------------------------------
// reset_tb.sv    Logic outputs after reset from an unknown state
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module reset_tb;

    // ---------------------------------------------------------------------
    // Record
    // ---------------------------------------------------------------------

    localparam real CK_PERIOD  = 50000.0;
    localparam real RESET_TIME = 100000.0;
    localparam int  WATCHED    = 6;
    localparam real STEP       = 5000.0;
    localparam int  OUTPUTS    = 39;

    // ---------------------------------------------------------------------
    // Logic and model
    // ---------------------------------------------------------------------

    // Nothing but the two inputs is given a value: every net of the logic
    // starts unknown, as at power-up, and CK is unknown until its first edge.
    logic       CK;
    logic       RESETB;

    real amplitude = 0.8;
    real frequency = 43.0e6;
    real phase     = 0.3;
    real offset    = 0.0;

    `include "loop.svh"

    // ---------------------------------------------------------------------
    // Outputs watched
    // ---------------------------------------------------------------------

    wire [OUTPUTS-1:0] outputs = {
        Q1, Q1B, Q1P, Q2, Q2B, Q2P, Q2F, Q2FB, Q3, Q3B, Q3P, Q4, Q4B,
        LAT1, LAT2, RST, RSTB, QZ,
        E1P, E1PB, E1Z, E1ZB, E1M, E1MB, E2P, E2PB, E2Z, E2ZB, E2M, E2MB,
        D1, D2, DOUT, DCLK
    };

    string names [0:OUTPUTS-1] = '{
        "Q1", "Q1B", "Q1P", "Q2", "Q2B", "Q2P", "Q2F", "Q2FB", "Q3", "Q3B", "Q3P", "Q4", "Q4B",
        "LAT1", "LAT2", "RST", "RSTB", "QZ",
        "E1P", "E1PB", "E1Z", "E1ZB", "E1M", "E1MB", "E2P", "E2PB", "E2Z", "E2ZB", "E2M", "E2MB",
        "D1[1]", "D1[0]", "D2[1]", "D2[0]", "DOUT[3]", "DOUT[2]", "DOUT[1]", "DOUT[0]", "DCLK"
    };

    logic [OUTPUTS-1:0] unknown = '0;

    function automatic int count_unknown(input logic [OUTPUTS-1:0] bits);
        int count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
        return count;
    endfunction

    // ---------------------------------------------------------------------
    // Power-up, reset and release
    // ---------------------------------------------------------------------

    string sdf_file;
    int    at_power_up;
    int    unknown_outputs;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "reset_tb: +sdf=FILE is required");
        $sdf_annotate(sdf_file, dut);
        #1;
        at_power_up = count_unknown(outputs);
        RESETB = 1'b0;
        #(RESET_TIME - 1) RESETB = 1'b1;
    end

    initial begin
        #(CK_PERIOD / 5) CK = 1'b0;
        forever #(CK_PERIOD / 2) CK = ~CK;
    end

    // Every output is sampled each 5 ns over six conversions from the release,
    // so a register whose reset is missing is caught before its first load.
    initial begin
        #(RESET_TIME);
        repeat (WATCHED * 2 * CK_PERIOD / STEP) begin
            for (int i = 0; i < OUTPUTS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
            #(STEP);
        end
        unknown_outputs = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[OUTPUTS - 1 - i]) begin
                unknown_outputs++;
                $display("reset_tb: %s unknown after reset", names[i]);
            end
        $display("power_up_unknown_outputs = %0d", at_power_up);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
