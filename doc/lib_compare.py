#!/usr/bin/env python3
# ======================================================================
# lib_compare.py
# Point-by-point comparison of two Liberty files
# ======================================================================
import argparse
import collections
import itertools
import math
import os
import re
import sys
import textwrap

# kind: floor, unit
KINDS = {
    "delay":       (0.002,  "ns"),
    "transition":  (0.002,  "ns"),
    "energy":      (0.001,  "pJ"),
    "setup":       (0.002,  "ns"),
    "hold":        (0.002,  "ns"),
    "recovery":    (0.002,  "ns"),
    "removal":     (0.002,  "ns"),
    "capacitance": (0.0001, "pF"),
    "leakage":     (0.001,  "nW"),
}
SHARE = 0.01

TIMING_TABLES = {"cell_rise": "delay", "cell_fall": "delay",
                 "rise_transition": "transition", "fall_transition": "transition"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CHECKS = ("setup", "hold", "recovery", "removal")
POWER_TABLES = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}


def rule_text():
    floors = {}
    for kind, (floor, unit) in KINDS.items():
        floors.setdefault((floor, unit), []).append(kind)
    parts = []
    for (floor, unit), kinds in floors.items():
        names = kinds[0] if len(kinds) == 1 else ", ".join(kinds[:-1]) + " and " + kinds[-1]
        parts.append(f"{floor:g} {unit} for {names}")
    return ("A point is past the rule when new and present differ by more than "
            f"{SHARE * 100:g} % of the present magnitude and by more than the floor of its kind. "
            f"Floors: {'; '.join(parts)}. Relative differences are taken over the points whose "
            "present magnitude exceeds the floor.")


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------

Token = collections.namedtuple("Token", "kind text line")
WORD = re.compile(r"(?:[^\s{}();:,\"\\/]|/(?!\*))+")
CONTINUATION = re.compile(r"\\[ \t\r]*\n")


def tokenize(text, path):
    found = []
    position, line = 0, 1
    while position < len(text):
        char = text[position]
        if char == "\n":
            line += 1
            position += 1
        elif char.isspace():
            position += 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment is not closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif char == "\\":
            match = CONTINUATION.match(text, position)
            if not match:
                raise LibertyError(f"{path}:{line}: backslash that continues no line")
            line += 1
            position = match.end()
        elif char == '"':
            end = text.find('"', position + 1)
            if end < 0:
                raise LibertyError(f"{path}:{line}: string is not closed")
            body = text[position + 1:end]
            found.append(Token("string", CONTINUATION.sub(" ", body), line))
            line += body.count("\n")
            position = end + 1
        elif char in "{}();:,":
            found.append(Token(char, char, line))
            position += 1
        else:
            match = WORD.match(text, position)
            found.append(Token("word", match.group(), line))
            position = match.end()
    return found


# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------

class Group:
    def __init__(self, kind, names, line):
        self.kind, self.names, self.line = kind, names, line
        self.attributes = []  # (name, value, line)
        self.complex = []     # (name, [(argument, line)], line)
        self.groups = []

    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def attribute(self, name, path):
        found = [(value, line) for key, value, line in self.attributes if key == name]
        if len(found) > 1:
            raise LibertyError(f"{path}:{found[1][1]}: {name} is given twice in {self.title()}")
        return found[0] if found else (None, self.line)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def descendants(self):
        for group in self.groups:
            yield group
            yield from group.descendants()


