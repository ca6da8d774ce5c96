# ======================================================================
# test_pipe_liberty.py
# PTDR1 cycle terms from Liberty tables, and refusals
# ======================================================================
import importlib.util
import os
import subprocess
import sys
import unittest

from common import ROOT

SCRIPT = os.path.join(ROOT, "blocks", "ptdr1", "liberty.py")
spec = importlib.util.spec_from_file_location("pipe_liberty", SCRIPT)
liberty = importlib.util.module_from_spec(spec)
spec.loader.exec_module(liberty)

TYPICAL = os.path.join(ROOT, "lib", "cilt_typ.lib")


def case(name, extension):
    return os.path.join(ROOT, "tests", "cases", f"pipe_liberty_{name}.{extension}")


def run(figures, library):
    return subprocess.run([sys.executable, SCRIPT, figures, library], capture_output=True, text=True, cwd=ROOT)


def by_arc(result):
    return {(row.arc.term, row.arc.kind): row for row in result.rows}


# ----------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------

class SideStates(unittest.TestCase):
    def test_each_arc_as_derived_by_hand(self):
        # term, kind: cell, output, related pin, side state, output edge, load pins
        rail_1 = (("LEDRLAT", "D1"), ("XOR2", "A"))
        rail_0 = (("LEDRLAT", "D0"), ("XOR2", "B"))
        phase = (("LEDRLAT", "S"),)
        expected = {
            ("t_f", "q1_rise"): ("LEDRLAT", "Q1", "D1", {"D0": 0, "S": 0, "Q0": 0}, "rise", rail_1),
            ("t_f", "q0_rise"): ("LEDRLAT", "Q0", "D0", {"D1": 1, "S": 1, "Q1": 1}, "rise", rail_0),
            ("t_f", "q1_fall"): ("LEDRLAT", "Q1", "D1", {"D0": 1, "S": 0, "Q0": 1}, "fall", rail_1),
            ("t_f", "q0_fall"): ("LEDRLAT", "Q0", "D0", {"D1": 0, "S": 1, "Q1": 0}, "fall", rail_0),
            ("t_c", "q1_rise"): ("LEDRLAT", "Q1", "S", {"D1": 1, "D0": 0, "Q0": 0}, "rise", rail_1),
            ("t_c", "q0_rise"): ("LEDRLAT", "Q0", "S", {"D1": 1, "D0": 1, "Q1": 1}, "rise", rail_0),
            ("t_c", "q1_fall"): ("LEDRLAT", "Q1", "S", {"D1": 0, "D0": 1, "Q0": 1}, "fall", rail_1),
            ("t_c", "q0_fall"): ("LEDRLAT", "Q0", "S", {"D1": 0, "D0": 0, "Q1": 0}, "fall", rail_0),
            ("t_d", "q1_rise"): ("XOR2", "Y", "A", {"B": 0}, "rise", phase),
            ("t_d", "q0_rise"): ("XOR2", "Y", "B", {"A": 1}, "fall", phase),
            ("t_d", "q1_fall"): ("XOR2", "Y", "A", {"B": 1}, "rise", phase),
            ("t_d", "q0_fall"): ("XOR2", "Y", "B", {"A": 0}, "fall", phase),
        }
        found = {(arc.term, arc.kind): (arc.cell, arc.pin, arc.related, arc.state, arc.edge, arc.loads)
                 for arc in liberty.arcs()}
        self.assertEqual(found, expected)


# ----------------------------------------------------------------------
# Hand-made tables
# ----------------------------------------------------------------------

