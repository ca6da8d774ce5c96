# ======================================================================
# test_keeper_sweep.py
# Keeper sweep limits, worst picks, shared decks and reference
# ======================================================================
import contextlib
import dataclasses
import io
import os
import re
import resource
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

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


def run_points(netlist, out, labels, name="C2"):
    cell = keeper_sweep.CELLS[name]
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

class LEDRENCBranch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_each_branch_of_a_stack_is_flipped_on_its_own(self):
        label = "tt 3.0 V 125 C"
        point = run_points(os.path.join(CASES, "keeper_LEDRENC_branch_off.spice"), self.folder.name, {label}, "LEDRENC")[label]
        self.assertEqual(point.error, "")
        self.assertEqual(len(point.misses), 2, point.misses)
        self.assertTrue(all(miss.startswith("m1 flip to 0 (RN=1 D=1 P=0 Z0=1)") for miss in point.misses), point.misses)
        self.assertTrue(any("never crossed" in miss for miss in point.misses), point.misses)
        self.assertLess(point.margins["f0_m1_1"], 0.0)
        self.assertGreater(point.margins["f0_m1_0"], 0.5)
        self.assertIn("t0_m1_0", point.flips)
        self.assertNotIn("t0_m1_1", point.flips)


class LEDRXORBranch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_each_path_of_a_stack_is_flipped_on_its_own(self):
        label = "ss 3.0 V -40 C"
        point = run_points(os.path.join(CASES, "keeper_LEDRXOR_branch_off.spice"), self.folder.name, {label}, "LEDRXOR")[label]
        self.assertEqual(point.error, "")
        cut = ("m1 flip to 0 (A1=1 A0=0 B1=0 B0=1)", "m1 flip to 0 (A1=0 A0=0 B1=1 B0=1)")
        self.assertEqual(len(point.misses), 4, point.misses)
        for vector in cut:
            self.assertEqual(sum(miss.startswith(vector) for miss in point.misses), 2, point.misses)
        self.assertEqual(sum("never crossed" in miss for miss in point.misses), 2, point.misses)
        for tag in ("f0_m1_1", "f0_m1_3"):
            self.assertLess(point.margins[tag], 0.0, tag)
            self.assertNotIn(f"t0_{tag[3:]}", point.flips)
        for tag in ("f0_m1_0", "f0_m1_2"):
            self.assertGreater(point.margins[tag], 0.5, tag)
            self.assertIn(f"t0_{tag[3:]}", point.flips)


