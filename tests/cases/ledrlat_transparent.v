// ======================================================================
// ledrlat_transparent.v
// LEDRLAT stand-in that passes every token at once
// ======================================================================
`timescale 1ns / 1ps
module LEDRLAT (D1, D0, S, Q1, Q0);
    input  D1;
    input  D0;
    input  S;
    output Q1;
    output Q0;
    reg    Q1;
    reg    Q0;

    always @(D1 or D0 or S) begin
        Q1 = D1;
        Q0 = D0;
    end
endmodule
