#!/usr/bin/env python3
# ======================================================================
# liberty.py
# PTDR1 cycle terms looked up in a Liberty file
# ======================================================================
import argparse
import bisect
import collections
import importlib.util
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
spec = importlib.util.spec_from_file_location("lib_compare", os.path.join(ROOT, "doc", "lib_compare.py"))
lib_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lib_compare)
LibertyError = lib_compare.LibertyError

LATCH, XOR = "LEDRLAT", "XOR2"
XOR_PIN = {1: "A", 0: "B"}

# kind: token before, token after (Z1 Z0)
KINDS = {
    "q1_rise": ("00", "10"),
    "q0_rise": ("10", "11"),
    "q1_fall": ("11", "01"),
    "q0_fall": ("01", "00"),
}
TERMS = ("t_f", "t_c", "t_d")
SLEWS = {"t_f": "d_slew", "t_c": "s_slew", "t_d": "q_slew"}
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
FIGURES = ([f"{term}_{kind}_ns" for term in TERMS for kind in KINDS]
           + [f"{SLEWS[term]}_{kind}_ns" for term in TERMS for kind in KINDS]
           + ["t_f_ns", "t_c_ns", "t_d_ns", "predicted_ns", "cycle_ns", "error_pct", "d_to_s_ns"])
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class FiguresError(Exception):
    pass


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def read_figures(path):
    if not os.path.isfile(path):
        raise FiguresError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except UnicodeDecodeError:
        raise FiguresError(f"{path}: not a text file") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[A-Za-z_]\w*", fields[0]):
            raise FiguresError(f"{path}:{number}: expected a name and a value, found {line.strip()[:60]!r}")
        name, text = fields
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise FiguresError(f"{path}:{number}: the value {text!r} of {name} is no number")
        if name in figures:
            raise FiguresError(f"{path}:{number}: {name} is given twice")
        figures[name] = float(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise FiguresError(f"{path}: figure{'s' if len(missing) > 1 else ''} {', '.join(missing)} "
                           f"{'are' if len(missing) > 1 else 'is'} missing")
    for name in FIGURES:
        if name not in ("error_pct", "d_to_s_ns") and figures[name] <= 0:
            raise FiguresError(f"{path}: {name} {figures[name]:g} is not positive")
    return figures


# ----------------------------------------------------------------------
# Arcs and their side states
# ----------------------------------------------------------------------

# state: the pins the arc leaves still, with their values; the other
# rail's Q is among them so that a when naming it can be decided
Arc = collections.namedtuple("Arc", "term kind cell pin related state edge net loads")


def arcs():
    """The twelve arcs of a stage, each with the net its output drives."""
    found = []
    for kind, (_, after) in KINDS.items():
        bit = {1: int(after[0]), 0: int(after[1])}
        rail = int(kind[1])
        other = 1 - rail
        parity = bit[1] ^ bit[0]
        edge = "rise" if bit[rail] else "fall"
        rail_loads = ((LATCH, f"D{rail}"), (XOR, XOR_PIN[rail]))

        # D last: S already lets the new token pass
        state = {f"D{other}": bit[other], "S": 1 ^ parity, f"Q{other}": bit[other]}
        found.append(Arc("t_f", kind, LATCH, f"Q{rail}", f"D{rail}", state, edge, f"Q{rail}", rail_loads))

        # S last: D already holds the new token
        state = {"D1": bit[1], "D0": bit[0], f"Q{other}": bit[other]}
        found.append(Arc("t_c", kind, LATCH, f"Q{rail}", "S", state, edge, f"Q{rail}", rail_loads))

        # completion of the receiving stage
        state = {XOR_PIN[other]: bit[other]}
        found.append(Arc("t_d", kind, XOR, "Y", XOR_PIN[rail], state, "rise" if parity else "fall", "Y",
                         ((LATCH, "S"),)))
    return sorted(found, key=lambda arc: TERMS.index(arc.term))


def state_text(state):
    return ", ".join(f"{pin} = {value}" for pin, value in state.items())


# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

CONDITION_TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01!&|()])")


def truth(text, state, where):
    """A when string under the side state; only !, &, | and brackets are read."""
    tokens, position = [], 0
    while text[position:].strip():
        match = CONDITION_TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{where}: cannot read when {text!r} at {text[position:].strip()[:10]!r}")
        tokens.append(match.group(1))
        position = match.end()
    if not tokens:
        raise LibertyError(f"{where}: when is empty")

    def expression(position):
        value, position = term(position)
        while position < len(tokens) and tokens[position] == "|":
            right, position = term(position + 1)
            value = value or right
        return value, position

    def term(position):
        value, position = factor(position)
        while position < len(tokens) and tokens[position] == "&":
            right, position = factor(position + 1)
            value = value and right
        return value, position

    def factor(position):
        if position >= len(tokens):
            raise LibertyError(f"{where}: when {text!r} ends early")
        token = tokens[position]
        if token == "!":
            value, position = factor(position + 1)
            return not value, position
        if token == "(":
            value, position = expression(position + 1)
            if position >= len(tokens) or tokens[position] != ")":
                raise LibertyError(f"{where}: when {text!r} has an unclosed bracket")
            return value, position + 1
        if token in ("0", "1"):
            return token == "1", position + 1
        if token in "&|)":
            raise LibertyError(f"{where}: cannot read when {text!r} at {token!r}")
        if token not in state:
            raise LibertyError(f"{where}: when {text!r} names {token}, which the side state "
                               f"({state_text(state)}) does not fix")
        return bool(state[token]), position + 1

    value, position = expression(0)
    if position != len(tokens):
        raise LibertyError(f"{where}: cannot read when {text!r} at {tokens[position]!r}")
    return value