class LEDRLATRReset(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_reset_pull_down_is_flipped_apart_from_the_terms(self):
        label = "ff 3.6 V 125 C"
        point = run_points(os.path.join(CASES, "keeper_LEDRLATR_reset_off.spice"), self.folder.name, {label}, "LEDRLATR")[label]
        self.assertEqual(point.error, "")
        self.assertEqual(len(point.misses), 2, point.misses)
        self.assertTrue(all(miss.startswith("m0 flip to 0 (D1=1 D0=0 S=0 RN=0 T1=1 T0=1)") for miss in point.misses), point.misses)
        self.assertTrue(any("never crossed" in miss for miss in point.misses), point.misses)
        self.assertLess(point.margins["f0_m0_2"], 0.0)
        self.assertNotIn("t0_m0_2", point.flips)
        for tag in ("t0_m0_0", "t0_m0_1", "t1_m0_2", "t0_m1_2"):
            self.assertIn(tag, point.flips)

# ----------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------


class LostOperatingPoint(unittest.TestCase):
    """A deck whose operating point is lost runs once more with direct Newton first."""

    DECK = "* deck\n.option itl1=500 noopiter gmin=1e-14 rshunt=1e+14\n.end\n"
    GOOD = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nf1_m1_1 = 2.02e+00\n"
    LOST = "Error: Transient op failed, timestep too small\nError: The operating point could not be simulated successfully.\n"

    def run_with(self, outcomes):
        calls = []

        def fake(folder, name):
            with open(os.path.join(folder, name)) as deck:
                calls.append((name, deck.read()))
            code, output = outcomes[len(calls) - 1]
            return keeper_sweep.Run(code, output, "", 0.0)

        with tempfile.TemporaryDirectory() as folder, mock.patch.object(keeper_sweep, "run_ngspice", fake):
            try:
                return keeper_sweep.run_deck(folder, "f1_m1_1.sp", self.DECK, {"f1_m1_1"}, -40), calls
            except keeper_sweep.SweepError as error:
                return error, calls

    def test_lost_point_is_found_by_direct_newton(self):
        values, calls = self.run_with([(1, self.LOST), (0, self.GOOD)])
        self.assertEqual(values, {"f1_m1_1": 2.02})
        self.assertEqual([name for name, _ in calls], ["f1_m1_1.sp", "f1_m1_1_newton.sp"])
        self.assertIn(" noopiter ", calls[0][1])
        self.assertNotIn("noopiter", calls[1][1])

    def test_lost_twice_fails(self):
        error, calls = self.run_with([(1, self.LOST), (1, self.LOST)])
        self.assertIsInstance(error, keeper_sweep.SweepError)
        self.assertIn("f1_m1_1_newton.sp", str(error))
        self.assertEqual(len(calls), 2)

    def test_other_failures_are_not_run_again(self):
        error, calls = self.run_with([(1, "Error: unknown subckt\n")])
        self.assertIsInstance(error, keeper_sweep.SweepError)
        self.assertEqual(len(calls), 1)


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

def two_node_point(levels):
    """evaluate() on LEDRENC probes of both nodes, in the order given."""
    cell = keeper_sweep.CELLS["LEDRENC"]
    probes, values = [], {"threshold_m1": 1.4, "threshold_m0": 1.6}
    for tag, node, kind, level in levels:
        probes.append(keeper_sweep.Probe(tag, node, kind, "RN=1"))
        values[tag] = level
    point = keeper_sweep.Point(keeper_sweep.Corner("tt", 3.0, 125), "")
    keeper_sweep.evaluate(point, cell, probes, values)
    return point


class WorstProbe(unittest.TestCase):
    # Against its own threshold m1 at 0.50 V has 0.90 V and m0 at 0.55 V
    # has 1.05 V; against one shared threshold m0 would be the worse.
    OTHERS = [("f1_m1_0", "m1", "flip to 1", 2.5), ("h1_m1_0", "m1", "hold of 1", 2.9), ("h0_m0_0", "m0", "hold of 0", 0.1)]

    def test_own_threshold_in_both_orders(self):
        levels = [("f0_m1_0", "m1", "flip to 0", 0.50), ("f0_m0_0", "m0", "flip to 0", 0.55)]
        for order in (levels, levels[::-1]):
            point = two_node_point(order + self.OTHERS)
            margin, probe = point.worst["flip to 0"]
            self.assertEqual(probe.node, "m1")
            self.assertAlmostEqual(margin, 0.90)

    def test_lower_margin_in_both_orders(self):
        levels = [("f0_m1_0", "m1", "flip to 0", 0.50), ("f0_m0_0", "m0", "flip to 0", 0.80)]
        for order in (levels, levels[::-1]):
            margin, probe = two_node_point(order + self.OTHERS).worst["flip to 0"]
            self.assertEqual(probe.node, "m0")
            self.assertAlmostEqual(margin, 0.80)

# ----------------------------------------------------------------------
# Flip window
# ----------------------------------------------------------------------


def flip_point(**figures):
    """evaluate() on C2 with its levels passing and one flip to 0 at 3.0 V."""
    probes = [keeper_sweep.Probe(tag, "n", kind, "A=1 B=1") for tag, kind in
              (("f0_n_0", "flip to 0"), ("f1_n_0", "flip to 1"), ("h1_n_0", "hold of 1"), ("h0_n_0", "hold of 0"), ("t0_n_0", "flip to 0"))]
    values = {"threshold_n": 1.5, "f0_n_0": 0.5, "f1_n_0": 2.5, "h1_n_0": 2.9, "h0_n_0": 0.1,
              "t0_n_0_before": 0.0, "t0_n_0_cross": 1.3e-9, "t0_n_0_after": 3.0}
    values.update({f"t0_n_0_{name}": value for name, value in figures.items() if value is not None})
    for name in [name for name, value in figures.items() if value is None]:
        del values[f"t0_n_0_{name}"]
    point = keeper_sweep.Point(keeper_sweep.Corner("tt", 3.0, 125), "")
    keeper_sweep.evaluate(point, keeper_sweep.CELLS["C2"], probes, values)
    return point


class FlipWindow(unittest.TestCase):
    def test_window_is_5_ns_from_the_edge(self):
        start, end = keeper_sweep.flip_window()
        self.assertAlmostEqual(start, 1.05e-9, delta=1e-15)
        self.assertAlmostEqual(end, 6e-9, delta=1e-15)
        self.assertAlmostEqual(keeper_sweep.flip_stop(), 6.5e-9, delta=1e-15)

    def test_crossing_at_the_end_passes(self):
        point = flip_point(cross=6e-9)
        self.assertEqual(point.misses, [])
        self.assertAlmostEqual(point.flips["t0_n_0"], 4.95e-9, delta=1e-15)

    def test_crossing_just_past_the_end_misses(self):
        point = flip_point(cross=6.001e-9)
        self.assertNotIn("t0_n_0", point.flips)
        self.assertEqual(len(point.misses), 1, point.misses)
        self.assertIn("crossed at 6.001 ns, outside 1.050 to 6.000 ns", point.misses[0])

    def test_crossing_at_the_middle_of_the_edge_misses(self):
        self.assertIn("t0_n_0", flip_point(cross=1.051e-9).flips)
        point = flip_point(cross=1.05e-9)
        self.assertIn("outside 1.050 to 6.000 ns", point.misses[0])

    def test_crossing_past_the_run_fails(self):
        with self.assertRaisesRegex(keeper_sweep.SweepError, "t0_n_0_cross = 6.51e-09 outside 0 to 6.5e-09"):
            flip_point(cross=6.51e-9)

    def test_output_just_outside_the_rail_band_misses(self):
        self.assertEqual(flip_point(after=2.701).misses, [])
        point = flip_point(after=2.699)
        self.assertNotIn("t0_n_0", point.flips)
        self.assertEqual(point.misses, ["n flip to 0 (A=1 B=1): output 2.699 V 5 ns after the edge, not the new state"])

    def test_old_state_just_outside_the_rail_band_misses(self):
        self.assertEqual(flip_point(before=0.299).misses, [])
        self.assertIn("output 0.301 V before the edge, not the old state", flip_point(before=0.301).misses[0])

    def test_no_crossing(self):
        point = flip_point(cross=None, after=0.2)
        self.assertEqual(point.misses, ["n flip to 0 (A=1 B=1): output never crossed mid-supply, 0.200 V 5 ns after the edge"])
        with self.assertRaisesRegex(keeper_sweep.SweepError, "t0_n_0_cross missing although the output went from 0.000 to 3.000 V"):
            flip_point(cross=None)

    def test_missing_level_fails(self):
        for name in ("before", "after"):
            with self.assertRaisesRegex(keeper_sweep.SweepError, f"measurement t0_n_0_{name} missing"):
                flip_point(**{name: None})

# ----------------------------------------------------------------------
# Vectors against the paths
# ----------------------------------------------------------------------


def changed(cell_name, node_name, **fields):
    cell = keeper_sweep.CELLS[cell_name]
    nodes = tuple(dataclasses.replace(node, **fields) if node.name == node_name else node for node in cell.nodes)
    return dataclasses.replace(cell, nodes=nodes)


def table_node(cell_name, name):
    return next(node for node in keeper_sweep.CELLS[cell_name].nodes if node.name == name)


def ledrenc_node(name):
    return table_node("LEDRENC", name)


class VectorCheck(unittest.TestCase):
    def refused(self, cell, words):
        with self.assertRaisesRegex(keeper_sweep.SweepError, words):
            keeper_sweep.check_vectors(cell)

    def test_every_table_passes(self):
        for cell in keeper_sweep.CELLS.values():
            keeper_sweep.check_vectors(cell)

    def test_fall_that_turns_on_no_path(self):
        fall = ("RN=1 D=1 P=1 Z0=1", ledrenc_node("m1").fall[1])
        self.refused(changed("LEDRENC", "m1", fall=fall), r"'RN=1 D=1 P=1 Z0=1' turns on 0 fall paths")

    def test_rise_that_turns_on_two_paths(self):
        rise = ledrenc_node("m1").rise[:2] + ("RN=0 D=0 P=1 Z0=1",)
        self.refused(changed("LEDRENC", "m1", rise=rise), r"turns on 2 rise paths, not exactly one")

    def test_flip_against_an_opposing_path(self):
        self.refused(changed("C2", "n", pull_up=("A=0 B=0", "A=1")), r"also turns on the opposing path 'A=1'")

    def test_hold_with_a_path_on_in_one_state(self):
        hold = ("RN=1 D=1 P=1 Z0=0",) + ledrenc_node("m1").hold[1:]
        self.refused(changed("LEDRENC", "m1", hold=hold), r"holds with 'RN=1 D=1 Z1=0 P=1 Z0=0' on \(node at 1\)")

    def test_vector_that_sets_its_own_output(self):
        fall = ("RN=1 D=1 P=1 Z0=0 Z1=0", ledrenc_node("m1").fall[1])
        self.refused(changed("LEDRENC", "m1", fall=fall), r"sets Z1, which the sweep forces")

    def test_vector_that_leaves_the_other_rail_free(self):
        hold = ledrenc_node("m0").hold[:3] + ("RN=1 D=0 P=1",)
        self.refused(changed("LEDRENC", "m0", hold=hold), r"'RN=1 D=0 P=1' leaves z1 unset")

    def test_start_that_already_flips(self):
        starts = ("RN=1 D=1 P=1 Z0=0", ledrenc_node("m1").fall_start[1])
        self.refused(changed("LEDRENC", "m1", fall_start=starts), r"the start of a fall, already turns on")

    def test_start_for_each_flip(self):
        self.refused(changed("LEDRENC", "m0", rise_start=ledrenc_node("m0").rise_start[:1]), r"1 vectors in rise_start for 2 flips")

    def test_garbled_words(self):
        fall = ledrenc_node("m0").fall
        self.refused(changed("LEDRENC", "m0", fall=("RN=1 D=x P=0 Z1=1",) + fall[1:]), r"level of D is not 0 or 1")
        self.refused(changed("LEDRENC", "m0", fall=("RN=1 D=1 D=0 P=0 Z1=1",) + fall[1:]), r"D given twice")
        self.refused(changed("LEDRENC", "m0", pull_up=()), r"needs its pull-down and pull-up paths")

    def test_ledrxor_fall_in_a_hold_state(self):
        fall = ("A1=1 A0=0 B1=0 B0=0",) + table_node("LEDRXOR", "m1").fall[1:]
        self.refused(changed("LEDRXOR", "m1", fall=fall), r"'A1=1 A0=0 B1=0 B0=0' turns on 0 fall paths")

    def test_ledrxor_half_listed_as_a_path(self):
        pull_down = table_node("LEDRXOR", "m0").pull_down + ("A0=1 B1=0",)
        self.refused(changed("LEDRXOR", "m0", pull_down=pull_down), r"'A1=1 A0=1 B1=0 B0=0' turns on 2 fall paths, not exactly one")

    def test_ledrxor_rise_that_starts_on(self):
        node = table_node("LEDRXOR", "m1")
        self.refused(changed("LEDRXOR", "m1", rise_start=node.rise[:1] + node.rise_start[1:]), r"the start of a rise, already turns on 'A1=0 B1=0 A0=0 B0=0'")

    def test_ledrlatr_term_with_reset_low(self):
        rise = ("D1=1 D0=0 S=0 RN=0 T1=1 T0=1",) + table_node("LEDRLATR", "m0").rise[1:]
        self.refused(changed("LEDRLATR", "m0", rise=rise), r"'D1=1 D0=0 S=0 RN=0 T1=1 T0=1' turns on 0 rise paths")

    def test_ledrlatr_terms_without_the_reset_cut(self):
        node = table_node("LEDRLATR", "m1")
        uncut = tuple(" ".join(word for word in path.split() if word != "RN=1") for path in node.pull_up)
        self.refused(changed("LEDRLATR", "m1", pull_up=uncut), r"'D1=0 D0=1 S=0 RN=0 T1=1 T0=1' also turns on the opposing path 'D0=1 D1=0 S=0'")

    def test_ledrlatr_hold_with_reset_low(self):
        hold = ("D1=0 D0=0 S=0 RN=0 T1=0 T0=0",) + table_node("LEDRLATR", "m0").hold[1:]
        self.refused(changed("LEDRLATR", "m0", hold=hold), r"holds with 'T0=0 RN=0' on \(node at 1\)")

    def test_ledrlatr_vector_without_the_token(self):
        hold = table_node("LEDRLATR", "m1").hold[:7] + ("D1=0 D0=1 S=1 RN=1",)
        self.refused(changed("LEDRLATR", "m1", hold=hold), r"'D1=0 D0=1 S=1 RN=1' leaves t1 unset")

    def test_garbled_table_stops_the_sweep_before_any_run(self):
        fall = ("RN=1 D=1 P=1 Z0=1", ledrenc_node("m1").fall[1])
        cells = dict(keeper_sweep.CELLS, LEDRENC=changed("LEDRENC", "m1", fall=fall))
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(keeper_sweep, "CELLS", cells):
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
                status = keeper_sweep.main([os.path.join(ROOT, "cells", "LEDRENC", "LEDRENC.spice"), "--cell", "LEDRENC", "--out", folder])
            self.assertEqual(status, 2)
            self.assertIn("turns on 0 fall paths", printed.getvalue())
            self.assertIn("keeper sweep LEDRENC: FAIL, nothing simulated", printed.getvalue())
            self.assertEqual(os.listdir(folder), [])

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
# Shared decks
# ----------------------------------------------------------------------


def schematic_batches(name):
    """The shared decks and the probes' own decks of one cell's schematic at tt 3.0 V -40 C."""
    cell = keeper_sweep.CELLS[name]
    _, ports = keeper_sweep.probe_netlist(os.path.join(ROOT, "cells", name, f"{name}.spice"), cell)
    corner = keeper_sweep.corners()[0]
    batches, _ = keeper_sweep.write_batches(cell, ports, corner, "models.lib")
    decks, _ = keeper_sweep.write_decks(cell, ports, corner, "models.lib")
    return batches, decks


def control_lines(batch):
    return batch.text.split(".control\n")[1].split(".endc")[0].splitlines()


class SharedDecks(unittest.TestCase):
    def test_every_probe_is_in_exactly_one_shared_deck(self):
        for name in keeper_sweep.CELLS:
            batches, decks = schematic_batches(name)
            covered = [single[0] for batch in batches for single in batch.singles or [(batch.name,)]]
            self.assertEqual(sorted(covered), sorted(deck[0] for deck in decks), name)
            figures = [figure for batch in batches for figure in batch.expected]
            self.assertEqual(sorted(figures), sorted(figure for deck in decks for figure in deck[2]), name)

    def test_every_analysis_clears_the_plots_first(self):
        for name in keeper_sweep.CELLS:
            for batch in schematic_batches(name)[0]:
                if not batch.singles:
                    continue
                control = control_lines(batch)
                analyses = [index for index, line in enumerate(control) if line.split()[0] in ("op", "tran")]
                self.assertGreater(len(analyses), 1, f"{name} {batch.name}")
                for before, index in zip([-1] + analyses, analyses):
                    self.assertIn("destroy all", control[before + 1:index], f"{name} {batch.name} line {index}")

    def test_probes_wired_alike_share_one_operating_point(self):
        batches, _ = schematic_batches("LEDRENC")
        levels = [batch for batch in batches if batch.name.startswith("levels_")]
        self.assertEqual(len(levels), 1)
        points, current = [], None
        for line in control_lines(levels[0]):
            if line == "op":
                current = []
                points.append(current)
            elif line.startswith("print "):
                current.append(line.split()[1])

        # Z1 low and Z0 high at RN=1 D=1 P=1 is m1's hold of 1 and m0's hold of 0
        self.assertIn(["h1_m1_1", "h0_m0_1"], points)
        self.assertEqual(sum(len(names) for names in points), 26)
        self.assertLess(len(points), 26)


class FlipSteps(unittest.TestCase):
    """Flip transients step by truncation error and read every figure inside the run."""

    def test_every_transient_and_its_figures(self):
        stop = keeper_sweep.flip_stop()
        for name in keeper_sweep.CELLS:
            batches, decks = schematic_batches(name)
            texts = [(batch.name, batch.text) for batch in batches] + [(deck[0], deck[1]) for deck in decks]
            for deck_name, text in texts:
                options = next(line for line in text.splitlines() if line.startswith(".option "))
                control = text.split(".control\n")[1].split(".endc")[0].splitlines()
                transients = [line for line in control if line.startswith("tran ")]
                self.assertEqual("trtol=0.3" in options.split(), bool(transients), f"{name} {deck_name}")
                for line in transients:
                    self.assertEqual(line, f"tran 1e-11 {stop:g} 0 5e-11", f"{name} {deck_name}")
                times = [float(line.split("at=")[1]) for line in control if " at=" in line]
                self.assertEqual(len(times), 2 * len(transients), f"{name} {deck_name}")
                self.assertTrue(all(0 < time < stop for time in times), f"{name} {deck_name}: {times}")
                self.assertEqual(sorted(set(times)), [1e-9, 6e-9] if transients else [], f"{name} {deck_name}")


class SharedDeckFallback(unittest.TestCase):
    """A shared deck that fails or leaves out a figure runs as the probes' own decks."""

    TEMPERATURE = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    LOST = "Error: The operating point could not be simulated successfully.\n"
    LEVELS = keeper_sweep.Batch("levels_0.sp", "* shared\n.end\n", frozenset({"f0_n_0", "h1_n_0"}),
                                (("f0_n_0.sp", "* f0\n.end\n", {"f0_n_0"}), ("h1_n_0.sp", "* h1\n.end\n", {"h1_n_0"})))
    FLIPS = keeper_sweep.Batch("flips_2.sp", "* shared\n.end\n", frozenset({"t0_n_0_before", "t0_n_0_cross", "t0_n_0_after"}),
                               (("t0_n_0.sp", "* t0\n.end\n", {"t0_n_0_before", "t0_n_0_cross", "t0_n_0_after"}),))

    def run_with(self, batch, outputs):
        calls = []

        def fake(folder, name):
            calls.append(name)
            code, stdout, stderr = outputs[name]
            return keeper_sweep.Run(code, self.TEMPERATURE + stdout, stderr, 0.5)

        point = keeper_sweep.Point(keeper_sweep.Corner("tt", 3.0, 125), "")
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(keeper_sweep, "run_ngspice", fake):
            values = keeper_sweep.run_batch(folder, batch, 125, point)
        return values, calls, point

    def test_a_whole_shared_deck_is_used(self):
        values, calls, point = self.run_with(self.LEVELS, {"levels_0.sp": (0, "f0_n_0 = 1.0\nh1_n_0 = 2.5\n", "")})
        self.assertEqual(values, {"f0_n_0": 1.0, "h1_n_0": 2.5})
        self.assertEqual(calls, ["levels_0.sp"])
        self.assertEqual((point.fallbacks, point.runs, point.seconds), ([], 1, 0.5))

    def test_a_lost_operating_point_runs_each_probe_alone(self):
        values, calls, point = self.run_with(self.LEVELS, {"levels_0.sp": (0, "h1_n_0 = 2.5\n", self.LOST),
                                                          "f0_n_0.sp": (0, "f0_n_0 = 1.1\n", ""),
                                                          "h1_n_0.sp": (0, "h1_n_0 = 2.4\n", "")})
        self.assertEqual(values, {"f0_n_0": 1.1, "h1_n_0": 2.4})
        self.assertEqual(calls, ["levels_0.sp", "f0_n_0.sp", "h1_n_0.sp"])
        self.assertEqual(len(point.fallbacks), 1)
        self.assertIn("levels_0.sp ran as single decks", point.fallbacks[0])
        self.assertEqual(point.runs, 3)

    def test_a_missing_figure_without_an_error_runs_each_probe_alone(self):
        values, calls, point = self.run_with(self.LEVELS, {"levels_0.sp": (0, "h1_n_0 = 2.5\n", ""),
                                                          "f0_n_0.sp": (0, "f0_n_0 = 1.1\n", ""),
                                                          "h1_n_0.sp": (0, "h1_n_0 = 2.4\n", "")})
        self.assertEqual(values, {"f0_n_0": 1.1, "h1_n_0": 2.4})
        self.assertIn("f0_n_0", point.fallbacks[0])

    def test_a_missing_crossing_is_left_to_the_evaluation(self):
        never = "Error: measure  t0_n_0_cross  when(WHEN) : out of interval\n"
        values, calls, point = self.run_with(self.FLIPS, {"flips_2.sp": (0, "t0_n_0_before = 0.01\nt0_n_0_after = 0.02\n" + never, "")})
        self.assertEqual(values, {"t0_n_0_before": 0.01, "t0_n_0_after": 0.02})
        self.assertEqual((calls, point.fallbacks), (["flips_2.sp"], []))

    def test_a_probe_that_fails_alone_as_well_fails_the_point(self):
        with self.assertRaisesRegex(keeper_sweep.SweepError, "ngspice exited 1 on f0_n_0.sp"):
            self.run_with(self.LEVELS, {"levels_0.sp": (1, "", "Error: unknown subckt\n"),
                                        "f0_n_0.sp": (1, "", "Error: unknown subckt\n")})


class SharedAgainstSingle(unittest.TestCase):
    """The shared decks against the probes' own decks, figure by figure."""

    def test_levels_and_flips_of_ledrenc(self):
        cell = keeper_sweep.CELLS["LEDRENC"]
        pdk_root = keeper_sweep.find_kit()
        probe_text, ports = keeper_sweep.probe_netlist(os.path.join(CASES, "keeper_LEDRENC_flat.spice"), cell)
        corner = next(corner for corner in keeper_sweep.corners() if corner.label == "fs 3.0 V 125 C")
        batches, _ = keeper_sweep.write_batches(cell, ports, corner, os.path.join(pdk_root, *keeper_sweep.MODEL_LIBRARY))
        chosen = [batch for batch in batches if batch.name.startswith("levels_")]
        chosen.append(next(batch for batch in batches if batch.name.startswith("flips_") and len(batch.singles) > 1))
        with tempfile.TemporaryDirectory() as folder:
            keeper_sweep.write_spiceinit(folder, pdk_root)
            with open(os.path.join(folder, "probe.spice"), "w") as file:
                file.write(probe_text)
            for batch in chosen:
                point = keeper_sweep.Point(corner, folder)
                shared = keeper_sweep.run_batch(folder, batch, corner.temperature, point)
                self.assertEqual(point.fallbacks, [], batch.name)
                single = {}
                for name, text, expected in batch.singles:
                    single.update(keeper_sweep.run_deck(folder, name, text, expected, corner.temperature))
                self.assertEqual(sorted(shared), sorted(single), batch.name)
                for name in single:
                    self.assertEqual(shared[name], single[name], name)

class ProcessorTime(unittest.TestCase):
    def test_a_run_reports_what_the_kernel_charged_its_child(self):
        cell = keeper_sweep.CELLS["C2"]
        pdk_root = keeper_sweep.find_kit()
        probe_text, ports = keeper_sweep.probe_netlist(os.path.join(ROOT, "cells", "C2", "C2.spice"), cell)
        corner = keeper_sweep.corners()[0]
        decks, _ = keeper_sweep.write_decks(cell, ports, corner, os.path.join(pdk_root, *keeper_sweep.MODEL_LIBRARY))
        name, text, _ = decks[0]
        with tempfile.TemporaryDirectory() as folder:
            keeper_sweep.write_spiceinit(folder, pdk_root)
            with open(os.path.join(folder, "probe.spice"), "w") as file:
                file.write(probe_text)
            with open(os.path.join(folder, name), "w") as file:
                file.write(text)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            run = keeper_sweep.run_ngspice(folder, name)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.assertEqual(run.returncode, 0, run.stderr)
        charged = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.assertGreater(run.seconds, 0.0)
        self.assertAlmostEqual(run.seconds, charged, delta=0.005)

    def test_corner_times_are_written_the_longest_first(self):
        def point(folder, seconds):
            found = keeper_sweep.Point(keeper_sweep.Corner("tt", 3.0, 125), folder)
            found.seconds, found.wall = seconds, seconds / 2
            return found

        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "runs.tsv")
            for points in ([point("a", 1.5), point("b", 7.25)], [point("b", 7.25), point("a", 1.5)]):
                keeper_sweep.write_times(path, points)
                with open(path) as file:
                    self.assertEqual(file.read(), "b\t3.62\t7.25\na\t0.75\t1.50\n")
            with self.assertRaises(OSError):
                keeper_sweep.write_times(os.path.join(folder, "no such folder", "runs.tsv"), [point("a", 1.0)])

