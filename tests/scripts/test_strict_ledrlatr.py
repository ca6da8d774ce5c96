# ======================================================================
# test_strict_ledrlatr.py
# LEDRLATR strictness and reset bench on planted latches
# ======================================================================
import functools
import re
import unittest

from test_benches import bench_body, figure, figures, read, simulate

BENCH = "strict_ledrlatr"
PARTS = ["early_crossings", "missed_passes", "extra_moves", "reset_crossings", "reset_misses", "reset_wrong_moves"]
SLEWS = 3
ORDERS = ["D first", "S first", "together"]
TYPICAL = ("tt", 25, 3.3)


def schematic(name="LEDRLATR"):
    """The LEDRLATR schematic, under another subcircuit name when a stand-in wraps it."""
    text, count = re.subn(r"(?m)^(\.subckt|\.ends)\s+LEDRLATR\b", rf"\1 {name}", read("cells", "LEDRLATR", "LEDRLATR.spice"))
    if count != 2:
        raise ValueError(f"LEDRLATR.spice: expected one .subckt and one .ends line, found {count}")
    return text


def case(name):
    return read("tests", "cases", f"bench_ledrlatr_{name}.sp")


# ----------------------------------------------------------------------
# Hand counts of the reset part, one slew
# ----------------------------------------------------------------------

# LEDRLAT behind the LEDRLATR ports, by reset segment (T = 00, 01, 11,
# 10), as (crossings while Q is to stay, reset misses, wrong wire moves).
# Every RN fall leaves Q off T, so each segment misses twice. While RN
# is low the stand-in follows D in each held step whose first edge opens
# it (the D edge with D first, the S edge with S first, neither with
# both at once) and in the offers of segments 00 and 11, which end open
# in every order. The reset, first-token and release steps count each
# wire that crosses other than the token asks. Segment 00 with D first:
# Q stays 10 on RN falling (1 wire), takes 01 and 11 in the held steps
# (3 crossings), moves Q0 instead of Q1 for token 10 (2), stays 10 on
# the second RN fall (1), takes 11 in the offer (1) and so moves neither
# wire on release (2).
UNRESET = {
    "D first":  [(4, 2, 6), (3, 2, 5), (3, 2, 7), (3, 2, 5)],
    "S first":  [(3, 2, 5), (2, 2, 4), (2, 2, 6), (2, 2, 4)],
    "together": [(1, 2, 5), (0, 2, 4), (1, 2, 7), (0, 2, 4)],
}

# T1 and T0 exchanged: segments 00 and 11 reset as before. In 01 and 10
# the reset gives the complement of T, so both RN falls miss, and each
# of the four steps that move Q (both resets, the first token and the
# release that passes at once) moves the other wire: 2 wrong moves each.
SWAPPED = [(0, 0, 0), (0, 2, 8), (0, 0, 0), (0, 2, 8)]


def reset_totals(segments_by_order):
    return [SLEWS * sum(segment[index] for order in segments_by_order for segment in order) for index in range(3)]


# ----------------------------------------------------------------------
# Counts on planted latches
# ----------------------------------------------------------------------


@functools.lru_cache(maxsize=None)
def reset_latch_log(name):
    """The bench's log of one latch: the schematic, planted copies or stand-ins."""
    cells = {
        "schematic": (schematic(),),
        "forced": (schematic(), case("forced")),
        "glitch": (schematic(), case("reset_glitch")),
        "swapped": (schematic("LEDRLATR_SCHEMATIC"), case("swapped")),
        "unreset": (read("cells", "LEDRLAT", "LEDRLAT.spice"), case("unreset")),
    }[name]
    code, log, _ = simulate(f"{BENCH} {name}", *TYPICAL, *cells, bench_body(BENCH))
    if code != 0:
        raise AssertionError(f"{BENCH} {name} exited {code}:\n{log[-3000:]}")
    return log


class StrictResetLatchCount(unittest.TestCase):
    def counts(self, name):
        log = reset_latch_log(name)
        return [figure(log, key) for key in PARTS + ["early_moves"]]

    def test_schematic_moves_on_time(self):
        self.assertEqual(self.counts("schematic"), [0, 0, 0, 0, 0, 0, 0])

    def test_one_forced_move_in_normal_operation_counts_once(self):
        self.assertEqual(self.counts("forced"), [1, 0, 0, 0, 0, 0, 1])

    def test_glitch_while_reset_counts_twice(self):
        self.assertEqual(self.counts("glitch"), [0, 0, 0, 2, 0, 0, 2])

    def test_latch_that_ignores_reset(self):
        reset = reset_totals(UNRESET.values())
        self.assertEqual(reset, [72, 72, 186])
        self.assertEqual(self.counts("unreset"), [0, 0, 0, *reset, sum(reset)])

    def test_latch_that_resets_to_swapped_token(self):
        reset = reset_totals([SWAPPED] * len(ORDERS))
        self.assertEqual(reset, [0, 36, 144])
        self.assertEqual(self.counts("swapped"), [0, 0, 0, *reset, sum(reset)])


# ----------------------------------------------------------------------
# Runs that cannot be measured
# ----------------------------------------------------------------------


class UnmeasurableResetRuns(unittest.TestCase):
    def test_short_run_fails_the_row(self):
        code, log, _ = simulate(f"{BENCH} short", *TYPICAL, schematic(), bench_body(BENCH, stop="20n"))
        self.assertEqual(code, 0, log[-3000:])
        self.assertIn("outside the run", log)
        self.assertGreater(figure(log, "early_moves"), 0)

    def test_missing_cell_prints_no_figure(self):
        code, log, _ = simulate(f"{BENCH} without LEDRLATR", *TYPICAL, bench_body(BENCH))
        self.assertNotEqual(code, 0)
        self.assertNotIn("early_moves", figures(log))


if __name__ == "__main__":
    unittest.main()
