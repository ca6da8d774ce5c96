// ======================================================================
// token_graph_word.v
// Specify delay that is not a number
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
        (A +=> Y) = (0.3000);
        (B +=> Y) = (0.5000, fast);
    endspecify
endmodule
