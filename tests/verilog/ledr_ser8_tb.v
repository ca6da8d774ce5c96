// ======================================================================
// ledr_ser8_tb.v
// ledr_ser8 PRBS7, power-up flush and random handshakes
// ======================================================================
`timescale 1ns / 1ps
module ledr_ser8_tb;
    parameter integer PRBS_BITS    = 2000;
    parameter integer RANDOM_BITS  = 600;
    parameter integer FLUSH_LIMIT  = 16;
    parameter integer MATCH_MIN    = 24;
    parameter integer STALL_NS     = 200;
    parameter integer SEED         = 11;
    parameter integer SOURCE_MAX   = 8;
    parameter integer RECEIVER_MAX = 12;

    localparam integer MAX_BITS = 2100;
    localparam integer HOLD_NS  = 1;
    localparam integer SHOWN    = 5;

    // s[-7] .. s[-1]
    localparam [1:7] SEED_BITS = 7'b1011001;

    reg  RST_N, DIN, source_phase, receiver_ack, own_handshakes;
    wire DPIN, DRDY, Z1, Z0, DOUT, DPH, ACK, drdy_n;

    // the free-running loops outside the block
    INV_X1 source_loop (.A(DRDY), .Y(drdy_n));
    assign DPIN = own_handshakes ? source_phase : drdy_n;
    assign ACK  = own_handshakes ? receiver_ack : DPH;

    ledr_ser8 dut (.RST_N(RST_N), .DIN(DIN), .DPIN(DPIN), .DRDY(DRDY), .Z1(Z1), .Z0(Z0), .DOUT(DOUT),
                   .DPH(DPH), .ACK(ACK));

    // The models' path delays apply only under iverilog -gspecify.
    // Without them the loops run in zero time.
    reg  probe_in;
    wire probe_out;

    INV_X1 delay_probe (.A(probe_in), .Y(probe_out));

    task check_delays;
        begin
            probe_in = 0;
            #1;
            probe_in = 1;
            #0.01;
            if (probe_out !== 1'b1)
                $fatal(1, "FAIL ledr_ser8_tb: INV_X1 answers at once, so the path delays are off (iverilog -gspecify)");
            #1;
        end
    endtask

    // ------------------------------------------------------------------
    // Reference: s[n] = s[n-6] ^ s[n-7]
    // ------------------------------------------------------------------

    reg lfsr [0:MAX_BITS + 7];

    function prbs(input integer n);
        prbs = lfsr[n + 7];
    endfunction

    task fill_reference;
        integer i;
        begin
            for (i = 0; i < 7; i = i + 1) lfsr[i] = SEED_BITS[i + 1];
            for (i = 7; i <= MAX_BITS + 7; i = i + 1) lfsr[i] = lfsr[i - 6] ^ lfsr[i - 7];
        end
    endtask

    // ------------------------------------------------------------------
    // Bits: every change of DPH is one bit taken
    // ------------------------------------------------------------------

    reg       bits   [0:MAX_BITS - 1];
    real      times  [0:MAX_BITS - 1];
    reg [1:0] pairs  [0:MAX_BITS - 1];
    reg       broken [0:MAX_BITS];
    reg       sent   [0:MAX_BITS];
    integer   count, sent_count;
    integer   errors, run_errors;
    reg       collecting;
    reg [1:0] last_pair, power_pair;
    realtime  release_time;

    always @(DPH)
        if (collecting && count < MAX_BITS) begin
            if ((Z1 !== last_pair[1]) + (Z0 !== last_pair[0]) != 1 || (Z1 ^ Z0) !== DPH || DOUT !== Z1)
                broken[count] = 1;
            bits[count] = DOUT;
            times[count] = $realtime - release_time;
            pairs[count] = {Z1, Z0};
            last_pair = {Z1, Z0};
            count = count + 1;
            broken[count] = 0;
        end

    // A move back to the phase the receiver holds is the second step of
    // one token. It is charged to the bit that follows.
    always @(Z1 or Z0)
        if (collecting && (Z1 ^ Z0) === ACK) broken[count] = 1;

    // ------------------------------------------------------------------
    // DRDY around reset
    // ------------------------------------------------------------------

    // DRDY holds 1 while RST_N is low. After the release its first move
    // comes from stage0 taking the scrambler's first EVEN token, so any
    // move before that take is spurious, and two of them are a pulse.
    reg     reset_watch, release_watch;
    integer reset_moves, early_moves;

    always @(DRDY) begin
        if (reset_watch) reset_moves = reset_moves + 1;
        if (release_watch) early_moves = early_moves + 1;
    end

    always @(dut.stage0_q1 or dut.stage0_q0)
        if (release_watch && {dut.stage0_q1, dut.stage0_q0} === {dut.scrambler_q1, dut.scrambler_q0}
            && (dut.stage0_q1 ^ dut.stage0_q0) === 1'b0)
            release_watch = 0;

    // ------------------------------------------------------------------
    // Power-up of the unreset stages
    // ------------------------------------------------------------------

    // The LEDRLAT model evaluates only when an input moves, so a token
    // forced onto its outputs would never be looked at again. Each stage's
    // Q is forced and released, and keeps its value while nothing moves.
    // At power-on each S is forced to its complement and released in the
    // same instant, which wakes the latch to evaluate on its real inputs,
    // as a latch that powers up passing would. Holding S forced for longer
    // would force the whole net outside the latch, and stage6's S is the
    // net that drives DPH.
    reg [1:7] power_phase, power_level;

    // Icarus evaluates a forced expression only once, so each force
    // takes a constant.
    `define FORCE_LEVEL(target, level) if (level) force target = 1'b1; else force target = 1'b0

    task force_stages;
        begin
            `FORCE_LEVEL(dut.stage1.Q1, power_level[1]); `FORCE_LEVEL(dut.stage1.Q0, power_level[1] ^ power_phase[1]);
            `FORCE_LEVEL(dut.stage2.Q1, power_level[2]); `FORCE_LEVEL(dut.stage2.Q0, power_level[2] ^ power_phase[2]);
            `FORCE_LEVEL(dut.stage3.Q1, power_level[3]); `FORCE_LEVEL(dut.stage3.Q0, power_level[3] ^ power_phase[3]);
            `FORCE_LEVEL(dut.stage4.Q1, power_level[4]); `FORCE_LEVEL(dut.stage4.Q0, power_level[4] ^ power_phase[4]);
            `FORCE_LEVEL(dut.stage5.Q1, power_level[5]); `FORCE_LEVEL(dut.stage5.Q0, power_level[5] ^ power_phase[5]);
            `FORCE_LEVEL(dut.stage6.Q1, power_level[6]); `FORCE_LEVEL(dut.stage6.Q0, power_level[6] ^ power_phase[6]);
            `FORCE_LEVEL(dut.stage7.Q1, power_level[7]); `FORCE_LEVEL(dut.stage7.Q0, power_level[7] ^ power_phase[7]);
        end
    endtask

    task release_outputs;
        begin
            release dut.stage1.Q1; release dut.stage1.Q0;
            release dut.stage2.Q1; release dut.stage2.Q0;
            release dut.stage3.Q1; release dut.stage3.Q0;
            release dut.stage4.Q1; release dut.stage4.Q0;
            release dut.stage5.Q1; release dut.stage5.Q0;
            release dut.stage6.Q1; release dut.stage6.Q0;
            release dut.stage7.Q1; release dut.stage7.Q0;
        end
    endtask

    `define WAKE(stage) `FORCE_LEVEL(stage.S, stage.S !== 1'b1); release stage.S

    task wake_stages;
        begin
            `WAKE(dut.stage1); `WAKE(dut.stage2); `WAKE(dut.stage3); `WAKE(dut.stage4);
            `WAKE(dut.stage5); `WAKE(dut.stage6); `WAKE(dut.stage7);
        end
    endtask

    function [1:14] shown_pairs();
        shown_pairs = {dut.stage1_q1, dut.stage1_q0, dut.stage2_q1, dut.stage2_q0, dut.stage3_q1, dut.stage3_q0,
                       dut.stage4_q1, dut.stage4_q0, dut.stage5_q1, dut.stage5_q0, dut.stage6_q1, dut.stage6_q0,
                       dut.stage7_q1, dut.stage7_q0};
    endfunction

    function [1:14] powered_pairs();
        integer k;
        for (k = 1; k <= 7; k = k + 1) begin
            powered_pairs[2 * k - 1] = power_level[k];
            powered_pairs[2 * k] = power_level[k] ^ power_phase[k];
        end
    endfunction

    // ------------------------------------------------------------------
    // Source and receiver of the random case
    // ------------------------------------------------------------------

    integer seed, deepest;

    function integer draw(input integer low, input integer high);
        draw = low + {$random(seed)} % (high - low + 1);
    endfunction

    // DIN settles a step before DPIN moves and holds until DRDY answers,
    // which must come later than LEDRENC's hold time.
    task source;
        realtime offered;
        forever begin
            wait (DRDY === source_phase);
            if (sent_count > 0 && $realtime - offered < HOLD_NS) begin
                $display("FAIL bit %0d offered: DRDY answered %0.3f ns after DPIN, inside DIN's hold",
                         sent_count - 1, $realtime - offered);
                run_errors = run_errors + 1;
            end
            #(draw(0, SOURCE_MAX));
            DIN = $random(seed);
            sent[sent_count] = DIN;
            sent_count = sent_count + 1;
            // Count holds the spurious bits as well, which the report takes off.
            if (sent_count - count > deepest) deepest = sent_count - count;
            #1;
            offered = $realtime;
            source_phase = !source_phase;
        end
    endtask

    task receiver;
        forever begin
            wait (DPH !== receiver_ack);
            #(draw(0, RECEIVER_MAX));
            receiver_ack = DPH;
        end
    endtask

    // ------------------------------------------------------------------
    // One run from reset
    // ------------------------------------------------------------------

    reg stalled;

    // a stall is a whole STALL_NS window without a bit
    task wait_bits(input integer target);
        integer seen;
        begin
            stalled = 0;
            fork : bounded
                begin
                    wait (count >= target);
                    disable bounded;
                end
                forever begin
                    seen = count;
                    #(STALL_NS);
                    if (count == seen) begin
                        stalled = 1;
                        disable bounded;
                    end
                end
            join
        end
    endtask

    task run(input [1:7] phases, input [1:7] levels, input integer target);
        integer i;
        begin
            collecting = 0;
            release_watch = 0;
            RST_N = 0;
            DIN = 0;
            source_phase = 1;
            receiver_ack = phases[7];
            power_phase = phases;
            power_level = levels;
            force_stages;
            for (i = 0; i < sent_count; i = i + 1) sent[i] = 0;
            broken[0] = 0;
            count = 0;
            sent_count = 0;
            run_errors = 0;

            // the state has settled 5 ns into the reset
            #5;
            reset_moves = 0;
            reset_watch = 1;
            if (DRDY !== 1'b1) begin
                $display("FAIL DRDY is %b while RST_N is low", DRDY);
                run_errors = run_errors + 1;
            end
            #5;
            release_outputs;
            #5;
            if (shown_pairs() !== powered_pairs() || DPH !== phases[7]
                || {Z1, Z0} !== {levels[7], levels[7] ^ phases[7]}) begin
                $display("FAIL power-up: stages show %b, DPH %b, Z %b%b, not %b", shown_pairs(), DPH, Z1, Z0,
                         powered_pairs());
                run_errors = run_errors + 1;
            end

            // power-on, then the release a nanosecond later
            last_pair = {Z1, Z0};
            power_pair = last_pair;
            release_time = $realtime + 1;
            collecting = 1;
            wake_stages;
            #1;
            if (DRDY !== 1'b1 || reset_moves != 0) begin
                $display("FAIL DRDY moved %0d times while RST_N was low, now %b", reset_moves, DRDY);
                run_errors = run_errors + 1;
            end
            reset_watch = 0;
            early_moves = 0;
            release_watch = 1;
            RST_N = 1;

            if (own_handshakes) begin
                fork : handshakes
                    begin
                        wait_bits(target);
                        disable handshakes;
                    end
                    source;
                    receiver;
                join
            end else
                wait_bits(target);
            collecting = 0;
        end
    endtask

    // ------------------------------------------------------------------
    // Checks of one run
    // ------------------------------------------------------------------

    // The stream is x[j], x[j+1], ... = e[o], e[o+1], ... with e[0] = s[0],
    // the token stage0 holds at reset, and e[k+1] = d[k] ^ s[k+1]. Stage0's
    // token reaches DOUT only when stage1 does not count as holding it
    // already, so the stream may start at e[0] or e[1]. A later start would
    // be a lost bit and is not accepted. The start j is the first one up to
    // FLUSH_LIMIT from which every bit matches, with MATCH_MIN bits or more.
    function expected(input integer n);
        expected = n == 0 ? prbs(0) : sent[n - 1] ^ prbs(n);
    endfunction

    integer stream_start, stream_offset, steps_broken, flush_broken;

    // the bit that carries e[1], the first data bit
    function integer data_start();
        data_start = stream_start + 1 - stream_offset;
    endfunction

    task align;
        integer j, o, i;
        reg     same;
        begin
            stream_start = -1;
            stream_offset = -1;
            for (j = 0; j <= FLUSH_LIMIT && j + MATCH_MIN <= count && stream_start < 0; j = j + 1)
                for (o = 0; o <= 1 && stream_start < 0; o = o + 1) begin
                    same = 1;
                    for (i = j; i < count && same; i = i + 1)
                        if (bits[i] !== expected(i - j + o)) same = 0;
                    if (same) begin
                        stream_start = j;
                        stream_offset = o;
                    end
                end
        end
    endtask

    task report_mismatch(input [8*8-1:0] name);
        integer j, o, i, longest, longest_start, longest_offset;
        begin
            longest = -1;
            for (j = 0; j <= FLUSH_LIMIT; j = j + 1)
                for (o = 0; o <= 1; o = o + 1) begin
                    for (i = j; i < count && bits[i] === expected(i - j + o); i = i + 1);
                    if (i - j > longest) begin
                        longest = i - j;
                        longest_start = j;
                        longest_offset = o;
                    end
                end
            $display("FAIL ledr_ser8_tb %0s: no start within %0d bits matches the reference; longest run %0d of %0d bits from bit %0d (e[%0d])",
                     name, FLUSH_LIMIT, longest, count, longest_start, longest_offset);
        end
    endtask

    // Steps between data bits must each be one token. The steps before,
    // among the spurious bits, onto stage0's reset token and into the
    // first data bit, come from the power-up tokens and are only counted.
    // A stage that powers up ODD with the other value than stage0's token
    // takes that token as no new phase and flips both of its rails.
    task check_steps(input [8*8-1:0] name, input verbose);
        integer i, first;
        begin
            first = stream_start < 0 ? 0 : data_start();
            steps_broken = 0;
            flush_broken = 0;
            for (i = 0; i < count; i = i + 1)
                if (broken[i] && i <= first && stream_start >= 0)
                    flush_broken = flush_broken + 1;
                else if (broken[i]) begin
                    if (verbose && steps_broken < SHOWN)
                        $display("FAIL ledr_ser8_tb %0s: bit %0d: Z %b after %b, DOUT %b, is not one token", name, i,
                                 pairs[i], i > 0 ? pairs[i - 1] : power_pair, bits[i]);
                    steps_broken = steps_broken + 1;
                end
        end
    endtask

    // the smallest p with x[i + p] == x[i] for every i from FLUSH_LIMIT on
    function integer period(input integer most);
        integer p, i;
        reg     same;
        begin
            period = 0;
            for (p = 1; p <= most && period == 0; p = p + 1) begin
                same = 1;
                for (i = FLUSH_LIMIT; i + p < count && same; i = i + 1)
                    if (bits[i + p] !== bits[i]) same = 0;
                if (same) period = p;
            end
        end
    endfunction

    // DRDY before the release, its moves after it, and the run's own checks
    task check_release(input [8*8-1:0] name, input verbose, output reg pulse, output integer failures);
        begin
            failures = run_errors;
            pulse = early_moves > 1;
            if (early_moves != 0 || release_watch) begin
                if (verbose && early_moves > 1)
                    $display("FAIL ledr_ser8_tb %0s: DRDY pulse at release, %0d moves before stage0 took a bit",
                             name, early_moves);
                else if (verbose && early_moves == 1)
                    $display("FAIL ledr_ser8_tb %0s: DRDY moved at release before stage0 took a bit", name);
                else if (verbose)
                    $display("FAIL ledr_ser8_tb %0s: stage0 never took the scrambler's first EVEN token", name);
                failures = failures + 1;
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    reg [8*24-1:0] name;

    task case_prbs;
        integer p, failures;
        reg     pulse;
        begin
            own_handshakes = 0;

            // a full pipeline, each stage opposite its input in phase
            run(7'b0101010, 7'b0000000, PRBS_BITS);
            check_release("prbs", 1, pulse, failures);
            errors = errors + failures;
            if (stalled) begin
                $display("FAIL ledr_ser8_tb prbs: DEADLOCK after %0d bits", count);
                errors = errors + 1;
            end
            align;
            if (stream_start < 0) begin
                report_mismatch("prbs");
                errors = errors + 1;
            end else
                $display("prbs: PRBS7 from bit %0d (s[%0d]) to bit %0d", stream_start, stream_offset, count - 1);
            check_steps("prbs", 1);
            errors = errors + steps_broken;

            // first repeat after 127 bits, from FLUSH_LIMIT on
            if (count < FLUSH_LIMIT + 2 * 127 + 1) begin
                $display("FAIL ledr_ser8_tb prbs: %0d bits are too few for the period check", count);
                errors = errors + 1;
            end else begin
                p = period(127);
                if (p == 127)
                    $display("prbs: period 127 bits over bits %0d to %0d", FLUSH_LIMIT, count - 1);
                else begin
                    if (p == 0) $display("FAIL ledr_ser8_tb prbs: no period up to 127 bits");
                    else $display("FAIL ledr_ser8_tb prbs: period %0d bits, not 127", p);
                    errors = errors + 1;
                end
            end
            if (count == PRBS_BITS)
                $display("bit time %0.3f ns over bits 100 to %0d", (times[count - 1] - times[100]) / (count - 101),
                         count - 1);
        end
    endtask

    // one power-up state's verdict
    task judge_startup(input verbose, output reg pulse, output integer failures);
        begin
            check_release("startup", verbose, pulse, failures);
            if (stalled) begin
                if (verbose) $display("FAIL ledr_ser8_tb startup: DEADLOCK after %0d bits", count);
                failures = failures + 1;
            end
            if (stream_start < 0) begin
                if (verbose) report_mismatch("startup");
                failures = failures + 1;
            end
            check_steps("startup", verbose);
            failures = failures + steps_broken;
        end
    endtask

    // every phase pattern of stages 1 to 7, once with Q1 = 0 in every stage
    // and once with Q1 = 1
    task case_startup;
        integer   level, pattern, runs, failed, pulses, glitched, failures;
        integer   slowest_bits, next_bits, slowest_level, next_level;
        real      slowest_time, next_time;
        reg [1:7] slowest_phases, next_phases, glitch_phases;
        integer   glitch_level;
        reg       pulse;
        begin
            own_handshakes = 0;
            runs = 0;
            failed = 0;
            pulses = 0;
            glitched = 0;
            slowest_bits = -1;
            next_bits = -1;
            for (level = 0; level <= 1; level = level + 1)
                for (pattern = 0; pattern < 128; pattern = pattern + 1) begin
                    // A start later than half the limit needs more bits.
                    run(pattern, {7{level[0]}}, FLUSH_LIMIT / 2 + MATCH_MIN);
                    runs = runs + 1;
                    align;
                    if (stream_start < 0 && !stalled) begin
                        collecting = 1;
                        wait_bits(FLUSH_LIMIT + MATCH_MIN);
                        collecting = 0;
                        align;
                    end
                    judge_startup(0, pulse, failures);
                    if (failures != 0 && failed < SHOWN) begin
                        $display("stages 1..7 phases %b with Q1 = %0d:", power_phase, level);
                        judge_startup(1, pulse, failures);
                    end
                    pulses = pulses + pulse;
                    if (flush_broken != 0 && glitched == 0) begin
                        glitch_phases = power_phase;
                        glitch_level = level;
                    end
                    glitched = glitched + (flush_broken != 0);

                    // the most bits before the stream, then the latest time
                    if (failures != 0)
                        failed = failed + 1;
                    else if (stream_start > slowest_bits
                             || (stream_start == slowest_bits && times[stream_start] > slowest_time)) begin
                        next_bits = slowest_bits;
                        next_time = slowest_time;
                        next_phases = slowest_phases;
                        next_level = slowest_level;
                        slowest_bits = stream_start;
                        slowest_time = times[stream_start];
                        slowest_phases = power_phase;
                        slowest_level = level;
                    end else if (stream_start > next_bits
                                 || (stream_start == next_bits && times[stream_start] > next_time)) begin
                        next_bits = stream_start;
                        next_time = times[stream_start];
                        next_phases = power_phase;
                        next_level = level;
                    end
                end

            if (pulses != 0)
                $display("FAIL ledr_ser8_tb startup: DRDY pulse at release in %0d of %0d power-up states", pulses, runs);
            if (failed != 0) begin
                $display("FAIL ledr_ser8_tb startup: %0d of %0d power-up states fail", failed, runs);
                errors = errors + failed;
            end else
                $display("startup: %0d power-up states, PRBS7 within %0d bits of release in each, no DRDY pulse",
                         runs, slowest_bits);
            if (glitched != 0)
                $display("startup: %0d power-up states show a step of two wires at Z before the data bits, first stages 1..7 phases %b with Q1 = %0d",
                         glitched, glitch_phases, glitch_level);
            if (next_bits >= 0)
                $display("slowest flush: stages 1..7 phases %b with Q1 = %0d (%0d bits, %0.3f ns); next: stages 1..7 phases %b with Q1 = %0d (%0d bits, %0.3f ns)",
                         slowest_phases, slowest_level, slowest_bits, slowest_time,
                         next_phases, next_level, next_bits, next_time);
        end
    endtask

    task case_random;
        integer   failures, k;
        reg       pulse, level;
        reg [1:7] phases;
        begin
            own_handshakes = 1;

            // random phases, one random Q1 for every stage
            for (k = 1; k <= 7; k = k + 1) phases[k] = draw(0, 1);
            level = draw(0, 1);
            deepest = 0;
            run(phases, {7{level}}, RANDOM_BITS);
            $display("random: stages 1..7 phases %b with Q1 = %0d", power_phase, level);
            check_release("random", 1, pulse, failures);
            errors = errors + failures;
            if (stalled) begin
                $display("FAIL ledr_ser8_tb random: DEADLOCK after %0d bits", count);
                errors = errors + 1;
            end
            align;
            if (stream_start < 0) begin
                report_mismatch("random");
                errors = errors + 1;
            end else if (count - data_start() < 500) begin
                $display("FAIL ledr_ser8_tb random: only %0d data bits checked", count - data_start());
                errors = errors + 1;
            end else
                $display("random: %0d data bits equal DIN ^ PRBS7 from bit %0d (stream from e[%0d] at bit %0d), %0d sent, at most %0d in flight",
                         count - data_start(), data_start(), stream_offset, stream_start, sent_count,
                         deepest + data_start());
            check_steps("random", 1);
            errors = errors + steps_broken;
            if (steps_broken == 0 && stream_start >= 0)
                $display("random: one wire per token at Z1 Z0 between the data bits, bits %0d to %0d", data_start(),
                         count - 1);
        end
    endtask

    initial begin : run_all
        fill_reference;
        for (sent_count = 0; sent_count <= MAX_BITS; sent_count = sent_count + 1) sent[sent_count] = 0;
        sent_count = 0;
        seed = SEED;
        errors = 0;
        if (!$value$plusargs("case=%s", name)) name = "";
        check_delays;
        if (name == "prbs") case_prbs;
        else if (name == "startup") case_startup;
        else if (name == "random") case_random;
        else $fatal(1, "FAIL ledr_ser8_tb: no case '%0s' (+case=prbs, startup or random)", name);
        if (errors != 0) $fatal(1, "FAIL ledr_ser8_tb %0s: %0d errors", name, errors);
        $display("PASS ledr_ser8_tb %0s", name);
        $finish;
    end
endmodule