class Parser:
    def __init__(self, tokens, path):
        self.tokens, self.path, self.position = tokens, path, 0

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def body(self, group, top=False):
        while True:
            token = self.take()
            if token is None:
                if not top:
                    self.fail(group.line, f"{group.title()} is not closed")
                return
            if token.kind == "}":
                if top:
                    self.fail(token.line, "closing brace without an open group")
                return
            if token.kind != "word":
                self.fail(token.line, f"a statement starts with {token.text!r}")
            self.statement(group, token)

    def statement(self, group, name):
        token = self.take()
        if token is None:
            self.fail(name.line, f"the file ends after {name.text}")

        # simple attribute, ended by a semicolon or a new line
        if token.kind == ":":
            words = []
            last = token
            while self.peek() and self.peek().kind in ("word", "string") and (
                    not words or self.peek().line == last.line):
                last = self.take()
                words.append(last.text)
            if not words:
                self.fail(name.line, f"{name.text} has no value")
            after = self.peek()
            if after and after.kind == ";":
                self.take()
            elif after and after.line == last.line and after.kind != "}":
                self.fail(after.line, f"expected ; after the value of {name.text}")
            group.attributes.append((name.text, " ".join(words), name.line))
            return

        if token.kind != "(":
            self.fail(token.line, f"expected : or ( after {name.text}")

        # group or complex attribute
        arguments = []
        while True:
            token = self.take()
            if token is None:
                self.fail(name.line, f"the arguments of {name.text} are not closed")
            if token.kind == ")":
                break
            if token.kind == ",":
                continue
            if token.kind not in ("word", "string"):
                self.fail(token.line, f"unexpected {token.text!r} in the arguments of {name.text}")
            arguments.append((token.text, token.line))
        after = self.peek()
        if after and after.kind == "{":
            self.take()
            child = Group(name.text, [text for text, _ in arguments], name.line)
            self.body(child)
            group.groups.append(child)
            return
        if after and after.kind == ";":
            self.take()
        elif after and after.line == token.line and after.kind != "}":
            self.fail(after.line, f"expected ; or {{ after {name.text} (...)")
        group.complex.append((name.text, arguments, name.line))


# ----------------------------------------------------------------------
# Numbers and tables
# ----------------------------------------------------------------------

Table = collections.namedtuple("Table", "indexes values line")
Key = collections.namedtuple("Key", "cell pin related group when table index")


def number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{path}:{line}: {what} {text.strip()!r} is no number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{path}:{line}: {what} {text.strip()!r} is not finite")
    return value


def number_list(text, path, line, what):
    return [number(item, path, line, what) for item in text.split(",")]


def read_index(arguments, path, line, name):
    if len(arguments) != 1:
        raise LibertyError(f"{path}:{line}: {name} must be one quoted list")
    return tuple(number_list(arguments[0][0], path, line, name + " value"))


def read_template(group, path):
    indexes = {}
    for name, arguments, line in group.complex:
        if re.fullmatch(r"index_\d", name):
            indexes[int(name[6:])] = read_index(arguments, path, line, name)
    variables = [int(name[9:]) for name, _, _ in group.attributes if re.fullmatch(r"variable_\d", name)]
    return indexes, max(variables + list(indexes), default=0)


def read_table(group, templates, path):
    entries = [(arguments, line) for name, arguments, line in group.complex if name == "values"]
    if len(entries) != 1:
        raise LibertyError(f"{path}:{group.line}: {group.title()} has {len(entries)} values attributes")
    arguments, line = entries[0]

    # index from the table, else from its template
    template = group.names[0] if group.names else "scalar"
    own = {}
    for name, index_arguments, index_line in group.complex:
        if re.fullmatch(r"index_\d", name):
            own[int(name[6:])] = read_index(index_arguments, path, index_line, name)
    if template not in templates and template != "scalar" and not own:
        raise LibertyError(f"{path}:{group.line}: template {template} of {group.kind} is not defined in the library")
    given, depth = templates.get(template, ({}, 0))
    given = {**given, **own}
    depth = max([depth] + list(given))
    indexes = []
    for k in range(1, depth + 1):
        if k not in given:
            raise LibertyError(f"{path}:{group.line}: {group.title()} has no index_{k}")
        indexes.append(given[k])

    # rows against the index sizes
    sizes = [len(index) for index in indexes]
    rows = [(number_list(text, path, row_line, f"{group.kind} value"), row_line) for text, row_line in arguments]
    expected_rows = math.prod(sizes[:-1])
    expected_length = sizes[-1] if sizes else 1
    if len(rows) != expected_rows:
        raise LibertyError(f"{path}:{line}: {group.title()} has {len(rows)} rows, "
                           f"its index asks for {expected_rows}")
    for row, row_line in rows:
        if len(row) != expected_length:
            raise LibertyError(f"{path}:{row_line}: {group.title()} has a row of {len(row)} values, "
                               f"its index asks for {expected_length}")
    flat = [value for row, _ in rows for value in row]
    points = itertools.product(*[range(size) for size in sizes])
    return Table(tuple(indexes), dict(zip(points, flat)), group.line)


# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

