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

    string out_path, levels_path;
    int    out, samples, cycles, conversions, recorded;
    bit    level_mode;
    real   levels [$];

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

    task automatic read_options();
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "sndr_tb: +out=FILE is required");
        level_mode = $value$plusargs("levels=%s", levels_path);
        if (level_mode) begin
            read_levels();
            conversions = levels.size();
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
    // from 1 ns, MDAC1 amplifies in Q2.
    real vstart1;

    initial begin
        read_options();
        for (int k = 0; k < conversions; k++) begin
            if (level_mode) offset = levels[k];
            #1000  q1 = 1; q3p = 1;
            #23500 q3p = 0;
            #24000 lat1 = 1;
            #500   q1 = 0; lat2 = 0;
            #2000  q2 = 1; vstart1 = residue2;
            #48000 q2 = 0; lat1 = 0;
            #500   lat2 = 1;
            if (level_mode) $fdisplay(out, "%0d %.9e %0d %.9e %.9e", k, levels[k], decision(d1h, d1l), residue1, vstart1);
            #500;
        end
        $fclose(out);
        if (!level_mode) $fatal(1, "sndr_tb: %0d of %0d samples recorded", recorded, samples);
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
        if (!level_mode && sample >= WARM_UP) begin
            $fdisplay(out, "%0d %0d %0d %0d %.9e", sample - WARM_UP, code, d1_stage2, decision(d2h, d2l), residue2);
            recorded++;
            if (recorded == samples) begin
                $fclose(out);
                $finish;
            end
        end
    end

endmodule
