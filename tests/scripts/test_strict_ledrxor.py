# ======================================================================
# test_strict_ledrxor.py
# LEDRXOR strictness bench against planted cells
# ======================================================================
import functools
import re
import unittest

from test_benches import bench_body, figure, figures, read, simulate

PARTS = ("early_crossings", "missed_tokens", "extra_moves", "early_moves")

# tokens A1 A0 and B1 B0 after each step, from 00 00
TOKENS_A = ("10 00 10 00 10 00 01 11 01 11 01 11 01 00 01 11 "
            "01 00 10 11 10 11 10 11 10 11 10 00 01 00 01 00").split()
TOKENS_B = ("10 00 01 11 01 00 10 00 10 11 01 11 10 00 01 00 "
            "01 11 10 00 10 11 01 00 01 11 10 11 10 11 01 00").split()
START = "00"

# runs of the bench: skew 0 once (A first), every other skew in both orders
SLEWS = ("20p", "200p", "1n")
SKEWS = (0, 0.3, 1, 3)
RUNS = [(order, skew) for skew in SKEWS for order in ("A", "B") if skew or order == "A"]

# the bench's last window ends at t0 + 32 * period + held = 281 ns
STOP_SHORT = "280n"
STOP_ENOUGH = "282n"


def bits(token):
    return int(token[0]), int(token[1])


def strict_token(a, b):
    """Z1 = A1 ^ B1 and Z0 = Z1 ^ phase."""
    (a1, a0), (b1, _) = bits(a), bits(b)
    phase = a1 ^ a0
    return f"{a1 ^ b1}{a1 ^ b1 ^ phase}"


def combinational_token(a, b):
    """The stand-in's Z1 = A1 ^ B1 and Z0 = A0 ^ B1, whatever the phases."""
    (a1, a0), (b1, _) = bits(a), bits(b)
    return f"{a1 ^ b1}{a0 ^ b1}"


def wires(before, after):
    return sum(x != y for x, y in zip(before, after))


# ----------------------------------------------------------------------
# Hand counts
# ----------------------------------------------------------------------


def combinational_early(order, skewed):
    """Early crossings of the combinational stand-in in one run.

    With the pairs skewed, the leading pair's move reaches Z before the
    second pair crosses vdd/2. The second move then takes Z straight to
    the right token, so nothing is missed or extra. In the last step the
    leading pair moves alone (A0 or B1 rises).
    """
    early = 0
    a, b = START, START
    if skewed:
        for new_a, new_b in zip(TOKENS_A, TOKENS_B):
            middle = combinational_token(new_a, b) if order == "A" else combinational_token(a, new_b)
            early += wires(combinational_token(a, b), middle)
            a, b = new_a, new_b
    alone = combinational_token("01", b) if order == "A" else combinational_token(a, "10")
    return early + wires(combinational_token(a, b), alone)


def stuck_missed(held):
    """Steps whose token is not the held one, and the start if it is not 00, in every run."""
    tokens = [strict_token(a, b) for a, b in zip([START] + TOKENS_A, [START] + TOKENS_B)]
    return len(SLEWS) * len(RUNS) * sum(token != held for token in tokens)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------


def case(name):
    return read("tests", "cases", f"bench_ledrxor_{name}.sp")


def garbled_body():
    """The bench with A1's edges of steps 1 and 2 left out, so A1 stays high."""
    body, count = re.subn(r"(?m)^\+\s+\{ta \+ [12]\*period\}.*\n", "", bench_body("strict_ledrxor"))
    if count != 2:
        raise ValueError(f"strict_ledrxor: {count} A1 edges of steps 1 and 2 found, not 2")
    return body


def decks():
    """Every deck of the module by name, as the arguments of simulate()."""
    schematic = read("cells", "LEDRXOR", "LEDRXOR.spice")
    ideal = case("ideal")
    body = bench_body("strict_ledrxor")
    return {
        "schematic tt": ("tt", 25, 3.3, schematic, body),
        "shared": ("tt", 25, 3.3, case("shared"), body),
        "short": ("tt", 25, 3.3, schematic, bench_body("strict_ledrxor", stop="20n")),
        "ideal": ("tt", 25, 3.3, ideal, body),
        "forced a": ("tt", 25, 3.3, ideal, case("forced_a"), body),
        "forced b": ("tt", 25, 3.3, ideal, case("forced_b"), body),
        "glitch": ("tt", 25, 3.3, ideal, case("glitch"), body),
        "combinational": ("tt", 25, 3.3, case("combinational"), body),
        "stuck": ("tt", 25, 3.3, case("stuck"), body),
        "stuck 10": ("tt", 25, 3.3, case("stuck_10"), body),
        "stop short": ("tt", 25, 3.3, ideal, bench_body("strict_ledrxor", stop=STOP_SHORT)),
        "stop enough": ("tt", 25, 3.3, ideal, bench_body("strict_ledrxor", stop=STOP_ENOUGH)),
        "garbled": ("tt", 25, 3.3, ideal, garbled_body()),
        "no cell": ("tt", 25, 3.3, body),
    }