class Library:
    def __init__(self, path):
        self.path = path
        if not os.path.isfile(path):
            raise LibertyError(f"{path}: no such file")
        try:
            with open(path, encoding="utf-8") as stream:
                text = stream.read()
        except UnicodeDecodeError:
            raise LibertyError(f"{path}: not a text file") from None
        if not text.strip():
            raise LibertyError(f"{path}:1: empty file")
        tokens = tokenize(text, path)
        if not tokens:
            raise LibertyError(f"{path}:1: the file holds comments only")

        # one library group and nothing else
        root = Group("file", [], 1)
        Parser(tokens, path).body(root, top=True)
        statements = ([line for _, _, line in root.attributes] + [line for _, _, line in root.complex]
                      + [group.line for group in root.groups if group.kind != "library"])
        if statements:
            raise LibertyError(f"{path}:{min(statements)}: statement outside a library group")
        if len(root.groups) != 1:
            line = root.groups[1].line if root.groups else 1
            raise LibertyError(f"{path}:{line}: the file must hold exactly one library group")
        self.library = root.groups[0]
        self.check_units()

        # templates
        self.templates = {}
        for group in self.library.groups:
            if group.kind.endswith("_template") and group.names:
                if group.names[0] in self.templates:
                    raise LibertyError(f"{path}:{group.line}: template {group.names[0]} is defined twice")
                self.templates[group.names[0]] = read_template(group, path)

        # cells
        self.cells = {}
        for group in self.library.children("cell"):
            name = ",".join(group.names)
            if name in self.cells:
                raise LibertyError(f"{path}:{group.line}: cell {name} is defined twice")
            self.cells[name] = group

        # every table, whether compared or not
        self.tables = {}
        for group in self.library.descendants():
            if any(name == "values" for name, _, _ in group.complex):
                self.tables[id(group)] = read_table(group, self.templates, path)

    def check_units(self):
        for name, expected in UNITS.items():
            value, line = self.library.attribute(name, self.path)
            if value is not None and value.replace(" ", "") != expected:
                raise LibertyError(f"{self.path}:{line}: {name} is {value}, not {expected} as the floors assume")
        for name, arguments, line in self.library.complex:
            if name != "capacitive_load_unit":
                continue
            texts = [text.strip().lower() for text, _ in arguments]
            if len(texts) != 2 or number(texts[0], self.path, line, name) != 1 or texts[1] != "pf":
                raise LibertyError(f"{self.path}:{line}: capacitive_load_unit is not (1, pf) as the floors assume")

    def pins(self, cell):
        found = []
        for group in cell.groups:
            if group.kind == "pin":
                found.append(group)
            elif group.kind in ("bus", "bundle"):
                found.extend(group.children("pin"))
        return found

    def figures(self, name):
        """Tables and single figures of one cell, keyed without the grid index for tables."""
        cell = self.cells[name]
        tables, singles, used = {}, {}, set()

        def text(group, attribute):
            return group.attribute(attribute, self.path)[0] or ""

        def add_single(key, kind, value, line):
            if key in singles:
                raise LibertyError(f"{self.path}:{line}: {describe(key)} appears twice")
            singles[key] = (kind, number(value, self.path, line, key.table))

        def add_table(key, kind, group):
            if key in tables:
                raise LibertyError(f"{self.path}:{group.line}: {describe(key)} appears twice")
            tables[key] = (kind, self.tables[id(group)])
            used.add(id(group))

        # leakage
        value, line = cell.attribute("cell_leakage_power", self.path)
        if value is not None:
            add_single(Key(name, "", "", "", "", "cell_leakage_power", None), "leakage", value, line)
        for group in cell.children("leakage_power"):
            value, line = group.attribute("value", self.path)
            if value is None:
                raise LibertyError(f"{self.path}:{group.line}: leakage_power has no value")
            add_single(Key(name, "", "", "", text(group, "when"), "leakage_power", None), "leakage", value, line)

        for pin in self.pins(cell):
            pin_name = ",".join(pin.names)

            # capacitance
            for attribute in CAPACITANCES:
                value, line = pin.attribute(attribute, self.path)
                if value is not None:
                    add_single(Key(name, pin_name, "", "", "", attribute, None), "capacitance", value, line)

            # timing tables
            for timing in pin.children("timing"):
                timing_type = text(timing, "timing_type")
                label = " ".join(part for part in (timing_type, text(timing, "timing_sense")) if part)
                related, when = text(timing, "related_pin"), text(timing, "when")
                check = timing_type.split("_")[0]
                for group in timing.groups:
                    if id(group) not in self.tables:
                        continue
                    if group.kind in TIMING_TABLES:
                        kind = TIMING_TABLES[group.kind]
                    elif group.kind in CONSTRAINT_TABLES and check in CHECKS:
                        kind = check
                    else:
                        continue
                    add_table(Key(name, pin_name, related, label, when, group.kind, None), kind, group)

            # internal energy
            for power in pin.children("internal_power"):
                related, when = text(power, "related_pin"), text(power, "when")
                for group in power.groups:
                    if group.kind in POWER_TABLES and id(group) in self.tables:
                        add_table(Key(name, pin_name, related, "internal_power", when, group.kind, None),
                                  "energy", group)

        # A table that fits none of the kinds would drop out of the comparison unseen, so it is refused.
        for group in cell.descendants():
            if id(group) in self.tables and id(group) not in used:
                raise LibertyError(f"{self.path}:{group.line}: table {group.kind} in cell {name} "
                                   "is of no compared kind")
        return tables, singles


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

