# ======================================================================
# test_keeper_sweep.py
# Keeper sweep limits, worst picks, refusals and reference
# ======================================================================
import os
import re
import subprocess
import sys
import tempfile
import unittest

import keeper_sweep
from common import ROOT

SCRIPT = os.path.join(ROOT, "tests", "scripts", "keeper_sweep.py")
CASES  = os.path.join(ROOT, "tests", "cases")


def run_sweep(netlist, out, environment=None):
    return subprocess.run([sys.executable, SCRIPT, netlist, "--out", out], capture_output=True, text=True, env=environment)


def table_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        found = re.match(r"(tt|ss|ff|sf|fs)\s+(\d\.\d) V\s+(-?\d+) C\s+(.*\S)\s+(PASS|MISS)$", line)
        if found:
            rows[f"{found.group(1)} {found.group(2)} V {found.group(3)} C"] = found.group(5)
    return rows


def run_points(netlist, out, labels):
    cell = keeper_sweep.CELLS["C2"]
    pdk_root = keeper_sweep.find_kit()
    probe_text, ports = keeper_sweep.probe_netlist(netlist, cell)
    chosen = [corner for corner in keeper_sweep.corners() if corner.label in labels]
    return {corner.label: keeper_sweep.run_corner(cell, probe_text, ports, corner, out, pdk_root) for corner in chosen}

# ----------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------


