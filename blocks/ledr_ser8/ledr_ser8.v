// ======================================================================
// ledr_ser8.v
// Scrambled LEDR serial link with a PRBS7 ring
// ======================================================================
// Written by blocks/ledr_ser8/generate.py; edit the generator, not this file.
// Reset tokens: chain s[0] s[0] s[-1] s[-1] s[-2] s[-3] s[-4] s[-5] s[-6],
// tap6 s[-6], tap7 s[-6] s[-7] s[-7]; seed s[-7..-1] = 1 0 1 1 0 0 1.
module ledr_ser8 (RST_N, DIN, DPIN, DRDY, Z1, Z0, DOUT, DPH, ACK);
    input  RST_N;
    input  DIN;
    input  DPIN;
    output DRDY;
    output Z1;
    output Z0;
    output DOUT;
    output DPH;
    input  ACK;

    wire tie_hi, tie_lo, encoder_q1, encoder_q0, ring1_q1, ring1_q0;
    wire scrambler_q1, scrambler_q0, tap6a_q1, tap6a_q0, tap7c_q1, tap7_rail_y;
    wire feedback_q1, feedback_q0, fork_out_y, ring1_done_y, ring3_done_y, ring2_q1;
    wire ring2_q0, ring2_done_y, ring4_done_y, ring3_q1, ring3_q0, ring5_done_y;
    wire ring4_q1, ring4_q0, ring6_done_y, ring5_q1, ring5_q0, ring7_done_y;
    wire ring6_q1, ring6_q0, ring8_done_y, ring7_q1, ring7_q0, ring9_done_y;
    wire ring8_q1, ring8_q0, fork_taps_y, ring9_q1, ring9_q0, tap6a_done_y;
    wire tap7b_done_y, tap7a_q1, tap7a_q0, tap7a_done_y, tap7c_done_y, tap7b_q1;
    wire tap7b_q0, tap7_ack_y, tap7c_q0, stage0_done_y, stage1_done_y, stage0_q1;
    wire stage0_q0, stage2_done_y, stage1_q1, stage1_q0, stage3_done_y, stage2_q1;
    wire stage2_q0, stage4_done_y, stage3_q1, stage3_q0, stage5_done_y, stage4_q1;
    wire stage4_q0, stage6_done_y, stage5_q1, stage5_q0, stage7_done_y, stage6_q1;
    wire stage6_q0, ack_drive_y, stage7_q1, stage7_q0, z1_n, z0_n;
    wire dph_delay0_y, dph_delay1_y, dph_delay2_y, dph_delay3_y;

    // reset tokens
    TIEHL    ties (.HI(tie_hi), .LO(tie_lo));

    // source and scrambler
    LEDRENC  encoder (.D(DIN), .P(DPIN), .RN(RST_N), .Z1(encoder_q1), .Z0(encoder_q0));
    LEDRXOR  scrambler (.A1(encoder_q1), .A0(encoder_q0), .B1(ring1_q1), .B0(ring1_q0), .Z1(scrambler_q1), .Z0(scrambler_q0));

    // LFSR ring: s[n] = s[n-6] ^ s[n-7]
    LEDRXOR  feedback (.A1(tap6a_q1), .A0(tap6a_q0), .B1(tap7c_q1), .B0(tap7_rail_y), .Z1(feedback_q1), .Z0(feedback_q0));
    LEDRLATR ring1 (.D1(feedback_q1), .D0(feedback_q0), .S(fork_out_y), .RN(RST_N), .T1(tie_hi), .T0(tie_lo), .Q1(ring1_q1), .Q0(ring1_q0));
    XOR2     ring1_done (.A(ring1_q1), .B(ring1_q0), .Y(ring1_done_y));
    LEDRLATR ring2 (.D1(ring1_q1), .D0(ring1_q0), .S(ring3_done_y), .RN(RST_N), .T1(tie_hi), .T0(tie_lo), .Q1(ring2_q1), .Q0(ring2_q0));
    XOR2     ring2_done (.A(ring2_q1), .B(ring2_q0), .Y(ring2_done_y));
    LEDRLATR ring3 (.D1(ring2_q1), .D0(ring2_q0), .S(ring4_done_y), .RN(RST_N), .T1(tie_hi), .T0(tie_hi), .Q1(ring3_q1), .Q0(ring3_q0));
    XOR2     ring3_done (.A(ring3_q1), .B(ring3_q0), .Y(ring3_done_y));
    LEDRLATR ring4 (.D1(ring3_q1), .D0(ring3_q0), .S(ring5_done_y), .RN(RST_N), .T1(tie_hi), .T0(tie_hi), .Q1(ring4_q1), .Q0(ring4_q0));
    XOR2     ring4_done (.A(ring4_q1), .B(ring4_q0), .Y(ring4_done_y));
    LEDRLATR ring5 (.D1(ring4_q1), .D0(ring4_q0), .S(ring6_done_y), .RN(RST_N), .T1(tie_lo), .T0(tie_hi), .Q1(ring5_q1), .Q0(ring5_q0));
    XOR2     ring5_done (.A(ring5_q1), .B(ring5_q0), .Y(ring5_done_y));
    LEDRLATR ring6 (.D1(ring5_q1), .D0(ring5_q0), .S(ring7_done_y), .RN(RST_N), .T1(tie_lo), .T0(tie_lo), .Q1(ring6_q1), .Q0(ring6_q0));
    XOR2     ring6_done (.A(ring6_q1), .B(ring6_q0), .Y(ring6_done_y));
    LEDRLATR ring7 (.D1(ring6_q1), .D0(ring6_q0), .S(ring8_done_y), .RN(RST_N), .T1(tie_hi), .T0(tie_lo), .Q1(ring7_q1), .Q0(ring7_q0));
    XOR2     ring7_done (.A(ring7_q1), .B(ring7_q0), .Y(ring7_done_y));
    LEDRLATR ring8 (.D1(ring7_q1), .D0(ring7_q0), .S(ring9_done_y), .RN(RST_N), .T1(tie_hi), .T0(tie_hi), .Q1(ring8_q1), .Q0(ring8_q0));
    XOR2     ring8_done (.A(ring8_q1), .B(ring8_q0), .Y(ring8_done_y));
    LEDRLATR ring9 (.D1(ring8_q1), .D0(ring8_q0), .S(fork_taps_y), .RN(RST_N), .T1(tie_lo), .T0(tie_hi), .Q1(ring9_q1), .Q0(ring9_q0));
    XOR2     ring9_done (.A(ring9_q1), .B(ring9_q0), .Y(ring9_done_y));
    LEDRLATR tap6a (.D1(ring9_q1), .D0(ring9_q0), .S(ring1_done_y), .RN(RST_N), .T1(tie_lo), .T0(tie_hi), .Q1(tap6a_q1), .Q0(tap6a_q0));
    XOR2     tap6a_done (.A(tap6a_q1), .B(tap6a_q0), .Y(tap6a_done_y));
    LEDRLATR tap7a (.D1(ring9_q1), .D0(ring9_q0), .S(tap7b_done_y), .RN(RST_N), .T1(tie_lo), .T0(tie_hi), .Q1(tap7a_q1), .Q0(tap7a_q0));
    XOR2     tap7a_done (.A(tap7a_q1), .B(tap7a_q0), .Y(tap7a_done_y));
    LEDRLATR tap7b (.D1(tap7a_q1), .D0(tap7a_q0), .S(tap7c_done_y), .RN(RST_N), .T1(tie_hi), .T0(tie_hi), .Q1(tap7b_q1), .Q0(tap7b_q0));
    XOR2     tap7b_done (.A(tap7b_q1), .B(tap7b_q0), .Y(tap7b_done_y));
    LEDRLATR tap7c (.D1(tap7b_q1), .D0(tap7b_q0), .S(tap7_ack_y), .RN(RST_N), .T1(tie_hi), .T0(tie_hi), .Q1(tap7c_q1), .Q0(tap7c_q0));
    XOR2     tap7c_done (.A(tap7c_q1), .B(tap7c_q0), .Y(tap7c_done_y));

    // s[n-7] is one phase step behind: its Z0 rail and its acknowledge are inverted
    INV_X1   tap7_rail (.A(tap7c_q0), .Y(tap7_rail_y));
    INV_X1   tap7_ack (.A(ring1_done_y), .Y(tap7_ack_y));

    // forks: ring1 feeds ring2 and the scrambler, the chain's end both taps
    C2       fork_out (.A(ring2_done_y), .B(stage0_done_y), .Y(fork_out_y));
    C2       fork_taps (.A(tap6a_done_y), .B(tap7a_done_y), .Y(fork_taps_y));

    // pipeline: stage0 resets to the scrambler's token during reset
    LEDRLATR stage0 (.D1(scrambler_q1), .D0(scrambler_q0), .S(stage1_done_y), .RN(RST_N), .T1(tie_hi), .T0(tie_lo), .Q1(stage0_q1), .Q0(stage0_q0));
    XOR2     stage0_done (.A(stage0_q1), .B(stage0_q0), .Y(stage0_done_y));
    LEDRLAT  stage1 (.D1(stage0_q1), .D0(stage0_q0), .S(stage2_done_y), .Q1(stage1_q1), .Q0(stage1_q0));
    XOR2     stage1_done (.A(stage1_q1), .B(stage1_q0), .Y(stage1_done_y));
    LEDRLAT  stage2 (.D1(stage1_q1), .D0(stage1_q0), .S(stage3_done_y), .Q1(stage2_q1), .Q0(stage2_q0));
    XOR2     stage2_done (.A(stage2_q1), .B(stage2_q0), .Y(stage2_done_y));
    LEDRLAT  stage3 (.D1(stage2_q1), .D0(stage2_q0), .S(stage4_done_y), .Q1(stage3_q1), .Q0(stage3_q0));
    XOR2     stage3_done (.A(stage3_q1), .B(stage3_q0), .Y(stage3_done_y));
    LEDRLAT  stage4 (.D1(stage3_q1), .D0(stage3_q0), .S(stage5_done_y), .Q1(stage4_q1), .Q0(stage4_q0));
    XOR2     stage4_done (.A(stage4_q1), .B(stage4_q0), .Y(stage4_done_y));
    LEDRLAT  stage5 (.D1(stage4_q1), .D0(stage4_q0), .S(stage6_done_y), .Q1(stage5_q1), .Q0(stage5_q0));
    XOR2     stage5_done (.A(stage5_q1), .B(stage5_q0), .Y(stage5_done_y));
    LEDRLAT  stage6 (.D1(stage5_q1), .D0(stage5_q0), .S(stage7_done_y), .Q1(stage6_q1), .Q0(stage6_q0));
    XOR2     stage6_done (.A(stage6_q1), .B(stage6_q0), .Y(stage6_done_y));
    LEDRLAT  stage7 (.D1(stage6_q1), .D0(stage6_q0), .S(ack_drive_y), .Q1(stage7_q1), .Q0(stage7_q0));
    XOR2     stage7_done (.A(stage7_q1), .B(stage7_q0), .Y(stage7_done_y));

    // port drivers; DPH trails DOUT by its setup time
    BUF_X2   drdy_drive (.A(stage0_done_y), .X(DRDY));
    INV_X1   z1_drive0 (.A(stage7_q1), .Y(z1_n));
    INV_X4   z1_drive1 (.A(z1_n), .Y(Z1));
    INV_X4   dout_drive (.A(z1_n), .Y(DOUT));
    INV_X1   z0_drive0 (.A(stage7_q0), .Y(z0_n));
    INV_X4   z0_drive1 (.A(z0_n), .Y(Z0));
    INV_X1   dph_delay0 (.A(stage7_done_y), .Y(dph_delay0_y));
    INV_X1   dph_delay1 (.A(dph_delay0_y), .Y(dph_delay1_y));
    INV_X1   dph_delay2 (.A(dph_delay1_y), .Y(dph_delay2_y));
    INV_X1   dph_delay3 (.A(dph_delay2_y), .Y(dph_delay3_y));
    BUF_X2   dph_drive (.A(dph_delay3_y), .X(DPH));
    BUF_X2   ack_drive (.A(ACK), .X(ack_drive_y));
endmodule
