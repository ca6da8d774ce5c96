#!/usr/bin/env python3
# ======================================================================
# keeper_sweep.py
# Keeper flip and hold margins over corners
# ======================================================================
import argparse
import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import time

import jobserver

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES     = (3.0, 3.6)
TEMPERATURES = (-40, 125)

MODEL_LIBRARY = ("ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOShv.lib")
OSDI_FILES    = (("ihp-sg13g2", "libs.tech", "ngspice", "osdi", "psp103.osdi"),
                 ("ihp-sg13g2", "libs.tech", "ngspice", "osdi", "psp103_nqs.osdi"))

# ----------------------------------------------------------------------
# Transient timing
# ----------------------------------------------------------------------

STEP                 = 10e-12
EDGE_START           = 1e-9
EDGE                 = 100e-12
FLIP_TIME            = 5e-9
TAIL                 = 0.5e-9
SWEEP_STEPS          = 720
RAIL_BAND            = 0.1
NEWTON_STEPS         = 500
GMIN                 = 1e-14
SHUNT                = 1e14

# Flip transients let the truncation error set the step (trtol 0.3,
# against ngspice's default of 7), so the quiet stretches around a flip
# take few steps. The largest step is held to 50 ps because a slow flip
# creeps against its keeper for up to 2.6 ns. At 500 ps such flips crossed
# up to 36 ps early, and at 50 ps every flip stayed within 7 ps of a run
# at a fixed 10 ps step.
TRUNCATION_TOLERANCE = 0.3
LARGEST_STEP         = 50e-12
FLIP_OPTIONS         = f"trtol={TRUNCATION_TOLERANCE:g}"

KINDS = ("flip to 0", "flip to 1", "hold of 1", "hold of 0")

# ----------------------------------------------------------------------
# Cells with keepers
# ----------------------------------------------------------------------
# A vector is written "A=1 B=0". fall vectors turn on a stack that pulls
# the storage node low, rise vectors one that pulls it high, and hold
# vectors leave both off so that only the keeper holds the node.
#
# pull_down and pull_up list every conducting path of the stacks in the
# same form, and each vector is checked against them before a run: a
# flip turns on exactly one path, of its own direction, and a hold none
# in either stored state. A path may read the node's own output, which
# the sweep forces to the old or stored state. A path that reads another
# rail's output needs that output in every vector of the node, where a
# source holds it.
#
# A flip's transient starts from fall_start or rise_start, one vector a
# flip, or else from the first vector of the other direction.


@dataclasses.dataclass(frozen=True)
class StorageNode:
    name: str
    output: str
    fall: tuple
    rise: tuple
    hold: tuple
    pull_down: tuple
    pull_up: tuple
    fall_start: tuple = ()
    rise_start: tuple = ()


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    supply: str
    ground: str
    nodes: tuple


