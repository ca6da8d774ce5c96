# ======================================================================
# test_benches.py
# Own benches against hand calculations and planted outputs
# ======================================================================
import functools
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

import jobserver
from common import ROOT

PDK_ROOT = os.environ.get("PDK_ROOT", "")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
MODELS = os.path.join(KIT, "models", "cornerMOShv.lib")
OSDI = [os.path.join(KIT, "osdi", name) for name in ("psp103.osdi", "psp103_nqs.osdi")]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------


def read(*parts):
    with open(os.path.join(ROOT, *parts)) as source:
        return source.read()


def bench_body(name, stop=None):
    """The bench less its title line, as signoff includes it; stop cuts the transient short."""
    body = read("benches", name + ".sp").split("\n", 1)[1]
    if stop:
        body, count = re.subn(r"(?m)^(\s*tran\s+\S+\s+)\S+", rf"\g<1>{stop}", body)
        if count != 1:
            raise ValueError(f"{name}: expected one tran line, found {count}")
    return body


def simulate(title, process, temperature, vdd, *parts):
    """Run one deck in a folder of its own; returns (exit code, log, {file: text})."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    for path in [MODELS, *OSDI]:
        if not os.path.isfile(path):
            raise RuntimeError(f"kit file missing: {path}")
    header = [f"* {title}", f".lib {MODELS} mos_{process}", f".temp {temperature}", f".param vdd={vdd}"]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in OSDI))
        with open(os.path.join(folder, "run.sp"), "w") as deck:
            deck.write("\n".join(header + list(parts)) + "\n.end\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        written = {}
        for name in os.listdir(folder):
            if name.endswith(".txt"):
                with open(os.path.join(folder, name)) as data:
                    written[name] = data.read()
    return done.returncode, done.stdout + done.stderr, written


def simulate_all(runs):
    workers = min(len(runs), os.cpu_count() or 1)
    slots = jobserver.Slots(workers)

    def one(run):
        with slots.slot():
            return simulate(*run)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, runs))


def figures(log):
    """{name: [values]} of every 'name = number' line; a value that is not a number is None."""
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                value = None
            found.setdefault(match[1].lower(), []).append(value)
    return found


def figure(log, name):
    values = figures(log).get(name)
    if not values or len(values) != 1 or values[0] is None:
        raise AssertionError(f"{name} printed as {values}:\n{log[-3000:]}")
    return values[0]


# ----------------------------------------------------------------------
# Hand calculation of the unkept C2 droop
# ----------------------------------------------------------------------

HOLDS = ["droop_y1_a_pct", "droop_y1_b_pct", "droop_y0_a_pct", "droop_y0_b_pct"]
HOLD_TIME = 1e-3


def hand_droops(log, written, vdd):
    """Droop of each hold in % of vdd: t(d) = C * integral of dx / I(x) from 0 to d, solved for t = 1 ms."""
    droops = []
    for index, name in enumerate(HOLDS, 1):
        capacitance = figure(log, f"cap{index}")
        rows = [[float(word) for word in line.split()] for line in written[f"leak{index}.txt"].strip().split("\n")]
        # current that pushes n away from its rail
        sense = 1 if index <= 2 else -1
        points = [(abs(row[0]), sense * row[1]) for row in rows]
        elapsed, droop = 0.0, points[-1][0]
        for (x0, i0), (x1, i1) in zip(points, points[1:]):
            if i0 <= 0 or i1 <= 0:
                droop = x0
                break
            step = capacitance * (x1 - x0) * (1 / i0 + 1 / i1) / 2
            if elapsed + step >= HOLD_TIME:
                droop = x0 + (HOLD_TIME - elapsed) / step * (x1 - x0)
                break
            elapsed += step
        droops.append(100 * droop / vdd)
    return droops


class C2HoldDroop(unittest.TestCase):
    """An unkept node at 125 C, where leakage moves it by several % in 1 ms."""

    CORNERS = [("tt", 125, 3.3), ("fs", 125, 3.3)]

    @classmethod
    def setUpClass(cls):
        cells = read("tests", "cases", "bench_c2_unkept.sp")
        runs = []
        for process, temperature, vdd in cls.CORNERS:
            runs.append(("c2_hold unkept", process, temperature, vdd, cells, bench_body("c2_hold")))
            runs.append(("c2 leakage", process, temperature, vdd, cells, read("tests", "cases", "bench_c2_leak.sp")))
        cls.results = simulate_all(runs)

    def test_each_hold_matches_leakage_over_capacitance(self):
        worst = {}
        for number, (process, temperature, vdd) in enumerate(self.CORNERS):
            (code, log, _), (leak_code, leak_log, written) = self.results[2 * number: 2 * number + 2]
            self.assertEqual(code, 0, log[-3000:])
            self.assertEqual(leak_code, 0, leak_log[-3000:])
            hand = hand_droops(leak_log, written, vdd)
            measured = [figure(log, name) for name in HOLDS]
            for name, expected, value in zip(HOLDS, hand, measured):
                with self.subTest(corner=process, hold=name, hand=expected, bench=value):
                    # a hold that settles near its rail is held to 1 % of vdd, the coupling of the leaving edge
                    if expected >= 3:
                        self.assertLess(abs(value - expected), 0.1 * expected)
                    else:
                        self.assertLess(abs(value - expected), 1.0)
            with self.subTest(corner=process, figure="droop_pct"):
                self.assertEqual(figure(log, "droop_pct"), max(measured))
                self.assertLess(abs(figure(log, "droop_pct") - max(hand)), 0.1 * max(hand))
            worst[process] = HOLDS[hand.index(max(hand))]

        # the worst hold is a Y = 1 hold at tt and a Y = 0 hold at fs
        self.assertIn(worst["tt"], HOLDS[:2])
        self.assertIn(worst["fs"], HOLDS[2:])


# ----------------------------------------------------------------------
# Early moves on planted latches
# ----------------------------------------------------------------------

SLEWS = 3
ORDERS = ["D first", "S first", "together"]
TOKENS = ["00", "01", "11", "01", "00", "10", "11", "10"]


@functools.lru_cache(maxsize=None)
def strict_latch_log(name):
    """The strict_ledrlat log of one latch: the schematic, planted copies or stand-ins."""
    latch = read("cells", "LEDRLAT", "LEDRLAT.spice")
    cells = {
        "none": (latch,),
        "forced": (latch, read("tests", "cases", "bench_ledrlat_forced.sp")),
        "glitch": (latch, read("tests", "cases", "bench_ledrlat_glitch.sp")),
        "transparent": (read("tests", "cases", "bench_ledrlat_transparent.sp"),),
        "stuck": (read("tests", "cases", "bench_ledrlat_stuck.sp"),),
    }[name]
    code, log, _ = simulate(f"strict_ledrlat {name}", "tt", 25, 3.3, *cells, bench_body("strict_ledrlat"))
    if code != 0:
        raise AssertionError(f"strict_ledrlat {name} exited {code}:\n{log[-3000:]}")
    return log


class StrictLatchCount(unittest.TestCase):
    def counts(self, name):
        log = strict_latch_log(name)
        return [figure(log, key) for key in ("early_crossings", "missed_passes", "extra_moves", "early_moves")]

    def test_schematic_latch_moves_on_time(self):
        self.assertEqual(self.counts("none"), [0, 0, 0, 0])

    def test_one_forced_move_counts_once(self):
        self.assertEqual(self.counts("forced"), [1, 0, 0, 1])

    def test_glitch_after_a_pass_counts_twice(self):
        self.assertEqual(self.counts("glitch"), [0, 0, 2, 2])

    def test_latch_that_ignores_select(self):
        # with D first each of the 8 tokens moves before S, and in every
        # run the last token, sent with S steady, gets through as well
        early = SLEWS * (len(TOKENS) + 1) + SLEWS * (len(ORDERS) - 1)
        self.assertEqual(self.counts("transparent"), [early, 0, 0, early])

    def test_latch_that_never_passes(self):
        missed = SLEWS * len(ORDERS) * sum(token != "10" for token in TOKENS)
        self.assertEqual(self.counts("stuck"), [0, missed, 0, missed])


# ----------------------------------------------------------------------
# Runs that cannot be measured
# ----------------------------------------------------------------------


class UnmeasurableRuns(unittest.TestCase):
    def test_short_run_fails_the_row(self):
        results = simulate_all([
            ("c2_hold short", "tt", 25, 3.3, read("cells", "C2", "C2.spice"), bench_body("c2_hold", stop="3.5m")),
            ("strict_ledrlat short", "tt", 25, 3.3, read("cells", "LEDRLAT", "LEDRLAT.spice"), bench_body("strict_ledrlat", stop="20n")),
        ])
        for (code, log, _), name, limit in zip(results, ("droop_pct", "early_moves"), (10, 0)):
            with self.subTest(figure=name):
                self.assertEqual(code, 0, log[-3000:])
                self.assertIn("outside the run", log)
                self.assertGreater(figure(log, name), limit)

    def test_missing_cell_prints_no_figure(self):
        results = simulate_all([
            ("c2_hold without C2", "tt", 25, 3.3, bench_body("c2_hold")),
            ("strict_ledrlat without LEDRLAT", "tt", 25, 3.3, bench_body("strict_ledrlat")),
        ])
        for (code, log, _), name in zip(results, ("droop_pct", "early_moves")):
            with self.subTest(figure=name):
                self.assertNotEqual(code, 0)
                self.assertNotIn(name, figures(log))


if __name__ == "__main__":
    unittest.main()
