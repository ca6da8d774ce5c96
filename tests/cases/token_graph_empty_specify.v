// ======================================================================
// token_graph_empty_specify.v
// Specify block without a path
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

    specify
    endspecify
endmodule