CELLS = {
    "C2": Cell("C2", "VDD", "VSS", (
        StorageNode("n", "Y",
                    fall=("A=1 B=1",),
                    rise=("A=0 B=0",),
                    hold=("A=1 B=0", "A=0 B=1"),
                    pull_down=("A=1 B=1",),
                    pull_up=("A=0 B=0",)),
    )),
    "LEDRLAT": Cell("LEDRLAT", "VDD", "VSS", (
        StorageNode("m0", "Q0",
                    fall=("D1=1 D0=1 S=1", "D1=0 D0=1 S=0"),
                    rise=("D1=1 D0=0 S=0", "D1=0 D0=0 S=1"),
                    hold=("D1=0 D0=0 S=0", "D1=1 D0=1 S=0", "D1=1 D0=0 S=1", "D1=0 D0=1 S=1"),
                    pull_down=("D1=1 S=1 D0=1", "S=0 D0=1 D1=0"),
                    pull_up=("D1=1 D0=0 S=0", "D0=0 S=1 D1=0")),
        StorageNode("m1", "Q1",
                    fall=("D1=1 D0=1 S=1", "D1=1 D0=0 S=0"),
                    rise=("D1=0 D0=1 S=0", "D1=0 D0=0 S=1"),
                    hold=("D1=0 D0=0 S=0", "D1=1 D0=1 S=0", "D1=1 D0=0 S=1", "D1=0 D0=1 S=1"),
                    pull_down=("D0=1 S=1 D1=1", "S=0 D1=1 D0=0"),
                    pull_up=("D0=1 D1=0 S=0", "D1=0 S=1 D0=0")),
    )),
    # Each flip of LEDRENC starts from the hold state that one edge of P
    # or RN leaves, so the other rail stays where the cell keeps it.
    "LEDRENC": Cell("LEDRENC", "VDD", "VSS", (
        StorageNode("m1", "Z1",
                    fall=("RN=1 D=1 P=1 Z0=0", "RN=1 D=1 P=0 Z0=1"),
                    rise=("RN=1 D=0 P=1 Z0=1", "RN=1 D=0 P=0 Z0=0", "RN=0 D=1 P=0 Z0=1"),
                    hold=("RN=1 D=1 P=0 Z0=0", "RN=1 D=1 P=1 Z0=1", "RN=1 D=0 P=1 Z0=0", "RN=1 D=0 P=0 Z0=1"),
                    pull_down=("RN=1 D=1 Z1=0 P=1 Z0=0", "RN=1 D=1 Z1=0 P=0 Z0=1"),
                    pull_up=("D=0 Z1=1 P=1 Z0=1", "D=0 Z1=1 P=0 Z0=0", "RN=0"),
                    fall_start=("RN=1 D=1 P=0 Z0=0", "RN=1 D=1 P=1 Z0=1"),
                    rise_start=("RN=1 D=0 P=0 Z0=1", "RN=1 D=0 P=1 Z0=0", "RN=1 D=1 P=0 Z0=1")),
        StorageNode("m0", "Z0",
                    fall=("RN=1 D=1 P=0 Z1=1", "RN=1 D=0 P=1 Z1=0", "RN=0 D=1 P=0 Z1=0"),
                    rise=("RN=1 D=1 P=1 Z1=1", "RN=1 D=0 P=0 Z1=0"),
                    hold=("RN=1 D=1 P=0 Z1=0", "RN=1 D=1 P=1 Z1=0", "RN=1 D=0 P=0 Z1=1", "RN=1 D=0 P=1 Z1=1"),
                    pull_down=("Z0=0 D=1 Z1=1 P=0", "Z0=0 D=0 Z1=0 P=1", "RN=0"),
                    pull_up=("RN=1 Z0=1 D=1 Z1=1 P=1", "RN=1 Z0=1 D=0 Z1=0 P=0"),
                    fall_start=("RN=1 D=1 P=1 Z1=1", "RN=1 D=0 P=0 Z1=0", "RN=1 D=1 P=0 Z1=0"),
                    rise_start=("RN=1 D=1 P=0 Z1=1", "RN=1 D=0 P=1 Z1=0")),
    )),
    # A flip of LEDRXOR starts from the hold state one A wire away, where
    # the half of its stack at the storage node already conducts. The last
    # wire turns on the half at the rail, so the flip also discharges or
    # charges the midpoint that the first half ties to the node.
    "LEDRXOR": Cell("LEDRXOR", "VDD", "VSS", (
        StorageNode("m1", "Z1",
                    fall=("A1=1 A0=1 B1=0 B0=0", "A1=1 A0=0 B1=0 B0=1", "A1=0 A0=1 B1=1 B0=0", "A1=0 A0=0 B1=1 B0=1"),
                    rise=("A1=0 A0=0 B1=0 B0=0", "A1=0 A0=1 B1=0 B0=1", "A1=1 A0=0 B1=1 B0=0", "A1=1 A0=1 B1=1 B0=1"),
                    hold=("A1=1 A0=0 B1=0 B0=0", "A1=0 A0=1 B1=0 B0=0", "A1=0 A0=0 B1=1 B0=0", "A1=0 A0=0 B1=0 B0=1",
                          "A1=0 A0=1 B1=1 B0=1", "A1=1 A0=0 B1=1 B0=1", "A1=1 A0=1 B1=0 B0=1", "A1=1 A0=1 B1=1 B0=0"),
                    pull_down=("A1=1 B1=0 A0=1 B0=0", "A1=1 B1=0 A0=0 B0=1", "A1=0 B1=1 A0=1 B0=0", "A1=0 B1=1 A0=0 B0=1"),
                    pull_up=("A1=0 B1=0 A0=0 B0=0", "A1=0 B1=0 A0=1 B0=1", "A1=1 B1=1 A0=0 B0=0", "A1=1 B1=1 A0=1 B0=1"),
                    fall_start=("A1=1 A0=0 B1=0 B0=0", "A1=1 A0=1 B1=0 B0=1", "A1=0 A0=0 B1=1 B0=0", "A1=0 A0=1 B1=1 B0=1"),
                    rise_start=("A1=0 A0=1 B1=0 B0=0", "A1=0 A0=0 B1=0 B0=1", "A1=1 A0=1 B1=1 B0=0", "A1=1 A0=0 B1=1 B0=1")),
        StorageNode("m0", "Z0",
                    fall=("A1=1 A0=1 B1=0 B0=0", "A1=0 A0=1 B1=0 B0=1", "A1=1 A0=0 B1=1 B0=0", "A1=0 A0=0 B1=1 B0=1"),
                    rise=("A1=0 A0=0 B1=0 B0=0", "A1=1 A0=0 B1=0 B0=1", "A1=0 A0=1 B1=1 B0=0", "A1=1 A0=1 B1=1 B0=1"),
                    hold=("A1=1 A0=0 B1=0 B0=0", "A1=0 A0=1 B1=0 B0=0", "A1=0 A0=0 B1=1 B0=0", "A1=0 A0=0 B1=0 B0=1",
                          "A1=0 A0=1 B1=1 B0=1", "A1=1 A0=0 B1=1 B0=1", "A1=1 A0=1 B1=0 B0=1", "A1=1 A0=1 B1=1 B0=0"),
                    pull_down=("A0=1 B1=0 A1=1 B0=0", "A0=1 B1=0 A1=0 B0=1", "A0=0 B1=1 A1=1 B0=0", "A0=0 B1=1 A1=0 B0=1"),
                    pull_up=("A0=0 B1=0 A1=0 B0=0", "A0=0 B1=0 A1=1 B0=1", "A0=1 B1=1 A1=0 B0=0", "A0=1 B1=1 A1=1 B0=1"),
                    fall_start=("A1=0 A0=1 B1=0 B0=0", "A1=1 A0=1 B1=0 B0=1", "A1=0 A0=0 B1=1 B0=0", "A1=1 A0=0 B1=1 B0=1"),
                    rise_start=("A1=1 A0=0 B1=0 B0=0", "A1=0 A0=0 B1=0 B0=1", "A1=1 A0=1 B1=1 B0=0", "A1=0 A0=1 B1=1 B0=1")),
    )),
    # A term flip of LEDRLATR starts one S edge before it, and a reset flip
    # from RN high with a term of the other direction on. T is set against
    # each term flip and D1 D0 S against each reset flip, so that a leaking
    # cut device lowers the margin.
    "LEDRLATR": Cell("LEDRLATR", "VDD", "VSS", (
        StorageNode("m0", "Q0",
                    fall=("D1=1 D0=1 S=1 RN=1 T1=0 T0=0", "D1=0 D0=1 S=0 RN=1 T1=0 T0=0", "D1=1 D0=0 S=0 RN=0 T1=1 T0=1"),
                    rise=("D1=1 D0=0 S=0 RN=1 T1=1 T0=1", "D1=0 D0=0 S=1 RN=1 T1=1 T0=1", "D1=1 D0=1 S=1 RN=0 T1=0 T0=0"),
                    hold=("D1=0 D0=0 S=0 RN=1 T1=0 T0=0", "D1=1 D0=1 S=0 RN=1 T1=0 T0=0", "D1=1 D0=0 S=1 RN=1 T1=0 T0=0", "D1=0 D0=1 S=1 RN=1 T1=0 T0=0",
                          "D1=0 D0=0 S=0 RN=1 T1=1 T0=1", "D1=1 D0=1 S=0 RN=1 T1=1 T0=1", "D1=1 D0=0 S=1 RN=1 T1=1 T0=1", "D1=0 D0=1 S=1 RN=1 T1=1 T0=1"),
                    pull_down=("RN=1 D1=1 S=1 D0=1", "RN=1 S=0 D0=1 D1=0", "T0=1 RN=0"),
                    pull_up=("RN=1 D1=1 D0=0 S=0", "RN=1 D0=0 S=1 D1=0", "T0=0 RN=0"),
                    fall_start=("D1=1 D0=1 S=0 RN=1 T1=0 T0=0", "D1=0 D0=1 S=1 RN=1 T1=0 T0=0", "D1=1 D0=0 S=0 RN=1 T1=1 T0=1"),
                    rise_start=("D1=1 D0=0 S=1 RN=1 T1=1 T0=1", "D1=0 D0=0 S=0 RN=1 T1=1 T0=1", "D1=1 D0=1 S=1 RN=1 T1=0 T0=0")),
        StorageNode("m1", "Q1",
                    fall=("D1=1 D0=1 S=1 RN=1 T1=0 T0=0", "D1=1 D0=0 S=0 RN=1 T1=0 T0=0", "D1=0 D0=1 S=0 RN=0 T1=1 T0=1"),
                    rise=("D1=0 D0=1 S=0 RN=1 T1=1 T0=1", "D1=0 D0=0 S=1 RN=1 T1=1 T0=1", "D1=1 D0=1 S=1 RN=0 T1=0 T0=0"),
                    hold=("D1=0 D0=0 S=0 RN=1 T1=0 T0=0", "D1=1 D0=1 S=0 RN=1 T1=0 T0=0", "D1=1 D0=0 S=1 RN=1 T1=0 T0=0", "D1=0 D0=1 S=1 RN=1 T1=0 T0=0",
                          "D1=0 D0=0 S=0 RN=1 T1=1 T0=1", "D1=1 D0=1 S=0 RN=1 T1=1 T0=1", "D1=1 D0=0 S=1 RN=1 T1=1 T0=1", "D1=0 D0=1 S=1 RN=1 T1=1 T0=1"),
                    pull_down=("RN=1 D0=1 S=1 D1=1", "RN=1 S=0 D1=1 D0=0", "T1=1 RN=0"),
                    pull_up=("RN=1 D0=1 D1=0 S=0", "RN=1 D1=0 S=1 D0=0", "T1=0 RN=0"),
                    fall_start=("D1=1 D0=1 S=0 RN=1 T1=0 T0=0", "D1=1 D0=0 S=1 RN=1 T1=0 T0=0", "D1=0 D0=1 S=0 RN=1 T1=1 T0=1"),
                    rise_start=("D1=0 D0=1 S=1 RN=1 T1=1 T0=1", "D1=0 D0=0 S=0 RN=1 T1=1 T0=1", "D1=1 D0=1 S=1 RN=1 T1=0 T0=0")),
    )),
}


