# ======================================================================
# test_datasheet.py
# FO4 figures against hand interpolation, Liberty refusals
# ======================================================================
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

from common import ROOT

spec = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "doc", "datasheet.py"))
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

LIBRARY = os.path.join(ROOT, "lib", "cilt_typ.lib")

# a two-arc cell: the slower arc is B's rise and A's fall
SMALL = """library (small) {
  lu_table_template (t2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); }
  cell (TWO) { area : 2;
    pin (A) { direction : input; capacitance : 0.005; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output;
      timing () { related_pin : "FIRST"; cell_rise (t2) { values ("1, 2", "3, 4"); }
        rise_transition (t2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (t2) { values ("5, 6", "7, 8"); } fall_transition (t2) { values ("0.5, 0.6", "0.7, 0.8"); } }
      timing () { related_pin : "SECOND"; cell_rise (t2) { values ("2, 3", "4, 5"); }
        rise_transition (t2) { values ("0.9, 0.9", "0.9, 0.9"); }
        cell_fall (t2) { values ("1, 1", "1, 1"); } fall_transition (t2) { values ("0.1, 0.1", "0.1, 0.1"); } }
    }
  }
}
"""


def write(folder, text, name="small.lib"):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


class Interpolation(unittest.TestCase):
    def test_one_point_by_hand_rise_and_fall_apart(self):
        library = datasheet.Library(LIBRARY)
        tables = library.arcs("INV_X1")[0][1]
        slew, load = 0.35, 0.02  # between grid points 2-3 and 2-3

        def by_hand(kind):
            index_1, index_2, rows = tables[kind]
            u = (slew - index_1[2]) / (index_1[3] - index_1[2])
            v = (load - index_2[2]) / (index_2[3] - index_2[2])
            return ((1 - u) * (1 - v) * rows[2][2] + (1 - u) * v * rows[2][3] + u * (1 - v) * rows[3][2]
                    + u * v * rows[3][3])

        found = datasheet.edges(library, "INV_X1", slew, load)
        self.assertGreater(abs(by_hand("cell_rise") - by_hand("cell_fall")) / by_hand("cell_fall"), 0.05)
        self.assertAlmostEqual(found["rise"][0], by_hand("cell_rise"), places=9)
        self.assertAlmostEqual(found["fall"][0], by_hand("cell_fall"), places=9)
        self.assertAlmostEqual(found["rise"][1], by_hand("rise_transition"), places=9)
        self.assertAlmostEqual(found["fall"][1], by_hand("fall_transition"), places=9)

    def test_fo4_loads_four_inputs(self):
        library = datasheet.Library(LIBRARY)
        delay, slew = datasheet.fo4(library, "INV_X1")
        again, _ = datasheet.stage(library, "INV_X1", slew, 4 * library.capacitance("INV_X1", "A"))
        self.assertAlmostEqual(delay, again, places=6)
        twice, _ = datasheet.stage(library, "INV_X1", slew, 8 * library.capacitance("INV_X1", "A"))
        self.assertGreater(twice, 1.3 * delay)


class WorstArc(unittest.TestCase):
    def test_the_slowest_arc_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            first = datasheet.Library(write(folder, SMALL))
            swapped = SMALL.replace('"FIRST"', '"TEMPORARY"').replace('"SECOND"', '"FIRST"')
            second = datasheet.Library(write(folder, swapped.replace('"TEMPORARY"', '"SECOND"'), "swapped.lib"))
            for library in (first, second):
                found = datasheet.edges(library, "TWO", 0.1, 0.01)
                self.assertEqual(found["rise"], (2.0, 0.9))
                self.assertEqual(found["fall"], (5.0, 0.5))


class Refusals(unittest.TestCase):
    def test_missing_and_garbled_libraries_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.LibertyError):
                datasheet.Library(os.path.join(folder, "none.lib"))
            with self.assertRaises(datasheet.LibertyError):
                datasheet.Library(write(folder, "library (x) { cell (A) { area : 1;\n"))
            short = SMALL.replace('values ("1, 2", "3, 4")', 'values ("1, 2")')
            with self.assertRaises(datasheet.LibertyError):
                datasheet.Library(write(folder, short, "short.lib")).arcs("TWO")
            with self.assertRaises(datasheet.LibertyError):
                datasheet.Library(write(folder, SMALL, "ok.lib")).cell("NONE")

    def test_the_document_table_is_up_to_date(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "datasheet.py"), "--check"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
