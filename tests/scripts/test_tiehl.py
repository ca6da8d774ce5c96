# ======================================================================
# test_tiehl.py
# TIEHL levels after power-up, each output on its own
# ======================================================================
import os
import re
import unittest

from common import ROOT, kit_models, run_ngspice

NETLIST = os.path.join(ROOT, "build", "extracted", "TIEHL.spice")
CORNERS = {"typ": ("tt", 3.3, 25), "slow": ("ss", 3.0, 125)}
SHARE = 0.05  # of the supply, from the rail


def levels(corner, high_load, low_load):
    """HI and LO 100 ns after the supply ramps up, with the given loads in farads."""
    process, vdd, temperature = CORNERS[corner]
    models, _ = kit_models()
    if not os.path.isfile(NETLIST):
        raise RuntimeError(f"no {NETLIST}: run signoff extract signoff/cilt.toml TIEHL")
    status, output = run_ngspice(
        f"* TIEHL levels\n.lib '{models}' mos_{process}\n.include '{NETLIST}'\n.temp {temperature}\n"
        f"vdd VDD 0 pwl(0 0 10n {vdd})\nvss VSS 0 0\nchi HI 0 {high_load}\nclo LO 0 {low_load}\n"
        "x1 HI LO VDD VSS TIEHL\n.control\ntran 100p 110n\n"
        "meas tran high find v(hi) at=110n\nmeas tran low find v(lo) at=110n\n"
        "echo figure high $&high\necho figure low $&low\n.endc\n.end\n")
    if status != 0 or "rror" in output:
        raise RuntimeError(output[-2000:])
    found = dict(re.findall(r"^figure (\w+) ([0-9.eE+-]+)$", output, re.M))
    if set(found) != {"high", "low"}:
        raise RuntimeError("missing levels in:\n" + output[-2000:])
    return {"HI": float(found["high"]), "LO": float(found["low"])}, vdd


def misses(measured, vdd):
    """Each output that lies farther than SHARE of the supply from its own rail."""
    found = []
    if vdd - measured["HI"] > SHARE * vdd:
        found.append(f"HI at {measured['HI']:.3f} V")
    if measured["LO"] > SHARE * vdd:
        found.append(f"LO at {measured['LO']:.3f} V")
    return found


class TieLevels(unittest.TestCase):
    def test_both_outputs_loaded_at_both_corners(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                measured, vdd = levels(corner, 100e-15, 100e-15)
                self.assertEqual(misses(measured, vdd), [], measured)

    def test_one_output_loaded_in_either_order(self):
        for corner in CORNERS:
            for high_load, low_load in ((100e-15, 1e-15), (1e-15, 100e-15)):
                with self.subTest(corner=corner, high=high_load, low=low_load):
                    measured, vdd = levels(corner, high_load, low_load)
                    self.assertEqual(misses(measured, vdd), [], measured)

    def test_each_output_is_judged_against_its_own_rail(self):
        self.assertEqual(misses({"HI": 3.14, "LO": 0.16}, 3.3), [])
        self.assertEqual(misses({"HI": 3.13, "LO": 0.16}, 3.3), ["HI at 3.130 V"])
        self.assertEqual(misses({"HI": 3.14, "LO": 0.17}, 3.3), ["LO at 0.170 V"])
        self.assertEqual(misses({"HI": 0.10, "LO": 3.20}, 3.3), ["HI at 0.100 V", "LO at 3.200 V"])


if __name__ == "__main__":
    unittest.main()
