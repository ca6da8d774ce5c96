# ======================================================================
# test_pipe_bench.py
# Pipeline deck against planted faults and a hand deck
# ======================================================================
import os
import re
import unittest
from concurrent.futures import ThreadPoolExecutor

import jobserver
from common import ROOT, kit_models, run_ngspice

NETLISTS = os.path.join(ROOT, "build", "extracted")
CELLS = ["LEDRLAT", "XOR2", "INV_X1"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FAILED = 1000

# agreement of two decks, least move of a wrong build
AGREE = 0.02
MOVED = 0.05

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------


def read(*parts):
    with open(os.path.join(ROOT, *parts)) as source:
        return source.read()


def planted(text, pattern, replacement):
    """text with the one line that matches pattern replaced."""
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise ValueError(f"{pattern!r} matched {count} lines, not one")
    return changed


def typ_deck(title, body):
    """body after cilt's typ corner and the extracted cells, as cilt pipe writes it."""
    models, _ = kit_models()
    head = [f"* {title}", f".lib '{models}' mos_tt", ".temp 25", ".param vdd = 3.3"]
    for cell in CELLS:
        path = os.path.join(NETLISTS, cell + ".spice")
        if not os.path.isfile(path):
            raise RuntimeError(f"no {path}: run signoff extract signoff/cilt.toml {cell}")
        head.append(f".include '{path}'")
    return "\n".join(head) + "\n\n" + body


def simulate_all(decks):
    """(exit code, log) of each deck, as many at once as there are processors."""
    workers = min(len(decks), len(os.sched_getaffinity(0)))
    slots = jobserver.Slots(workers)

    def one(deck):
        with slots.slot():
            return run_ngspice(deck)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, decks))


def figure(log, name):
    """The one value printed as 'name = value'."""
    values = [match[2] for match in map(FIGURE.match, log.split("\n")) if match and match[1] == name]
    if len(values) != 1:
        raise AssertionError(f"{name} printed {len(values)} times:\n{log[-3000:]}")
    return float(values[0])


def echoes(log):
    return [line for line in log.split("\n") if line.startswith("pipe4: ")]


def agree(a, b):
    return abs(a - b) <= AGREE * b


# ----------------------------------------------------------------------
# Cycle figures
# ----------------------------------------------------------------------


class PipelineCycle(unittest.TestCase):
    """pipe4 as built, a hand deck of the same pipeline, and pipe4 with
    stage 2 selecting on its own phase, all at typ."""

    @classmethod
    def setUpClass(cls):
        bench = read("benches", "pipe4.sp")
        # stage 2's S on p2, not p3
        wrong = planted(bench, r"^xl2  q1_1  q1_0  p3 ", "xl2  q1_1  q1_0  p2 ")
        cls.built, cls.hand, cls.wrong = simulate_all([
            typ_deck("pipe4 at typ", bench),
            typ_deck("pipe4_period at typ", read("tests", "cases", "pipe4_period.sp")),
            typ_deck("pipe4, stage 2 on its own phase, at typ", wrong),
        ])

    def measured(self, run):
        # clean run
        code, log = run
        self.assertEqual(code, 0, log[-3000:])
        self.assertEqual(echoes(log), [])
        self.assertNotEqual(figure(log, "abs_error_pct"), FAILED)
        cycle = figure(log, "cycle_ns")
        self.assertGreater(cycle, 0)
        return cycle

    def period(self):
        code, log = self.hand
        self.assertEqual(code, 0, log[-3000:])
        self.assertNotIn("pipe4_period:", log)
        period = figure(log, "period_ns")
        self.assertGreater(period, 0)
        return period

    def test_the_hand_deck_agrees_within_2_percent(self):
        cycle, period = self.measured(self.built), self.period()
        self.assertTrue(agree(cycle, period), f"pipe4 {cycle:.4f} ns, hand deck {period:.4f} ns")
        self.assertTrue(agree(period, cycle), f"pipe4 {cycle:.4f} ns, hand deck {period:.4f} ns")

    def test_half_or_twice_either_figure_would_not_agree(self):
        # A figure taken over one edge of each phase period in place of
        # both, or over 24 tokens counted as 12, is off by 2 or 1/2. With
        # c within 2 % of h, |2c - h| >= (2 * 0.98 - 1) h = 0.96 h and
        # |c / 2 - h| >= (1 - 1.02 / 2) h = 0.49 h, both far past 0.02 h.
        cycle, period = self.measured(self.built), self.period()
        for factor in (2, 0.5):
            with self.subTest(factor=factor):
                self.assertFalse(agree(factor * cycle, period))
                self.assertFalse(agree(cycle, factor * period))
                self.assertFalse(agree(period, factor * cycle))
                self.assertFalse(agree(factor * period, cycle))

    # Listed miss. With stage 2 passing each token as it arrives, the
    # open pipeline still carries every token in order: the source and
    # stage 1 keep their waits and set the pace, and stage 3 and the
    # eager sink keep up without one. The cycle moves by about 2 % and
    # the deck echoes nothing, so the table cannot tell this pipeline
    # from the one it was meant to be.
    @unittest.expectedFailure
    def test_a_stage_selecting_on_its_own_phase_shows(self):
        cycle = self.measured(self.built)
        code, log = self.wrong
        self.assertEqual(code, 0, log[-3000:])
        marked = figure(log, "abs_error_pct") == FAILED and echoes(log) != []
        moved = abs(figure(log, "cycle_ns") - cycle) / cycle
        self.assertTrue(marked or moved > MOVED, f"cycle moved by {100 * moved:.2f} %, nothing echoed")


# ----------------------------------------------------------------------
# Delay runs that fail
# ----------------------------------------------------------------------


class FailedDelayRuns(unittest.TestCase):
    """pipe4 stopped at 30 ns, 25 ns short of the fixture's end, and
    pipe4 without the fixture's latch under test."""

    @classmethod
    def setUpClass(cls):
        bench = read("benches", "pipe4.sp")
        cls.short, cls.missing = simulate_all([
            typ_deck("pipe4 stopped at 30 ns", planted(bench, r"^tran 10p 56n ", "tran 10p 30n ")),
            typ_deck("pipe4 without xf3", planted(bench, r"^xf3 .*\n", "")),
        ])

    def test_a_run_cut_before_the_last_window_fails(self):
        code, log = self.short
        self.assertEqual(code, 0, log[-3000:])
        self.assertEqual(figure(log, "abs_error_pct"), FAILED)
        self.assertIn("pipe4: the run ended before the fixture's last window", echoes(log))

    def test_a_fixture_without_its_latch_fails(self):
        code, log = self.missing
        # ngspice error, or a marked run
        if code == 0:
            self.assertEqual(figure(log, "abs_error_pct"), FAILED)
            self.assertTrue(any("fixture window" in line for line in echoes(log)), log[-3000:])


if __name__ == "__main__":
    unittest.main()