class SweepError(Exception):
    pass


def parse_vector(text):
    levels = {}
    for word in text.split():
        port, _, level = word.partition("=")
        if level not in ("0", "1"):
            raise SweepError(f"vector '{text}': level of {port} is not 0 or 1")
        if port.lower() in levels:
            raise SweepError(f"vector '{text}': {port} given twice")
        levels[port.lower()] = int(level)
    if not levels:
        raise SweepError("empty vector")
    return levels


def cell_ports(cell):
    ports = {cell.supply.lower(), cell.ground.lower()}
    for node in cell.nodes:
        ports.add(node.output.lower())
        for text in (*node.fall, *node.rise, *node.hold, *node.pull_down, *node.pull_up, *node.fall_start, *node.rise_start):
            ports.update(parse_vector(text))
    return ports


def flip_starts(node):
    """The vector that each fall and each rise transient starts from."""
    falls = node.fall_start or (node.rise[0],) * len(node.fall)
    rises = node.rise_start or (node.fall[0],) * len(node.rise)
    return falls, rises


def conducting(paths, levels):
    return [path for path in paths if all(levels[port] == level for port, level in parse_vector(path).items())]


def check_vectors(cell):
    """Every vector against the node's paths, in the state the sweep forces."""
    for node in cell.nodes:
        output = node.output.lower()
        if not node.fall or not node.rise or not node.hold:
            raise SweepError(f"{cell.name} {node.name}: needs fall, rise and hold vectors")
        if not node.pull_down or not node.pull_up:
            raise SweepError(f"{cell.name} {node.name}: needs its pull-down and pull-up paths")
        for name, starts, flips in (("fall_start", node.fall_start, node.fall), ("rise_start", node.rise_start, node.rise)):
            if starts and len(starts) != len(flips):
                raise SweepError(f"{cell.name} {node.name}: {len(starts)} vectors in {name} for {len(flips)} flips")
        read = set().union(*(parse_vector(path) for path in (*node.pull_down, *node.pull_up))) - {output}

        def state(vector, stored):
            levels = parse_vector(vector)
            where = f"{cell.name} {node.name} vector '{vector}'"
            if output in levels:
                raise SweepError(f"{where} sets {node.output}, which the sweep forces")
            unset = sorted(read - set(levels))
            if unset:
                raise SweepError(f"{where} leaves {', '.join(unset)} unset, which the paths read")
            levels[output] = 1 - stored
            return levels, where

        falls, rises = flip_starts(node)
        for direction, vectors, starts, stored, own, other in (("fall", node.fall, falls, 1, node.pull_down, node.pull_up),
                                                               ("rise", node.rise, rises, 0, node.pull_up, node.pull_down)):
            for vector, start in zip(vectors, starts):
                levels, where = state(vector, stored)
                if len(conducting(own, levels)) != 1:
                    raise SweepError(f"{where} turns on {len(conducting(own, levels))} {direction} paths, not exactly one")
                if conducting(other, levels):
                    raise SweepError(f"{where} also turns on the opposing path '{conducting(other, levels)[0]}'")
                levels, where = state(start, stored)
                if conducting(own, levels):
                    raise SweepError(f"{where}, the start of a {direction}, already turns on '{conducting(own, levels)[0]}'")
        for vector in node.hold:
            for stored in (1, 0):
                levels, where = state(vector, stored)
                if conducting((*node.pull_down, *node.pull_up), levels):
                    raise SweepError(f"{where} holds with '{conducting((*node.pull_down, *node.pull_up), levels)[0]}' on (node at {stored})")

# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

TOP_CARDS   = (".global", ".param", ".model", ".func", ".csparam")
PATH_CARDS  = (".include", ".inc", ".lib")
NODE_COUNTS = {"m": 4, "q": 3, "j": 3, "z": 3, "e": 4, "g": 4}


@dataclasses.dataclass
class Subcircuit:
    ports: list
    header: str
    body: list


def logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise SweepError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return [(number, line) for number, line in lines if line.strip() and not line.lstrip().startswith("*")]


def element_nodes(line):
    words = [word for word in re.sub(r"\s*=\s*", "=", line.split(";")[0]).split() if "=" not in word]
    letter = words[0][0].lower()
    if letter == "x":
        return words[1:-1]
    return words[1:1 + NODE_COUNTS.get(letter, 2)]


def read_netlist(path, cell_name):
    """Split a netlist into the cell's subcircuit and the cards it needs."""
    if not os.path.isfile(path):
        raise SweepError(f"netlist {path} does not exist")
    with open(path, errors="replace") as file:
        lines = logical_lines(file.read(), path)

    target, others, cards = None, [], []
    block, depth = None, 0
    for number, line in lines:
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if len(words) < 2:
                raise SweepError(f"{path}:{number}: .subckt without a name")
            if depth == 0:
                block = (number, words, [])
            else:
                block[2].append(line)
            depth += 1
            continue
        if card == ".ends":
            if depth == 0:
                raise SweepError(f"{path}:{number}: .ends without .subckt")
            depth -= 1
            if depth:
                block[2].append(line)
                continue
            start, header, body = block
            if header[1].lower() == cell_name.lower():
                if target is not None:
                    raise SweepError(f"{path}:{number}: subcircuit {cell_name} defined twice")
                target = Subcircuit([word for word in header[2:] if "=" not in word], " ".join(word for word in header[2:] if "=" in word), body)
            else:
                others.append("\n".join([" ".join(header), *body, ".ends"]))
            block = None
            continue
        if depth:
            block[2].append(line)
        elif card in TOP_CARDS:
            cards.append(line)
        elif card in PATH_CARDS and len(words) >= 2:
            where = words[1].strip("'\"")
            if not os.path.isabs(where):
                where = os.path.join(os.path.dirname(os.path.abspath(path)), where)
            cards.append(" ".join([words[0], f"'{where}'", *words[2:]]))
        elif card == ".end":
            continue
        else:
            raise SweepError(f"{path}:{number}: unparsed line outside a subcircuit: {line.strip()[:80]}")
    if depth:
        raise SweepError(f"{path}: .subckt {block[1][1]} (line {block[0]}) has no .ends")
    if target is None:
        raise SweepError(f"{path}: no .subckt {cell_name}")
    return target, others, cards


def probe_netlist(path, cell):
    """The cell's body in a subcircuit that also exposes the storage nodes."""
    check_vectors(cell)
    target, others, cards = read_netlist(path, cell.name)
    lowered = [port.lower() for port in target.ports]
    missing = sorted(port for port in cell_ports(cell) if port.lower() not in lowered)
    if missing:
        raise SweepError(f"{path}: subcircuit {cell.name} has no port {', '.join(missing)}")

    used, depth = set(), 0
    for line in target.body:
        card = line.split()[0].lower()
        depth += card == ".subckt"
        depth -= card == ".ends"
        if depth == 0 and not card.startswith("."):
            used.update(node.lower() for node in element_nodes(line))
    for node in cell.nodes:
        if node.name.lower() not in used:
            raise SweepError(f"{path}: storage node '{node.name}' not found in subcircuit {cell.name}")

    extra = [node.name for node in cell.nodes if node.name.lower() not in lowered]
    header = " ".join([f".subckt {cell.name}_probe", *target.ports, *extra, target.header]).rstrip()
    text = [f"* {cell.name} from {os.path.abspath(path)}, storage nodes as ports", *cards, *others, header, *target.body, f".ends {cell.name}_probe", ""]
    return "\n".join(text), target.ports + extra

# ----------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Corner:
    process: str
    supply: float
    temperature: int

    @property
    def label(self):
        return f"{self.process} {self.supply:.1f} V {self.temperature} C"

    @property
    def folder(self):
        return f"{self.process}_{self.supply:.1f}V_{self.temperature}C"


@dataclasses.dataclass(frozen=True)
class Probe:
    tag: str
    node: str
    kind: str
    vector: str


def corners():
    return [Corner(process, supply, temperature) for process in PROCESSES for supply in SUPPLIES for temperature in TEMPERATURES]


def instance(tag, cell, ports, nets):
    wired = []
    for port in ports:
        key = port.lower()
        wired.append(nets.get(key, f"{tag}_{key}"))
    return f"x{tag} {' '.join(wired)} {cell.name}_probe"


def level_net(level):
    return "vdd" if level else "0"


def fixed_nets(cell, vector):
    nets = {cell.supply.lower(): "vdd", cell.ground.lower(): "0"}
    nets.update({port.lower(): level_net(level) for port, level in parse_vector(vector).items()})
    return nets


def flip_window():
    start = EDGE_START + EDGE / 2
    return start, EDGE_START + FLIP_TIME


def deck(cell, corner, library, tag, title, body, control, options=""):
    """One instance a deck: several in one circuit can stall Newton at -40 C."""
    # At -40 C the off stacks of LEDRENC leave nodes that almost nothing
    # ties, and ngspice's direct Newton and default gmin stepping fail
    # there or fall back to a transient op that settles the wrong state.
    # gmin stepping from the start, with SHUNT from every node to ground,
    # converges them; its 36 fA at 3.6 V is far below any keeper current.
    lines = [f"* {title} of {cell.name} at {corner.label}",
             f".lib '{library}' mos_{corner.process}",
             ".include 'probe.spice'",
             f".temp {corner.temperature}",
             f".option itl1={NEWTON_STEPS} noopiter gmin={GMIN:g} rshunt={SHUNT:g} {options}".rstrip(),
             "",
             "* supplies",
             f"vsupply vdd 0 {corner.supply:g}",
             "",
             *body,
             "",
             ".control",
             *control,
             ".endc",
             ".end",
             ""]
    # Batch-mode ngspice measures only the last of several dot analyses
    # and drops the others silently, so every deck runs from a control
    # block and names each figure that it must print.
    expected = {line.split()[2].lower() for line in control if line.startswith("meas ")}
    expected |= {line.split()[1].lower() for line in control if line.startswith("print ")}
    return f"{tag}.sp", "\n".join(lines), expected


