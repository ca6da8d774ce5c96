// ======================================================================
// LEDRLATR.v
// LEDR identity-function latch with reset to a token, functional model
// ======================================================================
`timescale 1ns / 1ps
`celldefine
module LEDRLATR (D1, D0, S, RN, T1, T0, Q1, Q0);
    input  D1;
    input  D0;
    input  S;
    input  RN;
    input  T1;
    input  T0;
    output Q1;
    output Q0;
    reg    Q1;
    reg    Q0;
    reg    pass;

    // While RN is low the pair shows the token T1 T0. Once RN is high the
    // token D1 D0 passes while its phase differs from S.
    always @(D1 or D0 or S or RN or T1 or T0) begin
        if (RN === 1'b0) begin
            Q1 = T1;
            Q0 = T0;
        end else if (RN !== 1'b1) begin
            Q1 = 1'bx;
            Q0 = 1'bx;
        end else begin
            pass = D1 ^ D0 ^ S;
            if (pass === 1'b1) begin
                Q1 = D1;
                Q0 = D0;
            end else if (pass !== 1'b0) begin
                if (Q1 !== D1) Q1 = 1'bx;
                if (Q0 !== D0) Q0 = 1'bx;
            end
        end
    end

    // written by cilt specify from cilt_typ.lib: input transition 0.2 ns, load 0.012 pF
    specify
        if (D0 == 1'b0 && S == 1'b0 && RN == 1'b1) (D1 -=> Q0) = (1.6321);
        if (D0 == 1'b1 && S == 1'b0 && RN == 1'b1) (D1 -=> Q0) = (0.7930);
        if (D0 == 1'b0 && S == 1'b1 && RN == 1'b1) (D1 +=> Q0) = (1.6110);
        if (D0 == 1'b1 && S == 1'b1 && RN == 1'b1) (D1 +=> Q0) = (0.6217);
        if (D1 == 1'b0 && S == 1'b0 && RN == 1'b1) (D0 +=> Q0) = (0.6928);
        if (D1 == 1'b1 && S == 1'b0 && RN == 1'b1) (D0 +=> Q0) = (1.5152);
        if (D1 == 1'b0 && S == 1'b1 && RN == 1'b1) (D0 +=> Q0) = (1.7392);
        if (D1 == 1'b1 && S == 1'b1 && RN == 1'b1) (D0 +=> Q0) = (0.6168);
        if (D1 == 1'b0 && D0 == 1'b0 && RN == 1'b1) (S -=> Q0) = (1.7119);
        if (D1 == 1'b1 && D0 == 1'b0 && RN == 1'b1) (S +=> Q0) = (1.5705);
        if (D1 == 1'b0 && D0 == 1'b1 && RN == 1'b1) (S -=> Q0) = (0.8198);
        if (D1 == 1'b1 && D0 == 1'b1 && RN == 1'b1) (S +=> Q0) = (0.6575);
        if (T0 == 1'b0) (RN +=> Q0) = (0.6932);
        if (D1 == 1'b0 && D0 == 1'b1 && S == 1'b0 && T0 == 1'b0) (RN +=> Q0) = (0.6353);
        if (D1 == 1'b1 && D0 == 1'b1 && S == 1'b1 && T0 == 1'b0) (RN +=> Q0) = (0.5989);
        if (T0 == 1'b1) (RN -=> Q0) = (0.5688);
        if (D1 == 1'b1 && D0 == 1'b0 && S == 1'b0 && T0 == 1'b1) (RN -=> Q0) = (1.5863);
        if (D1 == 1'b0 && D0 == 1'b0 && S == 1'b1 && T0 == 1'b1) (RN -=> Q0) = (1.7586);
        if (RN == 1'b0) (T0 +=> Q0) = (0.3656, 0.6349);
        if (D0 == 1'b0 && S == 1'b0 && RN == 1'b1) (D1 +=> Q1) = (0.6931);
        if (D0 == 1'b1 && S == 1'b0 && RN == 1'b1) (D1 +=> Q1) = (1.5141);
        if (D0 == 1'b0 && S == 1'b1 && RN == 1'b1) (D1 +=> Q1) = (1.7388);
        if (D0 == 1'b1 && S == 1'b1 && RN == 1'b1) (D1 +=> Q1) = (0.6167);
        if (D1 == 1'b0 && S == 1'b0 && RN == 1'b1) (D0 -=> Q1) = (1.6302);
        if (D1 == 1'b1 && S == 1'b0 && RN == 1'b1) (D0 -=> Q1) = (0.7925);
        if (D1 == 1'b0 && S == 1'b1 && RN == 1'b1) (D0 +=> Q1) = (1.6113);
        if (D1 == 1'b1 && S == 1'b1 && RN == 1'b1) (D0 +=> Q1) = (0.6218);
        if (D1 == 1'b0 && D0 == 1'b0 && RN == 1'b1) (S -=> Q1) = (1.7120);
        if (D1 == 1'b1 && D0 == 1'b0 && RN == 1'b1) (S -=> Q1) = (0.8200);
        if (D1 == 1'b0 && D0 == 1'b1 && RN == 1'b1) (S +=> Q1) = (1.5699);
        if (D1 == 1'b1 && D0 == 1'b1 && RN == 1'b1) (S +=> Q1) = (0.6575);
        if (T1 == 1'b0) (RN +=> Q1) = (0.6932);
        if (D1 == 1'b1 && D0 == 1'b0 && S == 1'b0 && T1 == 1'b0) (RN +=> Q1) = (0.6355);
        if (D1 == 1'b1 && D0 == 1'b1 && S == 1'b1 && T1 == 1'b0) (RN +=> Q1) = (0.5990);
        if (T1 == 1'b1) (RN -=> Q1) = (0.5688);
        if (D1 == 1'b0 && D0 == 1'b1 && S == 1'b0 && T1 == 1'b1) (RN -=> Q1) = (1.5862);
        if (D1 == 1'b0 && D0 == 1'b0 && S == 1'b1 && T1 == 1'b1) (RN -=> Q1) = (1.7584);
        if (RN == 1'b0) (T1 +=> Q1) = (0.3656, 0.6349);
    endspecify
endmodule
`endcelldefine
