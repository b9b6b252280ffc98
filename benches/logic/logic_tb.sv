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

    // After the record RESETB is pulsed low RELEASES times and released at
    // offsets spread over one conversion, some just before a CK edge.
    localparam int  RELEASES    = 16;
    localparam real RESET_LOW   = 120000.0;
    localparam real WATCH       = 4 * CK_PERIOD;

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

    logic recording = 1'b0;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "logic_tb: +sdf=FILE is required");
        $sdf_annotate(sdf_file, dut);
        #(RESET_TIME) RESETB = 1'b1;
        recording = 1'b1;
        #((WARMUP + CONVERSIONS + 3) * 2 * CK_PERIOD);
        recording = 1'b0;
        for (int i = 0; i < RELEASES; i++) begin
            RESETB = 1'b0;
            #(RESET_LOW) check_reset_state();
            #(real'(i) * 2 * CK_PERIOD / real'(RELEASES) + (i % 2 ? -100.0 : 50.0)) RESETB = 1'b1;
            #(WATCH);
        end
        finish_run();
    end

    // ---------------------------------------------------------------------
    // Check counters
    // ---------------------------------------------------------------------

    int failures        = 0;
    int reset_checks    = 0;
    int release_checks  = 0;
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

    always @(posedge Q1) if (RST === 1'b0) begin
        overlap_checks++;
        if (Q2 !== 1'b0) fail("Q1 rises while Q2 is not low");
    end

    always @(posedge Q2) if (RST === 1'b0) begin
        overlap_checks++;
        if (Q1 !== 1'b0) fail("Q2 rises while Q1 is not low");
    end

    // ---------------------------------------------------------------------
    // Q3P falls before Q3
    // ---------------------------------------------------------------------

    always @(negedge Q3) if (RST === 1'b0) begin
        sampling_checks++;
        if (Q3P !== 1'b0 || q3p_fall <= q3_rise || q3p_fall >= $realtime)
            fail("Q3 falls before Q3P");
    end

    // ---------------------------------------------------------------------
    // Q4 falls after LAT1 rises
    // ---------------------------------------------------------------------

    always @(negedge Q4) if (RST === 1'b0) begin
        q4_checks++;
        if (LAT1 !== 1'b1 || lat1_rise <= q4_rise || lat1_rise >= $realtime)
            fail("Q4 falls before LAT1 rises");
    end

    // ---------------------------------------------------------------------
    // One DAC switch in each amplify phase
    // ---------------------------------------------------------------------

    // Taken at the CK fall, the middle of each amplify phase
    always @(negedge CK) if (RST === 1'b0) begin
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

    always @(negedge Q3P) if (RST === 1'b0) begin
        q3p_fall = $realtime;
        if (recording) begin
            if (samples < SAMPLES) sampled_at[samples] = $realtime;
            samples++;
        end
    end

    // The model updates its outputs on the same strobe edge, so they are
    // read a little later.
    always @(posedge LAT1) if (recording && samples > 0 && samples <= SAMPLES) begin
        #(DECIDE_WAIT) code1[samples - 1] = {d1h, d1l};
    end

    always @(posedge LAT2) if (recording && samples > 0 && samples <= SAMPLES) begin
        #(DECIDE_WAIT) code2[samples - 1] = {d2h, d2l};
    end

    // ---------------------------------------------------------------------
    // Output word at the stated latency
    // ---------------------------------------------------------------------

    always @(posedge DCLK) if (recording) begin : word_check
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
    // Reset state and the first phases after each release
    // ---------------------------------------------------------------------

    // In reset no phase runs, the bottom plates are closed and both stages
    // hold their Cs plates at VCM and Cf on the held output.
    task automatic check_reset_state();
        reset_checks++;
        if ({RST, Q3P, Q2P, Q2F, E1Z, E2Z, QZ} !== 7'b1111111 ||
            {Q1, Q2, Q3, Q4, LAT1, LAT2, Q2FB, E1P, E1M, E2P, E2M} !== 11'b0)
            fail($sformatf("reset state: RST Q3P Q2P Q2F E1Z E2Z QZ %b%b%b%b%b%b%b, Q1 Q2 Q3 Q4 LAT1 LAT2 %b%b%b%b%b%b",
                           RST, Q3P, Q2P, Q2F, E1Z, E2Z, QZ, Q1, Q2, Q3, Q4, LAT1, LAT2));
    endtask

    // Stage 1 samples before it ever amplifies: after a release the first
    // Q3 must rise inside the first Q1 and fall before the first Q2 rises.
    logic awaiting_q3 = 1'b0;
    logic q3_in_q1    = 1'b0;

    always @(posedge RESETB) if (!recording && $realtime > RESET_TIME) begin
        awaiting_q3 = 1'b1;
        q3_in_q1    = 1'b0;
    end

    always @(posedge Q3) if (awaiting_q3) q3_in_q1 = (Q1 === 1'b1);

    always @(negedge Q3) if (awaiting_q3) begin
        awaiting_q3 = 1'b0;
        release_checks++;
        if (!q3_in_q1) fail("the first Q3 after a release is not inside Q1");
    end

    always @(posedge Q2) if (awaiting_q3) fail("Q2 rises before the first Q3 after a release");

    // ---------------------------------------------------------------------
    // Result
    // ---------------------------------------------------------------------

    // Every check must run once a conversion at least, so a missing edge
    // counts as failed checks.
    task automatic finish_run();
        if (awaiting_q3)                   failures++;
        if (reset_checks < RELEASES)       failures += RELEASES - reset_checks;
        if (release_checks < RELEASES)     failures += RELEASES - release_checks;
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
        $display("reset_checks = %0d", reset_checks);
        $display("release_checks = %0d", release_checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
