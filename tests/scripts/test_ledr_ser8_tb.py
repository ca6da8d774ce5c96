# ======================================================================
# test_ledr_ser8_tb.py
# ledr_ser8 testbench on the models and on planted faults
# ======================================================================
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

from common import ROOT

BENCH       = os.path.join(ROOT, "tests", "verilog", "ledr_ser8_tb.v")
NETLIST     = os.path.join(ROOT, "blocks", "ledr_ser8", "ledr_ser8.v")
GENERATOR   = os.path.join(ROOT, "blocks", "ledr_ser8", "generate.py")
FAULTS      = os.path.join(ROOT, "tests", "faults")
MODELS      = [os.path.join(ROOT, "cells", name, name + ".v")
               for name in ("LEDRENC", "LEDRXOR", "LEDRLATR", "LEDRLAT", "XOR2", "C2", "INV_X1", "INV_X4", "BUF_X2",
                            "TIEHL")]
FLUSH_LIMIT = 16

SLOWEST = re.compile(r"^slowest flush: stages 1\.\.7 phases ([01]{7}) with Q1 = ([01]) \((\d+) bits, (-?[0-9.]+) ns\); "
                     r"next: stages 1\.\.7 phases ([01]{7}) with Q1 = ([01]) \((\d+) bits, (-?[0-9.]+) ns\)$", re.M)


def compile_bench(folder, netlist, specify=True):
    program = os.path.join(folder, "ledr_ser8_tb.vvp")
    flags = ["-g2012", "-gspecify"] if specify else ["-g2012"]
    compiled = subprocess.run(["iverilog", *flags, "-o", program, BENCH, netlist, *MODELS],
                              capture_output=True, text=True)
    return compiled.returncode, compiled.stdout + compiled.stderr, program


def simulate(case, netlist=NETLIST, specify=True):
    with tempfile.TemporaryDirectory() as folder:
        status, output, program = compile_bench(folder, netlist, specify)
        if status != 0:
            return status, output
        run = subprocess.run(["vvp", "-n", program, f"+case={case}"], capture_output=True, text=True)
        return run.returncode, run.stdout + run.stderr


def simulate_planted(patch, case):
    """One case on a copy of the netlist with a planted fault applied."""
    with tempfile.TemporaryDirectory() as folder:
        copy = os.path.join(folder, "blocks", "ledr_ser8", "ledr_ser8.v")
        os.makedirs(os.path.dirname(copy))
        shutil.copyfile(NETLIST, copy)
        patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", folder, "-i", os.path.join(FAULTS, patch)],
                                 capture_output=True, text=True)
        if patched.returncode != 0:
            raise RuntimeError(f"{patch} does not apply to the netlist: {patched.stdout}{patched.stderr}")
        with open(copy) as stream, open(NETLIST) as product:
            if stream.read() == product.read():
                raise RuntimeError(f"{patch} leaves the netlist as it was")
        return simulate(case, copy)


def figure(pattern, output):
    found = re.search(pattern, output, re.M)
    if not found:
        raise AssertionError(f"no line matches {pattern!r} in:\n{output}")
    return found

# ----------------------------------------------------------------------
# The block's netlist
# ----------------------------------------------------------------------