# ----------------------------------------------------------------------
# Several cells
# ----------------------------------------------------------------------


class SeveralCells(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def sweep(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments, "--out", self.folder.name, "--workers", "2"],
                              capture_output=True, text=True)

    def test_each_cell_reports_in_the_order_given(self):
        result = self.sweep(os.path.join(CASES, "keeper_C2_broken.spice"), "--cell", "C2",
                            os.path.join(CASES, "keeper_LEDRLAT_broken.spice"), "--cell", "LEDRLAT")
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        verdicts = re.findall(r"^keeper sweep (\w+): (.*)$", result.stdout, re.M)
        self.assertEqual(verdicts, [("C2", "FAIL, 20 of 20 runs failed, 0 missed"), ("LEDRLAT", "FAIL, 20 of 20 runs failed, 0 missed")])
        times = re.findall(r"^processor time (\d+\.\d) s in (\d+) ngspice runs$", result.stdout, re.M)
        self.assertEqual([runs for _, runs in times], ["20", "20"])
        self.assertTrue(all(float(seconds) > 0 for seconds, _ in times), times)
        for cell in ("C2", "LEDRLAT"):
            self.assertEqual(len(os.listdir(os.path.join(self.folder.name, cell))), 20)

    def test_a_refused_cell_leaves_the_others_running(self):
        result = self.sweep(os.path.join(CASES, "keeper_LEDRLAT_absent.spice"), "--cell", "LEDRLAT",
                            os.path.join(CASES, "keeper_C2_broken.spice"), "--cell", "C2")
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("keeper sweep LEDRLAT: FAIL, nothing simulated", result.stdout)
        self.assertIn("keeper sweep C2: FAIL, 20 of 20 runs failed", result.stdout)
        self.assertEqual(sorted(os.listdir(self.folder.name)), ["C2", "runs.tsv"])

    def test_one_cell_for_each_netlist(self):
        result = self.sweep(os.path.join(CASES, "keeper_C2_broken.spice"), os.path.join(CASES, "keeper_LEDRLAT_broken.spice"), "--cell", "C2")
        self.assertEqual(result.returncode, 2)
        self.assertIn("give one --cell for each netlist", result.stderr)
        self.assertEqual(os.listdir(self.folder.name), [])

    def test_a_cell_given_twice(self):
        result = self.sweep(os.path.join(CASES, "keeper_C2_broken.spice"), "--cell", "C2", os.path.join(CASES, "keeper_C2_strong.spice"), "--cell", "C2")
        self.assertEqual(result.returncode, 2)
        self.assertIn("cell C2 given twice", result.stderr)
        self.assertEqual(os.listdir(self.folder.name), [])

    def test_the_cell_with_more_probes_starts_first(self):
        netlists = {name: os.path.join(ROOT, "cells", name, f"{name}.spice") for name in ("C2", "LEDRLAT")}
        for order in (("C2", "LEDRLAT"), ("LEDRLAT", "C2")):
            started = []

            def fake(cell, probe_text, ports, corner, out, pdk_root):
                started.append(cell.name)
                return keeper_sweep.Point(corner, out, error="not simulated")

            arguments = [word for name in order for word in (netlists[name], "--cell", name)]
            with mock.patch.object(keeper_sweep, "run_corner", fake), contextlib.redirect_stdout(io.StringIO()):
                status = keeper_sweep.main([*arguments, "--workers", "1", "--out", self.folder.name])
            self.assertEqual(status, 2)
            self.assertEqual(started, ["LEDRLAT"] * 20 + ["C2"] * 20, order)

