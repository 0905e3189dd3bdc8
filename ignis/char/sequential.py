"""Clocked cells: their vectors, their fixture in a session's deck with the search for each setup and hold, and
the figures that Liberty holds. The module sits above plan, session and tables, and none of them imports it.

A vector starts from the operating point with the latch set by `.nodeset` to IQ, so no clock pulse is spent on
loading it. A constraint is searched in the session itself: the easy end of its bracket first, which must pass
and gives the settled clock to Q delay, then the hard end, which must fail, then a bisection of a fixed number
of steps. A trial passes when Q lies within a tenth of vdd of the rail that the ff group's next_state gives, a
fixed time after the later edge, and either Q changes with a clock to Q delay at most 10 % above the settled
one, or Q does not change and never leaves its rail by more than a tenth of vdd. The shortest clock pulse that
still writes is searched the same way, over the time between the clock's rise and fall.
"""

from ignis.cells import Cell
from ignis.char import CharError, logic, netlist, plan, session, tables

IQ = "IQ"

# largest CK edge (ns): with 40 mV adverse gate offsets cpff_1 no longer writes a 1 at tt or ss with a 0.3 ns edge
CLOCK_MAX_TRANSITION = 0.15
CLOCK_SLEWS = (0.01, 0.04, 0.08, CLOCK_MAX_TRANSITION)
# constraint tables: slew of the clock (index_1) by slew of the constrained pin (index_2)
CONSTRAINT_SLEWS = (CLOCK_SLEWS[0], CLOCK_SLEWS[2], CLOCK_SLEWS[-1])
CONSTRAINT_PIN_SLEWS = (plan.SLEWS[0], plan.SLEWS[2], plan.SLEWS[4])
# the grid point of the Verilog delays and of the report
REFERENCE_SLEW = plan.SLEWS[plan.REFERENCE[0]]
STEPS = 10
PUSHOUT = 1.10
LEVEL = 0.1

# bracket of a search beyond the two half ramps, and the read of Q after the later edge, ns
EASY_NS = 1.0
HARD_NS = 0.5
CHECK_NS = 1.0
# bisection trials take a coarser step than the tables; ngspice still shortens it on every edge
SEARCH_STEP_NS = 0.01

# min_pulse_width_high is searched at the largest clock edge, because the pulse that writes grows with the edge;
# a pulse at the hard end barely passes half vdd
PULSE_SLEW = CLOCK_MAX_TRANSITION
PULSE_HARD_NS = 0.02


def data_pins(entry: Cell) -> list[str]:
    return [pin for pin in plan.inputs(entry) if pin != entry.clock]


def output(entry: Cell) -> str:
    found = [pin for pin in plan.outputs(entry) if entry.functions.get(pin) == IQ]
    if len(found) != 1 or len(plan.outputs(entry)) != 1:
        raise CharError(f"{entry.name}: a clocked cell needs one output whose function is {IQ}")
    return found[0]


def state_tree(entry: Cell):
    if not entry.state:
        raise CharError(f"{entry.name}: a clocked cell needs its next_state")
    if entry.clock not in plan.inputs(entry):
        raise CharError(f"{entry.name}: clock {entry.clock} is not an input")
    try:
        tree = logic.parse(entry.state)
    except logic.FunctionError as err:
        raise CharError(f"{entry.name}: {err}") from None
    stray = [name for name in logic.pins(tree) if name not in data_pins(entry) + [IQ]]
    if stray:
        raise CharError(f"{entry.name}: next_state reads {', '.join(stray)}, which are neither data pins nor {IQ}")
    return tree


def check_netlist(entry: Cell, text: str, path) -> None:
    """The latch nodes that `.nodeset` loads must be nets of the cell's netlist."""
    if not entry.clock:
        return
    if not entry.storage:
        raise CharError(f"{entry.name}: a clocked cell needs the latch nodes that hold IQ and !IQ")
    nets = netlist.nodes(text)
    missing = [node for node in entry.storage if node not in nets]
    if missing:
        raise CharError(f"{path}: latch node {', '.join(missing)} of {entry.name} is not in the netlist")


