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
        if (D0 == 1'b0 && S == 1'b0 && RN == 1'b1) (D1 -=> Q0) = (1.6324);
        if (D0 == 1'b1 && S == 1'b0 && RN == 1'b1) (D1 -=> Q0) = (0.7927);
        if (D0 == 1'b0 && S == 1'b1 && RN == 1'b1) (D1 +=> Q0) = (1.6137);
        if (D0 == 1'b1 && S == 1'b1 && RN == 1'b1) (D1 +=> Q0) = (0.6219);
        if (D1 == 1'b0 && S == 1'b0 && RN == 1'b1) (D0 +=> Q0) = (0.6929);
        if (D1 == 1'b1 && S == 1'b0 && RN == 1'b1) (D0 +=> Q0) = (1.5166);
        if (D1 == 1'b0 && S == 1'b1 && RN == 1'b1) (D0 +=> Q0) = (1.7419);
        if (D1 == 1'b1 && S == 1'b1 && RN == 1'b1) (D0 +=> Q0) = (0.6169);
        if (D1 == 1'b0 && D0 == 1'b0 && RN == 1'b1) (S -=> Q0) = (1.7127);
        if (D1 == 1'b1 && D0 == 1'b0 && RN == 1'b1) (S +=> Q0) = (1.5716);
        if (D1 == 1'b0 && D0 == 1'b1 && RN == 1'b1) (S -=> Q0) = (0.8193);
        if (D1 == 1'b1 && D0 == 1'b1 && RN == 1'b1) (S +=> Q0) = (0.6576);
        if (T0 == 1'b0) (RN +=> Q0) = (0.6935);
        if (D1 == 1'b0 && D0 == 1'b1 && S == 1'b0 && T0 == 1'b0) (RN +=> Q0) = (0.6352);
        if (D1 == 1'b1 && D0 == 1'b1 && S == 1'b1 && T0 == 1'b0) (RN +=> Q0) = (0.5989);
        if (T0 == 1'b1) (RN -=> Q0) = (0.5700);
        if (D1 == 1'b1 && D0 == 1'b0 && S == 1'b0 && T0 == 1'b1) (RN -=> Q0) = (1.5874);
        if (D1 == 1'b0 && D0 == 1'b0 && S == 1'b1 && T0 == 1'b1) (RN -=> Q0) = (1.7599);
        if (RN == 1'b0) (T0 +=> Q0) = (0.3664, 0.6347);
        if (D0 == 1'b0 && S == 1'b0 && RN == 1'b1) (D1 +=> Q1) = (0.6931);
        if (D0 == 1'b1 && S == 1'b0 && RN == 1'b1) (D1 +=> Q1) = (1.5158);
        if (D0 == 1'b0 && S == 1'b1 && RN == 1'b1) (D1 +=> Q1) = (1.7416);
        if (D0 == 1'b1 && S == 1'b1 && RN == 1'b1) (D1 +=> Q1) = (0.6169);
        if (D1 == 1'b0 && S == 1'b0 && RN == 1'b1) (D0 -=> Q1) = (1.6312);
        if (D1 == 1'b1 && S == 1'b0 && RN == 1'b1) (D0 -=> Q1) = (0.7922);
        if (D1 == 1'b0 && S == 1'b1 && RN == 1'b1) (D0 +=> Q1) = (1.6138);
        if (D1 == 1'b1 && S == 1'b1 && RN == 1'b1) (D0 +=> Q1) = (0.6218);
        if (D1 == 1'b0 && D0 == 1'b0 && RN == 1'b1) (S -=> Q1) = (1.7127);
        if (D1 == 1'b1 && D0 == 1'b0 && RN == 1'b1) (S -=> Q1) = (0.8195);
        if (D1 == 1'b0 && D0 == 1'b1 && RN == 1'b1) (S +=> Q1) = (1.5715);
        if (D1 == 1'b1 && D0 == 1'b1 && RN == 1'b1) (S +=> Q1) = (0.6576);
        if (T1 == 1'b0) (RN +=> Q1) = (0.6931);
        if (D1 == 1'b1 && D0 == 1'b0 && S == 1'b0 && T1 == 1'b0) (RN +=> Q1) = (0.6354);
        if (D1 == 1'b1 && D0 == 1'b1 && S == 1'b1 && T1 == 1'b0) (RN +=> Q1) = (0.5989);
        if (T1 == 1'b1) (RN -=> Q1) = (0.5700);
        if (D1 == 1'b0 && D0 == 1'b1 && S == 1'b0 && T1 == 1'b1) (RN -=> Q1) = (1.5873);
        if (D1 == 1'b0 && D0 == 1'b0 && S == 1'b1 && T1 == 1'b1) (RN -=> Q1) = (1.7597);
        if (RN == 1'b0) (T1 +=> Q1) = (0.3664, 0.6347);
    endspecify
endmodule
`endcelldefine
