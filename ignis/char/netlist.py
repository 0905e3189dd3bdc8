"""Extracted cell netlists, read and checked before any simulation."""

import re
from pathlib import Path

from ignis import files
from ignis.char import CharError

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[fpnumkgt])?", re.IGNORECASE)

ELEMENTS = {"X": 3, "C": 4, "R": 4, "D": 4, "M": 5}

# node positions after the element name; a subcircuit call has every word up to its subcircuit name
NODES = {"C": 2, "R": 2, "D": 2, "M": 4}


def read(path, name: str, ports: tuple[str, ...]) -> str:
    """The subcircuit of one cell from a netlist of `signoff extract`."""
    path = Path(path)
    text = files.read_text(path, "netlist", CharError)

    lines = [line.strip() for line in text.splitlines()]
    body = [line for line in lines if line and not line.startswith("*")]
    if not body:
        raise CharError(f"{path}: empty netlist")

    head = body[0].split()
    if head[0].lower() != ".subckt" or len(head) < 2 or head[1] != name:
        raise CharError(f"{path}: first card is '{body[0]}', expected .subckt {name}")
    if tuple(head[2:]) != tuple(ports):
        raise CharError(f"{path}: ports {' '.join(head[2:])}, expected {' '.join(ports)}")

    closing = [i for i, line in enumerate(body) if line.split()[0].lower() == ".ends"]
    if not closing:
        raise CharError(f"{path}: no .ends, the netlist is truncated")
    if closing[0] != len(body) - 1:
        raise CharError(f"{path}: '{body[closing[0] + 1]}' after .ends")

    for line in body[1:-1]:
        words = line.split()
        kind = words[0][0].upper()
        if line.startswith("+"):
            continue
        if kind not in ELEMENTS:
            raise CharError(f"{path}: unexpected card '{line}'")
        if len(words) < ELEMENTS[kind]:
            raise CharError(f"{path}: short card '{line}'")
        if kind in "CR" and not NUMBER.fullmatch(words[3]):
            raise CharError(f"{path}: value '{words[3]}' in '{line}' is not a number")
    return "\n".join(lines) + "\n"


def nodes(text: str) -> set[str]:
    """The nets of a netlist read by read(): the ports of its .subckt card and the node words of each element,
    so a parameter such as m=1 names no net."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)

    found = set()
    for card in cards:
        words = [word for word in card.split() if "=" not in word]
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            found.update(words[2:])
        elif kind == "X":
            found.update(words[1:-1])
        elif kind in NODES:
            found.update(words[1:1 + NODES[kind]])
    return found
