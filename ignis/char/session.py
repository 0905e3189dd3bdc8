"""One ngspice session: a worker's cells at one corner, every vector run with alterparam and reset."""

import math
import os
import re
import subprocess
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from ignis import spec
from ignis.cells import Cell
from ignis.char import CharError, plan
from ignis.ngspice import COMPATIBILITY, GROUND, SPICEINIT, model_section
from ignis.spec import Corner

BEGIN = "@@vector"
END = "@@done"
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"\berror\b|failed|aborted|too small|singular|not available|no such vector", re.IGNORECASE)

# time points and iterations, never seconds, bound each run
START_NS = 0.1
SETTLE_NS = 0.5
SETTLE_PER_RAMP = 0.5
SETTLE_NS_PER_PF = 60.0
STEPS_PER_RAMP = 50
STEP_NS = 0.001
SETTLED = 0.1

# a slow input can still give a fast output edge, so the step also follows a rough guess of that edge
EDGE_NS = 0.02
EDGE_NS_PER_PF = 5.0
STEPS_PER_EDGE = 20


@dataclass
class Timing:
    ramp: float
    t0: float
    t1: float
    t2: float
    stop: float
    step: float


def timing(vector: plan.Vector) -> Timing:
    ramp = vector.slew / (plan.SLEW_SPAN[1] - plan.SLEW_SPAN[0])
    load = max(vector.loads.values(), default=0.0)
    settle = SETTLE_NS + SETTLE_PER_RAMP * ramp + SETTLE_NS_PER_PF * load
    t0 = START_NS
    t1 = t0 + ramp + settle
    t2 = t1 + ramp + settle
    edge = EDGE_NS + EDGE_NS_PER_PF * load
    step = max(STEP_NS, min(ramp / STEPS_PER_RAMP, edge / STEPS_PER_EDGE))
    return Timing(ramp, t0, t1, t2, t2 + 0.01, step)


