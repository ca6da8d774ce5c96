# ======================================================================
# test_encoding_bench.py
# Encoding bench counts, skews and Liberty setup and hold
# ======================================================================
import dataclasses
import os
import re
import unittest

from common import ROOT, kit_models, run_ngspice

BENCH     = os.path.join(ROOT, "benches", "encoding.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "LEDRENC", "LEDRENC.spice")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "LEDRENC.spice")
CASES     = os.path.join(ROOT, "tests", "cases")
LIBRARIES = {"typ": os.path.join(ROOT, "lib", "cilt_typ.lib"), "slow": os.path.join(ROOT, "lib", "cilt_slow.lib")}
CORNERS   = {"typ": ("tt", 3.3, 25), "slow": ("ss", 3.0, 125)}
STREAMS   = ("early", "setup", "hold")
CHECKS    = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
T0, PERIOD, VDD = 20e-9, 10e-9, 3.3
TOKENS = ["01", "00", "01", "11", "01", "00", "10", "11", "10"]  # reset, then tokens 1 to 8

# ----------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------


def planted(tokens, stream, extra_move=None):
    """Z1 and Z0 sources of one stream that step through `tokens` 1 ns after
    each offer; extra_move = (token, rail) moves that rail away and back."""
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
        sources.append(f"v{rail}_{stream} {rail}_{stream} 0 pwl({' '.join(points)})")
    return "\n".join(sources)


def instance_line(stream):
    return re.compile(rf"^x{stream}\s+d_{stream}\s+p\s+rn\s+z1_{stream}\s+z0_{stream}\s+vdd\s+vss\s+LEDRENC[ \t]*$", re.M)


def run(devices=None, parameters=None, corner="typ", vdd=None, netlist=SCHEMATIC):
    """The bench with some streams' cells replaced by `devices` and some
    .param values by `parameters`; returns its two figures."""
    models, _ = kit_models()
    process, supply, temperature = CORNERS[corner]
    with open(BENCH) as stream:
        bench = stream.read()
    for name in STREAMS:
        if len(instance_line(name).findall(bench)) != 1:
            raise RuntimeError(f"the bench's cell line of stream {name} has changed")
        if devices and name in devices:
            bench = instance_line(name).sub(lambda found: devices[name], bench)
    for name, value in (parameters or {}).items():
        bench, replaced = re.subn(rf"(?<=\s){name}(\s*)=(\s*)\S+", rf"{name}\g<1>=\g<2>{value}", bench)
        if replaced != 1:
            raise RuntimeError(f"the bench sets parameter {name} {replaced} times, not once")
    status, output = run_ngspice(bench.replace(
        "* supplies\n", f"* supplies\n.lib '{models}' mos_{process}\n.temp {temperature}\n"
                        f".param vdd = {supply if vdd is None else vdd}\n.include '{netlist}'\n", 1))
    found = dict(re.findall(r"^(code_errors|extra_flips) = ([0-9.eE+-]+)$", output, re.M))
    if status != 0 or set(found) != {"code_errors", "extra_flips"}:
        raise RuntimeError(output[-2000:])
    return float(found["code_errors"]), float(found["extra_flips"])


def all_planted(wrong=None, stream=None, extra_move=None):
    devices = {name: planted(TOKENS, name) for name in STREAMS}
    if stream:
        devices[stream] = planted(wrong or TOKENS, stream, extra_move)
    return devices

# ----------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------


class EncodingCounts(unittest.TestCase):
    WRONG = TOKENS[:4] + ["10"] + TOKENS[5:]  # token 4 reads 10, token 5 is right again
    BOTH  = TOKENS[:6] + ["11"] + TOKENS[7:]  # token 6 moves both rails from 00 and reads 11

    def test_the_expected_streams_count_nothing(self):
        self.assertEqual(run(all_planted()), (0, 0))

    def test_one_wrong_code_is_one_error_in_each_stream(self):
        for stream in STREAMS:
            self.assertEqual(run(all_planted(self.WRONG, stream)), (1, 0), stream)

    def test_errors_add_up_over_the_streams(self):
        self.assertEqual(run({name: planted(self.WRONG, name) for name in STREAMS}), (3, 0))

    def test_a_double_flip_is_one_extra_flip_in_each_stream(self):
        for stream in STREAMS:
            self.assertEqual(run(all_planted(self.BOTH, stream)), (1, 1), stream)

    def test_a_rail_that_moves_away_and_back_is_two_extra_flips(self):
        self.assertEqual(run(all_planted(stream="hold", extra_move=(5, "z1"))), (0, 2))

    def test_a_supply_of_no_corner_fails_both_rows(self):
        self.assertEqual(run(all_planted(), vdd=3.6), (1000, 1000))

    # The skews are the extracted cell's Liberty figures, at which the
    # faster schematic may already be disturbed, so the schematic runs the
    # early stream alone and the extracted cell all three.
    def test_the_schematic_encodes_the_early_stream(self):
        devices = {name: planted(TOKENS, name) for name in STREAMS if name != "early"}
        for corner in ("typ", "slow"):
            self.assertEqual(run(devices, corner=corner), (0, 0), corner)

    def test_the_extracted_cell_encodes_the_streams(self):
        if not os.path.exists(EXTRACTED):
            self.fail(f"{EXTRACTED} is missing: run make extract")
        for corner in ("typ", "slow"):
            self.assertEqual(run(corner=corner, netlist=EXTRACTED), (0, 0), corner)

# ----------------------------------------------------------------------
# Skews
# ----------------------------------------------------------------------


class SkewsBite(unittest.TestCase):
    def test_d_well_inside_the_hold_window_is_counted(self):
        values = deck_values(BENCH)
        tenth = {f"{check}_typ": f"{values[(check, 'typ')] / 10:.4f}n" for check in ("hold_rising", "hold_falling")}
        errors, flips = run(parameters=tenth)
        self.assertGreater(errors + flips, 0, f"D {tenth} after each P edge went unseen")

# ----------------------------------------------------------------------
# Liberty setup and hold
# ----------------------------------------------------------------------
# Each deck value is the larger of rise_constraint (D rising) and
# fall_constraint (D falling) of one timing group, at the table entry of
# the deck's slew on every axis of the table.


class LibertyError(Exception):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict
    groups: list

    def children(self, kind, argument=None):
        return [group for group in self.groups if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]

    def attribute(self, name):
        values = self.attributes.get(name, [])
        if len(values) != 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.arguments)}) has {len(values)} '{name}' attributes, not one")
        return values[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def liberty_tokens(text):
    tokens, position = [], 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            raise LibertyError(f"unreadable text at offset {position}")
        word, position = found.group(0), found.end()
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            tokens.append(word[1:-1] if word.startswith('"') else word)
    return tokens


def parse_group(tokens, index):
    """The group whose name is tokens[index]; returns it and the index after it."""
    def take(expected, at):
        if at >= len(tokens) or tokens[at] != expected:
            raise LibertyError(f"expected '{expected}' at token {at}, found '{tokens[at] if at < len(tokens) else 'end of file'}'")
        return at + 1

    def arguments(at):
        at, values = take("(", at), []
        while at < len(tokens) and tokens[at] != ")":
            if tokens[at] != ",":
                values.append(tokens[at])
            at += 1
        return values, take(")", at)

    kind = tokens[index]
    values, index = arguments(index + 1)
    group = Group(kind, values, {}, [])
    index = take("{", index)
    while True:
        if index >= len(tokens):
            raise LibertyError(f"group {kind} ({', '.join(values)}) has no closing brace")
        if tokens[index] == "}":
            return group, index + 1
        name = tokens[index]
        if index + 1 < len(tokens) and tokens[index + 1] == ":":
            if index + 3 > len(tokens):
                raise LibertyError(f"attribute {name} has no value")
            group.attributes.setdefault(name, []).append(tokens[index + 2])
            index = take(";", index + 3)
        elif index + 1 < len(tokens) and tokens[index + 1] == "(":
            inner, after = arguments(index + 1)
            if after < len(tokens) and tokens[after] == "{":
                child, index = parse_group(tokens, index)
                group.groups.append(child)
            else:
                group.attributes.setdefault(name, []).append(inner)
                index = after + 1 if after < len(tokens) and tokens[after] == ";" else after
        else:
            raise LibertyError(f"unparsed token '{name}' in group {kind}")


def read_liberty(path):
    if not os.path.isfile(path):
        raise LibertyError(f"{path} does not exist")
    with open(path) as stream:
        tokens = liberty_tokens(stream.read())
    if not tokens or tokens[0] != "library":
        raise LibertyError(f"{path} does not start with a library group")
    library, end = parse_group(tokens, 0)
    if end != len(tokens):
        raise LibertyError(f"{path}: text after the library group")
    return library


def numbers(text):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError as error:
        raise LibertyError(f"not a list of numbers: '{text}'") from error


def table_entry(library, table, slew):
    """The entry of a constraint table at `slew` (ns) on both pins."""
    template = table.arguments[0] if table.arguments else ""
    rows = [numbers(row) for row in table.attribute("values")]
    if template == "scalar":
        if rows != [rows[0][:1]]:
            raise LibertyError(f"scalar table {table.kind} has more than one value")
        return rows[0][0]
    found = library.children("lu_table_template", template)
    if len(found) != 1:
        raise LibertyError(f"{len(found)} templates named '{template}', not one")
    axes = []
    for number in ("1", "2", "3"):
        variable = found[0].attributes.get(f"variable_{number}")
        if not variable:
            continue
        if variable[0] not in ("related_pin_transition", "constrained_pin_transition"):
            raise LibertyError(f"template {template}: variable_{number} is {variable[0]}, not a pin transition")
        index = table.attributes.get(f"index_{number}") or found[0].attributes.get(f"index_{number}")
        if not index or len(index) != 1:
            raise LibertyError(f"template {template}: no single index_{number}")
        points = numbers(index[0][0])
        hits = [position for position, point in enumerate(points) if abs(point - slew) < 1e-9]
        if len(hits) != 1:
            raise LibertyError(f"slew {slew:g} is not on index_{number} ({', '.join(f'{point:g}' for point in points)}) of {template}")
        axes.append((hits[0], len(points)))
    if len(axes) == 1:
        axes.insert(0, (0, 1))
    if len(axes) != 2:
        raise LibertyError(f"template {template} has {len(axes)} axes")
    (row, height), (column, width) = axes
    if len(rows) != height or any(len(values) != width for values in rows):
        raise LibertyError(f"{table.kind} is not {height} by {width} as its indices are")
    return rows[row][column]


def time_scale(library):
    unit = library.attribute("time_unit")
    found = re.fullmatch(r"(\d+)(ps|ns)", unit)
    if not found:
        raise LibertyError(f"time_unit {unit} is neither ps nor ns")
    return int(found.group(1)) * (1e-3 if found.group(2) == "ps" else 1.0)


def liberty_values(path, slew):
    """The setup and hold of LEDRENC's D against P (ns), the larger of D
    rising and D falling at `slew`."""
    library = read_liberty(path)
    scale = time_scale(library)
    cells = library.children("cell", "LEDRENC")
    if len(cells) != 1:
        raise LibertyError(f"{path} has {len(cells)} cells LEDRENC, not one")
    pins = cells[0].children("pin", "D")
    if len(pins) != 1:
        raise LibertyError(f"{path}: LEDRENC has {len(pins)} pins D, not one")
    values = {}
    for check in CHECKS:
        groups = [group for group in pins[0].children("timing")
                  if group.attributes.get("related_pin") == ["P"] and group.attributes.get("timing_type") == [check]]
        if len(groups) != 1:
            raise LibertyError(f"{path}: LEDRENC pin D has {len(groups)} timing groups {check} to P, not one")
        entries = []
        for name in ("rise_constraint", "fall_constraint"):
            tables = groups[0].children(name)
            if len(tables) != 1:
                raise LibertyError(f"{path}: {check} to P has {len(tables)} {name} tables, not one")
            entries.append(table_entry(library, tables[0], slew / scale) * scale)
        values[check] = max(entries)
    return values


def deck_values(path):
    """The deck's setup and hold (ns) by check and corner, and its slew."""
    with open(path) as stream:
        text = stream.read()
    found = re.findall(r"(?<=\s)((?:setup|hold)_(?:rising|falling))_(typ|slow)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)n(?=\s)", text)
    values = {}
    for check, corner, value in found:
        if (check, corner) in values:
            raise LibertyError(f"{path} sets {check}_{corner} twice")
        values[(check, corner)] = float(value)
    missing = [f"{check}_{corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in values]
    if missing:
        raise LibertyError(f"{path} has no value of {', '.join(missing)}")
    slews = re.findall(r"^\.param\s+slew\s*=\s*([0-9.]+)n\s*$", text, re.M)
    if len(slews) != 1:
        raise LibertyError(f"{path} has {len(slews)} slew parameters in ns, not one")
    values["slew"] = float(slews[0])
    return values


class LibertyReading(unittest.TestCase):
    CASE = os.path.join(CASES, "encoding_constraints.lib")

    def test_larger_of_rise_and_fall_in_both_orders(self):
        values = liberty_values(self.CASE, 0.08)
        self.assertEqual(values, {"setup_rising": 0.121, "setup_falling": -0.212, "hold_rising": 0.284, "hold_falling": 1.266})

    def test_each_axis_by_its_template_variable(self):
        values = liberty_values(self.CASE, 0.2)
        self.assertEqual(values, {"setup_rising": 0.131, "setup_falling": -0.202, "hold_rising": 0.294, "hold_falling": 1.276})

    def test_slew_off_the_grid(self):
        with self.assertRaisesRegex(LibertyError, r"slew 0.1 is not on index_1"):
            liberty_values(self.CASE, 0.1)

    def test_missing_group(self):
        with self.assertRaisesRegex(LibertyError, r"0 timing groups hold_falling to P"):
            liberty_values(os.path.join(CASES, "encoding_constraints_no_hold.lib"), 0.08)

    def test_garbled_liberty(self):
        with self.assertRaisesRegex(LibertyError, r"no closing brace"):
            liberty_values(os.path.join(CASES, "encoding_constraints_garbled.lib"), 0.08)

    def test_absent_liberty(self):
        with self.assertRaisesRegex(LibertyError, r"does not exist"):
            liberty_values(os.path.join(CASES, "encoding_constraints_absent.lib"), 0.08)

    def test_deck_without_a_value(self):
        with self.assertRaisesRegex(LibertyError, r"no value of hold_falling_slow"):
            deck_values(os.path.join(CASES, "encoding_missing_hold.sp"))


class DeckAgainstLiberty(unittest.TestCase):
    def check(self, corner):
        deck = deck_values(BENCH)
        liberty = liberty_values(LIBRARIES[corner], deck["slew"])
        for check in CHECKS:
            self.assertAlmostEqual(deck[(check, corner)], liberty[check], delta=0.0005,
                                   msg=f"{check}_{corner} of the bench against {os.path.basename(LIBRARIES[corner])} at slew {deck['slew']:g} ns")

    def test_typ(self):
        self.check("typ")

    def test_slow(self):
        self.check("slow")


if __name__ == "__main__":
    unittest.main()
