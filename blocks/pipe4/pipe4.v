// ======================================================================
// pipe4.v
// Four-stage PTDR1 shift pipeline of LEDR latches
// ======================================================================
module pipe4 (DIN1, DIN0, DACK, OBS1, OBS0, OACK, Z1, Z0, ACK);
    input  DIN1;
    input  DIN0;
    output DACK;
    output OBS1;
    output OBS0;
    input  OACK;
    output Z1;
    output Z0;
    input  ACK;

    wire q1_0, q0_0, q1_2, q0_2;
    wire phase0, phase1, phase2, phase3;
    wire select1, dack_n;

    // stages: each passes a token while its phase differs from the next
    // stage's; stage 1 drives the observation port OBS1, OBS0 as well
    LEDRLAT stage0 (.D1(DIN1), .D0(DIN0), .S(phase1),  .Q1(q1_0), .Q0(q0_0));
    LEDRLAT stage1 (.D1(q1_0), .D0(q0_0), .S(select1), .Q1(OBS1), .Q0(OBS0));
    LEDRLAT stage2 (.D1(OBS1), .D0(OBS0), .S(phase3),  .Q1(q1_2), .Q0(q0_2));
    LEDRLAT stage3 (.D1(q1_2), .D0(q0_2), .S(ACK),     .Q1(Z1),   .Q0(Z0));

    // completion: the phase of each stage's pair
    XOR2 done0 (.A(q1_0), .B(q0_0), .Y(phase0));
    XOR2 done1 (.A(OBS1), .B(OBS0), .Y(phase1));
    XOR2 done2 (.A(q1_2), .B(q0_2), .Y(phase2));
    XOR2 done3 (.A(Z1),   .B(Z0),   .Y(phase3));

    // stage 1 feeds stage 2 and the observation port, so both must have taken its token
    C2 join1 (.A(phase2), .B(OACK), .Y(select1));

    // acknowledge to the source, driven through two inverters
    INV_X1 dack_drive0 (.A(phase0), .Y(dack_n));
    INV_X1 dack_drive1 (.A(dack_n), .Y(DACK));
endmodule