@functools.lru_cache(maxsize=None)
def result(name):
    """One deck's (exit code, log, written files), run once however many tests read it."""
    return simulate(f"strict_ledrxor {name}", *decks()[name])


class Counting(unittest.TestCase):
    def counts(self, name):
        code, log, _ = result(name)
        self.assertEqual(code, 0, log[-3000:])
        return [figure(log, key) for key in PARTS]


# ----------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------


class Schedule(unittest.TestCase):
    def test_walk_takes_every_move_pair_from_both_phases(self):
        taken = set()
        a, b = START, START
        for new_a, new_b in zip(TOKENS_A, TOKENS_B):
            self.assertEqual((wires(a, new_a), wires(b, new_b)), (1, 1), f"{a} {b} to {new_a} {new_b}")
            self.assertEqual(wires(new_a, new_b) % 2, 0, f"{new_a} {new_b} differ in phase")
            taken.add((a, new_a, b, new_b))
            a, b = new_a, new_b
        self.assertEqual(len(taken), 32)
        self.assertEqual((a, b), (START, START))

    def test_deck_lists_the_same_tokens(self):
        text = read("benches", "strict_ledrxor.sp")
        lists = dict(re.findall(r"(?m)^\s*compose token(\w+) values ([01 ]+)$", text))
        self.assertEqual(sorted(lists), ["a0", "a1", "b0", "b1"])
        for name, tokens in (("a", TOKENS_A), ("b", TOKENS_B)):
            for index, wire in ((0, "1"), (1, "0")):
                self.assertEqual(lists[name + wire].split(), [token[index] for token in tokens], name + wire)


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------


class Schematic(Counting):
    def test_typical_corner_moves_on_time(self):
        self.assertEqual(self.counts("schematic tt"), [0, 0, 0, 0])
        self.assertNotIn("outside the run", result("schematic tt")[1])
        self.assertNotIn("inputs differ", result("schematic tt")[1])


# ----------------------------------------------------------------------
# Planted cells
# ----------------------------------------------------------------------


class PlantedCells(Counting):
    def test_ideal_strict_cell_moves_on_time(self):
        self.assertEqual(self.counts("ideal"), [0, 0, 0, 0])
        self.assertNotIn("inputs differ", result("ideal")[1])

    def test_one_forced_move_with_a_first(self):
        self.assertEqual(self.counts("forced a"), [1, 0, 0, 1])

    def test_one_forced_move_with_b_first(self):
        self.assertEqual(self.counts("forced b"), [1, 0, 0, 1])

    def test_glitch_after_the_second_pair_counts_twice(self):
        self.assertEqual(self.counts("glitch"), [0, 0, 2, 2])

    def test_cell_that_does_not_wait(self):
        early = sum(combinational_early(order, skew > 0) for order, skew in RUNS) * len(SLEWS)
        self.assertEqual(early, 606)
        self.assertEqual(self.counts("combinational"), [early, 0, 0, early])

    def test_transistor_cell_with_charge_sharing(self):
        # two early Z1 crossings (steps 3 and 17) in each of two runs
        self.assertEqual(self.counts("shared"), [4, 0, 0, 4])
        runs = re.findall(r"(?m)^strict_ledrxor: slew (\S+) skew (\S+) afirst (\d): early ([1-9]\d*)", result("shared")[1])
        self.assertEqual(runs, [("20p", "1n", "1", "2"), ("20p", "3n", "1", "2")])

    def test_cell_that_never_moves(self):
        missed = stuck_missed("00")
        self.assertEqual(missed, 504)
        self.assertEqual(self.counts("stuck"), [0, missed, 0, missed])

    def test_cell_that_starts_wrong_and_never_moves(self):
        missed = stuck_missed("10")
        self.assertEqual(missed, 21 * 25)
        self.assertEqual(self.counts("stuck 10"), [0, missed, 0, missed])


# ----------------------------------------------------------------------
# Runs that cannot be measured
# ----------------------------------------------------------------------


class UnmeasurableRuns(Counting):
    def test_short_run_fails_the_row(self):
        for name in ("short", "stop short"):
            with self.subTest(run=name):
                code, log, _ = result(name)
                self.assertEqual(code, 0, log[-3000:])
                self.assertIn("outside the run", log)
                self.assertGreater(figure(log, "early_moves"), 0)

    def test_run_just_long_enough(self):
        self.assertEqual(self.counts("stop enough"), [0, 0, 0, 0])
        self.assertNotIn("outside the run", result("stop enough")[1])

    def test_garbled_inputs_fail_the_row(self):
        code, log, _ = result("garbled")
        self.assertEqual(code, 0, log[-3000:])
        self.assertIn("inputs differ from the token list", log)
        self.assertGreater(figure(log, "early_moves"), 0)

    def test_missing_cell_prints_no_figure(self):
        code, log, _ = result("no cell")
        self.assertNotEqual(code, 0)
        self.assertNotIn("early_moves", figures(log))


if __name__ == "__main__":
    unittest.main()