class KeeperLimit(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_strong_keeper_misses_at_sf_hot(self):
        result = run_sweep(os.path.join(CASES, "keeper_C2_strong.spice"), self.folder.name)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        rows = table_rows(result.stdout)
        self.assertEqual(len(rows), 20, result.stdout)
        missed = sorted(label for label, verdict in rows.items() if verdict == "MISS")
        self.assertEqual(missed, ["sf 3.0 V 125 C", "sf 3.6 V 125 C"])
        self.assertRegex(result.stdout, r"flip to 0\s+-0\.\d+ V\s+at sf 3\.6 V 125 C")
        self.assertIn("keeper sweep C2: MISS at 2 of 20 points", result.stdout)

    def test_keeper_just_inside_passes(self):
        points = run_points(os.path.join(CASES, "keeper_C2_inside.spice"), self.folder.name, {"sf 3.0 V 125 C", "sf 3.6 V 125 C"})
        self.assertEqual(len(points), 2)
        for label, point in points.items():
            self.assertEqual(point.error, "", label)
            self.assertEqual(point.misses, [], label)
            margin = point.worst["flip to 0"][0]
            self.assertGreater(margin, 0.0, label)
            self.assertLess(margin, 0.1, label)

    def test_stuck_node_fails_the_transient(self):
        points = run_points(os.path.join(CASES, "keeper_C2_stuck.spice"), self.folder.name, {"tt 3.0 V -40 C"})
        point = points["tt 3.0 V -40 C"]
        self.assertEqual(point.error, "")
        self.assertLess(point.worst["flip to 0"][0], 0.0)
        self.assertNotIn("flip to 0", point.delays)
        self.assertIn("flip to 1", point.delays)
        self.assertTrue(any("flip to 0" in miss and "never crossed" in miss for miss in point.misses), point.misses)

# ----------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------


def made_point(process, flip):
    point = keeper_sweep.Point(keeper_sweep.Corner(process, 3.0, 125), "")
    probe = keeper_sweep.Probe("f0_n_0", "n", "flip to 0", "A=1 B=1")
    point.worst = {"flip to 0": (flip, probe)}
    return point


class WorstPick(unittest.TestCase):
    def test_lower_first(self):
        points = [made_point("tt", 0.2), made_point("ss", 0.5)]
        self.assertEqual(keeper_sweep.worst_point(points, "flip to 0").corner.process, "tt")

    def test_lower_second(self):
        points = [made_point("ss", 0.5), made_point("tt", 0.2)]
        self.assertEqual(keeper_sweep.worst_point(points, "flip to 0").corner.process, "tt")

    def test_negative_beats_positive_in_both_orders(self):
        points = [made_point("ff", 0.1), made_point("sf", -0.3)]
        self.assertEqual(keeper_sweep.worst_point(points, "flip to 0").corner.process, "sf")
        self.assertEqual(keeper_sweep.worst_point(points[::-1], "flip to 0").corner.process, "sf")

    def test_failed_run_is_not_a_margin(self):
        failed = made_point("fs", -1.0)
        failed.error = "ngspice exited 1"
        points = [failed, made_point("tt", 0.4)]
        self.assertEqual(keeper_sweep.worst_point(points, "flip to 0").corner.process, "tt")
        self.assertIsNone(keeper_sweep.worst_point([failed], "flip to 0"))

# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------


class Refusals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, netlist, words, environment=None):
        result = run_sweep(netlist, self.folder.name, environment)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(words, result.stdout + result.stderr)
        self.assertNotIn("PASS", result.stdout)
        return result

    def test_missing_netlist(self):
        self.refused(os.path.join(CASES, "keeper_C2_absent.spice"), "does not exist")

    def test_storage_node_not_found(self):
        self.refused(os.path.join(CASES, "keeper_C2_no_node.spice"), "storage node 'n' not found")

    def test_subcircuit_without_ends(self):
        self.refused(os.path.join(CASES, "keeper_C2_no_ends.spice"), "has no .ends")

    def test_broken_device_line(self):
        result = self.refused(os.path.join(CASES, "keeper_C2_broken.spice"), "FAIL")
        failed = [line for line in result.stdout.splitlines() if "FAIL  ngspice exited" in line]
        self.assertEqual(len(failed), 20, result.stdout)
        self.assertTrue(all("run folder " + self.folder.name in line for line in failed))
        self.assertIn("20 of 20 runs failed", result.stdout)

    def test_wrong_kit(self):
        environment = dict(os.environ, PDK_ROOT=os.path.join(self.folder.name, "nokit"))
        self.refused(os.path.join(ROOT, "cells", "C2", "C2.spice"), "cornerMOShv.lib is missing", environment)

    def test_unset_kit(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        self.refused(os.path.join(ROOT, "cells", "C2", "C2.spice"), "PDK_ROOT is not set", environment)

    def test_no_ngspice(self):
        environment = dict(os.environ, PATH=self.folder.name)
        self.refused(os.path.join(ROOT, "cells", "C2", "C2.spice"), "ngspice is not on PATH", environment)

    def test_missing_measurement(self):
        point = keeper_sweep.Point(keeper_sweep.Corner("tt", 3.0, 125), "")
        with self.assertRaisesRegex(keeper_sweep.SweepError, "threshold_n missing"):
            keeper_sweep.evaluate(point, keeper_sweep.CELLS["C2"], [], {"f0_n_0": 0.2})

# ----------------------------------------------------------------------
# Reference simulation
# ----------------------------------------------------------------------
# The second simulation probes and forces x*.n through the hierarchy and
# reads threshold and delays from written data, so it shares neither the
# probe subcircuit nor the measurements of the sweep.

REFERENCE = """* keeper reference
.lib '{library}' mos_sf
.include '{netlist}'
.temp 125

* supplies
vsupply vdd 0 3.6

* levels and threshold
xfall  vdd vdd 0     vdd 0 C2
xrise  0   0   vdd   vdd 0 C2
xhold0 vdd 0   yhold0 vdd 0 C2
xhold1 0   vdd yhold1 vdd 0 C2
xvtc   vdd 0   yvtc  vdd 0 C2
vforce xvtc.n 0 0
.nodeset v(xhold0.n)=0 v(yhold0)=3.6 v(xhold1.n)=3.6 v(yhold1)=0

* flips
vdown down 0 pwl(0 0 1n 0 1.1n 3.6)
vup   up   0 pwl(0 3.6 1n 3.6 1.1n 0)
xdown down down ydown vdd 0 C2
xup   up   up   yup   vdd 0 C2

.control
op
print v(xfall.n) v(xrise.n) v(xhold0.n) v(xhold1.n)
dc vforce 0 3.6 1m
wrdata transfer.txt v(yvtc)
tran 1p 4n 0 1p
wrdata edges.txt v(ydown) v(yup)
.endc
.end
"""


def first_crossing(samples, level, rising):
    for (time, value), (next_time, next_value) in zip(samples, samples[1:]):
        if (value < level <= next_value) if rising else (value > level >= next_value):
            return time + (next_time - time) * (level - value) / (next_value - value)
    return None


class Reference(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def reference(self, netlist):
        pdk_root = keeper_sweep.find_kit()
        folder = os.path.join(self.folder.name, "reference")
        os.makedirs(folder)
        keeper_sweep.write_spiceinit(folder, pdk_root)
        with open(os.path.join(folder, "reference.sp"), "w") as file:
            file.write(REFERENCE.format(library=os.path.join(pdk_root, *keeper_sweep.MODEL_LIBRARY), netlist=netlist))
        result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        levels = {name: float(value) for name, value in re.findall(r"^v\(x(fall|rise|hold0|hold1)\.n\)\s*=\s*(\S+)", result.stdout, re.M)}
        self.assertEqual(sorted(levels), ["fall", "hold0", "hold1", "rise"], result.stdout)

        def columns(name):
            with open(os.path.join(folder, name)) as file:
                return [list(map(float, line.split())) for line in file if line.strip()]

        transfer = [(row[0], row[1] - row[0]) for row in columns("transfer.txt")]
        threshold = first_crossing(transfer, 0.0, False)
        self.assertIsNotNone(threshold, "no threshold in the reference transfer curve")

        edges = columns("edges.txt")
        middle = 1.05e-9
        down = first_crossing([(row[0], row[1]) for row in edges], 1.8, True)
        up = first_crossing([(row[2], row[3]) for row in edges], 1.8, False)
        self.assertIsNotNone(down)
        self.assertIsNotNone(up)
        return threshold, levels, {"flip to 0": down - middle, "flip to 1": up - middle}

    def test_margins_against_second_simulation(self):
        netlist = os.path.join(CASES, "keeper_C2_flat.spice")
        threshold, levels, delays = self.reference(netlist)
        point = run_points(netlist, os.path.join(self.folder.name, "sweep"), {"sf 3.6 V 125 C"})["sf 3.6 V 125 C"]
        self.assertEqual(point.error, "")

        self.assertAlmostEqual(point.threshold, threshold, delta=0.003)
        self.assertAlmostEqual(point.margins["f0_n_0"], threshold - levels["fall"], delta=0.003)
        self.assertAlmostEqual(point.margins["f1_n_0"], levels["rise"] - threshold, delta=0.003)
        self.assertAlmostEqual(point.margins["h0_n_0"], threshold - levels["hold0"], delta=0.003)
        self.assertAlmostEqual(point.margins["h1_n_1"], levels["hold1"] - threshold, delta=0.003)
        self.assertAlmostEqual(point.delays["flip to 0"], delays["flip to 0"], delta=10e-12)
        self.assertAlmostEqual(point.delays["flip to 1"], delays["flip to 1"], delta=10e-12)

        # Figures closer than the tolerance would let a swapped edge pass.
        self.assertGreater(abs(point.margins["f0_n_0"] - point.margins["f1_n_0"]), 0.03)
        self.assertGreater(abs(point.delays["flip to 0"] - point.delays["flip to 1"]), 20e-12)


if __name__ == "__main__":
    unittest.main()