def write_decks(cell, ports, corner, library):
    """Each probe's own deck, as (name, text, expected), and the probes."""
    supply = corner.supply
    middle = supply / 2
    decks, probes = [], []

    # output inverter threshold
    for node in cell.nodes:
        tag = f"vtc_{node.name}"
        nets = fixed_nets(cell, node.hold[0]) | {node.name.lower(): "sweep"}
        body = ["* storage node forced by the sweep",
                "vsweep sweep 0 0",
                instance(tag, cell, ports, nets),
                f"b{tag} {tag}_difference 0 v=v({tag}_{node.output.lower()})-v(sweep)"]
        control = [f"dc vsweep 0 {supply:g} {supply / SWEEP_STEPS:g}",
                   f"meas dc threshold_{node.name.lower()} when v({tag}_difference)=0"]
        decks.append(deck(cell, corner, library, tag, "output inverter threshold", body, control))

    # stack and keeper levels
    # Every stored state is forced by a source and never set by .nodeset,
    # which gmin stepping, source stepping and the transient op drop, so
    # each operating point here is the only one.
    for probe, nets, title in level_probes(cell):
        body = [f"* {title}", instance(probe.tag, cell, ports, nets)]
        control = ["op", f"let {probe.tag} = v({probe.tag}_{probe.node.lower()})", f"print {probe.tag}"]
        decks.append(deck(cell, corner, library, probe.tag, probe.kind, body, control))
        probes.append(probe)

    # flip transients
    for probe, sources, held, output, edge in flip_probes(cell):
        tag = probe.tag
        nets = {cell.supply.lower(): "vdd", cell.ground.lower(): "0"}
        body = ["* inputs switch from the old state, held by .ic until the start"]
        for port, (first, last) in sources.items():
            nets[port] = f"{tag}_{port}"
            body.append(f"v{tag}_{port} {tag}_{port} 0 pwl({ramp(supply, first, last)})")
        body.append(instance(tag, cell, ports, nets))
        body.append(f".ic v({tag}_{probe.node.lower()})={supply * held:g} v({tag}_{output})={supply * (1 - held):g}")
        control = [flip_tran(), *flip_measures(tag, f"v({tag}_{output})", middle, edge)]
        decks.append(deck(cell, corner, library, tag, probe.kind, body, control, FLIP_OPTIONS))
        probes.append(probe)
    return decks, probes


def level_probes(cell):
    """Each level probe, the nets of its ports and its title."""
    found = []
    for node in cell.nodes:
        levels = [("flip to 0", "f0", node.fall, 0, "stack against a fully-on keeper, output forced to the old state"),
                  ("flip to 1", "f1", node.rise, 1, "stack against a fully-on keeper, output forced to the old state"),
                  ("hold of 1", "h1", node.hold, 0, "keeper against leakage, stacks off, output forced to the stored state"),
                  ("hold of 0", "h0", node.hold, 1, "keeper against leakage, stacks off, output forced to the stored state")]
        for kind, prefix, vectors, output, title in levels:
            for index, vector in enumerate(vectors):
                probe = Probe(f"{prefix}_{node.name}_{index}", node.name, kind, vector)
                found.append((probe, fixed_nets(cell, vector) | {node.output.lower(): level_net(output)}, title))
    return found


def flip_probes(cell):
    """Each flip probe, the first and last level of each input it drives,
    the stored level that .ic holds, its output and the output's edge."""
    found = []
    for node in cell.nodes:
        falls, rises = flip_starts(node)
        for kind, vectors, starts, edge in (("flip to 0", node.fall, falls, "rise"), ("flip to 1", node.rise, rises, "fall")):
            held = 1 if kind == "flip to 0" else 0
            for index, (vector, before) in enumerate(zip(vectors, starts)):
                old, new = parse_vector(before), parse_vector(vector)
                sources = {port.lower(): (old.get(port, new.get(port)), new.get(port, old.get(port))) for port in sorted(set(old) | set(new))}
                probe = Probe(f"t{kind[-1]}_{node.name}_{index}", node.name, kind, vector)
                found.append((probe, sources, held, node.output.lower(), edge))
    return found


def ramp(supply, first, last):
    first, last = supply * first, supply * last
    return f"0 {first:g} {EDGE_START:g} {first:g} {EDGE_START + EDGE:g} {last:g}"


def flip_stop():
    return flip_window()[1] + TAIL


def flip_tran():
    return f"tran {STEP:g} {flip_stop():g} 0 {LARGEST_STEP:g}"


def flip_measures(tag, output, middle, edge):
    end = flip_window()[1]
    return [f"meas tran {tag}_before find {output} at={EDGE_START:g}",
            f"meas tran {tag}_cross when {output}={middle:g} {edge}=1",
            f"meas tran {tag}_after find {output} at={end:g}"]

# ----------------------------------------------------------------------
# Shared decks
# ----------------------------------------------------------------------
# Reading the kit's models and setting up the cell's devices cost more
# than most of the operating points that follow, so the probes that wire
# the cell alike share one deck. Sources take the place of the rails at
# the driven ports and are set anew before each analysis, which ngspice
# starts afresh: gmin stepping clears the solution and the device states.


@dataclasses.dataclass(frozen=True)
class Batch:
    name: str
    text: str
    expected: frozenset
    singles: tuple = ()


