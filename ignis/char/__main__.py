import argparse
import json
import os
import re
import resource
import signal
import sys
import time
from pathlib import Path

import ignis.cells
from ignis import ROOT, files, spec
from ignis.cells import LIBRARY, UnknownCell, cell
from ignis.char import CharError, logic, netlist, plan, run, sequential, tables
from ignis.ngspice import KitError, kit_models, model_section, sections
from ignis.views import liberty, verilog


def cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# a corner is named as the kit's libraries name theirs: process, temperature (n for minus) and supply
CORNER_NAME = re.compile(r"(?P<process>[a-z][a-z_]*)_(?P<minus>n?)(?P<temp>\d+)C_(?P<volts>\d+)v(?P<fraction>\d+)")


def check_corners(limits: spec.Spec, models: Path) -> None:
    """Each corner's name gives a section of the model library, its own process, its temperature and its
    supply."""
    found = {name.lower() for name in sections(models)}
    for corner in limits.corners:
        where = f"{limits.path}: corner {corner.name}"
        match = CORNER_NAME.fullmatch(corner.name)
        if not match:
            raise CharError(f"{where}: the name is not of the form tt_025C_1v80")
        named = match["process"]
        if named.lower() not in found:
            raise CharError(f"{where}: no section {named} in {models}, so the kit has no such corner")
        if named.lower() != corner.process.lower():
            raise CharError(f"{where}: the name gives process {named}, the corner {corner.process}")
        temp = float(match["temp"]) * (-1 if match["minus"] else 1)
        if temp != corner.temp:
            raise CharError(f"{where}: the name gives {temp:g} C, the corner {corner.temp:g} C")
        volts = float(f"{match['volts']}.{match['fraction']}")
        if abs(volts - corner.vdd) > 1e-9:
            raise CharError(f"{where}: the name gives {volts:g} V, the corner {corner.vdd:g} V")


def check_cells(entries) -> None:
    """Each cell's descriptor in ignis.cells gives vectors, which its functions, clock and next_state set."""
    for entry in entries:
        try:
            plan.vectors(entry)
        except (CharError, logic.FunctionError) as err:
            raise CharError(f"{ignis.cells.__file__}: {err}") from None


def descendants(pid: int) -> list[int]:
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        children.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


