#!/usr/bin/env python3
# ======================================================================
# datasheet.py
# Cell table of doc/cells.rst from the Liberty files
# ======================================================================
# Writes the table between the markers of doc/cells.rst, or with --check
# fails when the table there differs from the one the libraries give.
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOCUMENT = os.path.join(ROOT, "doc", "cells.rst")
OWN = os.path.join(ROOT, "lib", "cilt_typ.lib")
KIT = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
BEGIN, END = ".. begin cell table\n", ".. end cell table\n"

# cell, function, devices, nearest kit cells (their areas add up)
CELLS = [
    ("INV_X1", "Y = !A", "2", ["sg13g2_inv_1"]),
    ("INV_X4", "Y = !A", "8, four fingers", ["sg13g2_inv_4"]),
    ("BUF_X2", "X = A", "6", ["sg13g2_buf_2"]),
    ("TIEHL", "HI = 1, LO = 0", "4", ["sg13g2_tiehi", "sg13g2_tielo"]),
    ("XOR2", "Y = A ^ B", "12", ["sg13g2_xor2_1"]),
    ("C2", "C-element", "8", []),
    ("LEDRLAT", "LEDR latch", "38", []),
    ("LEDRENC", "LEDR encoder", "54", []),
    ("LEDRXOR", "strict LEDR XOR", "52", []),
    ("LEDRLATR", "LEDR latch, reset", "60", []),
    ("TAP", "well ties", "none", []),
    ("FILL1", "filler", "none", ["sg13g2_fill_1"]),
    ("FILL4", "filler", "none", ["sg13g2_fill_4"]),
]
ROW_HEIGHT = 5.88  # um, cilt_hv
SITE = 0.48


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

class LibertyError(Exception):
    pass


def groups(text, kind):
    """Each `kind (name) { ... }` group at any depth: (name, body)."""
    found = []
    for match in re.finditer(r"\b" + kind + r"\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{", text):
        depth, position = 1, match.end()
        while depth and position < len(text):
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            position += 1
        if depth:
            raise LibertyError(f"group {kind} ({match.group(1)}) is not closed")
        found.append((match.group(1), text[match.end():position - 1]))
    return found


def numbers(text):
    return [float(value) for value in re.split(r"[,\s\\\"]+", text) if value]


def table(body, kind, templates):
    """The first `kind` table of a timing group: (index_1, index_2, rows)."""
    for name, inner in groups(body, kind):
        index_1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", inner)
        index_2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", inner)
        first, second = templates.get(name, (None, None))
        first = numbers(index_1.group(1)) if index_1 else first
        second = numbers(index_2.group(1)) if index_2 else second
        values = re.search(r"values\s*\((.*?)\)\s*;", inner, re.S)
        if first is None or second is None or not values:
            raise LibertyError(f"table {kind} ({name}) has no index or values")
        rows = [numbers(row) for row in re.findall(r"\"([^\"]*)\"", values.group(1))]
        if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
            raise LibertyError(f"table {kind} ({name}) is not {len(first)} by {len(second)}")
        return first, second, rows
    return None


class Library:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise LibertyError(f"no Liberty file {path}")
        with open(path) as stream:
            text = re.sub(r"/\*.*?\*/", "", stream.read(), flags=re.S)
        # templates that carry both indexes; one-dimensional ones serve no delay table
        self.templates = {}
        for name, body in groups(text, "lu_table_template"):
            index_1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
            index_2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
            if index_1 and index_2:
                self.templates[name] = (numbers(index_1.group(1)), numbers(index_2.group(1)))
        self.cells = dict(groups(text, "cell"))
        self.path = path

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path} has no cell {name}")
        return self.cells[name]

    def area(self, name):
        return float(re.search(r"\barea\s*:\s*([0-9.eE+-]+)", self.cell(name)).group(1))

    def capacitance(self, name, pin):
        for pin_name, body in groups(self.cell(name), "pin"):
            if pin_name == pin:
                return float(re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)", body).group(1))
        raise LibertyError(f"{name} has no pin {pin}")

    def arcs(self, name):
        """Each timing group of the cell: related pin and its four tables (None where missing)."""
        found = []
        for _, body in groups(self.cell(name), "timing"):
            related = re.search(r"related_pin\s*:\s*\"?(\w+)", body).group(1)
            found.append((related, {kind: table(body, kind, self.templates)
                                    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}))
        return found


# ----------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------

def interpolate(entry, slew, load):
    """Bilinear in the table, linear beyond its last points."""
    first, second, rows = entry

    def bracket(index, value):
        k = 0
        while k < len(index) - 2 and value > index[k + 1]:
            k += 1
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(first, slew)
    j, v = bracket(second, load)
    low = rows[i][j] + v * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + v * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + u * (high - low)