def write_batches(cell, ports, corner, library):
    """The shared decks, each with the probes' own decks to fall back on,
    the threshold decks on their own, and the probes."""
    decks, probes = write_decks(cell, ports, corner, library)
    singles = {name[:-3]: (name, text, expected) for name, text, expected in decks}
    batches = [Batch(name, text, frozenset(expected)) for name, text, expected in decks if name.startswith("vtc_")]
    supply = corner.supply
    rails = {cell.supply.lower(), cell.ground.lower()}

    # levels, one deck for each set of driven ports
    groups = {}
    for probe, nets, _ in level_probes(cell):
        levels = tuple(sorted((port, int(net == "vdd")) for port, net in nets.items() if port not in rails))
        groups.setdefault(tuple(port for port, _ in levels), {}).setdefault(levels, []).append(probe)
    for number, settings in enumerate(groups.values()):
        first = next(iter(settings))
        body = ["* driven ports, set before each operating point"]
        body += [f"vop_{port} op_{port} 0 {supply * level:g}" for port, level in first]
        body.append(instance("op", cell, ports, {cell.supply.lower(): "vdd", cell.ground.lower(): "0"}))
        control = []
        for levels, members in settings.items():
            control += level_control(levels, supply)
            for probe in members:
                control += [f"let {probe.tag} = v(op_{probe.node.lower()})", f"print {probe.tag}"]
        name, text, expected = deck(cell, corner, library, f"levels_{number}", "stack and keeper levels", body, control)
        batches.append(shared(name, text, expected, [singles[probe.tag] for group in settings.values() for probe in group]))

    # flips, one deck for each node, direction and set of driven inputs
    groups = {}
    for probe, sources, held, output, edge in flip_probes(cell):
        groups.setdefault((probe.node, probe.kind, tuple(sources)), []).append((probe, sources, held, output, edge))
    for (node, kind, driven), members in groups.items():
        _, sources, held, output, _ = members[0]
        body = ["* inputs switch from the old state, held by .ic until the start"]
        body += [f"vrun_{port} run_{port} 0 pwl({ramp(supply, *sources[port])})" for port in driven]
        body.append(instance("run", cell, ports, {cell.supply.lower(): "vdd", cell.ground.lower(): "0"}))
        body.append(f".ic v(run_{node.lower()})={supply * held:g} v(run_{output})={supply * (1 - held):g}")
        control = []
        for probe, sources, _, _, edge in members:
            control += flip_control(sources, supply)
            control += flip_measures(probe.tag, f"v(run_{output})", supply / 2, edge)
        name, text, expected = deck(cell, corner, library, f"flips_{len(batches)}", kind, body, control, FLIP_OPTIONS)
        batches.append(shared(name, text, expected, [singles[probe.tag] for probe, *_ in members]))
    return batches, probes


def shared(name, text, expected, members):
    """A shared deck, or the probe's own deck when it would hold one probe."""
    if len(members) == 1:
        return Batch(members[0][0], members[0][1], frozenset(members[0][2]))
    return Batch(name, text, frozenset(expected), tuple(members))


# A failed analysis leaves the last plot current, where a later let or
# meas would read the previous probe's figures, so each analysis starts
# by destroying every plot.


def level_control(levels, supply):
    return ["destroy all", *(f"alter vop_{port} dc = {supply * level:g}" for port, level in levels), "op"]


def flip_control(sources, supply):
    return ["destroy all",
            *(f"alter @vrun_{port}[pwl] = [ {ramp(supply, first, last)} ]" for port, (first, last) in sources.items()),
            flip_tran()]


def write_spiceinit(folder, pdk_root):
    lines = ["set num_threads=1"]
    lines += [f"osdi '{os.path.join(pdk_root, *parts)}'" for parts in OSDI_FILES]
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write("\n".join(lines) + "\n")

# ----------------------------------------------------------------------
# Running and reading
# ----------------------------------------------------------------------


@dataclasses.dataclass
class Point:
    corner: Corner
    folder: str
    threshold: float = 0.0
    margins: dict = dataclasses.field(default_factory=dict)
    worst: dict = dataclasses.field(default_factory=dict)
    delays: dict = dataclasses.field(default_factory=dict)
    flips: dict = dataclasses.field(default_factory=dict)
    misses: list = dataclasses.field(default_factory=list)
    fallbacks: list = dataclasses.field(default_factory=list)
    error: str = ""
    seconds: float = 0.0
    wall: float = 0.0
    runs: int = 0

    @property
    def passed(self):
        return not self.error and not self.misses


MEASURE_LINE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.I)


def read_measures(text, expected):
    values = {}
    for line in text.splitlines():
        found = MEASURE_LINE.match(line)
        if found and found.group(1).lower() in expected:
            name = found.group(1).lower()
            if name in values:
                raise SweepError(f"measurement {name} printed twice")
            values[name] = float(found.group(2))
    return values


OP_LOST = "operating point could not be simulated"


@dataclasses.dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str
    seconds: float


def run_ngspice(folder, name):
    """ngspice on one deck, its output kept beside it, and its processor time."""
    stem = os.path.splitext(name)[0]
    out, err = os.path.join(folder, f"{stem}.out"), os.path.join(folder, f"{stem}.err")
    with open(out, "w") as stdout, open(err, "w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(out, errors="replace") as stdout, open(err, errors="replace") as stderr:
        return Run(process.returncode, stdout.read(), stderr.read(), usage.ru_utime + usage.ru_stime)


def simulate_deck(folder, name, text, point=None):
    with open(os.path.join(folder, name), "w") as file:
        file.write(text)
    result = run_ngspice(folder, name)
    if point is not None:
        point.seconds += result.seconds
        point.runs += 1
    return result


def read_run(result, name, expected, temperature):
    # A crossing that never comes is a miss that evaluate() explains
    # from the output level, so only its own error line is let through.
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) and not re.match(r"\s*Error: measure\s+t[01]_\w+_cross\s+when\(WHEN\) : out of interval$", line)]
    if result.returncode != 0:
        raise SweepError(f"ngspice exited {result.returncode} on {name}" + (f": {errors[0][:120]}" if errors else ""))
    if errors:
        raise SweepError(f"ngspice on {name}: {errors[0][:120]}")
    temperatures = re.findall(r"analysis at TEMP = ([-\d.]+)", result.stdout)
    if not temperatures or any(abs(float(value) - temperature) > 1e-6 for value in temperatures):
        raise SweepError(f"ngspice ran {name} at TEMP {temperatures or 'unknown'}, not {temperature}")
    return read_measures(result.stdout, expected)


