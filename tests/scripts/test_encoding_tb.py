# ======================================================================
# test_encoding_tb.py
# LEDRENC testbench on the model and on planted copies
# ======================================================================
import os
import subprocess
import tempfile
import unittest

from common import ROOT

BENCH = os.path.join(ROOT, "tests", "verilog", "encoding_tb.v")
MODEL = os.path.join(ROOT, "cells", "LEDRENC", "LEDRENC.v")


def simulate(bench_text=None, model_text=None):
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for source, text in ((BENCH, bench_text), (MODEL, model_text)):
            if text is None:
                paths.append(source)
                continue
            path = os.path.join(folder, os.path.basename(source))
            with open(path, "w") as stream:
                stream.write(text)
            paths.append(path)
        program = os.path.join(folder, "encoding_tb.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-o", program, *paths], capture_output=True, text=True)
        if compiled.returncode != 0:
            return compiled.returncode, compiled.stdout + compiled.stderr
        run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
        return run.returncode, run.stdout + run.stderr


def text(path):
    with open(path) as stream:
        return stream.read()


class EncodingBench(unittest.TestCase):
    def test_the_model_encodes_every_token(self):
        status, output = simulate()
        self.assertEqual(status, 0, output)
        self.assertIn("1008 tokens, 0 code errors, 0 extra flips", output)

    def test_a_model_without_the_phase_term_fails(self):
        model = text(MODEL)
        self.assertIn("Z0 = D ^ P;", model)
        status, output = simulate(model_text=model.replace("Z0 = D ^ P;", "Z0 = D;"))
        self.assertNotEqual(status, 0, output)
        self.assertIn("code errors", output)
        self.assertNotIn("0 code errors", output)

    def test_a_bench_that_forgets_the_reset_sees_unknowns(self):
        bench = text(BENCH)
        self.assertIn("RN = 1'b0;\n        P = 1'b0;", bench)
        status, output = simulate(bench_text=bench.replace("RN = 1'b0;\n        P = 1'b0;", "RN = 1'b1;\n        P = 1'b0;"))
        self.assertNotEqual(status, 0, output)
        self.assertIn("reset reads xx", output)


if __name__ == "__main__":
    unittest.main()
