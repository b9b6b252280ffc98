// -----------------------------------------------------------------------------
// logic_tb.sv    Self-checking logic testbench around the model
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_tb;

    // ---------------------------------------------------------------------
    // Record
    // ---------------------------------------------------------------------

    localparam real CK_PERIOD   = 50000.0;
    localparam real RESET_TIME  = 100000.0;
    localparam int  WARMUP      = 4;
    localparam int  CONVERSIONS = 256;
    localparam int  CYCLES      = 77;       // 43.008 MHz, coherent in 256
    localparam real AMPLITUDE   = 0.8;
    localparam real PHASE       = 0.3;
    localparam real DECIDE_WAIT = 100.0;
    localparam int  SAMPLES     = WARMUP + CONVERSIONS + 8;
    localparam int  REPORTED    = 10;

    // A word is taken at the DCLK rise three CK periods after its Q3P fall.
    localparam real LATENCY     = 3 * CK_PERIOD;

    // ---------------------------------------------------------------------
    // Logic and model
    // ---------------------------------------------------------------------

    logic       CK = 1'b0;
    logic       RESETB = 1'b0;

    real amplitude = AMPLITUDE;
    real frequency = (4.0 + real'(CYCLES) / real'(CONVERSIONS)) * 1.0e12 / (2.0 * CK_PERIOD);
    real phase     = PHASE;
    real offset    = 0.0;

    `include "loop.svh"

    // ---------------------------------------------------------------------
    // Clock, reset and cell delays
    // ---------------------------------------------------------------------

    // CK edges fall clear of the reset release
    initial begin
        #(CK_PERIOD / 5);
        forever #(CK_PERIOD / 2) CK = ~CK;
    end

    // The kit's cell models carry zero delays, and their unit-delay define
    // reaches only the flip-flops, so Q3P and Q3 would fall in one time step
    // and Q4 ahead of LAT1. Typical Liberty delays are annotated from SDF
    // instead, which keeps the order that the delay-buffer chains set.
    string sdf_file;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "logic_tb: +sdf=FILE is required");
        $sdf_annotate(sdf_file, dut);
        #(RESET_TIME) RESETB = 1'b1;
    end

    // ---------------------------------------------------------------------
    // Check counters
    // ---------------------------------------------------------------------

    int failures        = 0;
    int overlap_checks  = 0;
    int sampling_checks = 0;
    int q4_checks       = 0;
    int dac_checks      = 0;
    int word_checks     = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("logic_tb: %0.3f ns: %s", $realtime / 1000.0, what);
    endtask

    // ---------------------------------------------------------------------
    // Edge times
    // ---------------------------------------------------------------------

    real q3_rise   = 0.0;
    real q3p_fall  = 0.0;
    real q4_rise   = 0.0;
    real lat1_rise = 0.0;

    always @(posedge Q3)   q3_rise   = $realtime;
    always @(posedge Q4)   q4_rise   = $realtime;
    always @(posedge LAT1) lat1_rise = $realtime;

    // ---------------------------------------------------------------------
    // Q1 and Q2 never overlap
    // ---------------------------------------------------------------------

    always @(posedge Q1) if (RESETB) begin
        overlap_checks++;
        if (Q2 !== 1'b0) fail("Q1 rises while Q2 is not low");
    end

    always @(posedge Q2) if (RESETB) begin
        overlap_checks++;
        if (Q1 !== 1'b0) fail("Q2 rises while Q1 is not low");
    end

    // ---------------------------------------------------------------------
    // Q3P falls before Q3
    // ---------------------------------------------------------------------

    always @(negedge Q3) if (RESETB) begin
        sampling_checks++;
        if (Q3P !== 1'b0 || q3p_fall <= q3_rise || q3p_fall >= $realtime)
            fail("Q3 falls before Q3P");
    end

    // ---------------------------------------------------------------------
    // Q4 falls after LAT1 rises
    // ---------------------------------------------------------------------

    always @(negedge Q4) if (RESETB) begin
        q4_checks++;
        if (LAT1 !== 1'b1 || lat1_rise <= q4_rise || lat1_rise >= $realtime)
            fail("Q4 falls before LAT1 rises");
    end

    // ---------------------------------------------------------------------
    // One DAC switch in each amplify phase
    // ---------------------------------------------------------------------

    // Taken at the CK fall, the middle of each amplify phase
    always @(negedge CK) if (RESETB) begin
        if (Q2 === 1'b1) begin
            dac_checks++;
            case ({E1P, E1Z, E1M})
                3'b100, 3'b010, 3'b001: ;
                default: fail($sformatf("stage-1 DAC switches %b%b%b in Q2", E1P, E1Z, E1M));
            endcase
        end else if (Q1 === 1'b1) begin
            dac_checks++;
            case ({E2P, E2Z, E2M})
                3'b100, 3'b010, 3'b001: ;
                default: fail($sformatf("stage-2 DAC switches %b%b%b in Q1", E2P, E2Z, E2M));
            endcase
        end else begin
            fail("neither Q1 nor Q2 is high at the CK fall");
        end
    end

    // ---------------------------------------------------------------------
    // Model decisions by sample
    // ---------------------------------------------------------------------

    int         samples = 0;
    real        sampled_at [0:SAMPLES-1];
    logic [1:0] code1 [0:SAMPLES-1];
    logic [1:0] code2 [0:SAMPLES-1];

    initial for (int k = 0; k < SAMPLES; k++) begin
        code1[k] = 2'bxx;
        code2[k] = 2'bxx;
    end

    always @(negedge Q3P) if (RESETB) begin
        q3p_fall = $realtime;
        if (samples < SAMPLES) sampled_at[samples] = $realtime;
        samples++;
    end

    // The model updates its outputs on the same strobe edge, so they are
    // read a little later.
    always @(posedge LAT1) if (RESETB && samples > 0 && samples <= SAMPLES) begin
        #(DECIDE_WAIT) code1[samples - 1] = {d1h, d1l};
    end

    always @(posedge LAT2) if (RESETB && samples > 0 && samples <= SAMPLES) begin
        #(DECIDE_WAIT) code2[samples - 1] = {d2h, d2l};
    end

    // ---------------------------------------------------------------------
    // Output word at the stated latency
    // ---------------------------------------------------------------------

    always @(posedge DCLK) if (RESETB) begin : word_check
        int k;
        k = samples - 1;
        while (k >= 0 && k < SAMPLES && sampled_at[k] > $realtime - LATENCY + CK_PERIOD / 4)
            k--;
        if (k >= 0 && k < SAMPLES && sampled_at[k] > $realtime - LATENCY - CK_PERIOD / 4) begin
            if (k >= WARMUP && k < WARMUP + CONVERSIONS) begin
                word_checks++;
                if ((^{code1[k], code2[k]}) === 1'bx || DOUT !== {code1[k], code2[k]})
                    fail($sformatf("word %b of sample %0d, model codes %b %b",
                                   DOUT, k, code1[k], code2[k]));
            end
        end else if (samples > WARMUP) begin
            fail("DCLK rises with no sample at the stated latency");
        end
    end

    // ---------------------------------------------------------------------
    // Result
    // ---------------------------------------------------------------------

    // Every check must run once a conversion at least, so a missing edge
    // counts as failed checks.
    initial begin
        #(RESET_TIME + (WARMUP + CONVERSIONS + 3) * 2 * CK_PERIOD);
        if (word_checks < CONVERSIONS)     failures += CONVERSIONS - word_checks;
        if (overlap_checks < CONVERSIONS)  failures += CONVERSIONS - overlap_checks;
        if (sampling_checks < CONVERSIONS) failures += CONVERSIONS - sampling_checks;
        if (q4_checks < CONVERSIONS)       failures += CONVERSIONS - q4_checks;
        if (dac_checks < CONVERSIONS)      failures += CONVERSIONS - dac_checks;
        $display("overlap_checks = %0d", overlap_checks);
        $display("sampling_checks = %0d", sampling_checks);
        $display("q4_checks = %0d", q4_checks);
        $display("dac_checks = %0d", dac_checks);
        $display("word_checks = %0d", word_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
