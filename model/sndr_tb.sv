// -----------------------------------------------------------------------------
// sndr_tb.sv    Coherent sine and DC level runs of the model
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module sndr_tb;

    localparam real SAMPLE_RATE = 10e6;
    localparam int  WARM_UP     = 2;

    logic       q3p = 0, lat1 = 0, q2 = 0, lat2 = 0, q1 = 0;
    real        amplitude = 0.0, frequency = 0.0, phase = 0.0, offset = 0.0;
    logic       d1h, d1l, d2h, d2l;
    real        residue1, residue2;
    logic [9:0] code;
    logic       valid;
    int         sample;

    frontend_model model (
        .q3p(q3p), .lat1(lat1), .q2(q2), .lat2(lat2), .q1(q1),
        .amplitude(amplitude), .frequency(frequency), .phase(phase), .offset(offset),
        .d1h(d1h), .d1l(d1l), .d2h(d2h), .d2l(d2l),
        .residue1(residue1), .residue2(residue2),
        .code(code), .valid(valid), .sample(sample)
    );

    // -------------------------------------------------------------------------
    // Options
    // -------------------------------------------------------------------------

    string out_path, levels_path, record_path;
    int    out, samples, cycles, conversions, recorded;
    bit    level_mode, record_mode;
    real   levels [$];
    real   falls [$], starts [$];
    int    decisions [$];

    function automatic int decision(input logic high, input logic low);
        return int'(high) + int'(low) - 1;
    endfunction

    function automatic int common_divisor(input int a, input int b);
        int rest;
        while (b != 0) begin
            rest = a % b;
            a = b;
            b = rest;
        end
        return a;
    endfunction

    task automatic read_levels();
        int  fd;
        real level;
        fd = $fopen(levels_path, "r");
        if (fd == 0) $fatal(1, "sndr_tb: cannot open %s", levels_path);
        while ($fscanf(fd, "%f", level) == 1) levels.push_back(level);
        if (!$feof(fd)) $fatal(1, "sndr_tb: %s: cannot read level %0d", levels_path, levels.size());
        $fclose(fd);
        if (levels.size() == 0) $fatal(1, "sndr_tb: %s holds no level", levels_path);
    endtask

    // One line a conversion of a transistor record: its Q3P fall within the
    // conversion (ps), its D1 and the output where its Q2 began (V). Both
    // replace the model's own, so that the record compares stage 1 alone.
    task automatic read_record();
        int  fd, decision;
        real fall, start;
        fd = $fopen(record_path, "r");
        if (fd == 0) $fatal(1, "sndr_tb: cannot open %s", record_path);
        while ($fscanf(fd, "%f %d %f", fall, decision, start) == 3) begin
            if (fall < 2000.0 || fall > 47000.0 || decision < -1 || decision > 1)
                $fatal(1, "sndr_tb: %s: line %0d is out of range", record_path, falls.size() + 1);
            falls.push_back(fall);
            decisions.push_back(decision);
            starts.push_back(start);
        end
        if (!$feof(fd)) $fatal(1, "sndr_tb: %s: cannot read line %0d", record_path, falls.size() + 1);
        $fclose(fd);
        if (falls.size() == 0) $fatal(1, "sndr_tb: %s holds no conversion", record_path);
    endtask

    task automatic read_options();
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "sndr_tb: +out=FILE is required");
        level_mode = $value$plusargs("levels=%s", levels_path);
        record_mode = $value$plusargs("record=%s", record_path);
        if (level_mode && record_mode) $fatal(1, "sndr_tb: +levels and +record exclude each other");
        if (level_mode) begin
            read_levels();
            conversions = levels.size();
        end else if (record_mode) begin
            read_record();
            conversions = falls.size();
            if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "sndr_tb: +record needs +frequency=HZ");
            if (!$value$plusargs("phase=%f", phase)) $fatal(1, "sndr_tb: +record needs +phase=RAD");
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "sndr_tb: +record needs +amplitude=V");
        end else begin
            if (!$value$plusargs("samples=%d", samples)) samples = 1024;
            if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "sndr_tb: +cycles=M or +levels=FILE is required");
            if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.8;
            if (cycles <= 0 || cycles >= samples || common_divisor(samples, cycles) != 1)
                $fatal(1, "sndr_tb: %0d cycles in %0d samples is not coherent", cycles, samples);
            frequency = (4.0 + real'(cycles) / real'(samples)) * SAMPLE_RATE;
            conversions = samples + WARM_UP + 1;
        end
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "sndr_tb: cannot write %s", out_path);
    endtask

    // -------------------------------------------------------------------------
    // Phases
    // -------------------------------------------------------------------------

    // One 100 ns conversion: Q1 (stage 2 of the previous sample) and Q3P
    // from 1 ns, MDAC1 amplifies in Q2. A record moves each Q3P fall to the
    // transistors' own instant.
    real vstart1, fall;

    initial begin
        read_options();
        for (int k = 0; k < conversions; k++) begin
            if (level_mode) offset = levels[k];
            fall = record_mode ? falls[k] : 24500.0;
            #1000  q1 = 1; q3p = 1;
            /* verilator lint_off ZERODLY */
            #(fall - 1000.0) q3p = 0;
            #(48500.0 - fall) lat1 = 1;
            /* verilator lint_on ZERODLY */
            #500   q1 = 0; lat2 = 0;
            #2000  if (record_mode) begin
                       model.d1 = decisions[k];
                       model.vout = starts[k];
                   end
                   q2 = 1; vstart1 = model.vout;
            #48000 q2 = 0; lat1 = 0;
            #500   lat2 = 1;
            if (level_mode) $fdisplay(out, "%0d %.9e %0d %.9e %.9e", k, levels[k], decision(d1h, d1l), residue1, vstart1);
            if (record_mode) $fdisplay(out, "%0d %.6f %0d %.9e %.9e", k, falls[k], model.d1, residue1, vstart1);
            #500;
        end
        $fclose(out);
        if (!level_mode && !record_mode) $fatal(1, "sndr_tb: %0d of %0d samples recorded", recorded, samples);
        $finish;
    end

    // -------------------------------------------------------------------------
    // Sine record
    // -------------------------------------------------------------------------

    // D1 changes before the sample's code, so it is held from the stage-2
    // sampling instant.
    int d1_stage2;

    always @(negedge q2) d1_stage2 = decision(d1h, d1l);

    always @(valid) begin
        if (!level_mode && !record_mode && sample >= WARM_UP) begin
            $fdisplay(out, "%0d %0d %0d %0d %.9e", sample - WARM_UP, code, d1_stage2, decision(d2h, d2l), residue2);
            recorded++;
            if (recorded == samples) begin
                $fclose(out);
                $finish;
            end
        end
    end

endmodule
