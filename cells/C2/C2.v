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
endmodule
`endcelldefine
