// ======================================================================
// LEDRLAT.v
// LEDR identity-function latch, functional model
// ======================================================================
`timescale 1ns / 1ps
`celldefine
module LEDRLAT (D1, D0, S, Q1, Q0);
    input  D1;
    input  D0;
    input  S;
    output Q1;
    output Q0;
    reg    Q1;
    reg    Q0;
    reg    pass;

    // the token passes while its phase D1 ^ D0 differs from S
    always @(D1 or D0 or S) begin
        pass = D1 ^ D0 ^ S;
        if (pass === 1'b1) begin
            Q1 = D1;
            Q0 = D0;
        end else if (pass !== 1'b0) begin
            if (Q1 !== D1) Q1 = 1'bx;
            if (Q0 !== D0) Q0 = 1'bx;
        end
    end

    // written by cilt specify from cilt_typ.lib: input transition 0.2 ns, load 0.012 pF
    specify
        if (D0 == 1'b0 && S == 1'b0) (D1 -=> Q0) = (0.5885);
        if (D0 == 1'b1 && S == 1'b0) (D1 -=> Q0) = (0.4418);
        if (D0 == 1'b0 && S == 1'b1) (D1 +=> Q0) = (0.4911);
        if (D0 == 1'b1 && S == 1'b1) (D1 +=> Q0) = (0.3428);
        if (D1 == 1'b0 && S == 1'b0) (D0 +=> Q0) = (0.3650);
        if (D1 == 1'b1 && S == 1'b0) (D0 +=> Q0) = (0.6060);
        if (D1 == 1'b0 && S == 1'b1) (D0 +=> Q0) = (0.4752);
        if (D1 == 1'b1 && S == 1'b1) (D0 +=> Q0) = (0.4113);
        if (D1 == 1'b0 && D0 == 1'b0) (S -=> Q0) = (0.5742);
        if (D1 == 1'b1 && D0 == 1'b0) (S +=> Q0) = (0.5754);
        if (D1 == 1'b0 && D0 == 1'b1) (S -=> Q0) = (0.4388);
        if (D1 == 1'b1 && D0 == 1'b1) (S +=> Q0) = (0.3800);
        if (D0 == 1'b0 && S == 1'b0) (D1 +=> Q1) = (0.3660);
        if (D0 == 1'b1 && S == 1'b0) (D1 +=> Q1) = (0.6072);
        if (D0 == 1'b0 && S == 1'b1) (D1 +=> Q1) = (0.4766);
        if (D0 == 1'b1 && S == 1'b1) (D1 +=> Q1) = (0.4122);
        if (D1 == 1'b0 && S == 1'b0) (D0 -=> Q1) = (0.5892);
        if (D1 == 1'b1 && S == 1'b0) (D0 -=> Q1) = (0.4422);
        if (D1 == 1'b0 && S == 1'b1) (D0 +=> Q1) = (0.4910);
        if (D1 == 1'b1 && S == 1'b1) (D0 +=> Q1) = (0.3426);
        if (D1 == 1'b0 && D0 == 1'b0) (S -=> Q1) = (0.5746);
        if (D1 == 1'b1 && D0 == 1'b0) (S -=> Q1) = (0.4390);
        if (D1 == 1'b0 && D0 == 1'b1) (S +=> Q1) = (0.5757);
        if (D1 == 1'b1 && D0 == 1'b1) (S +=> Q1) = (0.3802);
    endspecify
endmodule
`endcelldefine
