// -----------------------------------------------------------------------------
// frontend_logic.sv    Phase generator with the aligned output register
// -----------------------------------------------------------------------------

module frontend_logic (
    input  wire       CK,
    input  wire       RESETB,
    input  wire       D1H, D1HB, D1L, D1LB,
    input  wire       D2H, D2HB, D2L, D2LB,
    output wire       Q1, Q1B, Q1P, Q2, Q2B, Q2P, Q2F, Q2FB,
    output wire       Q3, Q3B, Q3P, Q4, Q4B,
    output wire       LAT1, LAT2, RST, RSTB, QZ,
    output wire       E1P, E1PB, E1Z, E1ZB, E1M, E1MB,
    output wire       E2P, E2PB, E2Z, E2ZB, E2M, E2MB,
    output wire [1:0] D1, D2,
    output wire [3:0] DOUT,
    output wire       DCLK
);

    control u_control (
        .CK(CK), .RESETB(RESETB),
        .D1H(D1H), .D1HB(D1HB), .D1L(D1L), .D1LB(D1LB),
        .D2H(D2H), .D2HB(D2HB), .D2L(D2L), .D2LB(D2LB),
        .Q1(Q1), .Q1B(Q1B), .Q1P(Q1P), .Q2(Q2), .Q2B(Q2B), .Q2P(Q2P), .Q2F(Q2F), .Q2FB(Q2FB),
        .Q3(Q3), .Q3B(Q3B), .Q3P(Q3P), .Q4(Q4), .Q4B(Q4B),
        .LAT1(LAT1), .LAT2(LAT2), .RST(RST), .RSTB(RSTB), .QZ(QZ),
        .E1P(E1P), .E1PB(E1PB), .E1Z(E1Z), .E1ZB(E1ZB), .E1M(E1M), .E1MB(E1MB),
        .E2P(E2P), .E2PB(E2PB), .E2Z(E2Z), .E2ZB(E2ZB), .E2M(E2M), .E2MB(E2MB),
        .D1(D1), .D2(D2)
    );

    output_register u_output (
        .CK(CK), .RESETB(RSTB), .LAT1(LAT1),
        .D1(D1), .D2(D2),
        .DOUT(DOUT), .DCLK(DCLK)
    );

endmodule