def stop(signum, frame):
    """Ends ngspice, signoff and Magic under this run and exits at once, so a stopped run writes nothing
    after the signal. The progress lock is held first, so that no session reports as failed the ngspice
    that this ended, and two passes catch a child that was being started during the first."""
    run.LOCK.acquire(timeout=1)
    for _ in range(2):
        for pid in descendants(os.getpid()):
            try:
                os.kill(pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
    name = signal.Signals(signum).name
    os.write(2, f"error: stopped by {name}; no Liberty or Verilog model was written\n".encode())
    os._exit(128 + signum)


STOPS = (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)


def reference_corner(corners) -> str:
    for corner in corners:
        if corner.process == "tt":
            return corner.name
    raise CharError("the specification has no tt corner for the Verilog delays")


# the run of af01a13, whose sessions loaded the models with .lib
LIB_LOAD = {"cells": "tap_1, ccs_4, bufv_2", "corners": "tt_025C_1v80, ss_100C_1v60", "cores": 8, "workers": 3,
            "sessions": 6, "simulations": 64, "cpu": 72.4, "wall": 33.0}


def report(outcome, corners, reduced, wall: float, cpu: float, jobs: int, command: str) -> str:
    i, j = plan.REFERENCE
    old = LIB_LOAD
    rows = [
        ("cells", ", ".join(reduced[corners[0].name]), old["cells"]),
        ("corners", ", ".join(corner.name for corner in corners), old["corners"]),
        ("cores given (`--jobs`, else nproc)", jobs, old["cores"]),
        ("workers", outcome.workers, old["workers"]),
        ("ngspice sessions (model loads)", len(outcome.sessions), old["sessions"]),
        ("simulations (transients and operating points)", outcome.simulations, old["simulations"]),
        ("CPU time of the sessions", f"{cpu:.1f} s", f"{old['cpu']:.1f} s"),
        ("simulations per CPU-second", f"{outcome.simulations / cpu:.2f}", f"{old['simulations'] / old['cpu']:.2f}"),
        ("wall time of the sessions", f"{wall:.1f} s", f"{old['wall']:.1f} s"),
    ]
    lines = [
        f"<!-- generated by `{command}` -->",
        "# Characterisation",
        "",
        f"This report was generated by `{command}` on the netlists of `signoff extract`, in ngspice mode hsa "
        "(`set ngbehavior=hsa`) with gmin 1e-15.",
        "",
        "## Run",
        "",
        "Each session reads the `.param` and `.include` cards of its corner's section from the kit's combined "
        "model library and gives them to ngspice directly. The previous run (af01a13) loaded the same section "
        "with `.lib`, which makes ngspice read every section of the library, and its figures are given beside "
        "those of this run. Both runs start one session a worker and corner.",
        "",
        "| item | this run | af01a13, models by `.lib` |",
        "|---|---|---|",
        *(f"| {item} | {new} | {previous} |" for item, new, previous in rows),
        "",
        f"## Figures at the reference grid point (slew {plan.SLEWS[i]:g} ns, load index {j})",
        "",
        "| cell | corner | arc | cell_rise (ns) | cell_fall (ns) | rise_transition (ns) | fall_transition (ns) |",
        "|---|---|---|---:|---:|---:|---:|",
    ]
    for corner in corners:
        for name, figures in reduced[corner.name].items():
            for arc in figures["arcs"]:
                values = [arc[key][i][j] for key in tables.KEYS]
                lines.append(f"| {name} | {corner.name} | {arc['related_pin']}->{arc['output']} | "
                             + " | ".join(f"{value:.4f}" for value in values) + " |")
    lines += [
        "",
        "| cell | corner | pin | capacitance (fF) | worst leakage (pW) | state |",
        "|---|---|---|---:|---:|---|",
    ]
    for corner in corners:
        for name, figures in reduced[corner.name].items():
            state, value = tables.worst(figures["leakage"])
            pins = figures["pins"] or {"-": None}
            for pin, caps in pins.items():
                cap = f"{caps['capacitance'] * 1000:.2f}" if caps else "-"
                lines.append(f"| {name} | {corner.name} | {pin} | {cap} | {value:.4g} | {state or '-'} |")
    k = sequential.CONSTRAINT_SLEWS.index(plan.SLEWS[i])
    found = [(corner, name, group) for corner in corners for name, figures in reduced[corner.name].items()
             for group in figures.get("constraints", [])]
    if found:
        lines += [
            "",
            f"Constraints at clock and pin slew {plan.SLEWS[i]:g} ns, the worst side state of each:",
            "",
            "| cell | corner | pin | kind | rise (ns) | fall (ns) |",
            "|---|---|---|---|---:|---:|",
        ]
        for corner, name, group in found:
            lines.append(f"| {name} | {corner.name} | {group['pin']} | {group['type']} | "
                         f"{group['rise_constraint'][k][k]:.4f} | {group['fall_constraint'][k][k]:.4f} |")
    return "\n".join(lines) + "\n"


EPILOG = (
    "The exit status is 2 when an argument or an input file (cell name or descriptor, corner of the "
    "specification, model library, LEF, Verilog model or a netlist given by --netlists) is at fault. Such "
    "faults are found before any simulation and before anything is written. The exit status is 1 when "
    "`signoff extract`, a simulation or the reduction of its figures fails. SIGTERM, SIGINT or SIGHUP ends "
    "the run's subprocesses and exits at once with 128 plus the signal's number, and nothing is written "
    "after it."
)


def lef_area(path: Path) -> float:
    try:
        return liberty.area(path)
    except UnicodeDecodeError:
        raise CharError(f"{path}: LEF is not text") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ignis.char", description="characterise cells, write Liberty",
                                     epilog=EPILOG)
    parser.add_argument("cells", nargs="*", help="cells (default: the whole library)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=run.cores(), help="cores to use (default: nproc)")
    parser.add_argument("--models", help="ngspice model library (default: the kit's combined library)")
    parser.add_argument("--netlists", help="folder of extracted netlists; skips `signoff extract`")
    parser.add_argument("--commit", action="store_true", help="also write lib/ and the Verilog models in cells/")
    parser.add_argument("--report", help="write the benchmark report here")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if args.commit and args.cells:
        print("error: --commit writes the whole library; name no cells", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print(f"error: --jobs {args.jobs}: at least one core is needed", file=sys.stderr)
        return 2

    # inputs
    try:
        entries = [cell(name) for name in args.cells] if args.cells else list(LIBRARY)
        check_cells(entries)
        limits = spec.load()
        corners = list(limits.corners)
        models = Path(args.models) if args.models else kit_models()
        for process in dict.fromkeys(corner.process for corner in corners):
            model_section(models, process)
        check_corners(limits, models)
        reference = reference_corner(corners)
        verilog_paths = {entry.name: ROOT / "cells" / entry.name / f"{entry.name}.v" for entry in entries}
        verilog_texts = {name: verilog.read(path, name) for name, path in verilog_paths.items()}
        areas = {entry.name: lef_area(ROOT / "cells" / entry.name / f"{entry.name}.lef") for entry in entries}
        if args.netlists:
            netlists = {entry.name: Path(args.netlists) / f"{entry.name}.spice" for entry in entries}
            for entry in entries:
                text = netlist.read(netlists[entry.name], entry.name, entry.ports)
                sequential.check_netlist(entry, text, netlists[entry.name])
    except (CharError, KitError, UnknownCell, spec.SpecError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2

    # extraction, simulation and views
    source = Path(args.netlists) if args.netlists else None
    try:
        if not args.netlists:
            netlists = run.extract(entries, out, jobs=args.jobs)

        cpu, start = cpu_seconds(), time.perf_counter()
        outcome = run.characterise(entries, corners, netlists, models, out / "run", args.jobs)
        wall, cpu = time.perf_counter() - start, cpu_seconds() - cpu
        files.write_text(out / "char" / "figures.json", json.dumps(outcome.figures, indent=1, sort_keys=True))

        reduced = {corner.name: run.reduce(entries, outcome.figures[corner.name], corner) for corner in corners}
        files.write_text(out / "char" / "tables.json", json.dumps(reduced, indent=1, sort_keys=True))
        texts = {corner.name: liberty.render(corner, entries, reduced[corner.name], areas, models, source)
                 for corner in corners}
        updated = {
            name: verilog.update(text, verilog.block(name, reduced, reference), verilog_paths[name])
            for name, text in verilog_texts.items()
        }
    except (CharError, KitError, UnknownCell, spec.SpecError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    for corner in corners:
        target = f"{liberty.name(corner)}.lib"
        files.write_text(out / "lib" / target, texts[corner.name])
        if args.commit:
            files.write_text(ROOT / "lib" / target, texts[corner.name])
    for name, text in updated.items():
        files.write_text(out / "verilog" / f"{name}.v", text)
        if args.commit:
            files.write_text(verilog_paths[name], text)

    print(f"characterised {', '.join(entry.name for entry in entries)} at {', '.join(c.name for c in corners)}: "
          f"{outcome.simulations} simulations in {len(outcome.sessions)} sessions of {outcome.workers} workers")
    print(f"[bench] {outcome.simulations / cpu:.2f} simulations per CPU-second, {cpu:.1f} CPU-s, {wall:.1f} s wall")
    if args.report:
        command = " ".join(["python -m ignis.char", *args.cells, "--jobs", str(args.jobs), "--report", args.report])
        files.write_text(args.report, report(outcome, corners, reduced, wall, cpu, args.jobs, command))
    return 0


if __name__ == "__main__":
    for number in STOPS:
        if signal.getsignal(number) is not signal.SIG_IGN:
            signal.signal(number, stop)
    sys.exit(main())
