# ======================================================================
# test_char_figures.py
# Liberty figures against separate decks and hand sums
# ======================================================================
import os
import re
import unittest

from common import ROOT, kit_models, run_ngspice

LIBRARY = os.path.join(ROOT, "lib", "cilt_typ.lib")
NETLIST = os.path.join(ROOT, "build", "extracted", "INV_X1.spice")
VDD = 3.3
SLEW, LOAD = 0.2e-9, 0.012e-12  # grid point 2, 2
HEAVY = 0.08e-12                 # grid point 2, 4


def inverter_group(text, table):
    """The 5 x 5 table of INV_X1's timing or power group, as rows of numbers."""
    cell = text[text.index("cell (INV_X1)"):]
    cell = cell[:cell.index("\n  }\n")]
    body = cell[cell.index(table + " ("):]
    values = body[body.index("values"):body.index(");")]
    rows = re.findall(r'"([^"]*)"', values)
    return [[float(v) for v in row.split(",")] for row in rows]


def pin_value(text, attribute):
    cell = text[text.index("cell (INV_X1)"):]
    return float(re.search(attribute + r" : ([0-9.eE+-]+);", cell).group(1))


def simulate(body):
    """Runs a deck of its own on the extracted inverter; returns its echoed numbers."""
    models, _ = kit_models()
    if not os.path.isfile(NETLIST):
        raise RuntimeError(f"no {NETLIST}: run signoff extract signoff/cilt.toml INV_X1")
    status, output = run_ngspice(f"* separate deck\n.lib '{models}' mos_tt\n.include '{NETLIST}'\n.temp 25\n"
                                 f".options reltol=1e-5\nvdd VDD 0 {VDD}\nvss VSS 0 0\n{body}\n.end\n")
    if status != 0 or "rror" in output:
        raise RuntimeError(output[-2000:])
    found = dict(re.findall(r"^figure (\w+) ([0-9.eE+-]+)$", output, re.M))
    return {name: float(value) for name, value in found.items()}


class InverterFigures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with open(LIBRARY) as stream:
            cls.text = stream.read()

    def test_delays_match_a_single_point_deck_rise_and_fall_apart(self):
        ramp = SLEW / 0.6
        figures = simulate(
            f"va A 0 pwl(0 0 2n 0 {2e-9 + ramp} {VDD} 6n {VDD} {6e-9 + ramp} 0)\n"
            f"cl Y 0 {LOAD}\nx1 A Y VDD VSS INV_X1\n"
            ".control\ntran 1p 10n 0 1p\n"
            f"meas tran a1 when v(a)={VDD / 2} rise=1\nmeas tran y1 when v(y)={VDD / 2} fall=1\n"
            f"meas tran a2 when v(a)={VDD / 2} fall=1\nmeas tran y2 when v(y)={VDD / 2} rise=1\n"
            "let fall = y1 - a1\nlet rise = y2 - a2\n"
            "echo figure fall $&fall\necho figure rise $&rise\n.endc")
        rise = inverter_group(self.text, "cell_rise")[2][2]
        fall = inverter_group(self.text, "cell_fall")[2][2]
        self.assertGreater(abs(rise - fall) / fall, 0.05, "rise and fall too close to tell apart")
        self.assertAlmostEqual(figures["rise"] * 1e9 / rise, 1.0, delta=0.02)
        self.assertAlmostEqual(figures["fall"] * 1e9 / fall, 1.0, delta=0.02)

    def test_pin_capacitance_is_charge_over_swing(self):
        ramp = SLEW / 0.6
        figures = simulate(
            f"va A 0 pwl(0 0 2n 0 {2e-9 + ramp} {VDD})\nx1 A Y VDD VSS INV_X1\n"
            ".control\ntran 1p 8n 0 1p\nmeas tran charge integ i(va) from=1.9n to=8n\n"
            f"let farad = abs(charge) / {VDD}\necho figure capacitance $&farad\n.endc")
        liberty = pin_value(self.text, "rise_capacitance")
        self.assertAlmostEqual(figures["capacitance"] * 1e12 / liberty, 1.0, delta=0.05)

    def test_rising_energy_is_the_load_cv2_plus_the_internal_table(self):
        ramp = SLEW / 0.6
        figures = simulate(
            f"va A 0 pwl(0 {VDD} 2n {VDD} {2e-9 + ramp} 0)\ncl Y 0 {HEAVY}\nx1 A Y VDD VSS INV_X1\n"
            ".control\ntran 1p 14n 0 2p\nmeas tran charge integ i(vdd) from=1.98n to=14n\n"
            f"let joule = -{VDD} * charge\necho figure energy $&joule\n.endc")
        by_hand = HEAVY * VDD ** 2 * 1e12  # pJ charged into the load
        internal = inverter_group(self.text, "rise_power")[2][4]
        total = figures["energy"] * 1e12
        self.assertGreater(total, by_hand)
        self.assertLess(internal, 0.5 * by_hand)
        self.assertAlmostEqual((total - by_hand) / internal, 1.0, delta=0.2)


if __name__ == "__main__":
    unittest.main()