def run_deck(folder, name, text, expected, temperature, point=None):
    result = simulate_deck(folder, name, text, point)

    # On LEDRLATR's extracted netlist a few flip decks lose their operating
    # point when gmin stepping comes first and all its fallbacks fail, at
    # one corner or another, while ngspice's direct Newton finds it. Such a
    # deck runs once more with direct Newton first, in a deck of its own.
    if result.returncode != 0 and OP_LOST in result.stdout + result.stderr and " noopiter " in text:
        name = os.path.splitext(name)[0] + "_newton.sp"
        result = simulate_deck(folder, name, text.replace(" noopiter ", " ", 1), point)
    return read_run(result, name, expected, temperature)


def run_batch(folder, batch, temperature, point=None):
    """A shared deck's figures; when it fails or leaves out a figure other
    than a crossing, its probes run again in their own decks."""
    if not batch.singles:
        return run_deck(folder, batch.name, batch.text, batch.expected, temperature, point)
    result = simulate_deck(folder, batch.name, batch.text, point)
    try:
        values = read_run(result, batch.name, batch.expected, temperature)
        absent = sorted(name for name in batch.expected if name not in values and not name.endswith("_cross"))
        if absent:
            raise SweepError(f"{len(absent)} figures missing, first {absent[0]}")
        return values
    except SweepError as error:
        if point is not None:
            point.fallbacks.append(f"{batch.name} ran as single decks: {error}")
    values = {}
    for name, text, expected in batch.singles:
        values.update(run_deck(folder, name, text, expected, temperature, point))
    return values


def run_corner(cell, probe_text, ports, corner, out, pdk_root):
    folder = os.path.join(out, cell.name, corner.folder)
    point = Point(corner, folder)
    try:
        os.makedirs(folder, exist_ok=True)
        for name in os.listdir(folder):
            if name.endswith((".sp", ".out", ".err")) or name == "margins.txt":
                os.remove(os.path.join(folder, name))
        write_spiceinit(folder, pdk_root)
        with open(os.path.join(folder, "probe.spice"), "w") as file:
            file.write(probe_text)

        batches, probes = write_batches(cell, ports, corner, os.path.join(pdk_root, *MODEL_LIBRARY))
        values = {}
        for batch in batches:
            values.update(run_batch(folder, batch, corner.temperature, point))
        evaluate(point, cell, probes, values)
        write_margins(point, probes)
    except (SweepError, OSError) as error:
        point.error = f"{error} (run folder {folder})"
    return point


def measure(values, name, low=None, high=None):
    if name not in values:
        raise SweepError(f"measurement {name} missing")
    value = values[name]
    if (low is not None and value < low) or (high is not None and value > high):
        raise SweepError(f"measurement {name} = {value:g} outside {low:g} to {high:g}")
    return value


def evaluate(point, cell, probes, values):
    supply = point.corner.supply
    start, end = flip_window()
    stop = flip_stop()
    thresholds = {node.name: measure(values, f"threshold_{node.name.lower()}", 0.0, supply) for node in cell.nodes}
    point.threshold = min(thresholds.values())

    for probe in probes:
        threshold = thresholds[probe.node]
        if probe.tag.startswith("t"):
            before = measure(values, f"{probe.tag}_before")
            after = measure(values, f"{probe.tag}_after")
            rises = probe.kind == "flip to 0"
            old, new = (0.0, supply) if rises else (supply, 0.0)
            where = f"{probe.node} {probe.kind} ({probe.vector})"
            if abs(before - old) > RAIL_BAND * supply:
                point.misses.append(f"{where}: output {before:.3f} V before the edge, not the old state")
            elif f"{probe.tag}_cross" not in values:
                if abs(after - new) <= RAIL_BAND * supply:
                    raise SweepError(f"measurement {probe.tag}_cross missing although the output went from {before:.3f} to {after:.3f} V")
                point.misses.append(f"{where}: output never crossed mid-supply, {after:.3f} V {FLIP_TIME * 1e9:g} ns after the edge")
            else:
                cross = measure(values, f"{probe.tag}_cross", 0.0, stop)
                if not start < cross <= end:
                    point.misses.append(f"{where}: output crossed at {cross * 1e9:.3f} ns, outside {start * 1e9:.3f} to {end * 1e9:.3f} ns")
                elif abs(after - new) > RAIL_BAND * supply:
                    point.misses.append(f"{where}: output {after:.3f} V {FLIP_TIME * 1e9:g} ns after the edge, not the new state")
                else:
                    point.flips[probe.tag] = cross - start
                    point.delays[probe.kind] = max(point.delays.get(probe.kind, 0.0), cross - start)
            continue

        level = measure(values, probe.tag, -0.5, supply + 0.5)
        margin = {"flip to 0": threshold - level, "flip to 1": level - threshold,
                  "hold of 1": level - threshold, "hold of 0": threshold - level}[probe.kind]
        point.margins[probe.tag] = margin
        if probe.kind not in point.worst or margin < point.worst[probe.kind][0]:
            point.worst[probe.kind] = (margin, probe)
        if margin <= 0:
            point.misses.append(f"{probe.node} {probe.kind} ({probe.vector}): margin {margin:+.3f} V")

    absent = [kind for kind in KINDS if kind not in point.worst]
    if absent:
        raise SweepError(f"no probe of {', '.join(absent)}")


def write_margins(point, probes):
    lines = [f"# keeper margins at {point.corner.label}, threshold {point.threshold:.4f} V"]
    for probe in probes:
        if probe.tag in point.margins:
            lines.append(f"{probe.tag:<12} {probe.node:<6} {probe.kind:<10} {probe.vector:<16} {point.margins[probe.tag]:+.4f}")
    with open(os.path.join(point.folder, "margins.txt"), "w") as file:
        file.write("\n".join(lines) + "\n")

# ----------------------------------------------------------------------
# Reporting
# ----------------------------------------------------------------------


def worst_point(points, kind):
    """The finished point with the least margin of one kind; the first in order on a tie."""
    chosen = None
    for point in points:
        if point.error or kind not in point.worst:
            continue
        if chosen is None or point.worst[kind][0] < chosen.worst[kind][0]:
            chosen = point
    return chosen


