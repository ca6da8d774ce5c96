# ======================================================================
# test_encoding_bench.py
# Encoding bench counts on planted outputs and the schematic
# ======================================================================
import os
import re
import unittest

from common import ROOT, kit_models, run_ngspice

BENCH = os.path.join(ROOT, "benches", "encoding.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "LEDRENC", "LEDRENC.spice")
T0, PERIOD, VDD = 20e-9, 10e-9, 3.3
TOKENS = ["01", "00", "01", "11", "01", "00", "10", "11", "10"]  # reset, then tokens 1 to 8


def planted(tokens, extra_move=None):
    """Z1 and Z0 sources that step through `tokens` 1 ns after each offer;
    extra_move = (token, rail) moves that rail away and back inside the token."""
    sources = []
    for rail, index in (("z1", 0), ("z0", 1)):
        level = int(tokens[0][index]) * VDD
        points = [f"0 {level}"]
        for k, token in enumerate(tokens[1:]):
            time = T0 + k * PERIOD + 1e-9
            new = int(token[index]) * VDD
            if new != level:
                points += [f"{time} {level}", f"{time + 0.1e-9} {new}"]
            level = new
            if extra_move == (k, rail):
                points += [f"{time + 3e-9} {level}", f"{time + 3.1e-9} {VDD - level}",
                           f"{time + 5e-9} {VDD - level}", f"{time + 5.1e-9} {level}"]
        sources.append(f"v{rail} {rail} 0 pwl({' '.join(points)})")
    return "\n".join(sources)


def run(device):
    """The bench with its cell line replaced by `device`; returns its two figures."""
    models, _ = kit_models()
    with open(BENCH) as stream:
        bench = stream.read()
    if "xdut d p rn z1 z0 vdd vss LEDRENC" not in bench:
        raise RuntimeError("the bench's cell line has changed")
    bench = bench.replace("xdut d p rn z1 z0 vdd vss LEDRENC", device)
    status, output = run_ngspice(bench.replace(
        "* supplies\n", f"* supplies\n.lib '{models}' mos_tt\n.param vdd = {VDD}\n.include '{SCHEMATIC}'\n", 1))
    found = dict(re.findall(r"^(code_errors|extra_flips) = ([0-9.eE+-]+)$", output, re.M))
    if status != 0 or set(found) != {"code_errors", "extra_flips"}:
        raise RuntimeError(output[-2000:])
    return float(found["code_errors"]), float(found["extra_flips"])


class EncodingCounts(unittest.TestCase):
    def test_the_expected_stream_counts_nothing(self):
        self.assertEqual(run(planted(TOKENS)), (0, 0))

    def test_one_wrong_code_is_one_error(self):
        wrong = TOKENS[:4] + ["10"] + TOKENS[5:]  # token 4 reads 10, token 5 is right again
        self.assertEqual(run(planted(wrong)), (1, 0))

    def test_a_double_flip_is_one_extra_flip(self):
        both = TOKENS[:6] + ["11"] + TOKENS[7:]  # token 6 moves both rails from 00 and reads 11
        self.assertEqual(run(planted(both)), (1, 1))

    def test_a_rail_that_moves_away_and_back_is_two_extra_flips(self):
        self.assertEqual(run(planted(TOKENS, extra_move=(5, "z1"))), (0, 2))

    def test_the_schematic_encodes_the_stream(self):
        self.assertEqual(run("xdut d p rn z1 z0 vdd vss LEDRENC"), (0, 0))


if __name__ == "__main__":
    unittest.main()