def when(entry: Cell, state: dict[str, bool]) -> str:
    """A Liberty condition of the inputs and the stored value, which Liberty names by the output."""
    return logic.when({(output(entry) if name == IQ else name): value for name, value in state.items()})


def loads(entry: Cell) -> tuple[float, ...]:
    return plan.loads(entry)


def reference_load(entry: Cell) -> float:
    return loads(entry)[plan.REFERENCE[1]]


# vectors

def clock_arcs(entry: Cell) -> list[plan.Vector]:
    tree, out, clock = state_tree(entry), output(entry), entry.clock
    vectors = []
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        for side in logic.states(data_pins(entry)):
            if logic.evaluate(tree, {**side, IQ: not rising}) != rising:
                continue
            for i, slew in enumerate(CLOCK_SLEWS):
                for j, load in enumerate(loads(entry)):
                    vectors.append(plan.Vector(
                        cell=entry.name,
                        kind="clk_q",
                        name=f"clock {clock}->{out} {edge} when {logic.when(side)} slew {slew:g} load {load:g}",
                        state={**side, clock: False, IQ: not rising},
                        toggle=clock,
                        output=out,
                        edge=edge,
                        expect=rising,
                        slew=slew,
                        loads={out: load},
                        point=(i, j),
                    ))
    return vectors


def quiet_states(entry: Cell, pin: str) -> list[dict[str, bool]]:
    """States in which pin can rise and fall without moving Q: the first such state in counting order with the
    pin low, and for a data pin that state with the clock low and with it high."""
    tree = state_tree(entry)
    for state in logic.states(data_pins(entry) + [IQ]):
        if state.get(pin):
            continue
        if pin == entry.clock:
            if logic.evaluate(tree, state) == state[IQ]:
                return [{**state, entry.clock: False}]
            continue
        return [{**state, entry.clock: False}, {**state, entry.clock: True}]
    raise CharError(f"{entry.name}: no state holds Q while {pin} toggles")


def slews(entry: Cell, pin: str) -> tuple[float, ...]:
    return CLOCK_SLEWS if pin == entry.clock else plan.SLEWS


def pins(entry: Cell) -> list[plan.Vector]:
    """Each input rising and falling with Q held, over the slews: capacitance and internal energy."""
    out = output(entry)
    vectors = []
    for pin in plan.inputs(entry):
        for state in quiet_states(entry, pin):
            for i, slew in enumerate(slews(entry, pin)):
                vectors.append(plan.Vector(
                    cell=entry.name,
                    kind="pin",
                    name=f"pin {pin} when {when(entry, state)} slew {slew:g}",
                    state=state,
                    toggle=pin,
                    output=out,
                    slew=slew,
                    loads={out: reference_load(entry)},
                    point=(i, 0),
                ))
    return vectors


def leakages(entry: Cell) -> list[plan.Vector]:
    out = output(entry)
    return [
        plan.Vector(
            cell=entry.name,
            kind="leak",
            name=f"leak {when(entry, {**state, entry.clock: False})}",
            state={**state, entry.clock: False},
            output=out,
            loads={out: loads(entry)[0]},
        )
        for state in logic.states(data_pins(entry) + [IQ])
    ]


def constraints(entry: Cell) -> list[plan.Vector]:
    """Setup and hold of each data pin's rise and fall against the clock rise, for every side state of the
    other data pins and IQ under which that pin changes the next state; the tables keep the worst."""
    tree, out = state_tree(entry), output(entry)
    vectors = []
    for pin in data_pins(entry):
        others = [name for name in data_pins(entry) if name != pin] + [IQ]
        for edge, old in (("rise", False), ("fall", True)):
            for side in logic.states(others):
                before = logic.evaluate(tree, {**side, pin: old})
                after = logic.evaluate(tree, {**side, pin: not old})
                if before == after:
                    continue
                for check, expect in (("setup", after), ("hold", before)):
                    for i, slew in enumerate(CONSTRAINT_SLEWS):
                        for k, pin_slew in enumerate(CONSTRAINT_PIN_SLEWS):
                            vectors.append(plan.Vector(
                                cell=entry.name,
                                kind="constraint",
                                name=f"{check} {pin} {edge} when {when(entry, side)} clock slew {slew:g} "
                                     f"pin slew {pin_slew:g}",
                                state={**side, pin: old, entry.clock: False},
                                toggle=pin,
                                output=out,
                                edge=edge,
                                expect=expect,
                                check=check,
                                slew=slew,
                                pin_slew=pin_slew,
                                loads={out: reference_load(entry)},
                                point=(i, k),
                            ))
    return vectors