def report(cell, path, points):
    print(f"keeper sweep of {cell.name} from {path}")
    print("margins in V of the storage node against the output inverter's threshold (DC):")
    print("  flip to 0  threshold - node, pull-down stack on, output forced low, keeper pulling high")
    print("  flip to 1  node - threshold, pull-up stack on, output forced high, keeper pulling low")
    print("  hold of 1  node - threshold, stacks off, output forced low, keeper against leakage, worst hold vector")
    print("  hold of 0  threshold - node, the same with the node low")
    print(f"delays in ps from the input edge to the output at mid-supply, which it must reach within {FLIP_TIME * 1e9:g} ns of the edge")
    print()

    header = f"{'process':<8}{'supply':>7}{'temp':>7}{'thresh':>9}{'flip 0':>9}{'flip 1':>9}{'hold 1':>9}{'hold 0':>9}{'t flip 0':>10}{'t flip 1':>10}  verdict"
    print(header)
    print("-" * len(header))
    for point in points:
        corner = point.corner
        start = f"{corner.process:<8}{corner.supply:>5.1f} V{corner.temperature:>5} C"
        if point.error:
            print(f"{start}  FAIL  {point.error}")
            continue
        margins = "".join(f"{point.worst[kind][0]:>9.3f}" for kind in KINDS)
        delays = "".join(f"{point.delays[kind] * 1e12:>10.0f}" if kind in point.delays else f"{'-':>10}" for kind in ("flip to 0", "flip to 1"))
        print(f"{start}{point.threshold:>9.3f}{margins}{delays}  {'PASS' if point.passed else 'MISS'}")
        for miss in point.misses:
            print(f"{'':<22}miss: {miss}")
        for fallback in point.fallbacks:
            print(f"{'':<22}note: {fallback}")
    print()

    print("worst margins:")
    for kind in KINDS:
        point = worst_point(points, kind)
        if point is None:
            print(f"  {kind:<10}  none, no run finished")
            continue
        margin, probe = point.worst[kind]
        print(f"  {kind:<10} {margin:>8.3f} V  at {point.corner.label:<18} node {probe.node}, {probe.vector}")
    print()

    print(f"processor time {sum(point.seconds for point in points):.1f} s in {sum(point.runs for point in points)} ngspice runs")
    failed = [point for point in points if point.error]
    missed = [point for point in points if not point.error and point.misses]
    if failed:
        print(f"keeper sweep {cell.name}: FAIL, {len(failed)} of {len(points)} runs failed, {len(missed)} missed")
        return 2
    if missed:
        print(f"keeper sweep {cell.name}: MISS at {len(missed)} of {len(points)} points")
        return 1
    print(f"keeper sweep {cell.name}: PASS at all {len(points)} points")
    return 0

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------


def find_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    for parts in (MODEL_LIBRARY, *OSDI_FILES):
        path = os.path.join(pdk_root, *parts)
        if not os.path.isfile(path):
            raise SweepError(f"kit file {path} is missing (PDK_ROOT={pdk_root})")
    return os.path.abspath(pdk_root)


def probe_count(cell):
    return sum(1 + 2 * (len(node.fall) + len(node.rise) + len(node.hold)) for node in cell.nodes)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Flip and hold margins of cells' keepers over 20 corner points.")
    parser.add_argument("netlists", nargs="+", help="each cell's schematic or extracted netlist")
    parser.add_argument("--cell", action="append", help="the cell of each netlist, in the same order (default C2)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="parallel ngspice runs (default: the processors it may use)")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "keeper_sweep"), help="run folders (default build/keeper_sweep)")
    options = parser.parse_intermixed_args(arguments)
    names = options.cell or ["C2"]

    try:
        if len(names) != len(options.netlists):
            raise SweepError(f"{len(options.netlists)} netlists for {len(names)} cells: give one --cell for each netlist")
        twice = sorted(name for name in set(names) if names.count(name) > 1)
        if twice:
            raise SweepError(f"cell {twice[0]} given twice")
        if options.workers < 1:
            raise SweepError("--workers must be at least 1")
        pdk_root = find_kit()
        if shutil.which("ngspice") is None:
            raise SweepError("ngspice is not on PATH")
    except SweepError as error:
        print(f"keeper_sweep: {error}", file=sys.stderr)
        for name in names:
            print(f"keeper sweep {name}: FAIL, nothing simulated")
        return 2

    sweeps, status = [], 0
    for name, netlist in zip(names, options.netlists):
        try:
            if name not in CELLS:
                raise SweepError(f"no keeper table for cell '{name}' (known: {', '.join(sorted(CELLS))})")
            probe_text, ports = probe_netlist(netlist, CELLS[name])
            sweeps.append((CELLS[name], netlist, probe_text, ports))
        except SweepError as error:
            print(f"keeper_sweep: {error}", file=sys.stderr)
            print(f"keeper sweep {name}: FAIL, nothing simulated")
            status = 2

    # every cell's corners in one pool, the cells with the most probes first
    out = os.path.abspath(options.out)
    slots = jobserver.Slots(options.workers)

    def sweep_corner(cell, probe_text, ports, corner):
        with slots.slot():
            began = time.monotonic()
            point = run_corner(cell, probe_text, ports, corner, out, pdk_root)
            point.wall = time.monotonic() - began
            return point

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        jobs = {}
        for cell, _, probe_text, ports in sorted(sweeps, key=lambda sweep: -probe_count(sweep[0])):
            jobs[cell.name] = [pool.submit(sweep_corner, cell, probe_text, ports, corner) for corner in corners()]
        every = []
        for cell, netlist, _, _ in sweeps:
            points = [job.result() for job in jobs[cell.name]]
            every.extend(points)
            status = max(status, report(cell, os.path.abspath(netlist), points))
            print()
    if every:
        try:
            write_times(os.path.join(out, "runs.tsv"), every)
        except OSError as error:
            print(f"keeper_sweep: cannot write the run times: {error}", file=sys.stderr)
            status = max(status, 2)
    return status


def write_times(path, points):
    """One line a corner's runs, which follow one another: folder, wall and processor seconds, the longest first."""
    with open(path, "w") as file:
        for point in sorted(points, key=lambda point: -point.seconds):
            file.write(f"{point.folder}\t{point.wall:.2f}\t{point.seconds:.2f}\n")


if __name__ == "__main__":
    sys.exit(main())
