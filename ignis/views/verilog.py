"""The specify block of each cell's Verilog model, with delays taken from its Liberty tables."""

import re
from pathlib import Path

from ignis.char import CharError, plan, sequential

BLOCK = re.compile(r"\n[ \t]*// delays from .*?endspecify[ \t]*\n", re.DOTALL)
END = re.compile(r"^endmodule\b", re.MULTILINE)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)


def bounding(arc: dict) -> bool:
    """Whether every corner's table must hold the reference delay of an arc. An edge arc, like a setup or
    hold, needs only its arc at every corner."""
    return arc.get("type", "combinational") == "combinational"


def at_reference(name: str, slews, what: str) -> int:
    """Index of the reference slew in a table's slew index."""
    slew = sequential.REFERENCE_SLEW
    if slew not in slews:
        raise CharError(f"{name}: {what} has no slew {slew:g} ns in its index ({', '.join(f'{s:g}' for s in slews)})")
    return list(slews).index(slew)


def delays(name: str, reduced: dict[str, dict[str, dict]], reference: str) -> list[tuple[str, str, float, float]]:
    """(related pin, output, rise, fall) of each arc at the reference grid point of the reference corner."""
    j = plan.REFERENCE[1]
    found = []
    for arc in reduced[reference][name]["arcs"]:
        i = at_reference(name, arc["slews"], f"arc {arc['related_pin']}->{arc['output']}")
        rise, fall = arc["cell_rise"][i][j], arc["cell_fall"][i][j]
        for corner, cells in reduced.items():
            key = (arc["related_pin"], arc["output"], arc["sense"])
            other = next((a for a in cells[name]["arcs"] if (a["related_pin"], a["output"], a["sense"]) == key), None)
            if other is None:
                raise CharError(f"{name}: no arc {key[0]}->{key[1]} at {corner}")
            if not bounding(arc):
                continue
            for key, value in (("cell_rise", rise), ("cell_fall", fall)):
                values = [v for row in other[key] for v in row]
                if not min(values) <= round(value, 3) <= max(values):
                    raise CharError(
                        f"{name}: {key} {value:.3f} ns of {arc['related_pin']}->{arc['output']} lies outside "
                        f"the {corner} table ({min(values):.3f} to {max(values):.3f} ns)"
                    )
        found.append((arc["related_pin"], arc["output"], rise, fall))
    return found


def checks(name: str, reduced: dict[str, dict[str, dict]], reference: str) -> list[tuple[str, str, float, float]]:
    """(pin, edge, setup, hold) of each constrained pin edge at the middle of the constraint tables of the
    reference corner, which every corner must have."""
    groups = reduced[reference][name].get("constraints", [])
    pins = list(dict.fromkeys(group["pin"] for group in groups))
    found = []
    for pin in pins:
        for edge in ("rise", "fall"):
            values = []
            for check in ("setup", "hold"):
                group = next((g for g in groups if g["pin"] == pin and g["type"] == f"{check}_rising"), None)
                if group is None:
                    raise CharError(f"{name}: no {check} of {pin} at {reference}")
                for corner, cells in reduced.items():
                    kinds = [(g["pin"], g["type"]) for g in cells[name].get("constraints", [])]
                    if (pin, group["type"]) not in kinds:
                        raise CharError(f"{name}: no {check} of {pin} at {corner}")
                clock = at_reference(name, group["slews"], f"{check} of {pin}")
                data = at_reference(name, group["pin_slews"], f"{check} of {pin}")
                values.append(group[f"{edge}_constraint"][clock][data])
            found.append((pin, edge, *values))
    return found


def widths(name: str, reduced: dict[str, dict[str, dict]], reference: str) -> list[tuple[str, float]]:
    """(clock, min_pulse_width_high) of a clocked cell at the reference corner, which every corner must have."""
    found = []
    for pin, figures in reduced[reference][name]["pins"].items():
        if "min_pulse_width_high" not in figures:
            continue
        for corner, cells in reduced.items():
            if "min_pulse_width_high" not in cells[name]["pins"].get(pin, {}):
                raise CharError(f"{name}: no min_pulse_width_high of {pin} at {corner}")
        found.append((pin, figures["min_pulse_width_high"]))
    return found


def block(name: str, reduced: dict[str, dict[str, dict]], reference: str) -> str:
    arcs = delays(name, reduced, reference)
    if not arcs:
        return ""
    j = plan.REFERENCE[1]
    slew = sequential.REFERENCE_SLEW
    limits = checks(name, reduced, reference)
    pulses = widths(name, reduced, reference)
    also = f", setup and hold at clock and pin slew {slew:g} ns" if limits else ""
    also += ", $width from min_pulse_width_high" if pulses else ""
    lines = [f"    // delays from lib/ignis__{reference}.lib at slew {slew:g} ns and the cell's load index {j}{also} "
             "(make lib)",
             "    specify"]
    edges = {arc["related_pin"]: arc.get("type") for arc in reduced[reference][name]["arcs"]}
    for related, output, rise, fall in arcs:
        if edges[related] == "rising_edge":
            data = next(pin for pin, *_ in limits)
            lines.append(f"        (posedge {related} => ({output} : {data})) = ({rise:.3f}, {fall:.3f});")
        else:
            lines.append(f"        ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    for pin, edge, setup, hold in limits:
        clock = next(related for related, kind in edges.items() if kind == "rising_edge")
        lines.append(f"        $setuphold(posedge {clock}, {'posedge' if edge == 'rise' else 'negedge'} {pin}, "
                     f"{setup:.3f}, {hold:.3f});")
    for clock, width in pulses:
        lines.append(f"        $width(posedge {clock}, {width:.3f});")
    lines.append("    endspecify")
    return "\n".join(lines) + "\n"


def update(text: str, specify: str, path) -> str:
    text = BLOCK.sub("\n", text)
    if not specify:
        return text
    ends = list(END.finditer(text))
    if len(ends) != 1:
        raise CharError(f"{path}: expected one endmodule, found {len(ends)}")
    return text[: ends[0].start()] + specify + text[ends[0].start():]


def read(path, name: str) -> str:
    """A cell's Verilog model, which must hold exactly the one module of the cell."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharError(f"{path}: Verilog model not found") from None
    except UnicodeDecodeError as err:
        raise CharError(f"{path}: not UTF-8 text (byte {err.start})") from None
    except OSError as err:
        raise CharError(f"{path}: cannot read the Verilog model ({err.strerror})") from None

    modules = MODULE.findall(text)
    if modules != [name]:
        found = ", ".join(modules) or "none"
        raise CharError(f"{path}: expected module {name}, found {found}")
    ends = len(END.findall(text))
    if ends != 1:
        raise CharError(f"{path}: expected one endmodule, found {ends}")
    return text