Point = collections.namedtuple("Point", "key kind present new")


def describe(key, cell=True):
    head = "/".join(part for part in ((key.cell if cell else ""), key.pin) if part)
    parts = [head] if head else []
    if key.related:
        parts.append("from " + key.related)
    if key.group:
        parts.append(key.group)
    if key.when:
        parts.append(f'when "{key.when}"')
    table = key.table
    if key.index is not None:
        table += "[" + ",".join(str(k) for k in key.index) + "]"
    parts.append(table)
    return " ".join(parts)


def index_text(index):
    return ", ".join(f"{value:g}" for value in index)


def shape(table):
    return " by ".join(str(len(index)) for index in table.indexes) or "a single value"


def past(point):
    difference = abs(point.new - point.present)
    return difference > SHARE * abs(point.present) and difference > KINDS[point.kind][0]


def relative(point):
    if point.present == 0:
        return math.copysign(math.inf, point.new - point.present)
    return (point.new - point.present) / abs(point.present) * 100


class Summary:
    def __init__(self, kind):
        self.kind = kind
        self.points = 0
        self.past = 0
        self.largest = None   # (difference, key)
        self.relative = None  # (percent, key)

    def add(self, point):
        self.points += 1
        difference = point.new - point.present
        if self.largest is None or abs(difference) > abs(self.largest[0]):
            self.largest = (difference, point.key)
        if abs(point.present) > KINDS[self.kind][0]:
            percent = relative(point)
            if self.relative is None or abs(percent) > abs(self.relative[0]):
                self.relative = (percent, point.key)
        if past(point):
            self.past += 1


class Report:
    def __init__(self, present, new, cells, points):
        self.present, self.new, self.cells, self.points = present, new, cells, points
        self.by_cell = {(cell, kind): Summary(kind) for cell in cells for kind in KINDS}
        self.library = {kind: Summary(kind) for kind in KINDS}
        for point in points:
            self.by_cell[(point.key.cell, point.kind)].add(point)
            self.library[point.kind].add(point)


def match_keys(present, new, first, second, what):
    for key in first:
        if key not in second:
            raise LibertyError(f"{what} {describe(key)} is in {present.path} but not in {new.path}")
    for key in second:
        if key not in first:
            raise LibertyError(f"{what} {describe(key)} is in {new.path} but not in {present.path}")


def compare(present, new, cells=None):
    # cells compared
    if cells is None:
        for name in present.cells:
            if name not in new.cells:
                raise LibertyError(f"cell {name} is in {present.path} but not in {new.path}")
        for name in new.cells:
            if name not in present.cells:
                raise LibertyError(f"cell {name} is in {new.path} but not in {present.path}")
        selected = list(present.cells)
    else:
        for name in cells:
            for library in (present, new):
                if name not in library.cells:
                    raise LibertyError(f"cell {name} is not in {library.path}")
        selected = [name for name in present.cells if name in cells]

    points = []
    for name in selected:
        present_tables, present_singles = present.figures(name)
        new_tables, new_singles = new.figures(name)

        # tables, their shapes and indexes
        match_keys(present, new, present_tables, new_tables, "table")
        for key, (kind, table) in present_tables.items():
            other = new_tables[key][1]
            if [len(index) for index in table.indexes] != [len(index) for index in other.indexes]:
                raise LibertyError(f"table {describe(key)} is {shape(table)} in {present.path} "
                                   f"and {shape(other)} in {new.path}")
            for k, (first, second) in enumerate(zip(table.indexes, other.indexes), 1):
                if first != second:
                    raise LibertyError(f"table {describe(key)} has index_{k} ({index_text(first)}) in {present.path} "
                                       f"and ({index_text(second)}) in {new.path}")
            for index, value in table.values.items():
                points.append(Point(key._replace(index=index), kind, value, other.values[index]))

        # single figures
        match_keys(present, new, present_singles, new_singles, "figure")
        for key, (kind, value) in present_singles.items():
            points.append(Point(key, kind, value, new_singles[key][1]))

    if not points:
        raise LibertyError(f"no figure to compare in {present.path} and {new.path}")
    return Report(present, new, selected, points)


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def quantity(value, unit):
    return f"0 {unit}" if value == 0 else f"{value:+.4g} {unit}"


