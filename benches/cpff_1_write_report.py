"""reports/cpff_1_write.md from the mismatch runs of the testbench cpff_1_write (make write-margin)."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BENCH = "cpff_1_write"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
NOT_WRITTEN = re.compile(r"^error: the natural pulse does not write ([01])$")
SEED = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)
GMIN = re.compile(r"^\.options? .*\bgmin=1e-15\b", re.MULTILINE)
VALUES = ("0", "1")


class ReportError(Exception):
    pass


@dataclass
class Sample:
    number: int
    seed: int
    pulse: dict[str, float]
    margin: dict[str, float | None]

    @property
    def least(self) -> float | None:
        if None in self.margin.values():
            return None
        return min(self.margin.values())


def read_sample(folder: Path, number: int) -> Sample:
    try:
        deck, log = (folder / "run.sp").read_text(), (folder / "run.log").read_text()
    except OSError as err:
        raise ReportError(f"sample {number}: {err}") from None
    seeds = SEED.findall(deck)
    if len(seeds) != 1:
        raise ReportError(f"{folder / 'run.sp'}: {len(seeds)} seed options, not 1")
    if not GMIN.search(deck):
        raise ReportError(f"{folder / 'run.sp'}: no gmin of 1e-15")

    figures, missing = {}, set()
    for line in log.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
        failed = NOT_WRITTEN.match(line.strip())
        if failed:
            missing.add(failed.group(1))
    pulse, margin = {}, {}
    for value in VALUES:
        if f"pulse_{value}_ps" not in figures:
            raise ReportError(f"{folder / 'run.log'}: no pulse_{value}_ps")
        pulse[value] = figures[f"pulse_{value}_ps"]
        name = f"write_margin_{value}_ps"
        if (name in figures) == (value in missing):
            raise ReportError(f"{folder / 'run.log'}: neither {name} nor a failed write of {value}, or both")
        margin[value] = figures.get(name)
    sample = Sample(number, int(seeds[0]), pulse, margin)
    if not missing and figures.get("write_margin_ps") != sample.least:
        raise ReportError(f"{folder / 'run.log'}: write_margin_ps is not the lesser of the two margins")
    return sample


def view(folder: Path) -> str:
    try:
        lines = (folder / "cells.spice").read_text().splitlines()
    except OSError as err:
        raise ReportError(str(err)) from None
    for line in lines:
        if line == "* cpff_1, extracted by Magic":
            return "the extracted layout of cpff_1"
        if line == "* cpff_1":
            return "the schematic of cpff_1 (cells/cpff_1/cpff_1.spice)"
    raise ReportError(f"{folder / 'cells.spice'}: no cpff_1 netlist named")


def read(runs: Path, corner: str, count: int) -> tuple[list[Sample], str]:
    try:
        init = (runs / "spice" / ".spiceinit").read_text()
    except OSError as err:
        raise ReportError(str(err)) from None
    if "set ngbehavior=hsa" not in init.splitlines():
        raise ReportError(f"{runs / 'spice' / '.spiceinit'}: ngspice did not run with ngbehavior=hsa")
    base = runs / "spec" / BENCH
    folders = sorted(base.glob(f"{corner}_sample_*")) if base.is_dir() else []
    names = {folder.name for folder in folders}
    expected = {f"{corner}_sample_{number}" for number in range(1, count + 1)}
    if names != expected:
        raise ReportError(f"{base}: samples {', '.join(sorted(names ^ expected)) or 'none'} missing or unexpected")
    samples = [read_sample(base / f"{corner}_sample_{number}", number) for number in range(1, count + 1)]
    views = {view(base / f"{corner}_sample_{number}") for number in range(1, count + 1)}
    if len(views) != 1:
        raise ReportError(f"{base}: samples ran on different netlists")
    return samples, views.pop()


def shown(value: float | None) -> str:
    return "not written" if value is None else f"{value:.1f}"


def report(samples: list[Sample], netlist: str, corner: str, command: str, revision: str) -> str:
    failed = [sample for sample in samples if sample.least is None]
    lines = [
        f"# cpff_1 write margin at {corner}",
        "",
        f"Written by benches/cpff_1_write_report.py (make write-margin) from {len(samples)} mismatch samples of the "
        f"testbench benches/cpff_1_write.sp on {netlist} at revision {revision}. The runs came from `{command}`, "
        "with ngspice in its HSPICE compatibility mode (ngbehavior=hsa) and gmin of 1e-15 S. The seed of each "
        "sample is that of its deck's seed option.",
        "",
        "The testbench holds VGND at 5 % of vdd, gives CK a 0.15 ns edge (20 to 80 %), and writes 0 over a "
        "stored 1 and 1 over a stored 0. The margin of a value is the natural sampling pulse (CK rise to the "
        "fall of ck_b, both at half vdd) less the shortest pulse that still writes it, which a bisection of "
        "the time at which SCB cuts the pulse finds.",
        "",
        "| Sample | Seed | Pulse of 0 (ps) | Margin of 0 (ps) | Pulse of 1 (ps) | Margin of 1 (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for sample in samples:
        lines.append(f"| {sample.number} | {sample.seed} | {sample.pulse['0']:.1f} | {shown(sample.margin['0'])} "
                     f"| {sample.pulse['1']:.1f} | {shown(sample.margin['1'])} |")
    lines.append("")
    if failed:
        which = ", ".join(f"{sample.number} (seed {sample.seed})" for sample in failed)
        lines.append(f"The natural pulse does not write in {len(failed)} of {len(samples)} samples: {which}. "
                     "No margin holds there.")
    else:
        worst = min(samples, key=lambda sample: sample.least)
        value = min(VALUES, key=lambda value: worst.margin[value])
        lines.append(f"The least margin is {worst.least:.1f} ps, the write of {value} in sample {worst.number} "
                     f"(seed {worst.seed}).")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the signoff sim command line, for the report")
    parser.add_argument("--revision", required=True, help="git describe of the project, for the report")
    parser.add_argument("--report", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        samples, netlist = read(args.runs, args.corner, args.samples)
    except ReportError as err:
        print(f"cpff_1 write report: {err}", file=sys.stderr)
        return 2
    # a sample that does not write is a result, so the report is written and the exit status says so
    args.report.write_text(report(samples, netlist, args.corner, args.command, args.revision))
    least = [sample.least for sample in samples]
    if None in least:
        print(f"cpff_1 write report: the natural pulse does not write in {least.count(None)} samples; "
              f"see {args.report}")
        return 1
    print(f"cpff_1 write report: least margin {min(least):.1f} ps; see {args.report}")
    return 0 if min(least) >= 0 else 1


if __name__ == "__main__":
    sys.exit(main())
