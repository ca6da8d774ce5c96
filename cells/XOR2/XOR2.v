// ======================================================================
// XOR2.v
// Exclusive OR, functional model
// ======================================================================
`timescale 1ns / 1ps
`celldefine
module XOR2 (A, B, Y);
    input  A;
    input  B;
    output Y;

    xor (Y, A, B);
endmodule
`endcelldefine
