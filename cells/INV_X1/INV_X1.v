// ======================================================================
// INV_X1.v
// Inverter, functional model
// ======================================================================
`timescale 1ns / 1ps
`celldefine
module INV_X1 (A, Y);
    input  A;
    output Y;

    not (Y, A);

    // written by cilt specify from cilt_typ.lib: input transition 0.2 ns, load 0.012 pF
    specify
        (A -=> Y) = (0.1628, 0.1419);
    endspecify
endmodule
`endcelldefine
