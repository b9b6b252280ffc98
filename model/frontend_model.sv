// -----------------------------------------------------------------------------
// frontend_model.sv    Real-number model of both front-end stages
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module frontend_model (
    input  logic       q3p,
    input  logic       lat1,
    input  logic       q2,
    input  logic       lat2,
    input  logic       q1,
    input  real        amplitude,
    input  real        frequency,
    input  real        phase,
    input  real        offset,
    output logic       d1h, d1l, d2h, d2l,
    output real        residue1,
    output real        residue2,
    output logic [9:0] code,
    output logic       valid,
    output int         sample
);

    localparam real PI        = 3.14159265358979323846;
    localparam real TWO_TO_53 = 9007199254740992.0;
    localparam real TIME_UNIT = 1e-12;      // seconds per timescale unit
    localparam int  MAX_LINES = 256;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    real vref, swing, jitter;
    real s1_tau_rc, s1_tau_m, s1_tau_s, s1_tau1, s1_tau2;
    real s1_gain, s1_dac, s1_offset, s1_slew, s1_tau, s1_noise, s1_th_h, s1_th_l;
    real s2_gain, s2_dac, s2_offset, s2_slew, s2_tau, s2_noise, s2_th_h, s2_th_l;

    string params_path;
    string file_names [MAX_LINES];
    real   file_values [MAX_LINES];
    bit    file_used [MAX_LINES];
    int    file_count;

    // Character codes, because Icarus reads the escape "\r" as a plain r.
    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    task automatic read_file();
        int    fd, words;
        string line, name;
        real   value;

        fd = $fopen(params_path, "r");
        if (fd == 0) $fatal(1, "frontend_model: cannot open %s", params_path);
        while ($fgets(line, fd) != 0) begin
            words = 0;
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
                if (!is_space(line[i]) && (i == 0 || is_space(line[i - 1]))) words++;
            end
            if (words != 0) begin
                if (words != 2 || $sscanf(line, "%s %f", name, value) != 2)
                    $fatal(1, "frontend_model: %s: cannot read line '%s'", params_path, line);
                for (int i = 0; i < file_count; i++)
                    if (file_names[i] == name) $fatal(1, "frontend_model: %s: %s given twice", params_path, name);
                if (file_count == MAX_LINES) $fatal(1, "frontend_model: %s: too many lines", params_path);
                file_names[file_count] = name;
                file_values[file_count] = value;
                file_count++;
            end
        end
        $fclose(fd);
    endtask

    function automatic real lookup(input string name);
        for (int i = 0; i < file_count; i++)
            if (file_names[i] == name) begin
                file_used[i] = 1;
                return file_values[i];
            end
        $fatal(1, "frontend_model: %s: no value for %s", params_path, name);
        return 0.0;
    endfunction

    // -------------------------------------------------------------------------
    // Noise source
    // -------------------------------------------------------------------------

    // xorshift64 seeded through splitmix64, then Box-Muller: both simulators
    // give the same draws for one seed.
    longint unsigned state;

    function automatic void seed_state(input int seed);
        longint unsigned z;
        z = longint'(seed) + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        state = z ^ (z >> 31);
        if (state == 0) state = 64'h9E3779B97F4A7C15;
    endfunction

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        return (real'(state >> 11) + 1.0) / TWO_TO_53;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // -------------------------------------------------------------------------
    // Stage equations
    // -------------------------------------------------------------------------

    // Output minus target after an amplify phase of `duration` (s): slewing
    // until the remaining step is slew*tau, then a single-pole tail.
    function automatic real settling_error(input real step, input real duration,
                                           input real slew, input real tau);
        real size, direction, slewing;
        size = (step < 0.0) ? -step : step;
        direction = (step < 0.0) ? -1.0 : 1.0;
        if (size > slew * tau) begin
            slewing = (size - slew * tau) / slew;
            if (duration < slewing) return -(step - direction * slew * duration);
            return -direction * slew * tau * $exp(-(duration - slewing) / tau);
        end
        return -step * $exp(-duration / tau);
    endfunction

    // Input behind the tracking pole that both paths share (source resistance
    // and input switches into the sampling capacitors), exact for the sine
    // that drives the model.
    function automatic real tracked(input real t);
        real w;
        w = 2.0 * PI * frequency;
        return offset + amplitude * $sin(w * t + phase - $atan(w * s1_tau_rc)) / $sqrt(1.0 + (w * s1_tau_rc) ** 2);
    endfunction

    function automatic real clip(input real value);
        if (value > swing) return swing;
        if (value < -swing) return -swing;
        return value;
    endfunction

    function automatic int decide(input real value, input real high, input real low);
        if (value > high) return 1;
        if (value < low) return -1;
        return 0;
    endfunction

    function automatic int quantise(input real value);
        real level;
        level = $floor((value + vref) / (2.0 * vref) * 256.0);
        if (level > 255.0) level = 255.0;
        if (level < 0.0) level = 0.0;
        return $rtoi(level);
    endfunction

    // -------------------------------------------------------------------------
    // Set-up
    // -------------------------------------------------------------------------

    int seed;

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "frontend_model: +params=FILE is required");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        seed_state(seed);
        read_file();

        vref      = lookup("vref");
        swing     = lookup("swing");
        jitter    = lookup("jitter");
        s1_tau_rc = lookup("s1_tau_rc");
        s1_tau_m  = lookup("s1_tau_m");
        s1_tau_s  = lookup("s1_tau_s");
        s1_tau1   = lookup("s1_tau1");
        s1_tau2   = lookup("s1_tau2");
        s1_gain   = lookup("s1_gain");
        s1_dac    = lookup("s1_dac");
        s1_offset = lookup("s1_offset");
        s1_slew   = lookup("s1_slew");
        s1_tau    = lookup("s1_tau");
        s1_noise  = lookup("s1_noise");
        s1_th_h   = lookup("s1_th_h");
        s1_th_l   = lookup("s1_th_l");
        s2_gain   = lookup("s2_gain");
        s2_dac    = lookup("s2_dac");
        s2_offset = lookup("s2_offset");
        s2_slew   = lookup("s2_slew");
        s2_tau    = lookup("s2_tau");
        s2_noise  = lookup("s2_noise");
        s2_th_h   = lookup("s2_th_h");
        s2_th_l   = lookup("s2_th_l");

        for (int i = 0; i < file_count; i++)
            if (!file_used[i]) $fatal(1, "frontend_model: %s: unknown parameter %s", params_path, file_names[i]);
        if (s1_slew <= 0.0 || s1_tau <= 0.0 || s2_slew <= 0.0 || s2_tau <= 0.0)
            $fatal(1, "frontend_model: %s: slew and tau must be positive", params_path);
        if (s1_tau_rc < 0.0) $fatal(1, "frontend_model: %s: s1_tau_rc must not be negative", params_path);
    end

    // -------------------------------------------------------------------------
    // Stage state
    // -------------------------------------------------------------------------

    real vout;
    real vm1, vs1, vstart1, start1;
    real vm2, vstart2, start2;
    int  d1, d2, d1_stage2;
    int  taken, index1, index2;
    bit  loaded2;

    // Both stages amplify on one opamp, so each amplify phase starts from
    // the output that the other stage left (vout).
    initial begin
        vout  = 0.0;
        code  = 10'd0;
        valid = 1'b0;
        {d1h, d1l, d2h, d2l} = 4'b0101;
    end

    // -------------------------------------------------------------------------
    // Stage 1
    // -------------------------------------------------------------------------

    // Each path holds the tracked input of its own delay before the Q3P fall.
    // The MDAC1 delay moves with the input, which gives the second- and
    // third-order tracking distortion.
    always @(negedge q3p) begin : sampling
        real t, v;
        t = $realtime * TIME_UNIT + jitter * gaussian();
        v = tracked(t - s1_tau_m);
        vm1 = tracked(t - s1_tau_m - s1_tau1 * v - s1_tau2 * v * v) + s1_noise * gaussian();
        vs1 = tracked(t - s1_tau_s);
        index1 = taken;
        taken++;
    end

    always @(posedge lat1) begin : decision1
        d1 = decide(vs1, s1_th_h, s1_th_l);
        d1h = (d1 == 1);
        d1l = (d1 >= 0);
    end

    always @(posedge q2) begin : amplify_start1
        vstart1 = vout;
        start1 = $realtime;
    end

    always @(negedge q2) begin : amplify_end1
        real target;
        target = s1_gain * vm1 - s1_dac * d1 * vref + s1_offset;
        vout = clip(target + settling_error(target - vstart1, ($realtime - start1) * TIME_UNIT, s1_slew, s1_tau));
        residue1 = vout;

        // stage 2 samples
        vm2 = residue1 + s2_noise * gaussian();
        d1_stage2 = d1;
        index2 = index1;
        loaded2 = 1;
    end

    // -------------------------------------------------------------------------
    // Stage 2 and back end
    // -------------------------------------------------------------------------

    always @(posedge lat2) begin : decision2
        d2 = decide(vm2, s2_th_h, s2_th_l);
        d2h = (d2 == 1);
        d2l = (d2 >= 0);
    end

    always @(posedge q1) begin : amplify_start2
        vstart2 = vout;
        start2 = $realtime;
    end

    always @(negedge q1) begin : amplify_end2
        real target;
        target = s2_gain * vm2 - s2_dac * d2 * vref + s2_offset;
        vout = clip(target + settling_error(target - vstart2, ($realtime - start2) * TIME_UNIT, s2_slew, s2_tau));
        residue2 = vout;

        // back end
        if (loaded2) begin
            code <= 10'(512 + 256 * d1_stage2 + 128 * d2 + quantise(residue2) - 128);
            sample <= index2;
            valid <= ~valid;
            loaded2 = 0;
        end
    end

endmodule