class Fixture:
    """The nets and parameters of one cell in a session's deck."""

    clocked = False

    def __init__(self, index: int, entry: Cell):
        self.index = index
        self.entry = entry

    def net(self, pin: str) -> str:
        return f"n{self.index}_{pin.lower()}"

    def source(self, pin: str) -> str:
        return f"v{self.index}_{pin.lower()}"

    def param(self, kind: str, pin: str = "") -> str:
        return f"{kind}{self.index}{'_' + pin.lower() if pin else ''}"

    def supply_level(self, pin: str) -> str:
        e, o, b = self.param("e"), self.param("o"), self.param("b")
        levels = {"VPWR": f"vdd*{e}-shift", "VGND": f"vdd*({e}*{o}+{b})-shift", "GND": "-shift"}
        try:
            return levels[pin]
        except KeyError:
            raise CharError(f"{self.entry.name}: supply {pin} has no level in the fixture") from None

    def cards(self) -> list[str]:
        entry = self.entry
        lines = [f"* {entry.name}"]
        for pin in plan.supplies(entry):
            lines.append(f"{self.source(pin)} {self.net(pin)} 0 {{{self.supply_level(pin)}}}")
        lines += [self.input_card(pin) for pin in plan.inputs(entry)]
        for pin in plan.outputs(entry):
            lines.append(f"c{self.index}_{pin.lower()} {self.net(pin)} 0 {{{self.param('l', pin)}}}")
        lines.append(f"x{self.index} {' '.join(self.net(pin) for pin in entry.ports)} {entry.name}")
        return lines

    def input_card(self, pin: str) -> str:
        a, g = self.param("a", pin), self.param("g", pin)
        low, high = f"{{vdd*{a}-shift}}", f"{{vdd*({a}+{g}-2*{a}*{g})-shift}}"
        return (f"{self.source(pin)} {self.net(pin)} 0 pwl(0 {low} {{t0}} {low} {{t0+tr}} {high} "
                f"{{t1}} {high} {{t1+tr}} {low})")

    def values(self, vector: plan.Vector | None) -> dict[str, float]:
        entry = self.entry
        active = vector is not None and vector.cell == entry.name
        values = {self.param("e"): int(active), self.param("o"): int(active and vector.switch_off),
                  self.param("b"): vector.vgnd if active else 0.0}
        for pin in plan.inputs(entry):
            values[self.param("a", pin)] = int(active and vector.state[pin])
            values[self.param("g", pin)] = int(active and vector.toggle == pin)
        for pin in plan.outputs(entry):
            values[self.param("l", pin)] = (vector.loads[pin] if active else plan.loads(entry)[0]) * 1e-12
        return values


    def powered(self) -> list[str]:
        return [pin for pin in plan.supplies(self.entry) if pin != "GND"]

    def measures(self, vector: plan.Vector, vdd: float) -> tuple[list[str], list[str]]:
        if vector.kind == "leak":
            lines, names = ["op"], []
            for pin in plan.supplies(self.entry):
                name = f"i_{pin.lower()}"
                lines += [f"let {name} = i({self.source(pin)})", f"print {name}"]
                names.append(name)
            return lines, names

        t = timing(vector)
        lines = [f"tran {t.step:g}n {t.stop:g}n 0 {t.step:g}n"]
        names = []
        window = ((1, t.t0, t.t1), (2, t.t1, t.t2))
        if vector.kind == "cap":
            for n, start, stop in window:
                lines.append(f"meas tran q{n}_in integ i({self.source(vector.toggle)}) from={start:g}n to={stop:g}n")
                names.append(f"q{n}_in")
            return lines, names

        pin, out = self.net(vector.toggle), self.net(vector.output)
        rising = vector.sense == "positive_unate"
        edges = (("rise", "fall"), ("fall", "rise"))[0 if rising else 1]
        for n, edge in zip((1, 2), edges):
            trigger = "rise" if n == 1 else "fall"
            low, high = plan.SLEW_SPAN[0] * vdd, plan.SLEW_SPAN[1] * vdd
            first, last = (low, high) if edge == "rise" else (high, low)
            lines += [
                f"meas tran d{n} trig v({pin}) val={plan.DELAY_AT * vdd:g} {trigger}=1 "
                f"targ v({out}) val={plan.DELAY_AT * vdd:g} {edge}=1",
                f"meas tran s{n} trig v({out}) val={first:g} {edge}=1 targ v({out}) val={last:g} {edge}=1",
            ]
            names += [f"d{n}", f"s{n}"]
        for n, start, stop in window:
            for supply in self.powered():
                lines.append(
                    f"meas tran q{n}_{supply.lower()} integ i({self.source(supply)}) from={start:g}n to={stop:g}n"
                )
                names.append(f"q{n}_{supply.lower()}")
            lines.append(f"meas tran x{n} find v({out}) at={stop:g}n")
            names.append(f"x{n}")
        return lines, names

    def validate(self, vector: plan.Vector, figures: dict[str, float], vdd: float):
        if vector.kind != "arc":
            return
        rising = vector.sense == "positive_unate"
        for n, high in ((1, rising), (2, not rising)):
            target = vdd if high else 0.0
            if abs(figures[f"x{n}"] - target) > SETTLED * vdd:
                raise CharError(f"output {vector.output} at {figures[f'x{n}']:.3g} V, not settled by the end of edge {n}")


