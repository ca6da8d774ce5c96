// ======================================================================
// LEDRENC.v
// LEDR encoder with active-low reset, functional model
// ======================================================================
`timescale 1ns / 1ps
`celldefine
module LEDRENC (D, P, RN, Z1, Z0);
    input  D;
    input  P;
    input  RN;
    output Z1;
    output Z0;
    reg    Z1;
    reg    Z0;
    reg    differs;

    // No initial value: the pair is unknown until RN has been low. While P
    // differs from the pair's phase Z1 ^ Z0, the pair takes the token D
    // with phase P; while they agree it holds, whatever D does.
    always @(D or P or RN) begin
        if (RN === 1'b0) begin
            Z1 = 1'b0;
            Z0 = 1'b1;
        end else if (RN !== 1'b1) begin
            Z1 = 1'bx;
            Z0 = 1'bx;
        end else begin
            differs = P ^ Z1 ^ Z0;
            if (differs === 1'b1) begin
                Z1 = D;
                Z0 = D ^ P;
            end else if (differs !== 1'b0) begin
                Z1 = 1'bx;
                Z0 = 1'bx;
            end
        end
    end

    // written by cilt specify from cilt_typ.lib: input transition 0.2 ns, load 0.012 pF
    specify
        if (D == 1'b0 && RN == 1'b1) (P +=> Z0) = (0.5841, 0.8138);
        if (D == 1'b1 && RN == 1'b1) (P -=> Z0) = (0.6647, 0.9378);
        if (D == 1'b0 && P == 1'b0) (RN -=> Z0) = (0.4852, 0.7962);
        if (D == 1'b1 && P == 1'b0) (RN -=> Z0) = (0.4852);
        if (D == 1'b0 && P == 1'b1) (RN -=> Z0) = (0.4838);
        if (D == 1'b1 && P == 1'b1) (RN -=> Z0) = (0.4827);
        if (D == 1'b0 && RN == 1'b1) (P => Z1) = (0.8111);
        if (D == 1'b1 && RN == 1'b1) (P => Z1) = (0.7485);
        if (D == 1'b0 && P == 1'b0) (RN +=> Z1) = (0.4124);
        if (D == 1'b1 && P == 1'b0) (RN +=> Z1) = (0.6554, 0.4100);
        if (D == 1'b0 && P == 1'b1) (RN +=> Z1) = (0.4160);
        if (D == 1'b1 && P == 1'b1) (RN +=> Z1) = (0.4184);
    endspecify
endmodule
`endcelldefine
