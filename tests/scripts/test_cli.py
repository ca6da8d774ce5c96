# ======================================================================
# test_cli.py
# Command-line refusals leave no output behind
# ======================================================================
import os
import tempfile
import unittest

from common import CELLS, ROOT, run_cilt


class GenRefusals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.gds = os.path.join(self.folder.name, "out.gds")
        self.lef = os.path.join(self.folder.name, "out.lef")

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, words, *arguments):
        result = run_cilt(*arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stderr)
        self.assertEqual(os.listdir(self.folder.name), [])

    def test_unknown_cell(self):
        self.refused("unknown cell 'NAND9'", "gen", "--cell", "NAND9", "-o", self.gds, "--lef", self.lef)

    def test_malformed_size(self):
        self.refused("malformed size", "gen", "--cell", "INV_X1", "--size", "wn=1.2;wp=2", "-o", self.gds)

    def test_size_that_breaks_a_rule(self):
        self.refused("NW.d1 missed by 0.10 um", "gen", "--cell", "INV_X1", "--size", "wn=1.3", "-o", self.gds,
                     "--lef", self.lef)

    def test_unknown_kit(self):
        self.refused("unknown kit 'nokit'", "--kit", "nokit", "gen", "--cell", "INV_X1", "-o", self.gds)

    def test_missing_kit_files(self):
        self.refused("is missing", "--pdk-root", self.folder.name + "/none", "gen", "--cell", "INV_X1",
                     "-o", self.gds)


class GenAll(unittest.TestCase):
    def test_every_cell_and_the_site(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_cilt("gen", "--all", "--gds-dir", folder + "/gds", "--lef-dir", folder + "/lef")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(sorted(os.listdir(folder + "/gds")), sorted(c + ".gds" for c in CELLS))
            self.assertEqual(sorted(os.listdir(folder + "/lef")), sorted([c + ".lef" for c in CELLS] + ["cilt_hv.lef"]))


class CharRefusals(unittest.TestCase):
    """cilt char stops before its first run, and leaves every library as it was."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.libs = os.path.join(self.folder.name, "lib")
        self.netlists = os.path.join(self.folder.name, "extracted")
        os.makedirs(self.libs)
        os.makedirs(self.netlists)
        with open(os.path.join(self.netlists, "INV_X1.spice"), "w") as netlist:
            netlist.write(".subckt INV_X1 A Y VDD VSS\n.ends\n")

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, words, *arguments):
        before = sorted(os.listdir(self.libs))
        result = run_cilt("char", "--lib-dir", self.libs, "--netlists", self.netlists, "--runs",
                          os.path.join(self.folder.name, "runs"), *arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stderr)
        self.assertEqual(sorted(os.listdir(self.libs)), before)

    def test_unknown_cell(self):
        self.refused("no characterisation plan for cell 'TAP'", "--cell", "TAP")

    def test_unknown_corner(self):
        self.refused("unknown corner 'nokit'", "--cell", "INV_X1", "--corners", "typ,nokit")

    def test_missing_netlist(self):
        self.refused("no netlist", "--cell", "XOR2")

    def test_no_workers(self):
        self.refused("at least 1", "--cell", "INV_X1", "--jobs", "0")

    def test_fixed_step_not_positive(self):
        self.refused("--fixed-step", "--cell", "INV_X1", "--fixed-step", "0")
        self.refused("--fixed-step", "--cell", "INV_X1", "--fixed-step", "-2e-12")

    def test_netlist_without_the_cell(self):
        with open(os.path.join(self.netlists, "INV_X1.spice"), "w") as netlist:
            netlist.write(".subckt INV_X4 A Y VDD VSS\n.ends\n")
        self.refused("no subcircuit INV_X1", "--cell", "INV_X1")

    def test_garbled_library(self):
        path = os.path.join(self.libs, "cilt_typ.lib")
        with open(path, "w") as library:
            library.write("library (cilt_typ) {\n  cell (INV_X1) {\n")
        self.refused("braces do not balance", "--cell", "INV_X1", "--corners", "typ")
        with open(path) as library:
            self.assertEqual(library.read(), "library (cilt_typ) {\n  cell (INV_X1) {\n")


class PipeRefusals(unittest.TestCase):
    """cilt pipe stops before its first run, and writes neither bench nor run folder."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.bench = os.path.join(self.folder.name, "pipe.sp")
        self.runs = os.path.join(self.folder.name, "runs")

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, words, *arguments):
        result = run_cilt("pipe", "--runs", self.runs, *arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertEqual(os.listdir(self.folder.name), [])

    def test_unknown_corner(self):
        self.refused("unknown corner 'nokit'", "--stages", "4", "--corners", "nokit", "--measure",
                     "--bench", self.bench)

    def test_missing_netlist(self):
        self.refused("signoff extract signoff/cilt.toml LEDRLAT", "--stages", "4", "--measure", "--bench", self.bench,
                     "--netlists", os.path.join(self.folder.name, "extracted"))

    def test_unknown_structure(self):
        self.refused("unknown structure 'ptdr2' (structures: ptdr1)", "--stages", "4", "--structure", "ptdr2",
                     "--bench", self.bench)

    def test_neither_measure_nor_bench(self):
        self.refused("--measure, --bench FILE or both", "--stages", "4")

    def test_stage_counts(self):
        self.refused("--stages is required", "--bench", self.bench)
        for stages in ["3", "5", "0", "-2", "2"]:
            self.refused(f"even stage count of at least 4, as its cycle is measured at stage N/2 between two others; "
                         f"{stages} given", "--stages", stages, "--bench", self.bench)

    def test_ring_steps(self):
        self.refused("a ring needs at least one phase step to move a token (--ring 1 or more); 0 given",
                     "--stages", "4", "--ring", "0", "--bench", self.bench)
        self.refused("a ring of 4 stages holds at most 3 phase steps, so that a bubble is left for a token to move "
                     "into; 4 given", "--stages", "4", "--ring", "4", "--bench", self.bench, "--measure")
        self.refused("no ring layout for 6 stages and 2 phase steps (rings: --stages 4 --ring 2, --stages 8 --ring 3)",
                     "--stages", "6", "--ring", "2", "--bench", self.bench)


class PipeBench(unittest.TestCase):
    def test_the_committed_decks(self):
        with tempfile.TemporaryDirectory() as folder:
            for stages in [4, 8]:
                path = os.path.join(folder, f"pipe{stages}.sp")
                result = run_cilt("pipe", "--stages", str(stages), "--bench", path)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual((result.stdout, result.stderr), ("", ""))
                with open(path) as written, open(os.path.join(ROOT, "benches", f"pipe{stages}.sp")) as committed:
                    self.assertEqual(written.read(), committed.read())
            self.assertEqual(sorted(os.listdir(folder)), ["pipe4.sp", "pipe8.sp"])

    def test_the_ring_decks(self):
        with tempfile.TemporaryDirectory() as folder:
            for stages, steps in [(4, 2), (8, 3)]:
                path = os.path.join(folder, f"ring{stages}k{steps}.sp")
                result = run_cilt("pipe", "--stages", str(stages), "--ring", str(steps), "--bench", path)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual((result.stdout, result.stderr), ("", ""))
                reference = os.path.join(ROOT, "tests", "cases", f"pipe_ring{stages}k{steps}.sp")
                with open(path) as written, open(reference) as committed:
                    self.assertEqual(written.read(), committed.read())
            self.assertEqual(sorted(os.listdir(folder)), ["ring4k2.sp", "ring8k3.sp"])


if __name__ == "__main__":
    unittest.main()
