# ======================================================================
# generate.py
# ledr_ser8 netlist and token graph from one description
# ======================================================================
# Run from anywhere:
#   python3 blocks/ledr_ser8/generate.py verilog blocks/ledr_ser8/ledr_ser8.v
#   python3 blocks/ledr_ser8/generate.py derive     ring length against the bit time
#   python3 blocks/ledr_ser8/generate.py graph      every edge with its tokens at reset
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))

from token_graph import Arcs, Graph, GraphError, max_cycle_ratio  # noqa: E402

# ----------------------------------------------------------------------
# Sequence and ring layout
# ----------------------------------------------------------------------

# s[-7] .. s[-1]; s[n] = s[n-6] ^ s[n-7]
SEED = (1, 0, 1, 1, 0, 0, 1)

# the value index that each chain stage holds at reset, ring1 first; ring1
# and ring2 both hold s[0] so that the fork join after ring1 sees equal
# phases, and the repeated values further on are the chain's bubbles
CHAIN = (0, 0, -1, -1, -2, -3, -4, -5, -6)

# the taps: tap6 holds s[-6] for the feedback XOR's A input, and the
# further branch holds s[-6] and then s[-7] for its B input
TAP6 = (-6,)
TAP7 = (-6, -7, -7)

PIPELINE = 8
DPH_DELAY = 4


def value(n):
    values = list(SEED)
    while len(values) < n + 8:
        values.append(values[-6] ^ values[-7])
    return values[n + 7]


def phase(n):
    """ODD (1) for s[0], so the scrambler sees an ODD token during reset."""
    return 1 if n % 2 == 0 else 0


def token(n):
    return value(n), value(n) ^ phase(n)


def spread_chain(bubbles):
    """The chain with the given number of extra bubbles, spread over the
    six values behind s[0]."""
    counts = {n: 1 for n in range(-1, -7, -1)}
    order = (-1, -3, -5, -2, -4, -6)
    for k in range(bubbles):
        counts[order[k % 6]] += 1
    chain = [0, 0]
    for n in range(-1, -7, -1):
        chain.extend([n] * counts[n])
    return tuple(chain)


# ----------------------------------------------------------------------
# Block description
# ----------------------------------------------------------------------

class Block:
    """Instances for the netlist and events for the token graph, built
    side by side. Every event node knows its phase at reset."""

    def __init__(self, arcs, delay_kind):
        self.arcs = arcs
        self.pick = 1 if delay_kind == "slowest" else 0
        self.instances = []
        self.graph = Graph()
        self.phase = {}
        self.links = []
        self.place_comment = None

    def delay(self, cell, pins):
        return self.arcs.delays(cell, pins)[self.pick] if self.arcs else 0.0

    def event(self, name, phase_at_reset):
        self.graph.node(name)
        self.phase[name] = phase_at_reset

    def link(self, source, target, delay, select=False, inverted=False):
        self.links.append((source, target, delay, select, inverted))

    def finish(self):
        """An edge holds a token when the target has not yet answered the
        source's last event: for data, while their phases differ; for a
        select, while they are equal."""
        for source, target, delay, select, inverted in self.links:
            for name in (source, target):
                if name not in self.phase:
                    raise GraphError(f"edge {source} -> {target}: no event {name}")
            seen = self.phase[source] ^ inverted ^ select
            self.graph.edge(source, target, delay, int(seen != self.phase[target]))
        return self

    def place(self, cell, name, pins, comment=None):
        comment = comment or self.place_comment
        self.place_comment = None
        self.instances.append((cell, name, pins, comment))


def pair(name):
    return f"{name}_q1", f"{name}_q0"