class HandTables(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = liberty.read_figures(case("hand", "figures"))
        cls.library = liberty.lib_compare.Library(case("hand", "lib"))
        cls.result = liberty.predict(cls.figures, cls.library)
        cls.swapped = liberty.predict(cls.figures, liberty.lib_compare.Library(case("swapped", "lib")))

    def test_between_points(self):
        # index_1 0.1, 0.3 ns; index_2 0.01, 0.05 pF; weights u on slew, v on load
        # t_f q1_rise: u 0.5, v 0.25 (0.012 + 0.008 pF)
        #   0.4 + 0.25 * 0.4 = 0.5, 0.6 + 0.25 * 0.4 = 0.7, 0.5 + 0.5 * 0.2 = 0.6
        # t_f q0_fall: u 0.75, v 0.45 (0.018 + 0.010 pF)
        #   0.5 + 0.45 * 0.2 = 0.59, 0.9 + 0.45 * 0.4 = 1.08, 0.59 + 0.75 * 0.49 = 0.9575
        # t_c q0_fall: u 0.5, v 0.45
        #   0.55 + 0.45 * 0.2 = 0.64, 0.95 + 0.45 * 0.2 = 1.04, 0.64 + 0.5 * 0.4 = 0.84
        # t_d q0_fall: u 0.75, v 1 (S 0.05 pF), 0.3 + 0.75 * 0.4 = 0.6
        expected = {
            ("t_f", "q1_rise"): 0.6, ("t_f", "q0_rise"): 0.75, ("t_f", "q1_fall"): 0.7, ("t_f", "q0_fall"): 0.9575,
            ("t_c", "q1_rise"): 0.65, ("t_c", "q0_rise"): 0.9, ("t_c", "q1_fall"): 0.8, ("t_c", "q0_fall"): 0.84,
            ("t_d", "q1_rise"): 0.45, ("t_d", "q0_rise"): 0.35, ("t_d", "q1_fall"): 0.25, ("t_d", "q0_fall"): 0.6,
        }
        rows = by_arc(self.result)
        for key, value in expected.items():
            self.assertAlmostEqual(rows[key].liberty, value, places=9, msg=key)

        # means 3.0075 / 4, 3.19 / 4, 1.65 / 4; cycle 2 ns
        self.assertAlmostEqual(self.result.means["t_f"], 0.751875, places=9)
        self.assertAlmostEqual(self.result.means["t_c"], 0.7975, places=9)
        self.assertAlmostEqual(self.result.means["t_d"], 0.4125, places=9)
        self.assertAlmostEqual(self.result.liberty_predicted, 1.961875, places=9)
        self.assertAlmostEqual(self.result.liberty_error, -1.90625, places=9)

    def test_on_a_point(self):
        rows = by_arc(self.result)
        # slew 0.3 and load 0.05, the table's last corner
        self.assertAlmostEqual(rows[("t_d", "q0_rise")].liberty, 0.35, places=12)
        # slew 0.1 on the first row, load between
        self.assertAlmostEqual(rows[("t_f", "q1_fall")].liberty, 0.7, places=12)

    def test_loads_take_the_edge_capacitance(self):
        loads = {key: (round(load, 12), parts) for key, (load, parts) in self.result.loads.items()}
        self.assertEqual(loads[("Q1", "rise")], (0.02, [("LEDRLAT", "D1", "rise_capacitance", 0.012),
                                                       ("XOR2", "A", "rise_capacitance", 0.008)]))
        self.assertEqual(loads[("Q0", "fall")], (0.028, [("LEDRLAT", "D0", "fall_capacitance", 0.018),
                                                        ("XOR2", "B", "fall_capacitance", 0.010)]))
        # S gives one capacitance only
        self.assertEqual(loads[("Y", "rise")], (0.05, [("LEDRLAT", "S", "capacitance", 0.05)]))

    def test_just_past_each_end(self):
        arc = [arc for arc in liberty.arcs() if (arc.term, arc.kind) == ("t_f", "q1_rise")][0]
        _, _, table = liberty.find_table(self.library, arc)
        for slew, load, value in ((0.1, 0.01, 0.4), (0.3, 0.05, 1.0), (0.3, 0.01, 0.6), (0.1, 0.05, 0.8)):
            self.assertAlmostEqual(liberty.interpolate(table, slew, load, "corner"), value, places=12)
        for slew, load, word in ((0.3001, 0.02, "input transition"), (0.0999, 0.02, "input transition"),
                                 (0.2, 0.0501, "load"), (0.2, 0.0099, "load")):
            with self.assertRaisesRegex(liberty.LibertyError, f"{word} .* does not extrapolate"):
                liberty.interpolate(table, slew, load, "past")

    def test_groups_in_either_order(self):
        self.assertEqual([(row.when, row.liberty) for row in self.result.rows],
                         [(row.when, row.liberty) for row in self.swapped.rows])
        # the other state's group holds unequal values
        self.assertEqual(by_arc(self.swapped)[("t_f", "q1_rise")].when, "!D0 & !S")

    def test_command_prints_the_table(self):
        done = run(case("hand", "figures"), case("hand", "lib"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("t_f   q0_fall  LEDRLAT D0 -> Q0 fall  !D1 & S", done.stdout)
        self.assertRegex(done.stdout, r"predicted \(ns\) +1\.9619 +1\.7500")
        self.assertRegex(done.stdout, r"error \(%\) +-1\.91 +-12\.50")


# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

class Conditions(unittest.TestCase):
    def test_truth(self):
        state = {"D1": 1, "D0": 0, "S": 1}
        self.assertTrue(liberty.truth("D1 & !D0", state, "case"))
        self.assertFalse(liberty.truth("D1 & D0", state, "case"))
        self.assertTrue(liberty.truth("!(D0 | !S) & 1", state, "case"))
        self.assertFalse(liberty.truth("D0 | 0", state, "case"))

    def test_unreadable_conditions(self):
        state = {"D1": 1, "D0": 0}
        for text, message in (("D1 &", "ends early"), ("(D1 & D0", "unclosed bracket"), ("D1 ^ D0", "cannot read"),
                              ("D1 D0", "cannot read"), ("  ", "empty"), ("D1 & Q1", "names Q1")):
            with self.assertRaisesRegex(liberty.LibertyError, message, msg=text):
                liberty.truth(text, state, "case")


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

class Refusals(unittest.TestCase):
    def refused(self, figures, library, message):
        done = run(figures, library)
        self.assertEqual(done.returncode, 1, done.stdout)
        self.assertEqual(done.stdout, "")
        self.assertRegex(done.stderr, message)

    def test_point_just_past_the_table(self):
        self.refused(case("past", "figures"), case("hand", "lib"),
                     r"input transition 0\.3001 ns is outside the table's 0\.1 to 0\.3 ns, "
                     "and liberty.py does not extrapolate")

    def test_missing_and_garbled_figures(self):
        library = case("hand", "lib")
        self.refused(case("missing", "figures"), library, "figure s_slew_q0_fall_ns is missing")
        self.refused(case("garbled", "figures"), library, r":34: the value '0\.1\.5' of q_slew_q1_fall_ns is no number")
        self.refused(case("twice", "figures"), library, ":36: cycle_ns is given twice")
        self.refused(case("zero_cycle", "figures"), library, "cycle_ns 0 is not positive")
        self.refused(case("absent", "figures"), library, "no such file")

    def test_missing_and_garbled_liberty(self):
        figures = case("hand", "figures")
        self.refused(figures, case("absent", "lib"), "no such file")
        self.refused(figures, case("garbled", "lib"), ":38: cell_rise value '0.8x' is no number")
        self.refused(figures, case("missing_cell", "lib"), "no cell XOR2")
        self.refused(figures, case("missing_pin", "lib"), "cell XOR2 has no pin B")

    def test_missing_group(self):
        self.refused(case("hand", "figures"), case("missing_group", "lib"),
                     r"no timing group matches LEDRLAT/Q0 from S \(D1 = 0, D0 = 0, Q1 = 0\) cell_fall")

    def test_two_matching_groups(self):
        self.refused(case("hand", "figures"), case("two_groups", "lib"),
                     r"timing groups at lines 37 and 109 each match LEDRLAT/Q1 from D1 \(D0 = 0, S = 0, Q0 = 0\)")


class Faults(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.library = liberty.lib_compare.Library(case("faults", "lib"))

    def refused(self, cell, message, pin="Y"):
        arc = liberty.Arc("t_d", "q1_rise", cell, pin, "A", {}, "rise", "Y", ((cell, "A"),))
        with self.assertRaisesRegex(liberty.LibertyError, message, msg=cell):
            liberty.net_load(self.library, arc)
            liberty.find_table(self.library, arc)

    def test_each_fault(self):
        self.refused("NO_RELATED", "has no related_pin")
        self.refused("RISE_TWICE", "cell_rise is given twice")
        self.refused("NO_TEMPLATE", "has no template")
        self.refused("LOAD_FIRST", "variable_1 total_output_net_capacitance, not input_net_transition")
        self.refused("THREE_INDEXES", "not a table of two indexes")
        self.refused("FALLING_INDEX", "index_1 of cell_rise does not rise")
        self.refused("ONE_POINT", "index_1 of cell_rise does not rise through two points")
        self.refused("NO_CAPACITANCE", "pin A of NO_CAPACITANCE has no capacitance")
        self.refused("PIN_TWICE", "pin A of PIN_TWICE is defined twice")


# ----------------------------------------------------------------------
# The characterised library
# ----------------------------------------------------------------------

class Typical(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.result = liberty.predict(liberty.read_figures(case("typ", "figures")), liberty.lib_compare.Library(TYPICAL))

    def test_when_of_each_arc(self):
        expected = {
            ("t_f", "q1_rise"): "!D0 & !S", ("t_f", "q0_rise"): "D1 & S",
            ("t_f", "q1_fall"): "D0 & !S", ("t_f", "q0_fall"): "!D1 & S",
            ("t_c", "q1_rise"): "D1 & !D0", ("t_c", "q0_rise"): "D1 & D0",
            ("t_c", "q1_fall"): "!D1 & D0", ("t_c", "q0_fall"): "!D1 & !D0",
            ("t_d", "q1_rise"): "!B", ("t_d", "q0_rise"): "A", ("t_d", "q1_fall"): "B", ("t_d", "q0_fall"): "!A",
        }
        self.assertEqual({key: row.when for key, row in by_arc(self.result).items()}, expected)

    def test_one_term_by_hand(self):
        # t_f q1_rise: LEDRLAT Q1 from D1 when "!D0 & !S", cell_rise, slew 0.30416 ns
        # load 0.015762 (D1 rise_capacitance) + 0.0066247 (XOR2 A rise_capacitance) = 0.0223867 pF
        # u = (0.30416 - 0.2) / (0.5 - 0.2) = 0.3472
        # v = (0.0223867 - 0.012) / (0.03 - 0.012) = 0.5770389
        # slew 0.2: 0.36601 + v * (0.48676 - 0.36601) = 0.4356874
        # slew 0.5: 0.39467 + v * (0.5161 - 0.39467) = 0.4647398
        # 0.4356874 + u * (0.4647398 - 0.4356874) = 0.4356874 + 0.0100870 = 0.4457744
        row = by_arc(self.result)[("t_f", "q1_rise")]
        self.assertAlmostEqual(row.slew, 0.30416, places=9)
        self.assertAlmostEqual(row.load, 0.0223867, places=9)
        self.assertAlmostEqual(row.liberty, 0.4457744, places=6)

    def test_command_runs(self):
        done = run(case("typ", "figures"), TYPICAL)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(len([line for line in done.stdout.splitlines() if " -> " in line]), 12)


if __name__ == "__main__":
    unittest.main()
