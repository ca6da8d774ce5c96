// ======================================================================
// token_graph_no_specify.v
// Model without a specify block
// ======================================================================
`timescale 1ns / 1ps
module CASE (A, B, S, Y, Z);
    input  A;
    input  B;
    input  S;
    output Y;
    output Z;

    xor (Y, A, B);
    and (Z, B, S);
endmodule