def build(chain=CHAIN, tap6=TAP6, tap7=TAP7, arcs=None, delay_kind="slowest"):
    block = Block(arcs, delay_kind)
    tie = {1: "tie_hi", 0: "tie_lo"}
    # the scrambler's token during reset: the encoder's 01 and ring1's s[0],
    # both ODD, give state s[0], ODD
    stage0 = (value(0), value(0) ^ 1)
    ring_phase = phase(0)

    block.place("TIEHL", "ties", {"HI": "tie_hi", "LO": "tie_lo"}, "reset tokens")

    def latch(cell, name, data, select, n=None, held=None):
        """A LEDRLAT or LEDRLATR stage with its completion XOR2, holding
        s[n] or the token held at reset."""
        d1, d0 = pair(data)
        q1, q0 = pair(name)
        pins = {"D1": d1, "D0": d0, "S": f"{select}_y"}
        if cell == "LEDRLATR":
            bits = token(n) if n is not None else held
            pins.update({"RN": "RST_N", "T1": tie[bits[0]], "T0": tie[bits[1]]})
            block.event(name, bits[0] ^ bits[1])
        else:
            block.event(name, held)
        pins.update({"Q1": q1, "Q0": q0})
        block.place(cell, name, pins)
        block.place("XOR2", f"{name}_done", {"A": q1, "B": q0, "Y": f"{name}_done_y"})
        block.event(f"{name}_done", block.phase[name])
        block.link(name, f"{name}_done", block.delay("XOR2", ("A", "B")))

    def data_edge(source, target, cell, inverted=False):
        extra = block.delay("INV_X1", ("A",)) if inverted else 0.0
        block.link(source, target, block.delay(cell, ("D1", "D0")) + extra, inverted=inverted)

    def select_edge(source, target, cell):
        block.link(source, target, block.delay(cell, ("S",)), select=True)

    def gate(cell, name, inputs, output_phase, pins, comment=None):
        block.place(cell, name, pins, comment)
        block.event(name, output_phase)
        for source, input_pins in inputs:
            block.link(source, name, block.delay(cell, input_pins), inverted=cell.startswith("INV"))

    # ------------------------------------------------------------------
    # Source and scrambler
    # ------------------------------------------------------------------

    # DPIN follows !DRDY outside the block; the source loop's inverter is
    # an event of the graph
    block.event("source_loop", ring_phase ^ 1)
    block.place("LEDRENC", "encoder", {"D": "DIN", "P": "DPIN", "RN": "RST_N",
                                       "Z1": "encoder_q1", "Z0": "encoder_q0"}, "source and scrambler")
    block.event("encoder", 1)
    block.link("source_loop", "encoder", block.delay("LEDRENC", ("P",)))

    block.place("LEDRXOR", "scrambler", {"A1": "encoder_q1", "A0": "encoder_q0", "B1": "ring1_q1",
                                         "B0": "ring1_q0", "Z1": "scrambler_q1", "Z0": "scrambler_q0"})
    block.event("scrambler", 1)

    # ------------------------------------------------------------------
    # LFSR ring
    # ------------------------------------------------------------------

    names = [f"ring{k + 1}" for k in range(len(chain))]
    near = [f"tap6{chr(97 + k)}" for k in range(len(tap6))]
    far = [f"tap7{chr(97 + k)}" for k in range(len(tap7))]
    block.place("LEDRXOR", "feedback", {"A1": f"{near[-1]}_q1", "A0": f"{near[-1]}_q0", "B1": f"{far[-1]}_q1",
                                        "B0": "tap7_rail_y", "Z1": "feedback_q1", "Z0": "feedback_q0"},
                "LFSR ring: s[n] = s[n-6] ^ s[n-7]")
    block.event("feedback", phase(0))
    selects = ["fork_out"] + [f"{name}_done" for name in names[2:]] + ["fork_taps"]
    sources = ["feedback"] + names[:-1]
    for name, source, select, n in zip(names, sources, selects, chain):
        latch("LEDRLATR", name, source, select, n=n)
    rings = list(zip(names, sources, selects))

    # each branch: its first latch fed by the chain's end, its last
    # acknowledged by ring1, which takes the feedback XOR's output
    for branch, values, last_select in ((near, tap6, "ring1_done"), (far, tap7, "tap7_ack")):
        for k, (name, n) in enumerate(zip(branch, values)):
            source = branch[k - 1] if k else names[-1]
            select = f"{branch[k + 1]}_done" if k + 1 < len(branch) else last_select
            latch("LEDRLATR", name, source, select, n=n)
            rings.append((name, source, select))

    # the further branch's token is one phase step behind, so its Z0 rail
    # and its acknowledge are both inverted
    block.place("INV_X1", "tap7_rail", {"A": f"{far[-1]}_q0", "Y": "tap7_rail_y"},
                "s[n-7] is one phase step behind: its Z0 rail and its acknowledge are inverted")
    gate("INV_X1", "tap7_ack", [("ring1_done", ("A",))], block.phase["ring1_done"] ^ 1,
         {"A": "ring1_done_y", "Y": "tap7_ack_y"})

    # forks: ring1 feeds the scrambler and ring2, the chain's end both taps
    gate("C2", "fork_out", [("ring2_done", ("A",)), ("stage0_done", ("B",))], ring_phase,
         {"A": "ring2_done_y", "B": "stage0_done_y", "Y": "fork_out_y"},
         comment="forks: ring1 feeds ring2 and the scrambler, the chain's end both taps")
    gate("C2", "fork_taps", [(f"{near[0]}_done", ("A",)), (f"{far[0]}_done", ("B",))], block.phase[near[0]],
         {"A": f"{near[0]}_done_y", "B": f"{far[0]}_done_y", "Y": "fork_taps_y"})

    # ------------------------------------------------------------------
    # Pipeline
    # ------------------------------------------------------------------

    stages = [f"stage{k}" for k in range(PIPELINE)]
    block.place_comment = "pipeline: stage0 resets to the scrambler's token during reset"
    latch("LEDRLATR", "stage0", "scrambler", "stage1_done", held=stage0)
    for k in range(1, PIPELINE):
        select = f"stage{k + 1}_done" if k + 1 < PIPELINE else "ack_drive"
        latch("LEDRLAT", stages[k], stages[k - 1], select, held=block.phase["stage0"])

    # ------------------------------------------------------------------
    # Port drivers
    # ------------------------------------------------------------------

    gate("BUF_X2", "drdy_drive", [("stage0_done", ("A",))], ring_phase,
         {"A": "stage0_done_y", "X": "DRDY"}, comment="port drivers; DPH trails DOUT by its setup time")
    block.link("drdy_drive", "source_loop", block.delay("INV_X1", ("A",)), inverted=True)
    last = stages[-1]
    block.place("INV_X1", "z1_drive0", {"A": f"{last}_q1", "Y": "z1_n"})
    block.place("INV_X4", "z1_drive1", {"A": "z1_n", "Y": "Z1"})
    block.place("INV_X4", "dout_drive", {"A": "z1_n", "Y": "DOUT"})
    block.place("INV_X1", "z0_drive0", {"A": f"{last}_q0", "Y": "z0_n"})
    block.place("INV_X4", "z0_drive1", {"A": "z0_n", "Y": "Z0"})

    # DPH trails DOUT: the phase through two inverter pairs and a buffer,
    # against DOUT's one inverter pair
    previous, level = f"{last}_done", block.phase[f"{last}_done"]
    for k in range(DPH_DELAY):
        name = f"dph_delay{k}"
        level ^= 1
        gate("INV_X1", name, [(previous, ("A",))], level, {"A": f"{previous}_y", "Y": f"{name}_y"})
        previous = name
    gate("BUF_X2", "dph_drive", [(previous, ("A",))], level, {"A": f"{previous}_y", "X": "DPH"})
    gate("BUF_X2", "ack_drive", [("dph_drive", ("A",))], level, {"A": "ACK", "X": "ack_drive_y"})

    # ------------------------------------------------------------------
    # Data and select edges
    # ------------------------------------------------------------------

    block.link("encoder", "scrambler", block.delay("LEDRXOR", ("A1", "A0")))
    block.link("ring1", "scrambler", block.delay("LEDRXOR", ("B1", "B0")))
    block.link(near[-1], "feedback", block.delay("LEDRXOR", ("A1", "A0")))
    block.link(far[-1], "feedback", block.delay("LEDRXOR", ("B1", "B0")) + block.delay("INV_X1", ("A",)),
               inverted=True)
    for name, source, select in rings:
        data_edge(source, name, "LEDRLATR")
        select_edge(select, name, "LEDRLATR")
    data_edge("scrambler", "stage0", "LEDRLATR")
    select_edge("stage1_done", "stage0", "LEDRLATR")
    for k in range(1, PIPELINE):
        data_edge(stages[k - 1], stages[k], "LEDRLAT")
        select_edge(f"stage{k + 1}_done" if k + 1 < PIPELINE else "ack_drive", stages[k], "LEDRLAT")
    return block.finish()


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

