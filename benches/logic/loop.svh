// -----------------------------------------------------------------------------
// loop.svh    Logic and model wired as in the front end
// -----------------------------------------------------------------------------

// The including testbench declares CK, RESETB and the input sine (amplitude,
// frequency, phase, offset).
    wire        Q1, Q1B, Q1P, Q2, Q2B, Q2P, Q2F, Q2FB, Q3, Q3B, Q3P, Q4, Q4B;
    wire        LAT1, LAT2, RST, RSTB, QZ;
    wire        E1P, E1PB, E1Z, E1ZB, E1M, E1MB;
    wire        E2P, E2PB, E2Z, E2ZB, E2M, E2MB;
    wire [1:0]  D1, D2;
    wire [3:0]  DOUT;
    wire        DCLK;

    logic       d1h, d1l, d2h, d2l;
    real        residue1, residue2;
    logic [9:0] code;
    logic       valid;
    int         sample;

    frontend_logic dut (
        .CK(CK), .RESETB(RESETB),
        .D1H(d1h), .D1HB(~d1h), .D1L(d1l), .D1LB(~d1l),
        .D2H(d2h), .D2HB(~d2h), .D2L(d2l), .D2LB(~d2l),
        .Q1(Q1), .Q1B(Q1B), .Q1P(Q1P), .Q2(Q2), .Q2B(Q2B), .Q2P(Q2P), .Q2F(Q2F), .Q2FB(Q2FB),
        .Q3(Q3), .Q3B(Q3B), .Q3P(Q3P), .Q4(Q4), .Q4B(Q4B),
        .LAT1(LAT1), .LAT2(LAT2), .RST(RST), .RSTB(RSTB), .QZ(QZ),
        .E1P(E1P), .E1PB(E1PB), .E1Z(E1Z), .E1ZB(E1ZB), .E1M(E1M), .E1MB(E1MB),
        .E2P(E2P), .E2PB(E2PB), .E2Z(E2Z), .E2ZB(E2ZB), .E2M(E2M), .E2MB(E2MB),
        .D1(D1), .D2(D2), .DOUT(DOUT), .DCLK(DCLK)
    );

    frontend_model model (
        .q3p(Q3P), .lat1(LAT1), .q2(Q2), .lat2(LAT2), .q1(Q1),
        .amplitude(amplitude), .frequency(frequency), .phase(phase), .offset(offset),
        .d1h(d1h), .d1l(d1l), .d2h(d2h), .d2l(d2l),
        .residue1(residue1), .residue2(residue2),
        .code(code), .valid(valid), .sample(sample)
    );