def percent(value):
    if value == 0:
        return "0.00"
    return f"{value:+.2f}" if math.isfinite(value) else ("+inf" if value > 0 else "-inf")


def summary_row(cell, summary, rst, with_cell):
    unit = KINDS[summary.kind][1]
    if not summary.points:
        return (cell, summary.kind, "0", "-", "-", "0", "-")
    difference, key = summary.largest
    where = "-" if difference == 0 else describe(key, with_cell)
    if rst and where != "-":
        where = f"``{where}``"
    share = percent(summary.relative[0]) if summary.relative else "-"
    return (cell, summary.kind, str(summary.points), quantity(difference, unit), share, str(summary.past), where)


def layout(header, rows, rst, right):
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]

    def line(row):
        cells = [row[k].rjust(widths[k]) if k in right else row[k].ljust(widths[k]) for k in range(len(row))]
        return "  ".join(cells).rstrip()

    if rst:
        rule = "  ".join("=" * width for width in widths)
        return [rule, line(header), rule] + [line(row) for row in rows] + [rule]
    rule = "  ".join("-" * width for width in widths)
    return [line(header), rule] + [line(row) for row in rows]


def render(report, count=0, rst=False):
    opening = (f"Present {report.present.path}, new {report.new.path}, {len(report.points)} points "
               f"in {len(report.cells)} {'cell' if len(report.cells) == 1 else 'cells'}. {rule_text()}")
    lines = textwrap.wrap(opening, 100) + [""]

    # one row a cell and kind, then the library
    header = ("Cell", "Kind", "Points", "Largest difference", "Relative (%)", "Past rule", "Largest at")
    rows = []
    for cell in report.cells:
        for kind in KINDS:
            summary = report.by_cell[(cell, kind)]
            if summary.points:
                rows.append(summary_row(cell, summary, rst, False))
    for kind in KINDS:
        rows.append(summary_row("library", report.library[kind], rst, True))
    lines += layout(header, rows, rst, {2, 3, 4, 5})

    # largest relative differences past the rule
    if count:
        listed = sorted((point for point in report.points if past(point)),
                        key=lambda point: (-abs(relative(point)), -abs(point.new - point.present)))
        total = len(listed)
        listed = listed[:count]
        if not listed:
            lines += ["", "No point is past the rule."]
        else:
            lines += ["", f"The {len(listed)} of {total} points past the rule with the largest relative difference "
                      "are listed in the following table.", ""]
            header = ("Point", "Kind", "Present", "New", "Difference", "Relative (%)")
            rows = []
            for point in listed:
                key = f"``{describe(point.key)}``" if rst else describe(point.key)
                rows.append((key, point.kind, f"{point.present:.6g}", f"{point.new:.6g}",
                             quantity(point.new - point.present, KINDS[point.kind][1]), percent(relative(point))))
            lines += layout(header, rows, rst, {2, 3, 4, 5})
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="lib_compare.py", description="Compares two Liberty files point by point, NEW against PRESENT.",
        epilog=rule_text() + " The exit status is 0 whenever the comparison ran, whatever the differences.")
    parser.add_argument("present", metavar="PRESENT.lib")
    parser.add_argument("new", metavar="NEW.lib")
    parser.add_argument("--cells", metavar="A,B", help="cells to compare (default: every cell, which both files must hold)")
    parser.add_argument("--list", type=int, default=0, metavar="N",
                        help="also list the N points past the rule with the largest relative difference")
    parser.add_argument("--rst", action="store_true", help="write reStructuredText simple tables")
    options = parser.parse_args(arguments)
    if options.list < 0:
        parser.error("--list takes a count of 0 or more")

    cells = None
    if options.cells is not None:
        cells = [name.strip() for name in options.cells.split(",")]
        if not all(cells):
            parser.error("--cells holds an empty name")

    try:
        report = compare(Library(options.present), Library(options.new), cells)
    except LibertyError as error:
        print(f"lib_compare.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(report, options.list, options.rst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