def pulses(entry: Cell) -> list[plan.Vector]:
    """The shortest clock pulse that writes each value over its complement, for each state of the data pins
    that writes it."""
    tree, out, clock = state_tree(entry), output(entry), entry.clock
    vectors = []
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        for side in logic.states(data_pins(entry)):
            if logic.evaluate(tree, {**side, IQ: not rising}) != rising:
                continue
            vectors.append(plan.Vector(
                cell=entry.name,
                kind="pulse",
                name=f"pulse {clock} high {out} {edge} when {logic.when(side)} slew {PULSE_SLEW:g}",
                state={**side, clock: False, IQ: not rising},
                toggle=clock,
                output=out,
                edge=edge,
                expect=rising,
                slew=PULSE_SLEW,
                loads={out: reference_load(entry)},
            ))
    return vectors


def vectors(entry: Cell) -> list[plan.Vector]:
    return clock_arcs(entry) + pins(entry) + leakages(entry) + constraints(entry) + pulses(entry)


# times

def ramp(slew: float) -> float:
    return slew / (plan.SLEW_SPAN[1] - plan.SLEW_SPAN[0])


def edges(vector: plan.Vector) -> tuple[float, float, float]:
    """Half-swing times (ns) of the toggled pin's first and second edge, and the end of the run, on the
    combinational vectors' timing.

    The second edge closes the first window of a pin vector; a clock to Q vector has one edge only.
    """
    t = session.timing(vector)
    first, second = t.t0 + t.ramp / 2, t.t1 + t.ramp / 2
    return first, second, t.t1 if vector.kind == "clk_q" else t.t2


def bracket(vector: plan.Vector) -> tuple[float, float]:
    """(hard, easy) offsets in ns of a constraint search: the pin's edge after (setup) or before (hold) the
    clock's by the hard one fails, and ahead of (setup) or behind (hold) it by the easy one passes. For a
    pulse, the two clock high times."""
    if vector.kind == "pulse":
        return PULSE_HARD_NS, EASY_NS + ramp(vector.slew)
    halves = (ramp(vector.slew) + ramp(vector.pin_slew)) / 2
    return -(HARD_NS + halves), EASY_NS + halves


def check_after(vector: plan.Vector) -> float:
    return CHECK_NS + session.SETTLE_NS_PER_PF * max(vector.loads.values(), default=0.0)


# the search, read back

def replay(vector: plan.Vector, figures: dict[str, float]) -> tuple[float, float]:
    """The constraint in ns and the settled clock to Q delay in ns, from the trials that ngspice printed.

    The trials are replayed: each must sit where the bisection puts it, the easy end must pass and the hard end
    must fail, so a search that went astray or a bracket that does not hold the constraint fails its vector.
    """
    hard, easy = bracket(vector)
    trials = []
    for k in range(STEPS + 2):
        try:
            at, passed, delay = figures[f"t{k}"] * 1e9, figures[f"p{k}"], figures[f"d{k}"] * 1e9
        except KeyError as err:
            raise CharError(f"no trial {k} ({err.args[0]})") from None
        if passed not in (0.0, 1.0):
            raise CharError(f"trial {k} has pass flag {passed:g}, not 0 or 1")
        trials.append((at, passed == 1.0, delay))

    def placed(k: int, wanted: float):
        # ngspice prints six digits
        if abs(trials[k][0] - wanted) > 1e-4:
            raise CharError(f"trial {k} at {trials[k][0]:.6g} ns, where the search puts {wanted:.6g} ns")

    placed(0, easy)
    placed(1, hard)
    if not trials[0][1]:
        raise CharError(f"fails at the easy end of its bracket, {easy:.4g} ns")
    if trials[1][1]:
        raise CharError(f"passes at the hard end of its bracket, {hard:.4g} ns, so the constraint lies beyond it")
    low, high = hard, easy
    for k in range(2, STEPS + 2):
        middle = (low + high) / 2
        placed(k, middle)
        if trials[k][1]:
            high = middle
        else:
            low = middle
    return high, trials[0][2]


