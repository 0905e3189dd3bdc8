"""Hold safety of the clocked cells of a Liberty file: the hold of each data pin against the cell's own clock to Q
delay, so that one flip-flop's Q can drive the next one's data pin with no hold buffer between them."""

from dataclasses import dataclass
from pathlib import Path

from ignis.char import CharError, logic
from ignis.views import liberty

# data pin slews of a direct shift (ns): a Q at the lightest loads has edges well within this
SHIFT_PIN_SLEW = 0.15
# index values read back from six digits
TOLERANCE = 1e-6


@dataclass(frozen=True)
class Margin:
    cell: str
    pin: str
    edge: str
    clock_slew: float
    pin_slew: float
    hold: float
    clock_to_q: float

    @property
    def margin(self) -> float:
        return self.clock_to_q - self.hold


@dataclass(frozen=True)
class Result:
    source: str
    margins: list[Margin]
    # data pins that no output edge follows (a retention or enable pin), so no Q shifts into them
    left_out: list[tuple[str, str]]

    @property
    def least(self) -> Margin:
        return min(self.margins, key=lambda found: found.margin)


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise CharError(f"{where}: '{text}' is not a number") from None


def _unquoted(text: str) -> str:
    return text.strip().strip('"').strip()


def _table(library: liberty.Group, group: liberty.Group, where: str, variables: tuple[str, str]):
    """(index_1, index_2, rows) of a two-dimensional table, its variables checked against its template."""
    name = group.args[0] if group.args else ""
    template = library.find("lu_table_template", name)
    if template is None:
        raise CharError(f"{where}: no lu_table_template ({name})")
    found = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if found != variables:
        raise CharError(f"{where}: template {name} has variables {found[0]} and {found[1]}, not "
                        f"{variables[0]} and {variables[1]}")
    indices = []
    for key in ("index_1", "index_2"):
        source = group if key in group.lists else template
        rows = source.numbers(key, where)
        if len(rows) != 1 or any(b <= a for a, b in zip(rows[0], rows[0][1:])):
            raise CharError(f"{where}: {key} is not one rising list")
        indices.append(rows[0])
    rows = group.numbers("values", where)
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise CharError(f"{where}: values are not {len(indices[0])} rows of {len(indices[1])}")
    return indices[0], indices[1], rows


def interpolate(index: list[float], values: list[float], at: float, where: str) -> float:
    """Linear in the index; a point outside it fails."""
    if not index[0] - TOLERANCE <= at <= index[-1] + TOLERANCE:
        raise CharError(f"{where}: clock slew {at:g} ns lies outside the index ({index[0]:g} to {index[-1]:g} ns)")
    for k in range(len(index) - 1):
        if at <= index[k + 1] + TOLERANCE:
            low, high = index[k], index[k + 1]
            share = min(max((at - low) / (high - low), 0.0), 1.0)
            return values[k] + share * (values[k + 1] - values[k])
    return values[-1]


def _sense(tree, pin: str, names: list[str]) -> str | None:
    """'positive' or 'negative' where next_state follows the pin in every state of the others, else None."""
    others = [name for name in names if name != pin]
    rises = falls = False
    for state in logic.states(others):
        low, high = logic.evaluate(tree, {**state, pin: False}), logic.evaluate(tree, {**state, pin: True})
        rises |= high and not low
        falls |= low and not high
    if rises and not falls:
        return "positive"
    if falls and not rises:
        return "negative"
    return None


