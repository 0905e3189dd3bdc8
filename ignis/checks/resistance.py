"""Wire resistance from a port to the transistor gates on its net, in an extracted rc netlist."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ignis import files

COMMAND = "python -m ignis.checks.resistance"

NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class ResistanceError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Network:
    cell: str
    ports: tuple[str, ...]
    resistors: tuple[tuple[str, str, float], ...]
    transistors: tuple[Transistor, ...]


@dataclass(frozen=True)
class Gate:
    transistor: Transistor
    ohm: float


def value(word: str) -> float:
    """A SPICE number with its scale suffix; any other trailing text is refused."""
    match = NUMBER.match(word)
    if not match:
        raise ValueError(word)
    suffix = word[match.end():].lower()
    if suffix not in SCALES:
        raise ValueError(word)
    return float(match.group(0)) * SCALES[suffix]


def cards(text: str, label: str) -> list[tuple[int, list[str]]]:
    """(line, words) of each card, continuation lines joined and comments left out."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise ResistanceError(f"{label}:{number}: a continuation line opens the netlist")
            found[-1][1].extend(([words[0][1:]] if len(words[0]) > 1 else []) + words[1:])
            continue
        found.append((number, words))
    return found


def parse(text: str, label: str, cell: str | None = None) -> Network:
    """The resistors and transistors of one subcircuit; a card the check cannot read fails it."""
    circuits, current = {}, None
    for number, words in cards(text, label):
        where = f"{label}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ResistanceError(f"{where}: a .subckt card inside another or without a name")
            current = (words[1], tuple(words[2:]), [], [])
            continue
        if keyword == ".ends":
            if current is None:
                raise ResistanceError(f"{where}: .ends without .subckt")
            circuits[current[0]] = Network(current[0], current[1], tuple(current[2]), tuple(current[3]))
            current = None
            continue
        if keyword == ".end" and current is None:
            continue
        if current is None:
            raise ResistanceError(f"{where}: '{words[0]}' outside a subcircuit is not read by this check")

        kind = keyword[0]
        if kind == "r":
            if len(words) < 4 or any("=" not in word for word in words[4:]):
                raise ResistanceError(f"{where}: {words[0]} is not 'R node node value'")
            try:
                ohm = value(words[3])
            except ValueError:
                raise ResistanceError(f"{where}: {words[0]} has the value '{words[3]}', not a number") from None
            if not math.isfinite(ohm) or ohm <= 0:
                raise ResistanceError(f"{where}: {words[0]} is {words[3]} ohm; a wire resistor is positive")
            current[2].append((words[1], words[2], ohm))
        elif kind == "c":
            if len(words) < 4:
                raise ResistanceError(f"{where}: {words[0]} is not 'C node node value'")
        elif kind in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or "fet" not in nodes[4].lower():
                raise ResistanceError(f"{where}: {words[0]} is not a four-terminal transistor")
            drain, gate, source, _, _ = nodes
            current[3].append(Transistor(words[0], drain, gate, source))
        else:
            raise ResistanceError(f"{where}: '{words[0]}' is not a resistor, capacitor or transistor")
    if current is not None:
        raise ResistanceError(f"{label}: subcircuit {current[0]} has no .ends")

    if cell is not None:
        if cell not in circuits:
            raise ResistanceError(f"{label}: no subcircuit {cell}")
        return circuits[cell]
    if len(circuits) != 1:
        names = ", ".join(circuits) or "none"
        raise ResistanceError(f"{label}: {len(circuits)} subcircuits ({names}); name one with --cell")
    return next(iter(circuits.values()))