# ----------------------------------------------------------------------
# Reference simulation
# ----------------------------------------------------------------------
# The second simulation probes and forces x*.n through the hierarchy and
# reads threshold and delays from written data, so it shares neither the
# probe subcircuit nor the measurements of the sweep.

# Each analysis runs in a deck of its own with only the instances that it
# reads, since ngspice would solve every other instance at each of its
# points as well.

REFERENCE_HEAD = """* keeper reference, {part}
.lib '{library}' mos_sf
.include '{netlist}'
.temp 125

* supplies
vsupply vdd 0 3.6
"""

REFERENCE = {
    "levels": """
* levels
xfall  vdd vdd 0     vdd 0 C2
xrise  0   0   vdd   vdd 0 C2
xhold0 vdd 0   yhold0 vdd 0 C2
xhold1 0   vdd yhold1 vdd 0 C2
.nodeset v(xhold0.n)=0 v(yhold0)=3.6 v(xhold1.n)=3.6 v(yhold1)=0

.control
op
print v(xfall.n) v(xrise.n) v(xhold0.n) v(xhold1.n)
.endc
.end
""",
    "threshold": """
* threshold
xvtc   vdd 0   yvtc  vdd 0 C2
vforce xvtc.n 0 0

.control
dc vforce 0 3.6 1m
wrdata transfer.txt v(yvtc)
.endc
.end
""",
    "flips": """
* flips
vdown down 0 pwl(0 0 1n 0 1.1n 3.6)
vup   up   0 pwl(0 3.6 1n 3.6 1.1n 0)
xdown down down ydown vdd 0 C2
xup   up   up   yup   vdd 0 C2

.control
tran 1p 4n 0 1p
wrdata edges.txt v(ydown) v(yup)
.endc
.end
""",
}


