"""Figures of the vectors reduced to what Liberty holds: tables, capacitances and leakage by state."""

from ignis.cells import Cell
from ignis.char import CharError, logic, plan, session
from ignis.spec import Corner

KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAYS = KEYS[:2]


def supply_volts(entry: Cell, vector: plan.Vector, vdd: float) -> dict[str, float]:
    volts = {}
    for pin in plan.supplies(entry):
        if pin == "VPWR":
            volts[pin] = vdd
        elif pin == "VGND":
            volts[pin] = vdd if vector.switch_off else 0.0
        else:
            volts[pin] = 0.0
    return volts


def leakage(entry: Cell, figures: dict[str, dict[str, float]], corner: Corner) -> dict[str, float]:
    """Leakage power in pW of every input state, keyed by its Liberty condition."""
    states = {}
    for vector in plan.leakages(entry):
        values = figures[vector.label]
        volts = supply_volts(entry, vector, corner.vdd)
        power = sum(-volts[pin] * values[f"i_{pin.lower()}"] for pin in volts)
        states[logic.when(vector.state)] = power * 1e12
    return states


def worst(values: dict[str, float]) -> tuple[str, float]:
    if not values:
        raise CharError("no values to pick from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def mean(values: dict[str, float]) -> float:
    if not values:
        raise CharError("no values to average")
    return sum(values.values()) / len(values)


def capacitance(entry: Cell, figures, corner: Corner) -> dict[str, dict[str, float]]:
    pins = {}
    for vector in plan.capacitances(entry):
        values = figures[vector.label]
        rise = -values["q1_in"] / corner.vdd * 1e12
        fall = values["q2_in"] / corner.vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise CharError(f"{entry.name}: pin {vector.toggle} takes {rise:.3g} / {fall:.3g} pF, not a load")
        pins[vector.toggle] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}
    return pins


def arc_figures(entry: Cell, vector: plan.Vector, values: dict[str, float], corner: Corner,
                leak: dict[str, float]) -> dict[str, float]:
    vdd = corner.vdd
    rising = vector.sense == "positive_unate"
    load = vector.loads[vector.output] * 1e-12
    volts = supply_volts(entry, vector, vdd)
    low_state = {**vector.state, vector.toggle: False}
    high_state = {**vector.state, vector.toggle: True}
    leaking = (leak[logic.when(low_state)] + leak[logic.when(high_state)]) / 2 * 1e-12

    t = session.timing(vector)
    energy = {}
    for n, span in ((1, t.t1 - t.t0), (2, t.t2 - t.t1)):
        drawn = sum(-volts[pin] * values[f"q{n}_{pin.lower()}"] for pin in volts if f"q{n}_{pin.lower()}" in values)
        output_rises = rising if n == 1 else not rising
        internal = drawn - (load * vdd * vdd if output_rises else 0.0) - leaking * span * 1e-9
        energy["rise_power" if output_rises else "fall_power"] = internal * 1e12

    first, second = ("rise", "fall") if rising else ("fall", "rise")
    return {
        f"cell_{first}": values["d1"] * 1e9,
        f"cell_{second}": values["d2"] * 1e9,
        f"{first}_transition": values["s1"] * 1e9,
        f"{second}_transition": values["s2"] * 1e9,
        **energy,
    }


def grid(rows: int, columns: int) -> list[list[float | None]]:
    return [[None] * columns for _ in range(rows)]


def arcs(entry: Cell, figures, corner: Corner, leak: dict[str, float]) -> list[dict]:
    """One arc a related pin, output and sense; each entry is the slowest side state that allows it."""
    merged = {}
    for vector in plan.arcs(entry):
        key = (vector.toggle, vector.output, vector.sense)
        arc = merged.setdefault(key, {
            "related_pin": vector.toggle,
            "output": vector.output,
            "sense": vector.sense,
            "slews": list(plan.SLEWS),
            "loads": list(plan.loads(entry)),
            **{name: grid(len(plan.SLEWS), len(plan.LOADS)) for name in KEYS + ("rise_power", "fall_power")},
        })
        i, j = vector.point
        values = arc_figures(entry, vector, figures[vector.label], corner, leak)
        positive(entry, vector, values, corner)
        for name, value in values.items():
            arc[name][i][j] = pick_worst(arc[name][i][j], value)
    for arc in merged.values():
        for name in KEYS + ("rise_power", "fall_power"):
            if any(value is None for row in arc[name] for value in row):
                raise CharError(f"{entry.name}: {name} of {arc['related_pin']}->{arc['output']} has holes")
        monotonic(entry, arc, corner)
    return list(merged.values())


def earliest(vector: plan.Vector) -> float:
    """Least delay in ns that an output can show: it cannot cross before its input starts to move.

    A delay below zero and above this is real for a slow input and a light load (the kit's own Liberty has such
    entries), so only a delay at or below it fails, and with it a measurement taken on the wrong edge.
    """
    return -session.timing(vector).ramp * plan.DELAY_AT


def positive(entry: Cell, vector: plan.Vector, values: dict[str, float], corner: Corner):
    i, j = vector.point
    where = f"{entry.name} at {corner.name}, vector '{vector.name}' (point {i},{j})"
    for name in DELAYS:
        if not values[name] > earliest(vector):
            raise CharError(f"{where}: {name} is {values[name]:.4g} ns, before the input starts to move "
                            f"({earliest(vector):.4g} ns)")
    for name in KEYS[2:]:
        if not values[name] > 0:
            raise CharError(f"{where}: {name} is {values[name]:.4g} ns, not a positive time")


def monotonic(entry: Cell, arc: dict, corner: Corner):
    """Delays must not fall as the load grows at a fixed slew.

    Transitions are left out because fah_1, xor3_1 and xnor3_1 of sky130_fd_sc_hd have fall_transition tables
    that dip with load at tt. The slew axis is left out because the delay of a fast gate can fall as its input
    slows.
    """
    loads = arc["loads"]
    for name in DELAYS:
        for i, values in enumerate(arc[name]):
            for j in range(1, len(values)):
                if values[j] < values[j - 1]:
                    raise CharError(
                        f"{entry.name} at {corner.name}: {name} of {arc['related_pin']}->{arc['output']} "
                        f"({arc['sense']}) falls from {values[j - 1]:.4g} to {values[j]:.4g} ns as the load "
                        f"grows from {loads[j - 1]:g} to {loads[j]:g} pF at slew {arc['slews'][i]:g} ns "
                        f"(points {i},{j - 1} and {i},{j})")


def pick_worst(old: float | None, new: float) -> float:
    return new if old is None else max(old, new)


def reduce(entries: list[Cell], figures: dict[str, dict[str, float]], corner: Corner) -> dict[str, dict]:
    cells = {}
    for entry in entries:
        if entry.clock:
            raise CharError(f"{entry.name}: a clocked cell's figures are reduced by ignis.char.sequential")
        leak = leakage(entry, figures, corner)
        cells[entry.name] = {
            "leakage": leak,
            "pins": capacitance(entry, figures, corner),
            "arcs": arcs(entry, figures, corner, leak),
        }
    return cells
