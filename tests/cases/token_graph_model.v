// ======================================================================
// token_graph_model.v
// Specify block of conditional and plain paths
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

    // written by cilt specify from a test library; S => Z while B is high
    specify
        if (B == 1'b0) (A +=> Y) = (0.3000);
        if (B == 1'b1) (A -=> Y) = (0.2500, 0.4500);
        (B => Y) = (0.5000);
        if (S == 1'b1) (B +=> Z) = (0.2000, 0.1000);
        (S +=> Z) = (0.7000, 0.6000);
    endspecify
endmodule