def first_crossing(samples, level, rising):
    for (time, value), (next_time, next_value) in zip(samples, samples[1:]):
        if (value < level <= next_value) if rising else (value > level >= next_value):
            return time + (next_time - time) * (level - value) / (next_value - value)
    return None


class ReferenceCase(unittest.TestCase):
    """A second simulation, written apart from the sweep, in a folder of its own."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def simulate(self, head, parts, netlist):
        pdk_root = keeper_sweep.find_kit()
        folder = os.path.join(self.folder.name, "reference")
        os.makedirs(folder)
        keeper_sweep.write_spiceinit(folder, pdk_root)
        output = []
        for part, body in parts.items():
            with open(os.path.join(folder, f"{part}.sp"), "w") as file:
                file.write(head.format(part=part, library=os.path.join(pdk_root, *keeper_sweep.MODEL_LIBRARY), netlist=netlist) + body)
            result = subprocess.run(["ngspice", "-b", f"{part}.sp"], cwd=folder, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            output.append(result.stdout)
        return folder, "\n".join(output)


class Reference(ReferenceCase):
    def reference(self, netlist):
        folder, output = self.simulate(REFERENCE_HEAD, REFERENCE, netlist)
        levels = {name: float(value) for name, value in re.findall(r"^v\(x(fall|rise|hold0|hold1)\.n\)\s*=\s*(\S+)", output, re.M)}
        self.assertEqual(sorted(levels), ["fall", "hold0", "hold1", "rise"], output)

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


# The second LEDRENC simulation holds the other rail through its storage
# node, not its output, and times the flips in one run from reset with
# every output free, at a corner where the Z0 reset flip margin is below
# zero and the flip still completes.

REFERENCE_LEDRENC_HEAD = """* keeper reference of LEDRENC, {part}
.lib '{library}' mos_fs
.include '{netlist}'
.temp 125

