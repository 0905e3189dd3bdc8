"""Delays, setups and holds of the gated cells with VGND held at the bounce budget, against the 0 V of the tables.

Every figure is taken at the reference grid point of the tables. VGND is a DC source for the whole vector, which
is harsher than the transient peak of a row on its switches.
"""

import argparse
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from ignis import ROOT, files, spec
from ignis.cells import LIBRARY, UnknownCell, Cell, cell
from ignis.char import CharError, inputs, plan, run, sequential, tables
from ignis.ngspice import KitError, kit_models
from ignis.spec import Corner

ROLES = ("gated", "retention")
# a constraint this close to zero, or below it, gives a shift and no ratio
FLOOR_NS = 0.01


@dataclass(frozen=True)
class Figure:
    cell: str
    corner: str
    kind: str
    name: str
    zero: float
    budget: float

    @property
    def ratio(self) -> float | None:
        return self.budget / self.zero if self.zero >= FLOOR_NS else None

    @property
    def shift_ps(self) -> float:
        return (self.budget - self.zero) * 1e3


def fraction(limits: spec.Spec) -> float:
    """The bounce budget as a fraction of vdd."""
    row = limits.row("bounce")
    if row.unit != "% of vdd" or row.max is None or not row.max > 0:
        raise CharError(f"specification row bounce: a derate needs a positive max in % of vdd, not "
                        f"{row.max} {row.unit}")
    return row.max / 100


def derated(entry: Cell) -> bool:
    return entry.role in ROLES


def reference(entry: Cell) -> list[plan.Vector]:
    i, j = plan.REFERENCE
    slew = sequential.REFERENCE_SLEW
    if entry.clock:
        c = sequential.CLOCK_SLEWS.index(slew)
        k = (sequential.CONSTRAINT_SLEWS.index(slew), sequential.CONSTRAINT_PIN_SLEWS.index(slew))
        return ([vector for vector in sequential.clock_arcs(entry) if vector.point == (c, j)]
                + [vector for vector in sequential.constraints(entry) if vector.point == k])
    return [vector for vector in plan.arcs(entry) if vector.point == (i, j)]


def vectors(entry: Cell, level: float) -> list[plan.Vector]:
    """The reference vectors at 0 V, then each again with VGND at `level` of vdd."""
    found = reference(entry)
    return found + [replace(vector, name=f"{vector.name} vgnd {level:g} vdd", vgnd=level) for vector in found]


def figures(entry: Cell, vector: plan.Vector, values: dict[str, float]) -> dict[tuple[str, str], float]:
    """(kind, name) of each figure of one vector, in ns."""
    if vector.kind == "clk_q":
        return {("delay", f"{entry.clock}->{vector.output} cell_{vector.edge}"): values["d1"] * 1e9}
    if vector.kind == "constraint":
        value = sequential.replay(vector, values)[0]
        return {("constraint", f"{vector.check} {vector.toggle} {vector.edge}"): value}
    first, second = ("rise", "fall") if vector.sense == "positive_unate" else ("fall", "rise")
    arc = f"{vector.toggle}->{vector.output} {vector.sense}"
    return {("delay", f"{arc} cell_{first}"): values["d1"] * 1e9, ("delay", f"{arc} cell_{second}"): values["d2"] * 1e9}


def reduce(entries: list[Cell], found: dict[str, dict[str, float]], corner: Corner, level: float) -> list[Figure]:
    """Each figure's worst side state at 0 V and at the budget, as the tables keep it."""
    rows = []
    for entry in entries:
        worst: dict[bool, dict] = {False: {}, True: {}}
        for vector in vectors(entry, level):
            where = f"{entry.name} at {corner.name}, vector '{vector.name}'"
            if vector.label not in found:
                raise CharError(f"{where}: no figures")
            try:
                pairs = figures(entry, vector, found[vector.label])
            except (CharError, KeyError) as err:
                raise CharError(f"{where}: {err}") from None
            for key, value in pairs.items():
                if key[0] == "delay" and not value > 0:
                    raise CharError(f"{where}: {key[1]} is {value:.4g} ns, not a delay")
                side = worst[vector.vgnd > 0]
                side[key] = tables.pick_worst(side.get(key), value)
        for key, zero in worst[False].items():
            if key not in worst[True]:
                raise CharError(f"{entry.name} at {corner.name}: {key[1]} has no figure at the budget")
            rows.append(Figure(entry.name, corner.name, key[0], key[1], zero, worst[True][key]))
    return rows


def largest(rows: list[Figure], kind: str) -> Figure | None:
    """The figure of one kind with the largest ratio; constraints without a ratio are left to their shift."""
    found = [row for row in rows if row.kind == kind and row.ratio is not None]
    return max(found, key=lambda row: row.ratio, default=None)


