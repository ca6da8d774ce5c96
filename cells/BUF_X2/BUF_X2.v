// ======================================================================
// BUF_X2.v
// Buffer, functional model
// ======================================================================
`timescale 1ns / 1ps
`celldefine
module BUF_X2 (A, X);
    input  A;
    output X;

    buf (X, A);

    // written by cilt specify from cilt_typ.lib: input transition 0.2 ns, load 0.012 pF
    specify
        (A +=> X) = (0.1714, 0.1876);
    endspecify
endmodule
`endcelldefine
