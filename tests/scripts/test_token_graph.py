# ======================================================================
# test_token_graph.py
# Cycle ratios, specify delays and the ledr_ser8 graph
# ======================================================================
import importlib.util
import os
import re
import subprocess
import sys
import unittest

from common import ROOT

sys.path.insert(0, os.path.join(ROOT, "blocks"))
from token_graph import Arcs, Graph, GraphError, max_cycle_ratio, read_specify  # noqa: E402

GENERATE = os.path.join(ROOT, "blocks", "ledr_ser8", "generate.py")
spec = importlib.util.spec_from_file_location("generate", GENERATE)
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def case(name):
    return os.path.join(ROOT, "tests", "cases", f"token_graph_{name}.v")


def graph(edges):
    """The nodes in the order the edges first name them, then the edges."""
    result = Graph()
    for source, target, _, _ in edges:
        for name in (source, target):
            if name not in result.nodes:
                result.node(name)
    for edge in edges:
        result.edge(*edge)
    return result


def orders(slower, other):
    """Both cycles, each first, each with its edges forward and reversed."""
    for first, second in ((slower, other), (other, slower)):
        yield first + second
        yield list(reversed(first + second))


# ----------------------------------------------------------------------
# Hand-calculated graphs
# ----------------------------------------------------------------------

class HandGraphs(unittest.TestCase):
    def assertSlowest(self, edges, slower, expected):
        ratio, cycle = max_cycle_ratio(graph(edges))
        self.assertAlmostEqual(ratio, expected, places=9)
        self.assertEqual(sorted(cycle), sorted(slower))

    def test_two_node_cycle(self):
        edges = [("a", "b", 1.0, 0), ("b", "a", 2.0, 1)]
        self.assertSlowest(edges, edges, 3.0)

    def test_ring_of_four_with_two_tokens(self):
        edges = [("a", "b", 1.0, 1), ("b", "c", 2.0, 0), ("c", "d", 3.0, 1), ("d", "a", 4.0, 0)]
        self.assertSlowest(edges, edges, 5.0)

    def test_slower_of_two_cycles_sharing_a_node(self):
        slower = [("hub", "a", 2.0, 0), ("a", "hub", 2.0, 1)]
        other = [("hub", "b", 1.0, 0), ("b", "c", 1.0, 0), ("c", "hub", 1.5, 1)]
        for edges in orders(slower, other):
            with self.subTest(edges=edges):
                self.assertSlowest(edges, slower, 4.0)

    def test_parallel_edge_of_less_delay_is_left_out(self):
        slower = [("a", "b", 2.5, 0), ("b", "a", 1.0, 1)]
        other = [("a", "b", 2.0, 0)]
        for edges in orders(slower, other):
            with self.subTest(edges=edges):
                self.assertSlowest(edges, slower, 3.5)

    def test_ratio_decides_not_delay(self):
        # 9 ns over three tokens against 4 ns over one
        many = [("hub", "a", 3.0, 1), ("a", "b", 3.0, 1), ("b", "hub", 3.0, 1)]
        few = [("hub", "c", 2.0, 0), ("c", "hub", 2.0, 1)]
        for edges in orders(few, many):
            with self.subTest(edges=edges):
                self.assertSlowest(edges, few, 4.0)

    def test_just_past(self):
        slower = [("hub", "a", 2.0, 0), ("a", "hub", 2.001, 1)]
        other = [("hub", "b", 2.0, 0), ("b", "hub", 2.0, 1)]
        for edges in orders(slower, other):
            with self.subTest(edges=edges):
                self.assertSlowest(edges, slower, 4.001)


class GraphRefusals(unittest.TestCase):
    def test_cycle_without_a_token(self):
        edges = [("a", "b", 1.0, 1), ("b", "a", 1.0, 0), ("b", "c", 1.0, 0), ("c", "b", 1.0, 0)]
        with self.assertRaisesRegex(GraphError, "no token"):
            max_cycle_ratio(graph(edges))

    def test_cycle_without_a_token_or_delay(self):
        edges = [("a", "b", 1.0, 1), ("b", "a", 1.0, 0), ("c", "d", 0.0, 0), ("d", "c", 0.0, 0)]
        with self.assertRaisesRegex(GraphError, "no token"):
            max_cycle_ratio(graph(edges))

    def test_edge_to_an_unknown_node(self):
        result = graph([("a", "b", 1.0, 1)])
        with self.assertRaisesRegex(GraphError, "no node c"):
            result.edge("b", "c", 1.0, 0)

    def test_node_given_twice(self):
        result = Graph()
        result.node("a")
        with self.assertRaisesRegex(GraphError, "twice"):
            result.node("a")

    def test_negative_delay(self):
        result = graph([("a", "b", 1.0, 1)])
        with self.assertRaisesRegex(GraphError, "negative"):
            result.edge("b", "a", -0.1, 0)

    def test_graph_without_an_edge(self):
        result = Graph()
        result.node("a")
        with self.assertRaisesRegex(GraphError, "no edge"):
            max_cycle_ratio(result)

    def test_graph_without_a_cycle(self):
        with self.assertRaisesRegex(GraphError, "no cycle"):
            max_cycle_ratio(graph([("a", "b", 1.0, 1), ("b", "c", 1.0, 0), ("a", "c", 2.0, 1)]))