* supplies
vsupply vdd 0 3.0
"""

REFERENCE_LEDRENC = {
    "levels": """
* levels, the other rail held through its storage node
xfall  vdd 0   vdd 0     zfall vdd 0 LEDRENC
vfall  xfall.m0 0 0
xrise  vdd vdd vdd zrise vdd   vdd 0 LEDRENC
vrise  xrise.m1 0 0

.control
op
print v(xfall.m1) v(xrise.m0)
.endc
.end
""",
    "threshold1": """
* threshold of m1, D 1 and P 0 with the other rail's node held high
xvtc1  vdd 0 vdd yvtc1 zvtc1 vdd 0 LEDRENC
vother1 xvtc1.m0 0 3.0
vforce1 xvtc1.m1 0 0

.control
dc vforce1 0 3.0 2m
wrdata transfer1.txt v(yvtc1)
.endc
.end
""",
    "threshold0": """
* threshold of m0, D 1 and P 0 with the other rail's node held high
xvtc0  vdd 0 vdd zvtc0 yvtc0 vdd 0 LEDRENC
vother0 xvtc0.m1 0 3.0
vforce0 xvtc0.m0 0 0

.control
dc vforce0 0 3.0 2m
wrdata transfer0.txt v(yvtc0)
.endc
.end
""",
    "flips": """
