# ======================================================================
# test_pipe4_tb.py
# pipe4 testbench on the models and on planted faults
# ======================================================================
import os
import subprocess
import tempfile
import unittest

from common import ROOT

BENCH = os.path.join(ROOT, "tests", "verilog", "pipe4_tb.v")
NETLIST = os.path.join(ROOT, "blocks", "pipe4", "pipe4.v")
MODELS = {name: os.path.join(ROOT, "cells", name, name + ".v")
          for name in ("LEDRENC", "LEDRXOR", "LEDRLATR", "LEDRLAT", "XOR2", "C2", "INV_X1", "INV_X4", "BUF_X2", "TIEHL")}
CASES = os.path.join(ROOT, "tests", "cases")


JOIN = "C2 join1 (.A(phase2), .B(OACK), .Y(select1));"


def simulate(netlist=NETLIST, **replaced):
    models = dict(MODELS, **replaced)
    with tempfile.TemporaryDirectory() as folder:
        if netlist == "no join":
            with open(NETLIST) as stream:
                text = stream.read()
            if JOIN not in text:
                raise RuntimeError("pipe4's join line has changed")
            netlist = os.path.join(folder, "pipe4_no_join.v")
            with open(netlist, "w") as stream:
                stream.write(text.replace(JOIN, JOIN.replace("OACK", "phase2")))
        program = os.path.join(folder, "pipe4_tb.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-o", program, BENCH, netlist, *models.values()],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            return compiled.returncode, compiled.stdout + compiled.stderr
        run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
        return run.returncode, run.stdout + run.stderr


class Pipe4Bench(unittest.TestCase):
    def test_the_models_pass_every_case(self):
        status, output = simulate()
        self.assertEqual(status, 0, output)
        self.assertIn("PASS pipe4_tb", output)
        for case in ("eager receiver", "slow receiver", "slow observer", "both slow"):
            self.assertIn(f"{case}: 400 tokens in order", output)

    def test_tokens_queue_behind_a_slow_receiver(self):
        _, output = simulate()
        line = next(text for text in output.splitlines() if text.startswith("slow receiver:"))
        deepest = int(line.split("at most ")[1].split()[0])
        self.assertGreaterEqual(deepest, 4, line)

    def test_a_join_that_ignores_the_observer_fails(self):
        status, output = simulate(netlist="no join")
        self.assertNotEqual(status, 0, output)
        self.assertIn("FAIL", output)
        self.assertNotIn("PASS pipe4_tb", output)

    def test_a_latch_that_never_holds_fails(self):
        status, output = simulate(LEDRLAT=os.path.join(CASES, "ledrlat_transparent.v"))
        self.assertNotEqual(status, 0, output)
        self.assertIn("moved", output)

    def test_a_missing_model_fails(self):
        status, output = simulate(C2=os.path.join(CASES, "no_such_model.v"))
        self.assertNotEqual(status, 0, output)


if __name__ == "__main__":
    unittest.main()