class Session:
    def __init__(self, corner: Corner, cells: list[Cell], netlists: dict[str, str], models: Path,
                 gmin: str | None = None, fixture: Callable[[int, Cell], Fixture] = Fixture):
        self.corner = corner
        self.gmin = gmin or spec.load().gmin
        self.fixtures = [fixture(i, entry) for i, entry in enumerate(cells)]
        for each in self.fixtures:
            if each.entry.clock and not each.clocked:
                raise CharError(f"{each.entry.name}: a clocked cell needs the fixture of ignis.char.sequential")
        self.netlists = netlists
        self.models = Path(models).resolve()
        self.section = model_section(self.models, corner.process)
        self.vectors: list[plan.Vector] = []

    def fixture(self, name: str) -> Fixture:
        for fixture in self.fixtures:
            if fixture.entry.name == name:
                return fixture
        raise CharError(f"{name}: not a cell of this session")

    def add(self, vector: plan.Vector):
        self.fixture(vector.cell)
        self.vectors.append(vector)

    # deck

    def measures(self, vector: plan.Vector) -> tuple[list[str], list[str]]:
        """ngspice lines of a vector and the figures they must print."""
        return self.fixture(vector.cell).measures(vector, self.corner.vdd)

    def shift(self, vector: plan.Vector) -> float:
        # leakage runs with every level lowered by vdd: a sub-ohm wire at 1.8 V resolves its current only
        # to about 10 fA in double precision, more than a tenth of ccs_4's off-current at tt
        return self.corner.vdd if vector.kind == "leak" else 0.0

    def model_cards(self) -> list[str]:
        return [f"* section {self.corner.process} of {self.models}", *self.section]

    def deck(self) -> str:
        corner = self.corner
        lines = [
            f"* characterisation of {', '.join(f.entry.name for f in self.fixtures)} at {corner.name} "
            f"(ngspice mode hsa, set in .spiceinit)",
            *self.model_cards(),
            f".temp {corner.temp:g}",
            f".options gmin={self.gmin}",
        ]
        params = {"vdd": corner.vdd, "shift": 0, "tr": 1e-10, "t0": 1e-10, "t1": 1e-9}
        for fixture in self.fixtures:
            params.update(fixture.values(None))
        lines += [f".param {name}={value:g}" for name, value in params.items()]
        for fixture in self.fixtures:
            lines.append(GROUND.sub("ground", self.netlists[fixture.entry.name]).rstrip())
        for fixture in self.fixtures:
            lines += fixture.cards()

        lines += [".control", "set num_threads=1"]
        for number, vector in enumerate(self.vectors):
            lines += [f"echo {BEGIN} {number}", "destroy all"]
            t = timing(vector)
            values = {"shift": self.shift(vector), "tr": t.ramp * 1e-9, "t0": t.t0 * 1e-9, "t1": t.t1 * 1e-9}
            for fixture in self.fixtures:
                values.update(fixture.values(vector))
            lines += [f"alterparam {name}={value:g}" for name, value in values.items()]
            lines.append("reset")
            lines += self.measures(vector)[0]
            lines.append(f"echo {END} {number}")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # run

    def run(self, folder: Path) -> dict[str, dict[str, float]]:
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "session.sp"
        deck.write_text(self.deck())
        (folder / ".spiceinit").write_text(COMPATIBILITY + SPICEINIT)

        # line-buffered, so that an error on stderr stays within the vector that caused it
        result = subprocess.run(
            ["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
        (folder / "ngspice.out").write_text(result.stdout)
        return self.parse(result.stdout, folder / "ngspice.out", result.returncode)

    def parse(self, text: str, log, status: int = 0) -> dict[str, dict[str, float]]:
        segments, current, outside = {}, None, []
        for line in text.splitlines():
            words = line.split()
            if len(words) == 2 and words[0] == BEGIN:
                current = int(words[1])
                segments[current] = []
            elif len(words) == 2 and words[0] == END and current == int(words[1]):
                segments[current].append(END)
                current = None
            elif current is not None:
                segments[current].append(line)
            else:
                outside.append(line)

        # a fault in the deck (an unknown device, say) stops every vector, so ngspice's own line goes first
        cells = ", ".join(fixture.entry.name for fixture in self.fixtures)
        cause = next((line.strip() for line in outside if TROUBLE.search(line)), None)
        first = [f"{cells} at {self.corner.name}: ngspice: '{cause}'"] if cause else []

        results, failures = {}, []
        for number, vector in enumerate(self.vectors):
            where = f"{vector.cell} at {self.corner.name}, vector '{vector.name}'"
            try:
                results[vector.label] = self.figures(vector, segments.get(number))
            except CharError as err:
                failures.append(f"{where}: {err}")
        if failures:
            raise CharError("\n".join(first + failures) + f"\nsee {log}")
        if status != 0:
            raise CharError("\n".join(first + [f"{self.corner.name}: ngspice exited with {status}; see {log}"]))
        return results

    def figures(self, vector: plan.Vector, lines: list[str] | None) -> dict[str, float]:
        if lines is None:
            raise CharError("never ran")
        if not lines or lines[-1] != END:
            raise CharError("did not finish")
        for line in lines:
            if TROUBLE.search(line):
                raise CharError(f"ngspice: '{line.strip()}'")

        wanted = self.measures(vector)[1]
        figures = {}
        for line in lines:
            match = FIGURE.match(line)
            if not match or match.group(1) not in wanted:
                continue
            name, value = match.groups()
            if name in figures:
                raise CharError(f"{name} printed twice")
            try:
                figures[name] = float(value)
            except ValueError:
                raise CharError(f"{name} garbled: '{line.strip()}'") from None
            if not math.isfinite(figures[name]):
                raise CharError(f"{name} is {value}")
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise CharError(f"no {', '.join(missing)}")
        self.settled(vector, figures)
        return figures

    def settled(self, vector: plan.Vector, figures: dict[str, float]):
        self.fixture(vector.cell).validate(vector, figures, self.corner.vdd)