def cell_margins(library: liberty.Group, cell: liberty.Group, source) -> tuple[list[Margin], list[tuple[str, str]]]:
    name = cell.args[0] if cell.args else "?"
    where = f"{source}: cell {name}"
    flops = cell.all("ff")
    if len(flops) != 1 or len(flops[0].args) != 2:
        raise CharError(f"{where}: expected one ff group with two variables")
    flop = flops[0]
    stored, inverse = flop.args
    clock = _unquoted(flop.attributes.get("clocked_on", ""))
    if clock not in [pin.args[0] for pin in cell.all("pin") if pin.args]:
        raise CharError(f"{where}: clocked_on '{clock}' is not a pin")
    pins = {pin.args[0]: pin for pin in cell.all("pin") if pin.args}
    inputs = [pin for pin, group in pins.items() if group.attributes.get("direction") == "input"]
    try:
        tree = logic.parse(_unquoted(flop.attributes.get("next_state", "")))
    except logic.FunctionError as err:
        raise CharError(f"{where}: next_state: {err}") from None
    stray = [pin for pin in logic.pins(tree) if pin not in inputs + [stored]]
    if stray:
        raise CharError(f"{where}: next_state reads {', '.join(stray)}")

    # clock limit
    limit_text = pins[clock].attributes.get("max_transition")
    if limit_text is None:
        raise CharError(f"{where}: clock pin {clock} has no max_transition")
    limit = _number(limit_text, f"{where}: max_transition of {clock}")

    # clock to Q of each output edge at the lightest load, by clock slew
    outputs = {}
    for pin, group in pins.items():
        function = _unquoted(group.attributes.get("function", ""))
        if group.attributes.get("direction") != "output" or function not in (stored, inverse):
            continue
        arcs = [timing for timing in group.all("timing")
                if _unquoted(timing.attributes.get("related_pin", "")) == clock
                and timing.attributes.get("timing_type") == "rising_edge"]
        if len(arcs) != 1:
            raise CharError(f"{where}: pin {pin} has {len(arcs)} rising_edge arcs from {clock}, not one")
        lightest = {}
        for edge in ("rise", "fall"):
            tables = arcs[0].all(f"cell_{edge}")
            here = f"{where}: cell_{edge} of {clock}->{pin}"
            if len(tables) != 1:
                raise CharError(f"{here}: missing")
            slews, loads, rows = _table(library, tables[0], here,
                                        ("input_net_transition", "total_output_net_capacitance"))
            lightest[edge] = (slews, [row[0] for row in rows])
        outputs[pin] = (function == inverse, lightest)
    if not outputs:
        raise CharError(f"{where}: no output gives {stored} or {inverse}")

    margins, left_out = [], []
    for pin in inputs:
        holds = [timing for timing in pins[pin].all("timing")
                 if timing.attributes.get("timing_type") == "hold_rising"
                 and _unquoted(timing.attributes.get("related_pin", "")) == clock]
        if pin == clock or not holds and pin not in logic.pins(tree):
            continue
        sense = _sense(tree, pin, inputs + [stored])
        if sense is None:
            left_out.append((name, pin))
            continue
        if len(holds) != 1:
            raise CharError(f"{where}: pin {pin} has {len(holds)} hold_rising groups against {clock}, not one")
        for edge in ("rise", "fall"):
            tables = holds[0].all(f"{edge}_constraint")
            here = f"{where}: hold {edge}_constraint of {pin}"
            if len(tables) != 1:
                raise CharError(f"{here}: missing")
            clock_slews, pin_slews, rows = _table(library, tables[0], here,
                                                  ("related_pin_transition", "constrained_pin_transition"))
            taken = 0
            for output, (inverted, lightest) in outputs.items():
                q_edge = edge if (sense == "positive") != inverted else ("fall" if edge == "rise" else "rise")
                slews, delays = lightest[q_edge]
                for i, clock_slew in enumerate(clock_slews):
                    if clock_slew > limit + TOLERANCE:
                        continue
                    delay = interpolate(slews, delays, clock_slew, f"{where}: cell_{q_edge} of {clock}->{output}")
                    for k, pin_slew in enumerate(pin_slews):
                        if pin_slew > SHIFT_PIN_SLEW + TOLERANCE:
                            continue
                        margins.append(Margin(name, pin, edge, clock_slew, pin_slew, rows[i][k], delay))
                        taken += 1
            if not taken:
                raise CharError(f"{here}: no entry at a clock slew up to {limit:g} ns and a pin slew up to "
                                f"{SHIFT_PIN_SLEW:g} ns")
    return margins, left_out


def margins(library: liberty.Group, source) -> Result:
    found, left_out = [], []
    flops = [cell for cell in library.all("cell") if cell.all("ff")]
    if not flops:
        raise CharError(f"{source}: no clocked cell")
    for cell in flops:
        here, skipped = cell_margins(library, cell, source)
        if not here:
            raise CharError(f"{source}: cell {cell.args[0]} has no data pin that Q follows")
        found += here
        left_out += skipped
    return Result(str(source), found, left_out)


def check(path) -> Result:
    return margins(liberty.read(path), Path(path))