# ----------------------------------------------------------------------
# Specify blocks and arcs
# ----------------------------------------------------------------------

class SpecifyReading(unittest.TestCase):
    def test_conditional_and_plain_paths(self):
        # the comment before the block names the keyword and holds a =>
        self.assertEqual(read_specify(case("model")), {"A": [0.3, 0.25, 0.45], "B": [0.5, 0.2, 0.1], "S": [0.7, 0.6]})

    def test_every_cell_model_has_a_path(self):
        for cell in ("BUF_X2", "C2", "INV_X1", "LEDRENC", "LEDRLAT", "LEDRLATR", "LEDRXOR", "XOR2"):
            with self.subTest(cell=cell):
                self.assertTrue(read_specify(generate.model_path(cell)))

    def assertRefused(self, name, message):
        with self.assertRaisesRegex(GraphError, message):
            read_specify(case(name))

    def test_garbled_path(self):
        self.assertRefused("garbled", "cannot read the path")

    def test_delay_not_a_number(self):
        self.assertRefused("word", "not a number")

    def test_zero_delay(self):
        self.assertRefused("zero", "not above zero")

    def test_model_without_a_specify_block(self):
        self.assertRefused("no_specify", "no specify block")

    def test_empty_specify_block(self):
        self.assertRefused("empty_specify", "holds no path")

    def test_missing_file(self):
        self.assertRefused("missing", "cannot read")


class ArcDelays(unittest.TestCase):
    def setUp(self):
        self.arcs = Arcs(case)

    def test_slowest_and_fastest_of_a_pin_group(self):
        self.assertEqual(self.arcs.delays("model", ("A",)), (0.25, 0.45))
        self.assertEqual(self.arcs.delays("model", ("A", "B")), (0.1, 0.5))
        self.assertEqual(self.arcs.delays("model", ("S",)), (0.6, 0.7))

    def test_pin_the_model_lacks(self):
        with self.assertRaisesRegex(GraphError, "no path from C"):
            self.arcs.delays("model", ("A", "C"))


# ----------------------------------------------------------------------
# ledr_ser8 graph
# ----------------------------------------------------------------------

RING = re.compile(r"(ring\d+|tap[67][a-z]|fork_out|fork_taps|tap7_ack|feedback)(_done)?")

# stage0_done drives the fork's B pin
SCRAMBLER_LOOP = (("ring1", "scrambler", "LEDRXOR", ("B1", "B0")),
                  ("scrambler", "stage0", "LEDRLATR", ("D1", "D0")),
                  ("stage0", "stage0_done", "XOR2", ("A", "B")),
                  ("stage0_done", "fork_out", "C2", ("B",)),
                  ("fork_out", "ring1", "LEDRLATR", ("S",)))

# latch loops through the forks, the feedback XOR and the ports
JOIN_LOOPS = (("ring1", "ring2", "ring2_done", "fork_out"),
              ("ring1", "scrambler", "stage0", "stage0_done", "fork_out"),
              ("tap6a", "feedback", "ring1", "ring1_done"),
              ("tap7c", "feedback", "ring1", "ring1_done", "tap7_ack"),
              ("ring9", "tap6a", "tap6a_done", "fork_taps"),
              ("ring9", "tap7a", "tap7a_done", "fork_taps"),
              ("source_loop", "encoder", "scrambler", "stage0", "stage0_done", "drdy_drive"),
              ("stage7", "stage7_done", *(f"dph_delay{k}" for k in range(generate.DPH_DELAY)),
               "dph_drive", "ack_drive"))


def slowest_in_model(cell, pins):
    """The largest path delay from the pins, read apart from token_graph."""
    with open(os.path.join(ROOT, "cells", cell, f"{cell}.v")) as stream:
        text = stream.read()
    values = []
    for pin in pins:
        found = re.findall(rf"\({pin} [+-]?=> \w+\) = \(([^)]*)\);", text)
        if not found:
            raise AssertionError(f"{cell} has no path from {pin}")
        values.extend(float(value) for group in found for value in group.split(","))
    return max(values)


