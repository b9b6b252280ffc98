// -----------------------------------------------------------------------------
// control.sv    Phase generator and stage decoders in kit cells
// -----------------------------------------------------------------------------

module control (
    input  wire       CK,
    input  wire       RESETB,
    input  wire       D1H, D1HB, D1L, D1LB,
    input  wire       D2H, D2HB, D2L, D2LB,
    output wire       Q1, Q1B, Q1P, Q2, Q2B, Q2P, Q2F, Q2FB,
    output wire       Q3, Q3B, Q3P, Q4, Q4B,
    output wire       LAT1, LAT2, RST, RSTB, QZ,
    output wire       E1P, E1PB, E1Z, E1ZB, E1M, E1MB,
    output wire       E2P, E2PB, E2Z, E2ZB, E2M, E2MB,
    output wire [1:0] D1, D2
);

    wire rst_n, sync, run, run_late, divide, divide_n;
    wire ck_late, ck_late_n;
    wire q1_raw, q1_tail, q1_int, q1_back, q2_raw, q2_tail, q2_int, q2_back;
    wire q3p_raw, q3_int, q3p_int, q4_int, q2p_int, q2f_int, lat2_early, lat2_int;
    wire gap_after_q1, gap_after_q2, gap_int;
    wire [3:0] chain_ck;
    wire [2:0] chain_q1, chain_q2;

    // ---------------------------------------------------------------------
    // Reset and divide by two
    // ---------------------------------------------------------------------

    // RESETB is asserted at once and released on a CK rise through two
    // flip-flops. The divider is held in its Q1 state, and RST holds the Q2
    // feedback line high, so the first phase after the release is Q1 with Q3,
    // one non-overlap gap after the release as after every Q2: stage 1
    // samples before it ever amplifies.
    sky130_fd_sc_hd__buf_1   u_rstn     (.A(RESETB), .X(rst_n));
    sky130_fd_sc_hd__dfrtp_1 u_sync0    (.CLK(CK), .D(RESETB), .RESET_B(rst_n), .Q(sync));
    sky130_fd_sc_hd__dfrtp_1 u_sync1    (.CLK(CK), .D(sync), .RESET_B(rst_n), .Q(run));
    sky130_fd_sc_hd__inv_2   u_rst      (.A(run), .Y(RST));
    sky130_fd_sc_hd__buf_2   u_rstb     (.A(run), .X(RSTB));

    // The set is released one delay buffer after the CK rise that releases
    // RST, well past the divider's removal time, so that edge never toggles it.
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_run_late (.A(run), .X(run_late));
    sky130_fd_sc_hd__dfsbp_1 u_divide   (.CLK(CK), .D(divide_n), .SET_B(run_late),
                                         .Q(divide), .Q_N(divide_n));

    // ---------------------------------------------------------------------
    // Non-overlapping Q1 and Q2
    // ---------------------------------------------------------------------

    // Each phase starts only after the other's fall has crossed three delay
    // buffers, which sets t_no at 1 to 3 ns over corners.
    sky130_fd_sc_hd__nor2_1  u_q1_raw   (.A(divide_n), .B(q2_back), .Y(q1_raw));
    sky130_fd_sc_hd__nor3_1  u_q2_raw   (.A(divide), .B(q1_back), .C(RST), .Y(q2_raw));

    // Q1P and Q2P fall one delay buffer ahead of Q1 and Q2
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_q1_tail (.A(q1_raw), .X(q1_tail));
    sky130_fd_sc_hd__or2_1   u_q1_int   (.A(q1_raw), .B(q1_tail), .X(q1_int));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_q2_tail (.A(q2_raw), .X(q2_tail));
    sky130_fd_sc_hd__or2_1   u_q2_int   (.A(q2_raw), .B(q2_tail), .X(q2_int));

    sky130_fd_sc_hd__clkdlybuf4s50_1 u_q1_back0 (.A(q1_int), .X(chain_q1[0]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_q1_back1 (.A(chain_q1[0]), .X(chain_q1[1]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_q1_back2 (.A(chain_q1[1]), .X(chain_q1[2]));
    // One more gate on the Q1 side: the Q1 gating by RST made Q1 fall 50 ps
    // sooner, and Q2 must not rise within 0.2 ns of the Q4 fall.
    sky130_fd_sc_hd__buf_1   u_q1_back3 (.A(chain_q1[2]), .X(q1_back));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_q2_back0 (.A(q2f_int), .X(chain_q2[0]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_q2_back1 (.A(chain_q2[0]), .X(chain_q2[1]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_q2_back2 (.A(chain_q2[1]), .X(q2_back));

    sky130_fd_sc_hd__or2_1   u_q2p_int  (.A(q2_raw), .B(RST), .X(q2p_int));

    // Q2F closes the MDAC1 Cf output switches in Q2 and in reset, so the Cf
    // plates sit on the output held at VCM and never float into the first Q3.
    // It also starts the Q2 feedback line.
    sky130_fd_sc_hd__or2_1   u_q2f_int  (.A(q2_int), .B(RST), .X(q2f_int));

    // QZ clears the opamp inputs inside each non-overlap gap. It spans the
    // second delay buffer after a phase falls, so it ends one buffer before
    // the next phase can start.
    sky130_fd_sc_hd__and2b_1 u_gap_q1   (.A_N(chain_q1[0]), .B(chain_q1[1]), .X(gap_after_q1));
    sky130_fd_sc_hd__and2b_1 u_gap_q2   (.A_N(chain_q2[0]), .B(chain_q2[1]), .X(gap_after_q2));
    sky130_fd_sc_hd__or3_1   u_gap_int  (.A(gap_after_q1), .B(gap_after_q2), .C(RST), .X(gap_int));

    // ---------------------------------------------------------------------
    // Stage-1 sampling: Q3, Q3P, Q4
    // ---------------------------------------------------------------------

    // CK delayed by five buffers: blocks the glitch where CK rises before the
    // divider has ended the Q1 half, and times Q4.
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_ck_late0 (.A(CK), .X(chain_ck[0]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_ck_late1 (.A(chain_ck[0]), .X(chain_ck[1]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_ck_late2 (.A(chain_ck[1]), .X(chain_ck[2]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_ck_late3 (.A(chain_ck[2]), .X(chain_ck[3]));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_ck_late4 (.A(chain_ck[3]), .X(ck_late));
    sky130_fd_sc_hd__inv_1   u_ck_late_n (.A(ck_late), .Y(ck_late_n));

    // Q3P falls with CK and Q3 with CK two buffers later (bottom-plate
    // sampling), because the Q3P driver carries the larger load.
    sky130_fd_sc_hd__and3_1  u_q3p_raw  (.A(q1_raw), .B(CK), .C(ck_late), .X(q3p_raw));
    sky130_fd_sc_hd__and3_1  u_q3_int   (.A(q1_raw), .B(chain_ck[1]), .C(ck_late), .X(q3_int));
    sky130_fd_sc_hd__or2_1   u_q3p_int  (.A(q3p_raw), .B(RST), .X(q3p_int));

    // Q4 runs on the delayed CK low, so that it falls about 1.4 ns after LAT1
    // rises. The Q1 feedback line gates it, because it rises only after the
    // delayed CK low of the previous half has ended and falls after Q4 should.
    sky130_fd_sc_hd__and2_1  u_q4_int   (.A(ck_late_n), .B(q1_back), .X(q4_int));

    // ---------------------------------------------------------------------
    // Latch strobes
    // ---------------------------------------------------------------------

    sky130_fd_sc_hd__nor2_2  u_lat1     (.A(divide), .B(RST), .Y(LAT1));
    // LAT2 ends at the CK fall inside Q1, while Y2 is still held by its reset
    // switch, because the latch reset kicks the preamp. D2 stays in the
    // comparator's SR stage through Q1. One delay buffer holds LAT2 at least
    // 0.2 ns behind the Q2P fall at the fastest crossing, where two gates
    // alone left 45 ps. The divider state and CK two buffers late keep LAT2
    // low when CK rises at the end of Q1, before Q2P has risen: there CK alone
    // let it pulse for 2.5 ns and change D2 at the end of Q1.
    sky130_fd_sc_hd__inv_1   u_lat2_int (.A(q2p_int), .Y(lat2_early));
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_lat2_late (.A(lat2_early), .X(lat2_int));
    sky130_fd_sc_hd__and3_2  u_lat2     (.A(lat2_int), .B(chain_ck[1]), .C(divide), .X(LAT2));

    // ---------------------------------------------------------------------
    // Phase drivers
    // ---------------------------------------------------------------------

    sky130_fd_sc_hd__buf_4   u_q1       (.A(q1_int), .X(Q1));
    sky130_fd_sc_hd__inv_4   u_q1b      (.A(q1_int), .Y(Q1B));
    sky130_fd_sc_hd__buf_2   u_q1p      (.A(q1_raw), .X(Q1P));
    sky130_fd_sc_hd__buf_4   u_q2       (.A(q2_int), .X(Q2));
    sky130_fd_sc_hd__inv_4   u_q2b      (.A(q2_int), .Y(Q2B));
    sky130_fd_sc_hd__buf_4   u_q2p      (.A(q2p_int), .X(Q2P));
    sky130_fd_sc_hd__buf_4   u_q2f      (.A(q2f_int), .X(Q2F));
    sky130_fd_sc_hd__inv_4   u_q2fb     (.A(q2f_int), .Y(Q2FB));
    sky130_fd_sc_hd__buf_2   u_q3       (.A(q3_int), .X(Q3));
    sky130_fd_sc_hd__inv_2   u_q3b      (.A(q3_int), .Y(Q3B));
    sky130_fd_sc_hd__buf_8   u_q3p      (.A(q3p_int), .X(Q3P));
    sky130_fd_sc_hd__buf_4   u_q4       (.A(q4_int), .X(Q4));
    sky130_fd_sc_hd__buf_2   u_qz       (.A(gap_int), .X(QZ));
    sky130_fd_sc_hd__inv_4   u_q4b      (.A(q4_int), .Y(Q4B));

    // ---------------------------------------------------------------------
    // Stage decoders
    // ---------------------------------------------------------------------

    // Sub-ADC1 preamp inputs are crossed in the front end, so one decoder
    // serves both stages: H is the +Vref/4 comparator, L the -Vref/4 one.
    // In reset both decoders hold the Cs plates at VCM.
    decoder u_decode1 (.AMP(Q2), .CLR(RST), .H(D1H), .HB(D1HB), .L(D1L), .LB(D1LB),
                       .P(E1P), .PB(E1PB), .Z(E1Z), .ZB(E1ZB), .M(E1M), .MB(E1MB));
    decoder u_decode2 (.AMP(Q1), .CLR(RST), .H(D2H), .HB(D2HB), .L(D2L), .LB(D2LB),
                       .P(E2P), .PB(E2PB), .Z(E2Z), .ZB(E2ZB), .M(E2M), .MB(E2MB));

    // ---------------------------------------------------------------------
    // Raw codes (00 = -1, 01 = 0, 11 = +1)
    // ---------------------------------------------------------------------

    sky130_fd_sc_hd__buf_1   u_d1_1     (.A(D1H), .X(D1[1]));
    sky130_fd_sc_hd__buf_1   u_d1_0     (.A(D1L), .X(D1[0]));
    sky130_fd_sc_hd__buf_1   u_d2_1     (.A(D2H), .X(D2[1]));
    sky130_fd_sc_hd__buf_1   u_d2_0     (.A(D2L), .X(D2[0]));

endmodule

// -----------------------------------------------------------------------------
// One DAC switch on in each amplify phase, the VCM switch in reset
// -----------------------------------------------------------------------------

module decoder (
    input  wire AMP, CLR, H, HB, L, LB,
    output wire P, PB, Z, ZB, M, MB
);

    sky130_fd_sc_hd__nand2_1 u_pb (.A(AMP), .B(H), .Y(PB));
    sky130_fd_sc_hd__nand2_1 u_mb (.A(AMP), .B(LB), .Y(MB));
    sky130_fd_sc_hd__a31oi_1 u_zb (.A1(AMP), .A2(L), .A3(HB), .B1(CLR), .Y(ZB));
    sky130_fd_sc_hd__inv_2   u_p  (.A(PB), .Y(P));
    sky130_fd_sc_hd__inv_2   u_m  (.A(MB), .Y(M));
    sky130_fd_sc_hd__inv_2   u_z  (.A(ZB), .Y(Z));

endmodule