# fixture

class ClockedFixture(session.Fixture):
    """A clocked cell: each input has its own two edges, and `.nodeset` loads the latch with IQ."""

    clocked = True
    FAR = 1e-6
    QUIET = (0, 0, 0, 1e-9, 2e-9, 1e-10)
    TOP = 2e-13

    def storage(self) -> tuple[str, str]:
        if not self.entry.storage:
            raise CharError(f"{self.entry.name}: a clocked cell needs the latch nodes that hold IQ and !IQ")
        return self.entry.storage

    def input_card(self, pin: str) -> str:
        a, b, c, t, u, r = (self.param(kind, pin) for kind in "abctur")
        level = {name: f"{{vdd*{name}-shift}}" for name in (a, b, c)}
        # a pulse narrower than its ramp is a triangle with the ramp's slopes; its top is kept 0.2 ps long
        # because ngspice warns on a repeated PWL time
        half = f"min({r},{u}-{t}-{self.TOP})/2"
        top = f"{{vdd*({a}+({b}-{a})*(0.5+{half}/{r}))-shift}}"
        return (f"{self.source(pin)} {self.net(pin)} 0 pwl(0 {level[a]} {{{t}-{r}/2}} {level[a]} {{{t}+{half}}} "
                f"{top} {{{u}-{half}}} {top} {{{u}+{r}/2}} {level[c]})")

    def cards(self) -> list[str]:
        held, inverse = self.storage()
        e, q = self.param("e"), self.param("q")
        return super().cards() + [f".nodeset v(x{self.index}.{held})={{vdd*{e}*{q}-shift}} "
                                  f"v(x{self.index}.{inverse})={{vdd*{e}*(1-{q})-shift}}"]

    def stimulus(self, vector: plan.Vector) -> dict[str, tuple]:
        """(start, after the first edge, after the second, first and second half-swing times in s, ramp in s)."""
        entry = self.entry
        found = {}
        for pin in plan.inputs(entry):
            level = int(vector.state[pin])
            found[pin] = (level, level, level, *self.QUIET[3:])
        if vector.kind in ("clk_q", "pin"):
            first, second, _ = edges(vector)
            r = ramp(vector.slew) * 1e-9
            if vector.kind == "clk_q":
                found[vector.toggle] = (0, 1, 1, first * 1e-9, self.FAR, r)
            else:
                found[vector.toggle] = (0, 1, 0, first * 1e-9, second * 1e-9, r)
        elif vector.kind == "constraint":
            hard, easy = bracket(vector)
            clock, pin = self.search_times(vector, easy)
            found[entry.clock] = (0, 1, 1, clock * 1e-9, self.FAR, ramp(vector.slew) * 1e-9)
            old = int(vector.state[vector.toggle])
            found[vector.toggle] = (old, 1 - old, 1 - old, pin * 1e-9, self.FAR,
                                    ramp(vector.pin_slew) * 1e-9)
        elif vector.kind == "pulse":
            easy = bracket(vector)[1]
            base = self.search_base(vector)
            found[entry.clock] = (0, 1, 0, base * 1e-9, (base + easy) * 1e-9, ramp(vector.slew) * 1e-9)
        return found

    def search_base(self, vector: plan.Vector) -> float:
        slews = [vector.slew] + ([vector.pin_slew] if vector.pin_slew is not None else [])
        return session.START_NS + max(ramp(slew) for slew in slews) / 2

    def search_times(self, vector: plan.Vector, offset: float) -> tuple[float, float]:
        """Half-swing times (ns) of the clock and the constrained pin at one offset; the earlier is at the base."""
        base = self.search_base(vector)
        first, second = base + max(offset, 0.0), base + max(-offset, 0.0)
        # setup: the pin leads the clock by the offset; hold: it trails
        return (first, second) if vector.check == "setup" else (second, first)

    def values(self, vector: plan.Vector | None) -> dict[str, float]:
        entry = self.entry
        active = vector is not None and vector.cell == entry.name
        values = {self.param("e"): int(active), self.param("o"): 0, self.param("b"): vector.vgnd if active else 0.0,
                  self.param("q"): 0}
        found = self.stimulus(vector) if active else {}
        for pin in plan.inputs(entry):
            for kind, value in zip("abctur", found.get(pin, self.QUIET)):
                values[self.param(kind, pin)] = value
        if active:
            values[self.param("q")] = int(vector.state[IQ])
        for pin in plan.outputs(entry):
            values[self.param("l", pin)] = (vector.loads[pin] if active else plan.loads(entry)[0]) * 1e-12
        return values

    # deck

    def measures(self, vector: plan.Vector, vdd: float) -> tuple[list[str], list[str]]:
        entry = self.entry
        out = self.net(vector.output)
        if vector.kind == "leak":
            lines, names = super().measures(vector, vdd)
            return lines + [f"let x1 = v({out})", "print x1"], names + ["x1"]

        if vector.kind in ("constraint", "pulse"):
            return self.search(vector, vdd)

        first, second, stop = edges(vector)
        step = session.timing(vector).step
        lines = [f"tran {step:g}n {stop + 0.01:g}n 0 {step:g}n"]
        names = []
        half = plan.DELAY_AT * vdd
        if vector.kind == "clk_q":
            clock = self.net(entry.clock)
            edge = vector.edge
            low, high = plan.SLEW_SPAN[0] * vdd, plan.SLEW_SPAN[1] * vdd
            start, end = (low, high) if edge == "rise" else (high, low)
            lines += [
                f"meas tran d1 trig v({clock}) val={half:g} rise=1 targ v({out}) val={half:g} {edge}=1",
                f"meas tran s1 trig v({out}) val={start:g} {edge}=1 targ v({out}) val={end:g} {edge}=1",
            ]
            names += ["d1", "s1"]
            windows = ((1, 0.0, stop),)
        else:
            middle = second - ramp(vector.slew) / 2
            pin = self.source(vector.toggle)
            windows = ((1, 0.0, middle), (2, middle, stop))
            for n, start, end in windows:
                lines.append(f"meas tran q{n}_in integ i({pin}) from={start:g}n to={end:g}n")
                names.append(f"q{n}_in")
        for n, start, end in windows:
            for supply in self.powered():
                lines.append(f"meas tran q{n}_{supply.lower()} integ i({self.source(supply)}) "
                             f"from={start:g}n to={end:g}n")
                names.append(f"q{n}_{supply.lower()}")
            lines.append(f"meas tran x{n} find v({out}) at={end:g}n")
            names.append(f"x{n}")
        return lines, names

    def placement(self, vector: plan.Vector) -> list[str]:
        """Control lines that put one trial's edges where `at` says and set tcheck, the time at which Q is read.

        A constraint moves the clock's and the pin's first edge, the earlier one at the base; a pulse keeps the
        clock's rise at the base and moves its fall.
        """
        entry = self.entry
        base = self.search_base(vector)
        rc = ramp(vector.slew)
        after = check_after(vector)
        if vector.kind == "pulse":
            return [
                f"  let tu = {base:g}e-9 + at",
                f"  let tcheck = tu + {rc / 2:g}e-9 + {after:g}e-9",
                f"  alterparam {self.param('u', entry.clock)} = $&tu",
            ]
        rp = ramp(vector.pin_slew)
        lead, trail = ("tc", "tp") if vector.check == "setup" else ("tp", "tc")
        return [
            f"  let {lead} = {base:g}e-9 + (at gt 0) * at",
            f"  let {trail} = {base:g}e-9 + (at lt 0) * (-at)",
            f"  let ta = tc + {rc / 2:g}e-9",
            f"  let tb = tp + {rp / 2:g}e-9",
            f"  let tcheck = ta + (tb gt ta) * (tb - ta) + {after:g}e-9",
            f"  alterparam {self.param('t', entry.clock)} = $&tc",
            f"  alterparam {self.param('t', vector.toggle)} = $&tp",
        ]

    def search(self, vector: plan.Vector, vdd: float) -> tuple[list[str], list[str]]:
        """The search of one constraint or pulse in ngspice's control language; its state lives in the const
        plot, because each tran makes a new current plot."""
        out, clock = self.net(vector.output), self.net(self.entry.clock)
        hard, easy = bracket(vector)
        step = SEARCH_STEP_NS
        half = plan.DELAY_AT * vdd
        change = vector.expect != vector.state[IQ]
        high = vector.expect
        level = f"m_end gt {(1 - LEVEL) * vdd:g}" if high else f"m_end lt {LEVEL * vdd:g}"
        trials = STEPS + 2
        lines = [
            "setplot const",
            f"let lo = {hard:g}e-9",
            f"let hi = {easy:g}e-9",
            "let at = hi",
            "let settled = 0",
            "let trial = 0",
            f"while trial lt {trials}",
            "  if trial = 1",
            "    let at = lo",
            "  end",
            "  if trial gt 1",
            "    let at = (lo + hi) / 2",
            "  end",
            *self.placement(vector),
            "  let tstop = tcheck + 1e-11",
            "  reset",
            f"  tran {step:g}n $&tstop 0 {step:g}n",
            f"  meas tran m_end find v({out}) at=$&tcheck",
            f"  meas tran m_top max v({out}) from=0 to=$&tcheck",
            f"  meas tran m_bottom min v({out}) from=0 to=$&tcheck",
            f"  let m_ok = {level}",
            "  let m_d = 0",
        ]
        if change:
            lines += [
                "  if m_ok",
                f"    meas tran m_delay trig v({clock}) val={half:g} rise=1 targ v({out}) val={half:g} cross=last",
                "    let m_d = m_delay",
                "  end",
            ]
        elif high:
            lines.append(f"  let m_ok = m_ok * (m_bottom gt {(1 - LEVEL) * vdd:g})")
        else:
            lines.append(f"  let m_ok = m_ok * (m_top lt {LEVEL * vdd:g})")
        lines += [
            '  set search_ok = "$&m_ok"',
            '  set search_d = "$&m_d"',
            "  set search_plot = $curplot",
            "  setplot const",
            "  destroy $search_plot",
            "  let ok = $search_ok",
            "  let d = $search_d",
            "  if trial = 0",
            "    let settled = d",
            "  end",
        ]
        if change:
            lines += [
                f"  if d gt {PUSHOUT:g} * settled",
                "    let ok = 0",
                "  end",
            ]
        lines += [
            '  echo "t$&trial = $&at"',
            '  echo "p$&trial = $&ok"',
            '  echo "d$&trial = $&d"',
            "  if trial gt 1",
            "    if ok",
            "      let hi = at",
            "    else",
            "      let lo = at",
            "    end",
            "  end",
            "  let trial = trial + 1",
            "end",
        ]
        names = [f"{kind}{k}" for k in range(trials) for kind in "tpd"]
        return lines, names

    def validate(self, vector: plan.Vector, figures: dict[str, float], vdd: float):
        rail = vdd if vector.expect else 0.0
        if vector.kind == "leak":
            rail = vdd if vector.state[IQ] else 0.0
            # leakage runs with every level lowered by vdd
            if abs(figures["x1"] + vdd - rail) > session.SETTLED * vdd:
                raise CharError(f"{vector.output} at {figures['x1'] + vdd:.3g} V: the latch did not keep the state "
                                "that .nodeset gave it")
        elif vector.kind == "clk_q":
            if abs(figures["x1"] - rail) > session.SETTLED * vdd:
                raise CharError(f"output {vector.output} at {figures['x1']:.3g} V, not settled by the end of the run")
        elif vector.kind == "pin":
            rail = vdd if vector.state[IQ] else 0.0
            for n in (1, 2):
                if abs(figures[f"x{n}"] - rail) > session.SETTLED * vdd:
                    raise CharError(f"{vector.toggle} moved {vector.output} to {figures[f'x{n}']:.3g} V in window {n}")
        elif vector.kind in ("constraint", "pulse"):
            replay(vector, figures)