# ----------------------------------------------------------------------
# Liberty look-ups
# ----------------------------------------------------------------------

def find_pin(library, cell_name, pin_name):
    if cell_name not in library.cells:
        raise LibertyError(f"{library.path}: no cell {cell_name}")
    found = [pin for pin in library.pins(library.cells[cell_name]) if pin_name in pin.names]
    if not found:
        raise LibertyError(f"{library.path}: cell {cell_name} has no pin {pin_name}")
    if len(found) > 1:
        raise LibertyError(f"{library.path}:{found[1].line}: pin {pin_name} of {cell_name} is defined twice")
    return found[0]


def capacitance(library, cell_name, pin_name, edge):
    """A pin's capacitance on one edge, else its single capacitance: (value, attribute)."""
    pin = find_pin(library, cell_name, pin_name)
    for attribute in (f"{edge}_capacitance", "capacitance"):
        value, line = pin.attribute(attribute, library.path)
        if value is not None:
            return lib_compare.number(value, library.path, line, attribute), attribute
    raise LibertyError(f"{library.path}:{pin.line}: pin {pin_name} of {cell_name} has no capacitance")


def net_load(library, arc):
    """Total load on the arc's output net and its parts (cell, pin, attribute, value)."""
    parts = []
    for cell_name, pin_name in arc.loads:
        value, attribute = capacitance(library, cell_name, pin_name, arc.edge)
        parts.append((cell_name, pin_name, attribute, value))
    return sum(part[3] for part in parts), parts


def describe(arc):
    return f"{arc.cell}/{arc.pin} from {arc.related} ({state_text(arc.state)}) cell_{arc.edge}"


def find_table(library, arc):
    """The one timing table of the arc: its group and the table."""
    pin = find_pin(library, arc.cell, arc.pin)
    matches = []
    for timing in pin.children("timing"):
        where = f"{library.path}:{timing.line}"
        related, _ = timing.attribute("related_pin", library.path)
        if related is None:
            raise LibertyError(f"{where}: timing group of {arc.cell}/{arc.pin} has no related_pin")
        if arc.related not in related.split():
            continue
        when, _ = timing.attribute("when", library.path)
        if when is not None and not truth(when, arc.state, where):
            continue
        tables = timing.children(f"cell_{arc.edge}")
        if len(tables) > 1:
            raise LibertyError(f"{library.path}:{tables[1].line}: cell_{arc.edge} is given twice in one timing group")
        if tables:
            matches.append((when, tables[0]))
    if not matches:
        raise LibertyError(f"{library.path}: no timing group matches {describe(arc)}")
    if len(matches) > 1:
        lines = " and ".join(str(table.line) for _, table in matches)
        raise LibertyError(f"{library.path}: timing groups at lines {lines} each match {describe(arc)}")
    when, group = matches[0]
    return when, group, checked_table(library, group, arc)


def checked_table(library, group, arc):
    """The table, once its template's variables and indexes fit a look-up."""
    where = f"{library.path}:{group.line}"
    template_name = group.names[0] if group.names else ""
    templates = [template for template in library.library.groups
                 if template.kind.endswith("_template") and template.names[:1] == [template_name]]
    if not templates:
        raise LibertyError(f"{where}: {group.kind} of {describe(arc)} has no template")
    for number, expected in enumerate(VARIABLES, 1):
        variable, _ = templates[0].attribute(f"variable_{number}", library.path)
        if variable != expected:
            raise LibertyError(f"{where}: template {template_name} has variable_{number} {variable}, "
                               f"not {expected}")
    table = library.tables[id(group)]
    if len(table.indexes) != 2:
        raise LibertyError(f"{where}: {group.kind} of {describe(arc)} is not a table of two indexes")
    for number, index in enumerate(table.indexes, 1):
        if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
            raise LibertyError(f"{where}: index_{number} of {group.kind} does not rise through two points or more")
    return table


def bracket(index, value, what, unit, where):
    """The interval holding value and the weight of its upper end."""
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{where}: {what} {value:g} {unit} is outside the table's {index[0]:g} to "
                           f"{index[-1]:g} {unit}, and liberty.py does not extrapolate")
    low = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    return low, (value - index[low]) / (index[low + 1] - index[low])


