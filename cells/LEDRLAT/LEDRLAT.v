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
        if (D0 == 1'b0 && S == 1'b0) (D1 -=> Q0) = (0.5887);
        if (D0 == 1'b1 && S == 1'b0) (D1 -=> Q0) = (0.4423);
        if (D0 == 1'b0 && S == 1'b1) (D1 +=> Q0) = (0.4912);
        if (D0 == 1'b1 && S == 1'b1) (D1 +=> Q0) = (0.3429);
        if (D1 == 1'b0 && S == 1'b0) (D0 +=> Q0) = (0.3653);
        if (D1 == 1'b1 && S == 1'b0) (D0 +=> Q0) = (0.6059);
        if (D1 == 1'b0 && S == 1'b1) (D0 +=> Q0) = (0.4753);
        if (D1 == 1'b1 && S == 1'b1) (D0 +=> Q0) = (0.4115);
        if (D1 == 1'b0 && D0 == 1'b0) (S -=> Q0) = (0.5745);
        if (D1 == 1'b1 && D0 == 1'b0) (S +=> Q0) = (0.5756);
        if (D1 == 1'b0 && D0 == 1'b1) (S -=> Q0) = (0.4391);
        if (D1 == 1'b1 && D0 == 1'b1) (S +=> Q0) = (0.3802);
        if (D0 == 1'b0 && S == 1'b0) (D1 +=> Q1) = (0.3662);
        if (D0 == 1'b1 && S == 1'b0) (D1 +=> Q1) = (0.6074);
        if (D0 == 1'b0 && S == 1'b1) (D1 +=> Q1) = (0.4767);
        if (D0 == 1'b1 && S == 1'b1) (D1 +=> Q1) = (0.4125);
        if (D1 == 1'b0 && S == 1'b0) (D0 -=> Q1) = (0.5894);
        if (D1 == 1'b1 && S == 1'b0) (D0 -=> Q1) = (0.4427);
        if (D1 == 1'b0 && S == 1'b1) (D0 +=> Q1) = (0.4911);
        if (D1 == 1'b1 && S == 1'b1) (D0 +=> Q1) = (0.3428);
        if (D1 == 1'b0 && D0 == 1'b0) (S -=> Q1) = (0.5749);
        if (D1 == 1'b1 && D0 == 1'b0) (S -=> Q1) = (0.4393);
        if (D1 == 1'b0 && D0 == 1'b1) (S +=> Q1) = (0.5760);
        if (D1 == 1'b1 && D0 == 1'b1) (S +=> Q1) = (0.3804);
    endspecify
endmodule
`endcelldefine
