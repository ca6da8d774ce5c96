# ======================================================================
# test_lib_compare.py
# Liberty comparison: rule limits, worst picks, refusals
# ======================================================================
import importlib.util
import os
import subprocess
import sys
import unittest

from common import ROOT

SCRIPT = os.path.join(ROOT, "doc", "lib_compare.py")
spec = importlib.util.spec_from_file_location("lib_compare", SCRIPT)
lib_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lib_compare)

TYPICAL = os.path.join(ROOT, "lib", "cilt_typ.lib")


def case(name):
    return os.path.join(ROOT, "tests", "cases", f"lib_compare_{name}.lib")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, cwd=ROOT)


def point(key, kind, present, new):
    return lib_compare.Point(lib_compare.Key("C", "Y", "A", "", "", key, None), kind, present, new)


class Rule(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.report = lib_compare.compare(lib_compare.Library(case("present")), lib_compare.Library(case("new")))
        cls.points = {lib_compare.describe(point.key): point for point in cls.report.points}

    def summary(self, cell, kind):
        return self.report.by_cell[(cell, kind)]

    def test_one_percent_limit(self):
        below = self.points["BUF/X from A positive_unate cell_rise[0,0]"]
        above = self.points["BUF/X from A positive_unate cell_rise[0,1]"]
        self.assertAlmostEqual(below.new - below.present, 0.0099, places=9)
        self.assertAlmostEqual(above.new - above.present, 0.0101, places=9)
        self.assertFalse(lib_compare.past(below))
        self.assertTrue(lib_compare.past(above))
        self.assertEqual(self.summary("BUF", "delay").past, 1)

    def test_floor_at_a_small_value(self):
        below = self.points["BUF/X from A positive_unate rise_transition[0,0]"]
        above = self.points["BUF/X from A positive_unate rise_transition[0,1]"]
        self.assertGreater(abs(below.new - below.present), 0.01 * below.present)
        self.assertFalse(lib_compare.past(below))
        self.assertTrue(lib_compare.past(above))
        self.assertEqual(self.summary("BUF", "transition").past, 1)

        # 200 % and 2.5 %, but under the leakage and capacitance floors
        self.assertFalse(lib_compare.past(self.points['BUF when "A" leakage_power']))
        self.assertFalse(lib_compare.past(self.points["ENC/D capacitance"]))
        self.assertEqual(self.summary("ENC", "capacitance").past, 0)

    def test_relative_skips_present_values_under_the_floor(self):
        small = self.points["BUF/A internal_power rise_power[0]"]
        self.assertAlmostEqual(lib_compare.relative(small), 80, places=6)
        self.assertAlmostEqual(self.summary("BUF", "energy").relative[0], -7, places=6)
        self.assertAlmostEqual(self.summary("BUF", "leakage").relative[0], 4, places=6)

    def test_largest_by_magnitude_from_either_file(self):
        # present larger at the larger point, which comes second
        difference, key = self.summary("BUF", "energy").largest
        self.assertAlmostEqual(difference, -0.007, places=9)
        self.assertEqual(lib_compare.describe(key), "BUF/X from A internal_power rise_power[0,1]")

        # new larger at the larger point, second and first
        difference, key = self.summary("ENC", "hold").largest
        self.assertAlmostEqual(difference, 0.01, places=9)
        self.assertEqual(key.index, (0, 1))
        difference, key = self.summary("ENC", "removal").largest
        self.assertAlmostEqual(difference, 0.03, places=9)
        self.assertEqual(key.index, (0, 0))

    def test_worst_picks_in_both_orders(self):
        for first, second, largest, share in (((0.1, 0.104), (0.1, 0.093), -0.007, -7),
                                              ((0.5, 0.53), (0.5, 0.49), 0.03, 6)):
            for order in ((first, second), (second, first)):
                summary = lib_compare.Summary("energy")
                for present, new in order:
                    summary.add(point("rise_power", "energy", present, new))
                self.assertAlmostEqual(summary.largest[0], largest, places=9)
                self.assertAlmostEqual(summary.relative[0], share, places=6)
                self.assertEqual(summary.past, 2)

    def test_library_rows(self):
        library = self.report.library
        self.assertEqual([library[kind].points for kind in lib_compare.KINDS], [12, 12, 12, 8, 8, 4, 4, 6, 4])
        self.assertEqual([library[kind].past for kind in lib_compare.KINDS], [1, 1, 2, 1, 1, 0, 2, 1, 1])
        self.assertAlmostEqual(library["capacitance"].largest[0], 0.00012, places=9)
        self.assertAlmostEqual(library["capacitance"].relative[0], -2.5, places=6)

    def test_list_by_relative_difference(self):
        result = run(case("present"), case("new"), "--list", "3")
        self.assertEqual(result.returncode, 0, result.stderr)
        listed = result.stdout.split("following table.")[1].strip().splitlines()[2:]
        self.assertEqual(len(listed), 3)
        for line, expected in zip(listed, ("ENC/D from P setup_rising", "BUF/X from A internal_power",
                                           "ENC/RN from P removal_rising")):
            self.assertTrue(line.startswith(expected), line)
        self.assertIn("The 3 of 10 points past the rule", result.stdout)

    def test_rst_tables(self):
        result = run(case("present"), case("new"), "--rst", "--list", "2")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        rules = [line for line in lines if line.startswith("=")]
        self.assertEqual(len(rules), 6)
        self.assertEqual(len(set(rules[:3])), 1)
        self.assertEqual(len(set(rules[3:])), 1)
        start, end = lines.index(rules[0]), len(lines) - 1 - lines[::-1].index(rules[2])
        self.assertEqual(end - start - 3, 13 + len(lib_compare.KINDS))

    def test_floors_stated(self):
        for arguments in (("--help",), (case("present"), case("new"))):
            text = " ".join(run(*arguments).stdout.split())
            for floor in ("0.002 ns", "0.001 pJ", "0.0001 pF", "0.001 nW", "1 %"):
                self.assertIn(floor, text)


class Refusals(unittest.TestCase):
    def assertRefused(self, arguments, words):
        result = run(*arguments)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertIn(words, result.stderr)

    def test_missing_table_in_either_file(self):
        self.assertRefused((case("present"), case("missing_table"), "--cells", "BUF"),
                           "table BUF/X from A positive_unate cell_fall is in " + case("present"))
        self.assertRefused((case("missing_table"), case("present"), "--cells", "BUF"),
                           "table BUF/X from A positive_unate cell_fall is in " + case("present"))

    def test_missing_cell(self):
        self.assertRefused((case("present"), case("missing_cell")), "cell ENC is in " + case("present"))
        self.assertRefused((case("missing_cell"), case("present")), "cell ENC is in " + case("present"))
        self.assertRefused((case("present"), case("missing_cell"), "--cells", "BUF,ENC"),
                           "cell ENC is not in " + case("missing_cell"))
        self.assertRefused((case("present"), case("present"), "--cells", "nokit"), "cell nokit is not in")
        left_out = run(case("present"), case("missing_cell"), "--cells", "BUF")
        self.assertEqual(left_out.returncode, 0, left_out.stderr)

    def test_tables_of_other_shape_or_index(self):
        self.assertRefused((case("present"), case("other_shape"), "--cells", "BUF"),
                           "cell_fall is 2 by 2 in " + case("present"))
        self.assertRefused((case("present"), case("other_index"), "--cells", "BUF"),
                           "cell_rise has index_2 (0.001, 0.03)")

    def test_table_against_its_index(self):
        self.assertRefused((case("wrong_shape"), case("wrong_shape")),
                           case("wrong_shape") + ":19: cell_rise (delay_2x2) has a row of 3 values")
        self.assertRefused((case("present"), case("wrong_rows")),
                           case("wrong_rows") + ":13: cell_rise (delay_own) has 3 rows")

    def test_unbalanced_braces(self):
        self.assertRefused((case("unbalanced"), case("present")), case("unbalanced") + ":3:")
        self.assertRefused((case("present"), case("extra_brace")), case("extra_brace") + ":11: closing brace")

    def test_value_no_number(self):
        self.assertRefused((case("present"), case("garbled")), case("garbled") + ":19: cell_rise value '0.4x'")

    def test_missing_empty_or_no_library(self):
        self.assertRefused((case("present"), case("absent")), case("absent") + ": no such file")
        self.assertRefused((case("empty"), case("present")), case("empty") + ":1: empty file")
        self.assertRefused((case("present"), case("no_library")), case("no_library") + ":3:")

    def test_figures_that_cannot_be_compared(self):
        self.assertRefused((case("unknown_kind"), case("unknown_kind")), "is of no compared kind")
        self.assertRefused((case("picoseconds"), case("picoseconds")), "time_unit is 1ps")
        self.assertRefused((case("duplicate"), case("duplicate")), 'BUF when "A" leakage_power appears twice')


class Committed(unittest.TestCase):
    def test_typical_library_against_itself(self):
        library = lib_compare.Library(TYPICAL)
        report = lib_compare.compare(library, library)
        for kind, summary in report.library.items():
            self.assertGreater(summary.points, 0, kind)
            self.assertEqual(summary.largest[0], 0, kind)
            self.assertEqual(summary.relative[0], 0, kind)
            self.assertEqual(summary.past, 0, kind)
        result = run(TYPICAL, TYPICAL, "--list", "5")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("No point is past the rule.", result.stdout)


if __name__ == "__main__":
    unittest.main()