def fixture(index: int, entry: Cell) -> session.Fixture:
    return (ClockedFixture if entry.clock else session.Fixture)(index, entry)


# reduction

def _grid(rows: int, columns: int) -> list[list[float | None]]:
    return [[None] * columns for _ in range(rows)]


def _filled(entry: Cell, what: str, table: list[list[float | None]]):
    if any(value is None for row in table for value in row):
        raise CharError(f"{entry.name}: {what} has holes")


def leakage(entry: Cell, figures, corner) -> dict[str, float]:
    states = {}
    for vector in leakages(entry):
        values = figures[vector.label]
        volts = tables.supply_volts(entry, vector, corner.vdd)
        states[when(entry, vector.state)] = sum(-volts[pin] * values[f"i_{pin.lower()}"] for pin in volts) * 1e12
    return states


def drawn(entry: Cell, vector: plan.Vector, values: dict[str, float], n: int, vdd: float) -> float:
    """Energy in J that the supplies gave in window n."""
    volts = tables.supply_volts(entry, vector, vdd)
    return sum(-volts[pin] * values[f"q{n}_{pin.lower()}"] for pin in volts if f"q{n}_{pin.lower()}" in values)


def pin_figures(entry: Cell, figures, corner, leak: float) -> dict[str, dict]:
    """Capacitance at the reference slew, and the internal energy in pJ of each input's rise and fall."""
    vdd = corner.vdd
    found = {}
    for vector in pins(entry):
        values = figures[vector.label]
        i = vector.point[0]
        first, second, stop = edges(vector)
        middle = second - ramp(vector.slew) / 2
        count = len(slews(entry, vector.toggle))
        pin = found.setdefault(vector.toggle, {"slews": list(slews(entry, vector.toggle)),
                                               "rise_power": [None] * count, "fall_power": [None] * count})
        for n, key, span in ((1, "rise_power", middle), (2, "fall_power", stop - middle)):
            energy = (drawn(entry, vector, values, n, vdd) - leak * span * 1e-9) * 1e12
            pin[key][i] = tables.pick_worst(pin[key][i], energy)
        if i == plan.REFERENCE[0]:
            rise = -values["q1_in"] / vdd * 1e12
            fall = values["q2_in"] / vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise CharError(f"{entry.name}: pin {vector.toggle} takes {rise:.3g} / {fall:.3g} pF, not a load")
            for key, value in (("rise_capacitance", rise), ("fall_capacitance", fall)):
                pin[key] = tables.pick_worst(pin.get(key), value)
            pin["capacitance"] = max(pin["rise_capacitance"], pin["fall_capacitance"])
    for name, pin in found.items():
        if "capacitance" not in pin or None in pin["rise_power"] + pin["fall_power"]:
            raise CharError(f"{entry.name}: pin {name} lacks a slew")
    return found