def interpolate(table, slew, load, where):
    """Bilinear in input transition (index_1) and load (index_2)."""
    row, across = bracket(table.indexes[0], slew, "input transition", "ns", where)
    column, along = bracket(table.indexes[1], load, "load", "pF", where)
    values = table.values
    low = values[(row, column)] + along * (values[(row, column + 1)] - values[(row, column)])
    high = values[(row + 1, column)] + along * (values[(row + 1, column + 1)] - values[(row + 1, column)])
    return low + across * (high - low)


# ----------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------

Row = collections.namedtuple("Row", "arc when slew load liberty spice")
Result = collections.namedtuple("Result", "rows loads means liberty_predicted liberty_error figures")


def predict(figures, library):
    rows, loads = [], {}
    for arc in arcs():
        load, parts = net_load(library, arc)
        loads[(arc.net, arc.edge)] = (load, parts)
        when, group, table = find_table(library, arc)
        slew = figures[f"{SLEWS[arc.term]}_{arc.kind}_ns"]
        where = f"{library.path}:{group.line}: {describe(arc)}"
        rows.append(Row(arc, when, slew, load, interpolate(table, slew, load, where),
                        figures[f"{arc.term}_{arc.kind}_ns"]))
    means = {term: sum(row.liberty for row in rows if row.arc.term == term) / len(KINDS) for term in TERMS}
    predicted = sum(means.values())
    error = (predicted - figures["cycle_ns"]) / figures["cycle_ns"] * 100
    return Result(rows, loads, means, predicted, error, figures)


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def layout(header, rows, right):
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]

    def line(row):
        return "  ".join(row[k].rjust(widths[k]) if k in right else row[k].ljust(widths[k])
                         for k in range(len(row))).rstrip()

    return [line(header), "  ".join("-" * width for width in widths)] + [line(row) for row in rows]


def percent(liberty, spice):
    value = (liberty - spice) / spice * 100
    return "0.0" if abs(value) < 0.05 else f"{value:+.1f}"


def render(result, figures_path, liberty_path):
    figures = result.figures
    lines = [f"Figures {figures_path}, Liberty {liberty_path}.",
             "Loads are pin capacitances from the Liberty, on the edge the net takes, without wire:", ""]

    # loads
    rows = []
    for (net, edge), (load, parts) in result.loads.items():
        pins = " + ".join(f"{cell}/{pin} {attribute} {value:g}" for cell, pin, attribute, value in parts)
        rows.append((f"{net} {edge}", f"{load:.6g}", pins))
    lines += layout(("Net", "Load (pF)", "Pins"), rows, {1}) + [""]

    # terms by kind
    lines += ["Delays are bilinear in input transition and load at the measured input transitions;",
              "a point outside a table is refused, never extrapolated.", ""]
    rows = []
    for term in TERMS:
        for row in (row for row in result.rows if row.arc.term == term):
            arc = row.arc
            rows.append((term, arc.kind, f"{arc.cell} {arc.related} -> {arc.pin} {arc.edge}", row.when or "-",
                         f"{row.slew:.4f}", f"{row.load:.6f}", f"{row.liberty:.4f}", f"{row.spice:.4f}",
                         percent(row.liberty, row.spice)))
        spice = figures[f"{term}_ns"]
        rows.append((term, "mean", "", "", "", "", f"{result.means[term]:.4f}", f"{spice:.4f}",
                     percent(result.means[term], spice)))
    header = ("Term", "Kind", "Arc", "When", "Slew (ns)", "Load (pF)", "Liberty (ns)", "SPICE (ns)",
              "Liberty/SPICE - 1 (%)")
    lines += layout(header, rows, {4, 5, 6, 7, 8}) + [""]

    # prediction against the cycle
    cycle = figures["cycle_ns"]
    rows = [(f"{term} (ns)", f"{result.means[term]:.4f}", f"{figures[term + '_ns']:.4f}") for term in TERMS]
    rows += [("predicted (ns)", f"{result.liberty_predicted:.4f}", f"{figures['predicted_ns']:.4f}"),
             ("cycle (ns)", f"{cycle:.4f}", f"{cycle:.4f}"),
             ("error (%)", f"{result.liberty_error:+.2f}", f"{figures['error_pct']:+.2f}")]
    lines += layout(("Figure", "Liberty", "SPICE"), rows, {1, 2})
    lines += ["", "Both errors are (predicted - cycle) / cycle against the measured cycle; "
              "the SPICE error is the figures file's error_pct.",
              f"D and S reach the measured stage {figures['d_to_s_ns']:.4f} ns apart on average (d_to_s_ns)."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="liberty.py",
        description="Looks the PTDR1 cycle terms of a figures file up in a Liberty file and sets "
                    "the Liberty prediction beside the SPICE one.")
    parser.add_argument("figures", metavar="FIGURES", help="figures file of cilt pipe, name value lines")
    parser.add_argument("liberty", metavar="LIBERTY", help="Liberty file of the same corner")
    options = parser.parse_args(arguments)
    try:
        figures = read_figures(options.figures)
        result = predict(figures, lib_compare.Library(options.liberty))
    except (FiguresError, LibertyError) as error:
        print(f"liberty.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(result, options.figures, options.liberty))
    return 0


if __name__ == "__main__":
    sys.exit(main())
