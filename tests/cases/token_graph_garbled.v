// ======================================================================
// token_graph_garbled.v
// Specify path without its output pin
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
        (B +=> ) = (0.5000);
    endspecify
endmodule