def clock_arc(entry: Cell, figures, corner, leak: float, clock_energy: list[float]) -> dict:
    """Clock to Q tables, each entry the slowest side state; the energy is what Q's change adds to the clock's
    own rise, less the load's charge and the leakage."""
    vdd = corner.vdd
    arc = {
        "related_pin": entry.clock,
        "output": output(entry),
        "sense": "non_unate",
        "type": "rising_edge",
        "slews": list(CLOCK_SLEWS),
        "loads": list(loads(entry)),
        **{name: _grid(len(CLOCK_SLEWS), len(plan.LOADS))
           for name in tables.KEYS + ("rise_power", "fall_power")},
    }
    for vector in clock_arcs(entry):
        values = figures[vector.label]
        i, j = vector.point
        load = vector.loads[vector.output] * 1e-12
        stop = edges(vector)[2]
        charge = load * vdd * vdd if vector.edge == "rise" else 0.0
        energy = (drawn(entry, vector, values, 1, vdd) - charge - leak * stop * 1e-9) * 1e12 - clock_energy[i]
        found = {f"cell_{vector.edge}": values["d1"] * 1e9, f"{vector.edge}_transition": values["s1"] * 1e9,
                 f"{vector.edge}_power": energy}
        for name, value in found.items():
            if name != f"{vector.edge}_power" and not value > 0:
                raise CharError(f"{entry.name} at {corner.name}, vector '{vector.name}': {name} is {value:.4g} ns, "
                                "not a positive time")
            arc[name][i][j] = tables.pick_worst(arc[name][i][j], value)
    for name in tables.KEYS + ("rise_power", "fall_power"):
        _filled(entry, f"{name} of {entry.clock}->{arc['output']}", arc[name])
    tables.monotonic(entry, arc, corner)
    return arc