PORTS = (("RST_N", "input"), ("DIN", "input"), ("DPIN", "input"), ("DRDY", "output"),
         ("Z1", "output"), ("Z0", "output"), ("DOUT", "output"), ("DPH", "output"), ("ACK", "input"))


def verilog(block, chain=CHAIN, tap6=TAP6, tap7=TAP7):
    port_names = {name for name, _ in PORTS}
    nets = []
    for _, _, pins, _ in block.instances:
        for net in pins.values():
            if net not in port_names and net not in nets:
                nets.append(net)
    lines = [
        "// ======================================================================",
        "// ledr_ser8.v",
        "// Scrambled LEDR serial link with a PRBS7 ring",
        "// ======================================================================",
        "// Written by blocks/ledr_ser8/generate.py; edit the generator, not this file.",
        "// Reset tokens: chain " + " ".join(f"s[{n}]" for n in chain) + ",",
        "// tap6 " + " ".join(f"s[{n}]" for n in tap6) + ", tap7 " + " ".join(f"s[{n}]" for n in tap7)
        + "; seed s[-7..-1] = " + " ".join(str(bit) for bit in SEED) + ".",
        f"module ledr_ser8 ({', '.join(name for name, _ in PORTS)});",
    ]
    for name, direction in PORTS:
        lines.append(f"    {direction:<6} {name};")
    lines.append("")
    for start in range(0, len(nets), 6):
        lines.append("    wire " + ", ".join(nets[start:start + 6]) + ";")
    cell_width = max(len(cell) for cell, _, _, _ in block.instances)
    for cell, name, pins, comment in block.instances:
        if comment:
            lines.append("")
            lines.append(f"    // {comment}")
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"    {cell:<{cell_width}} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Derivation
# ----------------------------------------------------------------------

