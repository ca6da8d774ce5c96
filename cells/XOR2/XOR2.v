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

    // written by cilt specify from cilt_typ.lib: input transition 0.2 ns, load 0.012 pF
    specify
        if (B == 1'b0) (A +=> Y) = (0.2875, 0.2589);
        if (B == 1'b1) (A -=> Y) = (0.2267, 0.1953);
        if (A == 1'b0) (B +=> Y) = (0.2982, 0.2655);
        if (A == 1'b1) (B -=> Y) = (0.2435, 0.1834);
    endspecify
endmodule
`endcelldefine