def latch_pairs(chain, tap6, tap7):
    """Each latch with the next, where the next one's completion selects it."""
    names = [f"ring{k + 1}" for k in range(len(chain))]
    near = [f"tap6{chr(97 + k)}" for k in range(len(tap6))]
    far = [f"tap7{chr(97 + k)}" for k in range(len(tap7))]
    stages = [f"stage{k}" for k in range(generate.PIPELINE)]
    return [pair for group in (names[1:], near, far, stages) for pair in zip(group, group[1:])]


class Ser8Graph(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.arcs = Arcs(generate.model_path)
        cls.committed = (generate.CHAIN, generate.TAP6, generate.TAP7)
        cls.graph = generate.build(arcs=cls.arcs).graph
        cls.ratio, cls.cycle = max_cycle_ratio(cls.graph)

    def edges(self, graph):
        return {(source, target): (delay, tokens) for source, target, delay, tokens in graph.edges}

    def test_ratio_printed_by_the_graph_command(self):
        run = subprocess.run([sys.executable, GENERATE, "graph"], capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(run.returncode, 0, run.stderr)
        *rows, last = run.stdout.splitlines()
        found = re.fullmatch(r"cycle ratio (\d+\.\d{3}) ns: (.*)", last)
        self.assertIsNotNone(found, last)
        self.assertAlmostEqual(float(found.group(1)), self.ratio, delta=0.0005)
        self.assertEqual(found.group(2), generate.describe(self.cycle))
        printed = [(source, target, round(float(delay), 3), int(tokens))
                   for source, target, delay, tokens in (row.split() for row in rows)]
        self.assertEqual(printed, [(source, target, round(delay, 3), tokens)
                                   for source, target, delay, tokens in self.graph.edges])

    def test_committed_netlist_is_the_generated_one(self):
        with open(os.path.join(ROOT, "blocks", "ledr_ser8", "ledr_ser8.v")) as stream:
            self.assertEqual(stream.read(), generate.verilog(generate.build(arcs=self.arcs)))

    def test_tokens_are_zero_or_one(self):
        self.assertEqual({tokens for _, _, _, tokens in self.graph.edges}, {0, 1})

    def test_each_latch_and_the_next_hold_one_token(self):
        for ring in (self.committed, generate.layout(0, 0, 0), generate.layout(3, 2, 4)):
            edges = self.edges(generate.build(*ring, arcs=self.arcs).graph)
            for latch, following in latch_pairs(*ring):
                with self.subTest(ring=ring, latch=latch):
                    data = edges[(latch, following)][1]
                    select = edges[(f"{following}_done", latch)][1]
                    self.assertEqual(data + select, 1)
                    self.assertEqual(edges[(following, f"{following}_done")][1], 0)

    def test_join_loops_hold_one_token(self):
        edges = self.edges(self.graph)
        for loop in JOIN_LOOPS:
            with self.subTest(loop=loop):
                self.assertEqual(sum(edges[step][1] for step in zip(loop, loop[1:] + loop[:1])), 1)

    def test_critical_cycle_leaves_the_ring(self):
        names = {source for source, _, _, _ in self.cycle}
        self.assertFalse(all(RING.fullmatch(name) for name in names), names)
        self.assertTrue({"scrambler", "stage0"} & names, names)

    def test_ring_without_bubbles_is_ring_bound(self):
        graph = generate.build(*generate.layout(0, 0, 0), arcs=self.arcs).graph
        _, cycle = max_cycle_ratio(graph)
        names = {source for source, _, _, _ in cycle}
        self.assertTrue(all(RING.fullmatch(name) for name in names), names)

    def test_scrambler_loop_by_hand(self):
        edges = self.edges(self.graph)
        total = 0.0
        for source, target, cell, pins in SCRAMBLER_LOOP:
            delay = slowest_in_model(cell, pins)
            with self.subTest(edge=(source, target)):
                self.assertAlmostEqual(edges[(source, target)][0], delay, places=9)
            total += delay
        self.assertEqual(sum(edges[(source, target)][1] for source, target, _, _ in SCRAMBLER_LOOP), 1)
        self.assertAlmostEqual(self.ratio, total, delta=1e-6)
        self.assertEqual(sorted((source, target) for source, target, _, _ in self.cycle),
                         sorted((source, target) for source, target, _, _ in SCRAMBLER_LOOP))


if __name__ == "__main__":
    unittest.main()