def report(rows: list[Figure], corners: list[Corner], level: float, command: str, gmin: str) -> str:
    volts = ", ".join(f"{level * corner.vdd * 1e3:.0f} mV at {corner.name}" for corner in corners)
    lines = [
        f"<!-- generated by `{command}` -->",
        "# VGND derate",
        "",
        f"This report was generated by `{command}` on the netlists of `signoff extract`, in ngspice mode hsa "
        f"(`set ngbehavior=hsa`) with gmin {gmin}.",
        "",
        "The Liberty tables of the gated cells are taken with VGND at 0 V. Each figure below is taken again at the "
        f"tables' reference point with VGND held by a DC source at the bounce budget ({level * 100:g} % of vdd: "
        f"{volts}), and each side state's worst is kept, as in the tables. A constraint below {FLOOR_NS:g} ns "
        "has no ratio, only its shift.",
        "",
        "| cell | corner | kind | figure | 0 V (ns) | budget (ns) | ratio | shift (ps) |",
        "|---|---|---|---|---:|---:|---:|---:|",
    ]
    for row in rows:
        ratio = f"{row.ratio:.3f}" if row.ratio is not None else "-"
        lines.append(f"| {row.cell} | {row.corner} | {row.kind} | {row.name} | {row.zero:.4f} | {row.budget:.4f} | "
                     f"{ratio} | {row.shift_ps:+.1f} |")
    lines += [
        "",
        "## Largest ratios",
        "",
        "| corner | delay ratio | figure | constraint ratio | figure | largest constraint shift (ps) |",
        "|---|---:|---|---:|---|---:|",
    ]
    for corner in corners:
        here = [row for row in rows if row.corner == corner.name]
        delay, check = largest(here, "delay"), largest(here, "constraint")
        shifts = [row.shift_ps for row in here if row.kind == "constraint"]
        cells = []
        for found in (delay, check):
            cells += [f"{found.ratio:.3f}", f"{found.cell} {found.name}"] if found else ["-", "-"]
        shift = f"{max(shifts):+.1f}" if shifts else "-"
        lines.append(f"| {corner.name} | " + " | ".join(cells) + f" | {shift} |")
    return "\n".join(lines) + "\n"


EPILOG = (
    "The exit status is 2 when an argument or an input file is at fault, found before any simulation and before "
    "anything is written, and 1 when `signoff extract`, a simulation or the reduction fails. A cell that fails "
    "to write with VGND at the budget fails its vector and the run. SIGTERM, SIGINT or SIGHUP ends the run's "
    "subprocesses and exits at once with 128 plus the signal's number, and nothing is written after it."
)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ignis.char.derate", epilog=EPILOG,
                                     description="delays and constraints of the gated cells at the bounce budget")
    parser.add_argument("cells", nargs="*", help="cells (default: every gated and retention cell of the library)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=run.cores(), help="cores to use (default: nproc)")
    parser.add_argument("--netlists", help="folder of extracted netlists; skips `signoff extract`")
    parser.add_argument("--report", help="write the report here")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        if args.jobs < 1:
            raise CharError(f"--jobs {args.jobs}: at least one core is needed")
        entries = [cell(name) for name in args.cells] if args.cells else [e for e in LIBRARY if derated(e)]
        stray = [entry.name for entry in entries if not derated(entry)]
        if stray:
            raise CharError(f"{', '.join(stray)}: not on VGND, so there is nothing to derate")
        if not entries:
            raise CharError("no gated or retention cell to derate")
        inputs.check_cells(entries)
        limits = spec.load()
        level = fraction(limits)
        corners = list(limits.corners)
        models = kit_models()
        inputs.check_models(limits, models)
        if args.netlists:
            netlists = inputs.netlists(entries, args.netlists)
    except (CharError, KitError, UnknownCell, spec.SpecError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2

    try:
        if not args.netlists:
            netlists = run.extract(entries, out, jobs=args.jobs)
        start = time.perf_counter()
        planned = {entry.name: vectors(entry, level) for entry in entries}
        outcome = run.characterise(entries, corners, netlists, models, out / "derate", args.jobs, planned)
        rows = [row for corner in corners for row in reduce(entries, outcome.figures[corner.name], corner, level)]
    except (CharError, KitError, spec.SpecError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    command = " ".join(["python -m ignis.char.derate", *args.cells, *(["--report", args.report] if args.report else [])])
    text = report(rows, corners, level, command, limits.gmin)
    files.write_text(out / "char" / "derate.md", text)
    if args.report:
        files.write_text(args.report, text)
    for corner in corners:
        here = [row for row in rows if row.corner == corner.name]
        delay, check = largest(here, "delay"), largest(here, "constraint")
        print(f"{corner.name}: largest delay ratio {delay.ratio:.3f} ({delay.cell} {delay.name})" if delay
              else f"{corner.name}: no delay", end="")
        print(f", largest constraint ratio {check.ratio:.3f} ({check.cell} {check.name})" if check else "")
    print(f"[derate] {outcome.simulations} simulations, {time.perf_counter() - start:.1f} s wall")
    return 0


if __name__ == "__main__":
    run.stop_on_signals("no report was written")
    sys.exit(main())