def constraint_tables(entry: Cell, figures, corner) -> list[dict]:
    """One setup and one hold group a data pin, rise and fall constraints in each, the worst side state kept."""
    found = {}
    for vector in constraints(entry):
        where = f"{entry.name} at {corner.name}, vector '{vector.name}'"
        try:
            value = replay(vector, figures[vector.label])[0]
        except CharError as err:
            raise CharError(f"{where}: {err}") from None
        group = found.setdefault((vector.toggle, vector.check), {
            "pin": vector.toggle,
            "related_pin": entry.clock,
            "type": f"{vector.check}_rising",
            "slews": list(CONSTRAINT_SLEWS),
            "pin_slews": list(CONSTRAINT_PIN_SLEWS),
            "rise_constraint": _grid(len(CONSTRAINT_SLEWS), len(CONSTRAINT_PIN_SLEWS)),
            "fall_constraint": _grid(len(CONSTRAINT_SLEWS), len(CONSTRAINT_PIN_SLEWS)),
        })
        i, k = vector.point
        table = group[f"{vector.edge}_constraint"]
        table[i][k] = tables.pick_worst(table[i][k], value)
    for (pin, check), group in found.items():
        for key in ("rise_constraint", "fall_constraint"):
            _filled(entry, f"{key} of {check} {pin}", group[key])
    window(entry, found, corner)
    return list(found.values())