def piece_of(node: str, net: str) -> bool:
    """Whether a node is the net itself or one of the pieces that rc extraction names NET__*."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def inside(node: str, instance: str) -> bool:
    """Whether a node is a net of an instance, which a flat netlist names INSTANCE_NET."""
    return node.split("__")[0].lower().startswith(instance.lower() + "_")


def _solve(matrix: list[list[float]], columns: list[list[float]]) -> list[list[float]]:
    """Gaussian elimination with partial pivoting on copies; columns are the right-hand sides."""
    size = len(matrix)
    rows = [matrix[i][:] + [column[i] for column in columns] for i in range(size)]
    for k in range(size):
        pivot = max(range(k, size), key=lambda i: abs(rows[i][k]))
        if rows[pivot][k] == 0:
            raise ResistanceError("the conductance matrix is singular")
        rows[k], rows[pivot] = rows[pivot], rows[k]
        for i in range(k + 1, size):
            factor = rows[i][k] / rows[k][k]
            if factor:
                for j in range(k, len(rows[i])):
                    rows[i][j] -= factor * rows[k][j]
    answers = []
    for c in range(len(columns)):
        x = [0.0] * size
        for i in reversed(range(size)):
            total = rows[i][size + c] - sum(rows[i][j] * x[j] for j in range(i + 1, size))
            x[i] = total / rows[i][i]
        answers.append(x)
    return answers


def measure(network: Network, port: str, instance: str | None = None) -> tuple[list[Gate], list[Transistor]]:
    """Resistance from the port to the gate of each transistor on its net, and the transistors on the net
    that lie on no net of the instance. Node names are compared without case, as SPICE reads them."""
    if port.lower() not in {name.lower() for name in network.ports}:
        raise ResistanceError(f"{network.cell} has no port {port} (ports: {' '.join(network.ports)})")
    root = port.lower()
    resistors = [(a.lower(), b.lower(), ohm) for a, b, ohm in network.resistors]

    # the nodes that the port's resistors reach
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    reached, frontier = {root}, [root]
    while frontier:
        for other in neighbours.get(frontier.pop(), []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)

    on_net = [t for t in network.transistors if piece_of(t.gate, port) or t.gate.lower() in reached]
    if not on_net:
        raise ResistanceError(f"{network.cell}: no transistor gate is on {port}")
    left_out = []
    if instance is not None:
        kept = [t for t in on_net if inside(t.drain, instance) or inside(t.source, instance)]
        left_out = [t for t in on_net if t not in kept]
        if not kept:
            raise ResistanceError(f"{network.cell}: no gate on {port} belongs to instance {instance}")
        on_net = kept
    for transistor in on_net:
        if transistor.gate.lower() not in reached:
            raise ResistanceError(f"{network.cell}: no resistor path from {port} to the gate of {transistor.name} "
                                  f"({transistor.gate})")

    # nodal equations with the port grounded; a unit current into a gate raises it by the resistance
    index = {node: i for i, node in enumerate(sorted(reached - {root}))}
    matrix = [[0.0] * len(index) for _ in index]
    for a, b, ohm in resistors:
        if a not in reached or a == b:
            continue
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node]][index[node]] += 1 / ohm
                if other in index:
                    matrix[index[node]][index[other]] -= 1 / ohm
    targets = sorted({t.gate.lower() for t in on_net} - {root})
    columns = [[1.0 if i == index[target] else 0.0 for i in range(len(index))] for target in targets]
    ohms = {target: x[index[target]] for target, x in zip(targets, _solve(matrix, columns) if targets else [])}
    ohms[root] = 0.0
    return [Gate(t, ohms[t.gate.lower()]) for t in on_net], left_out


def report(gates: list[Gate], left_out: list[Transistor], port: str, instance: str | None = None) -> list[str]:
    lines = [f"{port} to the gate of {gate.transistor.name} ({gate.transistor.gate}; drain {gate.transistor.drain}, "
             f"source {gate.transistor.source}): {gate.ohm:.2f} ohm" for gate in gates]
    lines += [f"left out, on no net of {instance}: {t.name} (drain {t.drain}, source {t.source})" for t in left_out]
    largest = max(gates, key=lambda gate: gate.ohm)
    lines.append(f"largest: {largest.transistor.name}")
    lines += [f"gate_{gate.transistor.name}_ohm = {gate.ohm:.2f}" for gate in gates]
    lines.append(f"largest_ohm = {largest.ohm:.2f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="port to gate wire resistance in an rc netlist")
    parser.add_argument("netlist", type=Path, help="netlist extracted with wire resistance")
    parser.add_argument("--port", required=True, help="port whose net is measured")
    parser.add_argument("--instance", help="only the gates of this instance, whose nets are named INSTANCE_*")
    parser.add_argument("--cell", help="subcircuit to read, where the netlist holds more than one")
    options = parser.parse_args(argv)

    label = str(options.netlist)
    try:
        network = parse(files.read_text(options.netlist, "netlist", ResistanceError, label), label, options.cell)
        gates, left_out = measure(network, options.port, options.instance)
    except ResistanceError as err:
        print(f"resistance: {err}", file=sys.stderr)
        return 2
    for line in report(gates, left_out, options.port, options.instance):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
