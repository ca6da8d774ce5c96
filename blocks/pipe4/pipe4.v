// ======================================================================
// pipe4.v
// Scrambling encoders and four-stage PTDR1 pipeline of LEDR latches
// ======================================================================
module pipe4 (DIN, KEY, DPIN, RST_N, DACK, OBS1, OBS0, OACK, Z1, Z0, ACK);
    input  DIN;
    input  KEY;
    input  DPIN;
    input  RST_N;
    output DACK;
    output OBS1;
    output OBS0;
    input  OACK;
    output Z1;
    output Z0;
    input  ACK;

    wire din1, din0, key1, key0, mix1, mix0, q1_0, q0_0, q1_2, q0_2, q1_3, q0_3;
    wire phase0, phase1, phase2, phase3;
    wire select1, ack_in, z1_n, z0_n, tie_hi, tie_lo;

    // encoders: the bits on DIN and KEY become tokens each time DPIN moves
    LEDRENC encoder (.D(DIN), .P(DPIN), .RN(RST_N), .Z1(din1), .Z0(din0));
    LEDRENC key_encoder (.D(KEY), .P(DPIN), .RN(RST_N), .Z1(key1), .Z0(key0));

    // scrambler: once both tokens are in, the token DIN ^ KEY; while reset
    // holds both encoders at 01 it shows 01 as well
    LEDRXOR mix (.A1(din1), .A0(din0), .B1(key1), .B0(key0), .Z1(mix1), .Z0(mix0));

    // stages: each passes a token while its phase differs from the next
    // stage's; stage 0 resets to the scrambler's token 01, and stage 1
    // drives the observation port OBS1, OBS0 as well
    TIEHL reset_token (.HI(tie_hi), .LO(tie_lo));
    LEDRLATR stage0 (.D1(mix1), .D0(mix0), .S(phase1), .RN(RST_N), .T1(tie_lo), .T0(tie_hi),
                     .Q1(q1_0), .Q0(q0_0));
    LEDRLAT stage1 (.D1(q1_0), .D0(q0_0), .S(select1), .Q1(OBS1), .Q0(OBS0));
    LEDRLAT stage2 (.D1(OBS1), .D0(OBS0), .S(phase3),  .Q1(q1_2), .Q0(q0_2));
    LEDRLAT stage3 (.D1(q1_2), .D0(q0_2), .S(ack_in),  .Q1(q1_3), .Q0(q0_3));

    // completion: the phase of each stage's pair
    XOR2 done0 (.A(q1_0), .B(q0_0), .Y(phase0));
    XOR2 done1 (.A(OBS1), .B(OBS0), .Y(phase1));
    XOR2 done2 (.A(q1_2), .B(q0_2), .Y(phase2));
    XOR2 done3 (.A(q1_3), .B(q0_3), .Y(phase3));

    // stage 1 feeds stage 2 and the observation port, so both must have taken its token
    C2 join1 (.A(phase2), .B(OACK), .Y(select1));

    // port drivers: the acknowledges through buffers, the output pair
    // through an inverter pair each, so the pair keeps its sense
    BUF_X2 dack_drive (.A(phase0), .X(DACK));
    BUF_X2 ack_drive  (.A(ACK),    .X(ack_in));
    INV_X1 z1_drive0  (.A(q1_3),   .Y(z1_n));
    INV_X4 z1_drive1  (.A(z1_n),   .Y(Z1));
    INV_X1 z0_drive0  (.A(q0_3),   .Y(z0_n));
    INV_X4 z0_drive1  (.A(z0_n),   .Y(Z0));
endmodule