def window(entry: Cell, found: dict, corner):
    """Setup plus hold of the same edge is the width of the window in which the pin must not move; it cannot
    be negative."""
    for pin in data_pins(entry):
        if (pin, "setup") not in found or (pin, "hold") not in found:
            continue
        for key in ("rise_constraint", "fall_constraint"):
            setup, hold = found[(pin, "setup")][key], found[(pin, "hold")][key]
            for i, row in enumerate(setup):
                for k, value in enumerate(row):
                    if value + hold[i][k] < 0:
                        raise CharError(
                            f"{entry.name} at {corner.name}: {key} of {pin}, setup {value:.4g} ns and hold "
                            f"{hold[i][k]:.4g} ns leave a window of {value + hold[i][k]:.4g} ns (point {i},{k})")


def pulse_width(entry: Cell, figures, corner) -> float:
    """min_pulse_width_high in ns: the longest of the shortest clock pulses that write each value."""
    found = None
    for vector in pulses(entry):
        try:
            value = replay(vector, figures[vector.label])[0]
        except CharError as err:
            raise CharError(f"{entry.name} at {corner.name}, vector '{vector.name}': {err}") from None
        found = tables.pick_worst(found, value)
    if found is None:
        raise CharError(f"{entry.name}: no state of the data pins writes over the stored value")
    return found


def reduce(entry: Cell, figures, corner) -> dict:
    leak = leakage(entry, figures, corner)
    mean = tables.mean(leak) * 1e-12
    pins_found = pin_figures(entry, figures, corner, mean)
    pins_found[entry.clock]["min_pulse_width_high"] = pulse_width(entry, figures, corner)
    clock_energy = pins_found[entry.clock]["rise_power"]
    return {
        "leakage": leak,
        "pins": pins_found,
        "arcs": [clock_arc(entry, figures, corner, mean, clock_energy)],
        "constraints": constraint_tables(entry, figures, corner),
    }
