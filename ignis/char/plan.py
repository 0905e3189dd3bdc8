"""The vectors that characterise each cell: arcs over the slew and load grid, pin capacitance and leakage."""

from dataclasses import dataclass, field

from ignis.cells import Cell
from ignis.char import CharError, logic

# input slew (ns, 20 to 80 %) and output load (pF) of the 5 x 5 tables; loads are for drive 1
SLEWS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS = (0.0005, 0.0025, 0.01, 0.03, 0.08)
SLEW_SPAN = (0.2, 0.8)
DELAY_AT = 0.5

# grid point of the capacitance vectors and of the Verilog delays
REFERENCE = (2, 2)


@dataclass(frozen=True)
class Vector:
    cell: str
    kind: str
    name: str
    state: dict[str, bool]
    toggle: str | None = None
    output: str | None = None
    sense: str | None = None
    slew: float = SLEWS[REFERENCE[0]]
    loads: dict[str, float] = field(default_factory=dict)
    switch_off: bool = False
    # VGND above GND as a fraction of vdd, for the derate of gated cells; the tables take it at 0
    vgnd: float = 0.0
    point: tuple[int, int] | None = None
    # clocked cells: the edge of the toggled pin, Q at the end, setup or hold, and the constrained pin's slew
    edge: str | None = None
    expect: bool | None = None
    check: str | None = None
    pin_slew: float | None = None

    @property
    def label(self) -> str:
        return f"{self.cell} {self.name}"


def drive(entry: Cell) -> int:
    try:
        return int(entry.name.rsplit("_", 1)[1])
    except (IndexError, ValueError):
        raise CharError(f"{entry.name}: no drive strength in the cell's name") from None


def loads(entry: Cell) -> tuple[float, ...]:
    return tuple(round(load * drive(entry), 6) for load in LOADS)


def inputs(entry: Cell) -> list[str]:
    return [pin for pin in entry.ports if entry.directions.get(pin) == "INPUT"]


def outputs(entry: Cell) -> list[str]:
    return [pin for pin in entry.ports if entry.directions.get(pin) == "OUTPUT"]


def supplies(entry: Cell) -> list[str]:
    return [pin for pin in entry.ports if pin not in entry.directions]


def functions(entry: Cell) -> dict[str, object]:
    trees = {}
    for pin in outputs(entry):
        if pin not in entry.functions:
            raise CharError(f"{entry.name}: output {pin} has no function")
        tree = logic.parse(entry.functions[pin])
        stray = [name for name in logic.pins(tree) if name not in inputs(entry)]
        if stray:
            raise CharError(f"{entry.name}: function of {pin} reads {', '.join(stray)}, which are not inputs")
        trees[pin] = tree
    return trees


def smallest(entry: Cell) -> dict[str, float]:
    return {pin: loads(entry)[0] for pin in outputs(entry)}


def _side(side: dict[str, bool]) -> str:
    return logic.when(side) if side else "-"


def arcs(entry: Cell) -> list[Vector]:
    vectors = []
    for output, tree in functions(entry).items():
        for pin in logic.pins(tree):
            for side, sense in logic.sensitising(tree, pin, inputs(entry)):
                state = {name: side.get(name, False) for name in inputs(entry)}
                state[pin] = False
                for i, slew in enumerate(SLEWS):
                    for j, load in enumerate(loads(entry)):
                        vectors.append(Vector(
                            cell=entry.name,
                            kind="arc",
                            name=f"arc {pin}->{output} when {_side(side)} slew {slew:g} load {load:g}",
                            state=state,
                            toggle=pin,
                            output=output,
                            sense=sense,
                            slew=slew,
                            loads={**smallest(entry), output: load},
                            point=(i, j),
                        ))
    return vectors


def capacitances(entry: Cell) -> list[Vector]:
    return [
        Vector(
            cell=entry.name,
            kind="cap",
            name=f"cap {pin}",
            state={name: False for name in inputs(entry)},
            toggle=pin,
            loads=smallest(entry),
        )
        for pin in inputs(entry)
    ]


def leakages(entry: Cell) -> list[Vector]:
    vectors = []
    for state in logic.states(inputs(entry)):
        # a switch cell's off state is taken with its virtual ground at vdd, as in a row deep in sleep
        off = entry.role == "switch" and _switch_off(entry, state)
        vectors.append(Vector(
            cell=entry.name,
            kind="leak",
            name=f"leak {_side(state)}",
            state=state,
            loads=smallest(entry),
            switch_off=off,
        ))
    return vectors


def _switch_off(entry: Cell, state: dict[str, bool]) -> bool:
    if entry.switch is None:
        raise CharError(f"{entry.name}: a switch cell needs its switch function")
    return logic.evaluate(logic.parse(entry.switch), state)


def vectors(entry: Cell) -> list[Vector]:
    if entry.clock:
        raise CharError(f"{entry.name}: a clocked cell takes its vectors from ignis.char.sequential")
    return arcs(entry) + capacitances(entry) + leakages(entry)
