// ======================================================================
// encoding_tb.v
// LEDRENC model: the paper's stream, then random bits
// ======================================================================
`timescale 1ns / 1ps
module encoding_tb;
    parameter integer RANDOM_BITS = 1000;
    parameter integer SEED        = 11;

    reg  D, P, RN;
    wire Z1, Z0;
    integer seed, errors, flips_extra, tokens;
    reg [1:0] earlier, later;

    LEDRENC dut (.D(D), .P(P), .RN(RN), .Z1(Z1), .Z0(Z0));

    // one token: D settles, then P takes the token's phase; check code and flips
    task automatic offer(input value, input phase, input first);
        integer moved;
        begin
            earlier = {Z1, Z0};
            D = value;
            #5;
            if (first) RN = 1'b1;
            else P = phase;
            #5;
            later = {Z1, Z0};
            moved = (later[1] !== earlier[1]) + (later[0] !== earlier[0]);
            if (later !== {value, value ^ phase}) begin
                $display("FAIL token %0d: bit %b phase %b reads %b%b", tokens, value, phase, later[1], later[0]);
                errors = errors + 1;
            end
            if (moved != 1) begin
                $display("FAIL token %0d: %0d wires moved from %b%b", tokens, moved, earlier[1], earlier[0]);
                flips_extra = flips_extra + (moved > 1 ? moved - 1 : 1);
            end
            tokens = tokens + 1;
        end
    endtask

    // count every wire move, so that a glitch between checks counts too
    integer moves;
    always @(Z1 or Z0) if (RN === 1'b1) moves = moves + 1;

    reg [7:0] stream;
    reg value, phase;
    integer k;
    initial begin
        seed = SEED;
        errors = 0;
        flips_extra = 0;
        tokens = 0;
        moves = 0;

        // reset to 01 with the first bit already offered: P = 0 differs from phase 1
        RN = 1'b0;
        P = 1'b0;
        D = 1'b0;
        #10;
        if ({Z1, Z0} !== 2'b01) begin
            $display("FAIL reset reads %b%b, not 01", Z1, Z0);
            errors = errors + 1;
        end

        // the LEDR paper's stream 0 0 1 0 0 1 1 1: 00 01 11 01 00 10 11 10
        stream = 8'b00100111;
        phase = 1'b0;
        for (k = 7; k >= 0; k = k - 1) begin
            offer(stream[k], phase, k == 7);
            phase = !phase;
        end

        // fixed-seed random bits
        for (k = 0; k < RANDOM_BITS; k = k + 1) begin
            value = $random(seed);
            offer(value, phase, 0);
            phase = !phase;
        end

        if (moves != tokens) begin
            $display("FAIL %0d wire moves for %0d tokens", moves, tokens);
            flips_extra = flips_extra + (moves > tokens ? moves - tokens : tokens - moves);
        end
        $display("encoding_tb: %0d tokens, %0d code errors, %0d extra flips", tokens, errors, flips_extra);
        if (errors != 0 || flips_extra != 0) $fatal(1, "FAIL encoding_tb");
        $display("PASS encoding_tb");
        $finish;
    end
endmodule
