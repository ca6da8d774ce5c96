// ======================================================================
// pipe4_tb.v
// pipe4 bit order and one-wire flips, eager and slow receivers
// ======================================================================
`timescale 1ns / 1ps
module pipe4_tb;
    parameter integer TOKENS = 400;
    parameter integer SEED   = 7;

    reg  DIN, KEY, DPIN, RST_N, OACK, ACK;
    wire DACK, OBS1, OBS0, Z1, Z0;

    pipe4 dut (.DIN(DIN), .KEY(KEY), .DPIN(DPIN), .RST_N(RST_N), .DACK(DACK), .OBS1(OBS1), .OBS0(OBS0),
               .OACK(OACK), .Z1(Z1), .Z0(Z0), .ACK(ACK));

    // ------------------------------------------------------------------
    // Case timing, in ns: source, receiver and observer delay ranges
    // ------------------------------------------------------------------

    integer source_min, source_max, receiver_min, receiver_max, observer_min, observer_max;
    integer seed;
    integer errors;
    reg     sent [0:TOKENS - 1];
    integer sent_count, received_count, observed_count;
    integer queued, deepest;
    reg     running;

    function integer draw(input integer low, input integer high);
        draw = low + {$random(seed)} % (high - low + 1);
    endfunction

    // ------------------------------------------------------------------
    // Source: offers the next bit once stage 0 has taken the last one
    // ------------------------------------------------------------------

    // DIN and KEY settle a step before DPIN moves and hold until the next
    // bit, well beyond LEDRENC's setup and hold; Z carries DIN ^ KEY
    task automatic source;
        reg value, key, phase;
        integer k;
        begin
            phase = DPIN;
            for (k = 0; k < TOKENS; k = k + 1) begin
                wait (DACK === phase);
                #(draw(source_min, source_max));
                value = $random(seed);
                key = $random(seed);
                sent[k] = value ^ key;
                DIN = value;
                KEY = key;
                #1;
                phase = !phase;
                sent_count = k + 1;
                queued = sent_count - received_count;
                if (queued > deepest) deepest = queued;
                DPIN = phase;
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Receivers: take a token whose phase differs from their acknowledge
    // ------------------------------------------------------------------

    task automatic receive(input integer which);
        integer count, low, high;
        reg z1, z0, last1, last0;
        begin
            count = 0;
            last1 = which ? OBS1 : Z1;
            last0 = which ? OBS0 : Z0;
            while (count < TOKENS) begin
                if (which) wait ((OBS1 ^ OBS0) !== OACK);
                else wait ((Z1 ^ Z0) !== ACK);
                z1 = which ? OBS1 : Z1;
                z0 = which ? OBS0 : Z0;
                if ((z1 !== last1) + (z0 !== last0) != 1 || (z1 ^ z0) === 1'bx) begin
                    $display("FAIL %0s token %0d: %b%b after %b%b is not a one-wire step",
                             which ? "OBS" : "Z", count, z1, z0, last1, last0);
                    errors = errors + 1;
                end
                if (z1 !== sent[count]) begin
                    $display("FAIL %0s token %0d: got %b, sent %b", which ? "OBS" : "Z", count, z1, sent[count]);
                    errors = errors + 1;
                end
                last1 = z1;
                last0 = z0;
                count = count + 1;
                low = which ? observer_min : receiver_min;
                high = which ? observer_max : receiver_max;
                #(draw(low, high));
                if (which) begin
                    OACK = z1 ^ z0;
                    observed_count = count;
                end else begin
                    ACK = z1 ^ z0;
                    received_count = count;
                end
            end
        end
    endtask

    // every wire move at an output is one token: no move may come between
    always @(Z1 or Z0)
        if (running && (Z1 ^ Z0) === ACK) begin
            $display("FAIL Z moved to %b%b while the receiver still held its phase", Z1, Z0);
            errors = errors + 1;
        end
    always @(OBS1 or OBS0)
        if (running && (OBS1 ^ OBS0) === OACK) begin
            $display("FAIL OBS moved to %b%b while the observer still held its phase", OBS1, OBS0);
            errors = errors + 1;
        end

    // ------------------------------------------------------------------
    // One case from an empty pipeline
    // ------------------------------------------------------------------

    task run_case(input [8*24-1:0] name, input integer s0, s1, r0, r1, o0, o1);
        integer earlier;
        begin
            source_min = s0; source_max = s1;
            receiver_min = r0; receiver_max = r1;
            observer_min = o0; observer_max = o1;
            earlier = errors;
            sent_count = 0;
            deepest = 0;
            received_count = 0;
            observed_count = 0;

            // Reset: both encoders, the scrambler and stage 0 show 01 (ODD,
            // state 0) and DPIN agrees with that phase, so no bit is offered.
            // Stages 1 to 3 have no reset, so they are set to the same token
            // and the join to the agreeing phase, as an empty pipeline.
            running = 0;
            RST_N = 0; DIN = 0; KEY = 0; DPIN = 1; ACK = 1; OACK = 1;
            #1;
            dut.stage1.Q1 = 0; dut.stage1.Q0 = 1;
            dut.stage2.Q1 = 0; dut.stage2.Q0 = 1;
            dut.stage3.Q1 = 0; dut.stage3.Q0 = 1;
            dut.join1.Y = 1;
            #5;
            RST_N = 1;
            #5;
            running = 1;

            // all tokens through both receivers, or a stall after a bounded time
            fork : tokens
                begin
                    fork
                        source;
                        receive(0);
                        receive(1);
                    join
                    disable watchdog;
                end
                begin : watchdog
                    #(TOKENS * 100);
                    $display("FAIL %0s: stalled after %0d sent, %0d received, %0d observed",
                             name, sent_count, received_count, observed_count);
                    errors = errors + 1;
                    disable tokens;
                end
            join
            #(2 * (receiver_max + observer_max));
            running = 0;
            if (received_count != TOKENS || observed_count != TOKENS) begin
                $display("FAIL %0s: %0d received and %0d observed of %0d", name, received_count,
                         observed_count, TOKENS);
                errors = errors + 1;
            end
            $display("%0s: %0d tokens in order, at most %0d in flight, %0d errors", name, received_count,
                     deepest, errors - earlier);
        end
    endtask

    initial begin : run_all
        seed = SEED;
        errors = 0;
        run_case("eager receiver", 1, 3, 0, 2, 0, 2);
        run_case("slow receiver", 0, 1, 5, 15, 0, 2);
        run_case("slow observer", 0, 1, 0, 2, 5, 15);
        run_case("both slow", 0, 1, 5, 15, 4, 12);
        if (errors != 0) $fatal(1, "FAIL pipe4_tb: %0d errors", errors);
        $display("PASS pipe4_tb");
        $finish;
    end
endmodule
