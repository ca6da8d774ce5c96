# ======================================================================
# token_graph.py
# Timed token graphs and their maximum cycle ratio
# ======================================================================
import re


class GraphError(Exception):
    pass


# ----------------------------------------------------------------------
# Arc delays from the models' specify blocks
# ----------------------------------------------------------------------

PATH = re.compile(r"^\s*(?:if\s*\((?P<condition>[^)]*)\)\s*)?"
                  r"\((?P<input>\w+)\s*[-+]?=>\s*(?P<output>\w+)\)\s*=\s*\((?P<values>[^)]*)\)\s*;\s*$")


def read_specify(path):
    """Every path delay of a model, as {input pin: [delays in ns]}."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise GraphError(f"cannot read {path}: {error.strerror}")
    # the keywords opening a line, as a comment may name them
    start = re.search(r"^\s*specify\b", text, re.M)
    end = re.search(r"^\s*endspecify\b", text[start.end():], re.M) if start else None
    if not end:
        raise GraphError(f"{path}: no specify block")
    delays = {}
    for line in text[start.end():start.end() + end.start()].splitlines():
        if "=>" not in line:
            continue
        match = PATH.match(line)
        if not match:
            raise GraphError(f"{path}: cannot read the path '{line.strip()}'")
        try:
            values = [float(value) for value in match.group("values").split(",")]
        except ValueError:
            raise GraphError(f"{path}: a delay of '{line.strip()}' is not a number")
        if any(value <= 0 for value in values):
            raise GraphError(f"{path}: delay not above zero in '{line.strip()}'")
        delays.setdefault(match.group("input"), []).extend(values)
    if not delays:
        raise GraphError(f"{path}: specify block holds no path")
    return delays


class Arcs:
    """Slowest and fastest delay of a cell from a group of its input pins."""

    def __init__(self, model_path):
        self.model_path = model_path
        self.cells = {}

    def delays(self, cell, pins):
        if cell not in self.cells:
            self.cells[cell] = read_specify(self.model_path(cell))
        table = self.cells[cell]
        values = []
        for pin in pins:
            if pin not in table:
                raise GraphError(f"{cell} has no path from {pin}")
            values.extend(table[pin])
        return min(values), max(values)


# ----------------------------------------------------------------------
# Graph
# ----------------------------------------------------------------------

class Graph:
    """Nodes are events, an edge u -> v carries the delay of v's response
    to u and the tokens on it at reset."""

    def __init__(self):
        self.nodes = []
        self.edges = []

    def node(self, name):
        if name in self.nodes:
            raise GraphError(f"node {name} given twice")
        self.nodes.append(name)

    def edge(self, source, target, delay, tokens):
        for name in (source, target):
            if name not in self.nodes:
                raise GraphError(f"edge {source} -> {target}: no node {name}")
        if delay < 0 or tokens < 0:
            raise GraphError(f"edge {source} -> {target}: negative delay or tokens")
        self.edges.append((source, target, float(delay), int(tokens)))


def _positive_cycle(graph, ratio):
    """A cycle whose delay less ratio times its tokens is above zero, or None
    (Bellman-Ford for the longest path from a virtual source)."""
    index = {name: k for k, name in enumerate(graph.nodes)}
    length = [0.0] * len(graph.nodes)
    parent = [None] * len(graph.nodes)
    changed = None
    for _ in range(len(graph.nodes) + 1):
        changed = None
        for source, target, delay, tokens in graph.edges:
            weight = delay - ratio * tokens
            s, t = index[source], index[target]
            if length[s] + weight > length[t] + 1e-12:
                length[t] = length[s] + weight
                parent[t] = (s, source, target, delay, tokens)
                changed = t
        if changed is None:
            return None

    # walk back far enough to land on the cycle, then collect it
    node = changed
    for _ in range(len(graph.nodes)):
        node = parent[node][0]
    cycle, start = [], node
    while True:
        step = parent[node]
        cycle.append(step[1:])
        node = step[0]
        if node == start:
            break
    cycle.reverse()
    return cycle


def _token_free_cycle(graph):
    """Whether the edges without a token close a cycle, whatever their
    delay (Kahn's algorithm on those edges alone)."""
    inward = {name: 0 for name in graph.nodes}
    outward = {name: [] for name in graph.nodes}
    for source, target, _, tokens in graph.edges:
        if tokens == 0:
            inward[target] += 1
            outward[source].append(target)
    ready = [name for name in graph.nodes if inward[name] == 0]
    removed = 0
    while ready:
        removed += 1
        for target in outward[ready.pop()]:
            inward[target] -= 1
            if inward[target] == 0:
                ready.append(target)
    return removed < len(graph.nodes)


def cycle_ratio(cycle):
    delay = sum(step[2] for step in cycle)
    tokens = sum(step[3] for step in cycle)
    return delay / tokens if tokens else float("inf")


def max_cycle_ratio(graph):
    """The largest summed delay over tokens of any cycle, and that cycle as
    its edges (source, target, delay, tokens)."""
    if not graph.edges:
        raise GraphError("graph has no edge")
    if _token_free_cycle(graph):
        raise GraphError("a cycle holds no token, so the graph deadlocks")
    high = sum(edge[2] for edge in graph.edges) + 1.0
    low = 0.0
    best = _positive_cycle(graph, low)
    if best is None:
        raise GraphError("graph has no cycle with delay")

    # bisect, then take the last cycle found and prove nothing is slower
    for _ in range(100):
        middle = 0.5 * (low + high)
        cycle = _positive_cycle(graph, middle)
        if cycle is None:
            high = middle
        else:
            low, best = middle, cycle
        if high - low < 1e-9:
            break
    ratio = cycle_ratio(best)
    if _positive_cycle(graph, ratio + 1e-7) is not None:
        raise GraphError("cycle ratio search did not converge")
    return ratio, best