* from reset: P falls to 11, RN falls to 01, RN rises to 11, P rises to 10
vd    d  0 3.0
vp    p  0 pwl(0 3.0 5n 3.0 5.1n 0 15n 0 15.1n 3.0)
vrn   rn 0 pwl(0 0 2n 0 2.1n 3.0 9n 3.0 9.1n 0 12n 0 12.1n 3.0)
xflip d p rn z1 z0 vdd 0 LEDRENC

.control
tran 5p 20n 0 5p
wrdata flips.txt v(z1) v(z0)
.endc
.end
""",
}


class ReferenceLEDRENC(ReferenceCase):
    def reference(self, netlist):
        folder, output = self.simulate(REFERENCE_LEDRENC_HEAD, REFERENCE_LEDRENC, netlist)
        levels = {name: float(value) for name, value in re.findall(r"^v\(x(fall|rise)\.m[01]\)\s*=\s*(\S+)", output, re.M)}
        self.assertEqual(sorted(levels), ["fall", "rise"], output)

        def columns(name):
            with open(os.path.join(folder, name)) as file:
                return [list(map(float, line.split())) for line in file if line.strip()]

        thresholds = {}
        for node in ("1", "0"):
            transfer = [(row[0], row[1] - row[0]) for row in columns(f"transfer{node}.txt")]
            thresholds[node] = first_crossing(transfer, 0.0, False)
            self.assertIsNotNone(thresholds[node], f"no threshold of m{node} in the reference")

        rows = columns("flips.txt")
        z1 = [(row[0], row[1]) for row in rows]
        z0 = [(row[2], row[3]) for row in rows]
        crossings = {"p falls": first_crossing(z1, 1.5, True),
                     "rn falls": first_crossing([sample for sample in z1 if sample[0] > 9e-9], 1.5, False),
                     "p rises": first_crossing([sample for sample in z0 if sample[0] > 15e-9], 1.5, False)}
        for name, time in crossings.items():
            self.assertIsNotNone(time, f"no output edge after {name} in the reference")
        delays = {"t0_m1_1": crossings["p falls"] - 5.05e-9,
                  "t1_m1_2": crossings["rn falls"] - 9.05e-9,
                  "t1_m0_0": crossings["p rises"] - 15.05e-9}
        return thresholds, levels, delays

    def test_margins_and_flips_against_second_simulation(self):
        netlist = os.path.join(CASES, "keeper_LEDRENC_flat.spice")
        thresholds, levels, delays = self.reference(netlist)
        label = "fs 3.0 V 125 C"
        point = run_points(netlist, os.path.join(self.folder.name, "sweep"), {label}, "LEDRENC")[label]
        self.assertEqual(point.error, "")

        self.assertAlmostEqual(point.margins["f0_m1_1"], thresholds["1"] - levels["fall"], delta=0.003)
        self.assertAlmostEqual(point.margins["f1_m0_0"], levels["rise"] - thresholds["0"], delta=0.003)
        # The Z0 reset creeps up to its threshold for 2 ns before it flips,
        # so its time is held to 25 ps rather than the 10 ps of the others.
        for tag, delay in delays.items():
            self.assertAlmostEqual(point.flips[tag], delay, delta=25e-12 if tag == "t1_m0_0" else 10e-12, msg=tag)

        # Figures closer than the tolerance would let a swapped edge pass.
        self.assertGreater(abs(point.margins["f0_m1_1"] - point.margins["f1_m0_0"]), 0.03)
        self.assertGreater(abs(point.flips["t0_m1_1"] - point.flips["t1_m1_2"]), 20e-12)
        self.assertGreater(abs(point.flips["t1_m1_2"] - point.flips["t1_m0_0"]), 20e-12)


if __name__ == "__main__":
    unittest.main()
