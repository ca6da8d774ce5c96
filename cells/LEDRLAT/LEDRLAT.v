// ======================================================================
// LEDRLAT.v
// LEDR identity-function latch, functional model
// ======================================================================
`timescale 1ns / 1ps
`celldefine
module LEDRLAT (D1, D0, S, Q1, Q0);
    input  D1;
    input  D0;
    input  S;
    output Q1;
    output Q0;
    reg    Q1;
    reg    Q0;
    reg    pass;

    // the token passes while its phase D1 ^ D0 differs from S
    always @(D1 or D0 or S) begin
        pass = D1 ^ D0 ^ S;
        if (pass === 1'b1) begin
            Q1 = D1;
            Q0 = D0;
        end else if (pass !== 1'b0) begin
            if (Q1 !== D1) Q1 = 1'bx;
            if (Q0 !== D0) Q0 = 1'bx;
        end
    end
endmodule
`endcelldefine