class Prbs(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.status, cls.output = simulate("prbs")

    def test_passes(self):
        self.assertEqual(self.status, 0, self.output)
        self.assertIn("PASS ledr_ser8_tb prbs", self.output)

    def test_the_stream_starts_within_16_bits(self):
        start = int(figure(r"^prbs: PRBS7 from bit (\d+) \(s\[[01]\]\) to bit 1999$", self.output).group(1))
        self.assertLessEqual(start, FLUSH_LIMIT)

    def test_the_stream_repeats_after_127_bits(self):
        figure(r"^prbs: period 127 bits over bits 16 to 1999$", self.output)

    def test_bit_time_is_positive(self):
        seconds = float(figure(r"^bit time ([0-9.]+) ns over bits 100 to 1999$", self.output).group(1))
        self.assertGreater(seconds, 0)


class Startup(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.status, cls.output = simulate("startup")

    def test_passes(self):
        self.assertEqual(self.status, 0, self.output)
        self.assertIn("PASS ledr_ser8_tb startup", self.output)

    def test_every_power_up_state_flushes_within_16_bits_without_a_drdy_pulse(self):
        found = figure(r"^startup: 256 power-up states, PRBS7 within (\d+) bits of release in each, no DRDY pulse$",
                       self.output)
        self.assertLessEqual(int(found.group(1)), FLUSH_LIMIT)
        self.assertNotIn("DRDY pulse at release", self.output)

    def test_the_two_slowest_states_come_first_in_order(self):
        found = SLOWEST.search(self.output)
        self.assertIsNotNone(found, self.output)
        slowest = (int(found.group(3)), float(found.group(4)))
        following = (int(found.group(7)), float(found.group(8)))
        self.assertLessEqual(slowest[0], FLUSH_LIMIT)
        self.assertGreaterEqual(slowest, following)
        self.assertNotEqual(found.group(1, 2), found.group(5, 6))


class Random(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.status, cls.output = simulate("random")

    def test_passes(self):
        self.assertEqual(self.status, 0, self.output)
        self.assertIn("PASS ledr_ser8_tb random", self.output)

    def test_500_data_bits_equal_din_under_the_prbs(self):
        bits = int(figure(r"^random: (\d+) data bits equal DIN \^ PRBS7 from bit (\d+)", self.output).group(1))
        self.assertGreaterEqual(bits, 500)

    def test_one_wire_moves_for_each_token(self):
        figure(r"^random: one wire per token at Z1 Z0 between the data bits", self.output)

    def test_bits_queue_behind_the_slow_receiver(self):
        deepest = int(figure(r"at most (\d+) in flight$", self.output).group(1))
        self.assertGreaterEqual(deepest, 4)

# ----------------------------------------------------------------------
# Planted faults and refusals
# ----------------------------------------------------------------------


class PlantedFaults(unittest.TestCase):
    def test_a_chain_of_six_values_repeats_after_63_bits(self):
        status, output = simulate_planted("ledr_ser8_six_values.patch", "prbs")
        self.assertNotEqual(status, 0, output)
        self.assertIn("FAIL ledr_ser8_tb prbs: period 63 bits, not 127", output)
        self.assertNotIn("PASS ledr_ser8_tb", output)

    def test_an_unpaired_inversion_deadlocks(self):
        status, output = simulate_planted("ledr_ser8_unpaired_inversion.patch", "prbs")
        self.assertNotEqual(status, 0, output)
        self.assertRegex(output, r"FAIL ledr_ser8_tb prbs: DEADLOCK after \d+ bits")
        self.assertNotIn("PASS ledr_ser8_tb", output)


# A listed miss. The LEDRLATR model takes the smallest of its true RN
# paths, so stage0's rails move 67 ps apart at the release, and XOR2's path
# delay swallows a step that short. DRDY never moves. The run is made in
# setUp, where a patch that does not apply is an error and not the miss.
class PhaseResetMiss(unittest.TestCase):
    def setUp(self):
        self.status, self.output = simulate_planted("ledr_ser8_phase_reset.patch", "startup")

    @unittest.expectedFailure
    def test_stage0_reset_to_the_phase_pulses_drdy(self):
        self.assertNotEqual(self.status, 0, self.output)
        self.assertIn("DRDY pulse at release", self.output)


class Refusals(unittest.TestCase):
    def test_a_missing_netlist_does_not_compile(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output, _ = compile_bench(folder, os.path.join(folder, "no_such_netlist.v"))
        self.assertNotEqual(status, 0, output)

    def test_a_garbled_netlist_does_not_compile(self):
        with open(NETLIST) as stream:
            text = stream.read()
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "ledr_ser8.v")
            with open(garbled, "w") as stream:
                stream.write(text[:len(text) // 2])
            status, output, _ = compile_bench(folder, garbled)
        self.assertNotEqual(status, 0, output)

    def test_an_unknown_case_fails(self):
        status, output = simulate("no_such_case")
        self.assertNotEqual(status, 0, output)
        self.assertIn("FAIL ledr_ser8_tb: no case 'no_such_case'", output)

    def test_a_bench_without_path_delays_fails(self):
        status, output = simulate("prbs", specify=False)
        self.assertNotEqual(status, 0, output)
        self.assertIn("path delays are off", output)
        self.assertNotIn("PASS ledr_ser8_tb", output)


class Generator(unittest.TestCase):
    def test_the_generator_writes_the_netlist_byte_for_byte(self):
        with tempfile.TemporaryDirectory() as folder:
            written = os.path.join(folder, "ledr_ser8.v")
            run = subprocess.run([sys.executable, GENERATOR, "verilog", written], capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            with open(written, "rb") as stream:
                fresh = stream.read()
        with open(NETLIST, "rb") as stream:
            committed = stream.read()
        self.assertTrue(fresh == committed, "generate.py verilog no longer writes blocks/ledr_ser8/ledr_ser8.v")


if __name__ == "__main__":
    unittest.main()
