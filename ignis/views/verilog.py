"""The specify block of each cell's Verilog model, with delays taken from its Liberty tables."""

import re
from pathlib import Path

from ignis.char import CharError, plan

BLOCK = re.compile(r"\n[ \t]*// delays from .*?endspecify[ \t]*\n", re.DOTALL)
END = re.compile(r"^endmodule\b", re.MULTILINE)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)


def delays(name: str, reduced: dict[str, dict[str, dict]], reference: str) -> list[tuple[str, str, float, float]]:
    """(related pin, output, rise, fall) of each arc at the reference grid point of the reference corner."""
    i, j = plan.REFERENCE
    found = []
    for arc in reduced[reference][name]["arcs"]:
        rise, fall = arc["cell_rise"][i][j], arc["cell_fall"][i][j]
        for corner, cells in reduced.items():
            key = (arc["related_pin"], arc["output"], arc["sense"])
            other = next((a for a in cells[name]["arcs"] if (a["related_pin"], a["output"], a["sense"]) == key), None)
            if other is None:
                raise CharError(f"{name}: no arc {key[0]}->{key[1]} at {corner}")
            for key, value in (("cell_rise", rise), ("cell_fall", fall)):
                values = [v for row in other[key] for v in row]
                if not min(values) <= round(value, 3) <= max(values):
                    raise CharError(
                        f"{name}: {key} {value:.3f} ns of {arc['related_pin']}->{arc['output']} lies outside "
                        f"the {corner} table ({min(values):.3f} to {max(values):.3f} ns)"
                    )
        found.append((arc["related_pin"], arc["output"], rise, fall))
    return found


def block(name: str, reduced: dict[str, dict[str, dict]], reference: str) -> str:
    arcs = delays(name, reduced, reference)
    if not arcs:
        return ""
    i, j = plan.REFERENCE
    slew = plan.SLEWS[i]
    lines = [f"    // delays from lib/ignis__{reference}.lib at slew {slew:g} ns and the cell's load index {j} "
             "(make lib)",
             "    specify"]
    for related, output, rise, fall in arcs:
        lines.append(f"        ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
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