def edges(library, name, slew, load):
    """The slowest arc's rise and fall delays at one point, each with its own output slew."""
    found = {}
    for _, tables in library.arcs(name):
        for edge in ("rise", "fall"):
            if not tables["cell_" + edge]:
                continue
            delay = interpolate(tables["cell_" + edge], slew, load)
            if edge not in found or delay > found[edge][0]:
                found[edge] = (delay, interpolate(tables[edge + "_transition"], slew, load))
    if set(found) != {"rise", "fall"}:
        raise LibertyError(f"{name} lacks a rise or a fall delay")
    return found


def stage(library, name, slew, load):
    """Mean delay and mean output slew of the slowest arcs at one point."""
    found = edges(library, name, slew, load)
    return (found["rise"][0] + found["fall"][0]) / 2, (found["rise"][1] + found["fall"][1]) / 2


def fo4(library, inverter, pin="A"):
    """An inverter's delay into four of its own inputs, fed by the slew it gives itself."""
    load = 4 * library.capacitance(inverter, pin)
    slew = 0.1
    for _ in range(30):
        delay, slew = stage(library, inverter, slew, load)
    return delay, slew


def cell_fo4(library, name, inverter):
    """A cell's delay into four of its own first input, in units of the library's FO4."""
    unit, slew = fo4(library, inverter)
    pins = [related for related, _ in library.arcs(name)]
    load = 4 * max(library.capacitance(name, pin) for pin in set(pins))
    delay, _ = stage(library, name, slew, load)
    return delay, delay / unit


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def widths():
    """Cell widths from the committed LEF."""
    found = {}
    for cell, *_ in CELLS:
        with open(os.path.join(ROOT, "lef", cell + ".lef")) as stream:
            found[cell] = float(re.search(r"SIZE ([0-9.]+) BY", stream.read()).group(1))
    return found


def render(own, kit):
    width = widths()
    own_unit, _ = fo4(own, "INV_X1")
    kit_unit, _ = fo4(kit, "sg13g2_inv_1")
    header = ("Cell", "Function", "Devices", "Width (um)", "Area (um2)", "Delay (ns)", "FO4", "Kit cell",
              "Kit area (um2)", "Kit FO4")
    rows = []
    for cell, function, devices, kit_cells in CELLS:
        has_arcs = cell in own.cells and own.arcs(cell)
        delay, units = cell_fo4(own, cell, "INV_X1") if has_arcs else (None, None)
        kit_area = sum(kit.area(name) for name in kit_cells) if kit_cells else None
        kit_units = None
        if len(kit_cells) == 1 and kit.arcs(kit_cells[0]):
            kit_units = cell_fo4(kit, kit_cells[0], "sg13g2_inv_1")[1]
        rows.append((cell, function, devices, f"{width[cell]:.2f}", f"{width[cell] * ROW_HEIGHT:.2f}",
                     f"{delay:.3f}" if delay else "-", f"{units:.2f}" if units else "-",
                     " + ".join(kit_cells) if kit_cells else "-", f"{kit_area:.2f}" if kit_area else "-",
                     f"{kit_units:.2f}" if kit_units else "-"))
    columns = [max(len(str(row[k])) for row in rows + [header]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in columns)
    line = lambda row: "  ".join(str(value).ljust(columns[k]) for k, value in enumerate(row)).rstrip()
    text = "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])
    units = (f"\nFO4 is {own_unit * 1000:.1f} ps for INV_X1 at typ and {kit_unit * 1000:.1f} ps for "
             "sg13g2_inv_1 at the kit's typical corner (1.2 V, 25 C).\n")
    return text + "\n" + units


def main():
    parser = argparse.ArgumentParser(description="cell table of doc/cells.rst")
    parser.add_argument("--check", action="store_true", help="fail when the document's table differs")
    arguments = parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("datasheet.py: PDK_ROOT is not set")
    try:
        table = render(Library(OWN), Library(os.path.join(root, KIT)))
    except LibertyError as error:
        raise SystemExit(f"datasheet.py: {error}")
    with open(DOCUMENT) as stream:
        document = stream.read()
    if BEGIN not in document or END not in document:
        raise SystemExit(f"datasheet.py: {DOCUMENT} has no table markers")
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    written = head + BEGIN + "\n" + table + "\n" + END + tail
    if arguments.check:
        if written != document:
            raise SystemExit("datasheet.py: the table of doc/cells.rst differs from the libraries")
        return 0
    with open(DOCUMENT, "w") as stream:
        stream.write(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())
