// ======================================================================
// C2.v
// Muller C-element, functional model
// ======================================================================
`timescale 1ns / 1ps
`celldefine
module C2 (A, B, Y);
    input  A;
    input  B;
    output Y;
    reg    Y;

    // no initial value: Y stays unknown until A and B first agree
    always @(A or B)
        if (A === B)
            Y = A;
        else if ((A !== 1'b0 && A !== 1'b1 && Y !== B) || (B !== 1'b0 && B !== 1'b1 && Y !== A))
            Y = 1'bx;

    // written by cilt specify from cilt_typ.lib: input transition 0.2 ns, load 0.012 pF
    specify
        if (B == 1'b0) (A +=> Y) = (0.3586);
        if (B == 1'b1) (A +=> Y) = (0.2942);
        if (A == 1'b0) (B +=> Y) = (0.3304);
        if (A == 1'b1) (B +=> Y) = (0.2643);
    endspecify
endmodule
`endcelldefine
