// ======================================================================
// INV_X4.v
// Inverter of four fingers, functional model
// ======================================================================
`timescale 1ns / 1ps
`celldefine
module INV_X4 (A, Y);
    input  A;
    output Y;

    not (Y, A);

    // written by cilt specify from cilt_typ.lib: input transition 0.2 ns, load 0.012 pF
    specify
        (A -=> Y) = (0.0816, 0.0609);
    endspecify
endmodule
`endcelldefine