def model_path(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}.v")


def layout(chain_bubbles, near_bubbles, far_bubbles):
    """A ring with extra bubbles in the chain and in each branch."""
    return (spread_chain(chain_bubbles), TAP6 + (TAP6[-1],) * near_bubbles,
            TAP7[:1] + TAP7[-1:] * (1 + far_bubbles))


def ring_latches(chain, tap6, tap7):
    return len(chain) + len(tap6) + len(tap7)


def ratio(ring, kind, arcs):
    return max_cycle_ratio(build(*ring, arcs=arcs, delay_kind=kind).graph)


def derive(most=9):
    """For each ring size, the split of its bubbles with the shortest bit
    time at the slowest arcs."""
    arcs = Arcs(model_path)
    rows = []
    for extra in range(most + 1):
        best = None
        for chain_bubbles in range(extra + 1):
            for near_bubbles in range(extra - chain_bubbles + 1):
                ring = layout(chain_bubbles, near_bubbles, extra - chain_bubbles - near_bubbles)
                slowest, cycle = ratio(ring, "slowest", arcs)
                if best is None or slowest < best[1] - 1e-9:
                    best = (ring, slowest, cycle)
        ring, slowest, cycle = best
        fastest, _ = ratio(ring, "fastest", arcs)
        rows.append((ring_latches(*ring), ring, slowest, fastest, cycle))
    return rows


def describe(cycle):
    """The cycle's events, from the first in name order."""
    names = [step[0] for step in cycle]
    start = names.index(min(names))
    return " ".join(names[start:] + names[:start])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("verilog", "derive", "graph"))
    parser.add_argument("output", nargs="?")
    options = parser.parse_args(arguments)
    try:
        if options.command == "verilog":
            if not options.output:
                parser.error("verilog needs an output file")
            text = verilog(build(arcs=Arcs(model_path)))
            with open(options.output, "w") as stream:
                stream.write(text)
        elif options.command == "derive":
            print(f"{'ring':>4} {'chain':>5} {'tap6':>4} {'tap7':>4} {'slowest (ns)':>12} {'fastest (ns)':>12}"
                  "  critical cycle at the slowest arcs")
            for latches, ring, slowest, fastest, cycle in derive():
                sizes = " ".join(f"{len(part):>4}" for part in ring)
                print(f"{latches:>4}  {sizes} {slowest:>12.3f} {fastest:>12.3f}  {describe(cycle)}")
        else:
            block = build(arcs=Arcs(model_path))
            for source, target, delay, tokens in block.graph.edges:
                print(f"{source:<14} {target:<14} {delay:7.3f} {tokens}")
            value_, cycle = max_cycle_ratio(block.graph)
            print(f"cycle ratio {value_:.3f} ns: {describe(cycle)}")
    except GraphError as error:
        print(f"generate.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
