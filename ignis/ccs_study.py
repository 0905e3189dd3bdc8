"""Gate length of the row footer switch (CCS), from extracted ccs_4 layouts drawn at each candidate length."""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ignis import ROOT, files, spec
from ignis.cells import cell
from ignis.layout import fit
from ignis.layout.rules import RulesError
from ignis.ngspice import COMPATIBILITY, GROUND, SPICEINIT, KitError, kit_models
from ignis.template import TemplateError

DECK = ROOT / "benches" / "ccs_study.sp"
BUILD = ROOT / "build" / "ccs_study"
REPORT = ROOT / "reports" / "ccs_study.md"
COMMAND = "python -m ignis.ccs_study"
CELL = "ccs_4"

LENGTHS = {"0p15": 0.15, "0p18": 0.18, "0p25": 0.25, "0p35": 0.35, "0p50": 0.5}
CHECK_LENGTH = "0p15"
RON_TOLERANCE = 0.10
IOFF_TOLERANCE = 0.10

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S.*?)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(rf"^(\.subckt\s+){CELL}(\s)", re.IGNORECASE | re.MULTILINE)
ENDS = re.compile(rf"^(\.ends\s+){CELL}\b", re.IGNORECASE | re.MULTILINE)


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Candidate:
    tag: str
    length: float
    fingers: int
    width: float
    area: float
    netlist: Path


def figure_names() -> list[str]:
    names = []
    for tag in LENGTHS:
        names += [f"ron_{tag}", f"ioff_pa_{tag}", f"ron_fit_{tag}", f"ioff_pa_tran_{tag}"]
    return names


def parse(corner: str, text: str, names: list[str]) -> dict[str, float]:
    for line in text.splitlines():
        if ERROR.search(line):
            raise StudyError(f"{corner}: ngspice reported '{line.strip()}'")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        words = line.split()
        if not match:
            if words and words[0] in names:
                raise StudyError(f"{corner}: figure {words[0]} garbled: '{line.strip()}'")
            continue
        name, value = match.groups()
        if name not in names:
            continue
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{corner}: figure {name} garbled: '{line.strip()}'") from None
        if not math.isfinite(number) or number <= 0:
            raise StudyError(f"{corner}: figure {name} is {value}, expected a positive number")
        if name in figures:
            raise StudyError(f"{corner}: figure {name} printed twice")
        figures[name] = number

    for name in names:
        if name not in figures:
            raise StudyError(f"{corner}: figure {name} missing from ngspice output")
    return figures


# candidate layouts

def candidate_template(tpl, length: float):
    return fit.check(dataclasses.replace(tpl, values={**tpl.values, "ccs.l": length}))


def schematic(fingers: int, width: float, length: float, device: str) -> str:
    lines = [f"* {CELL} candidate, {fingers} fingers of W = {width:g} um at L = {length:g} um",
             f".subckt {CELL} SC VPWR VGND GND"]
    for i in range(1, fingers + 1):
        lines.append(f"XM{i} VGND SC GND GND {device} w={width:g} l={length:g}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def configuration(build: Path) -> str:
    folder = build.relative_to(ROOT)
    return "\n".join([
        f"# written by {COMMAND}: one candidate {CELL} layout a gate length, extracted with wire resistance",
        'include = "signoff/ignis.limits.toml"',
        "",
        "[vars]",
        f'length = "{CHECK_LENGTH}"',
        "",
        "[library]",
        f'cells = ["{CELL}"]',
        f'layout = "{folder}/$length/{{cell}}.gds"',
        f'schematic = "{folder}/$length/{{cell}}.spice"',
        'joined = ["VPWR", "GND", "VGND"]',
        'parasitics = "rc"',
        "",
    ])


def draw(tpl, tag: str, length: float, folder: Path) -> Candidate:
    module = cell(CELL).generator
    candidate = candidate_template(tpl, length)
    canvas = module.draw(candidate)
    canvas.write(folder / f"{CELL}.gds")

    fingers = module.finger_count(canvas.width, length)
    width = round(module.N_DIFF[1] - module.N_DIFF[0], 4)
    (folder / f"{CELL}.spice").write_text(schematic(fingers, width, length, candidate["devices.ccs"]))
    area = round(canvas.width * canvas.height, 4)
    return Candidate(tag, length, fingers, width, area, folder / "extracted" / f"{CELL}.spice")


def extract(candidate: Candidate, config: Path, folder: Path) -> Candidate:
    candidate.netlist.unlink(missing_ok=True)
    result = subprocess.run(
        ["signoff", "extract", str(config), CELL, "-D", f"length={candidate.tag}", "-j", "1",
         "--out", str(folder / "signoff"), "--to", str(candidate.netlist.parent)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=600,
    )
    text = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.log").write_text(text)
    if result.returncode != 0 or not candidate.netlist.is_file():
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        raise StudyError(f"L={candidate.length}: signoff extract failed ({last}), see {folder}/extract.log")
    return candidate


def candidates(tpl, build: Path = BUILD) -> dict[str, Candidate]:
    build.mkdir(parents=True, exist_ok=True)
    config = build / "study.toml"
    config.write_text(configuration(build))
    drawn = [draw(tpl, tag, length, build / tag) for tag, length in LENGTHS.items()]

    # one run folder a worker
    workers = max(1, min(len(drawn), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        extracted = list(pool.map(lambda candidate: extract(candidate, config, build / candidate.tag), drawn))
    return {candidate.tag: candidate for candidate in extracted}


# simulation

def model_section(library: Path, process: str) -> str:
    """The kit's .lib section of a corner, with its includes made absolute."""
    try:
        lines = Path(library).read_text().splitlines()
    except FileNotFoundError:
        raise StudyError(f"{library}: model library not found") from None

    start = f".lib {process}".lower()
    end = f".endl {process}".lower()
    section, inside = [], False
    for line in lines:
        words = " ".join(line.split()).lower()
        if words == start:
            inside = True
            continue
        if inside and words == end:
            return "\n".join(section) + "\n"
        if inside:
            match = INCLUDE.match(line.strip())
            if match:
                path = Path(library).parent / match.group(2).strip("\"'")
                line = f"{match.group(1)}{path}"
            section.append(line)
    if inside:
        raise StudyError(f"{library}: section {process} has no .endl")
    raise StudyError(f"{library}: no section {process}")


def renamed(candidate: Candidate) -> str:
    """The candidate's extracted netlist as subcircuit ccs_4_<tag>, with its GND net named ground."""
    try:
        text = candidate.netlist.read_text()
    except FileNotFoundError:
        raise StudyError(f"L={candidate.length}: netlist {candidate.netlist} not found") from None
    text, opened = SUBCKT.subn(rf"\g<1>{CELL}_{candidate.tag}\g<2>", text)
    text, closed = ENDS.subn(rf"\g<1>{CELL}_{candidate.tag}", text)
    if opened != 1 or closed > 1:
        raise StudyError(f"L={candidate.length}: {candidate.netlist} holds {opened} subcircuits {CELL}, expected 1")

    # ngspice joins a net named GND to node 0, and the deck runs the off cells below 0 V
    return GROUND.sub("ground", text)


def run_corner(corner: spec.Corner, folder: Path, chosen: dict[str, Candidate], hsa: bool = True) -> dict[str, float]:
    try:
        library = kit_models()
    except KitError as err:
        raise StudyError(f"{corner.name}: {err}") from None
    missing = sorted(set(LENGTHS) - set(chosen))
    if missing:
        raise StudyError(f"{corner.name}: no candidate layout for {', '.join(missing)}")

    # the section's own files, because .lib reads every section of the library and takes 10 s a run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(
        model_section(library, corner.process) + f".param vdd={corner.vdd}\n.temp {corner.temp}\n"
    )
    (folder / "candidates.spice").write_text("".join(renamed(chosen[tag]) for tag in LENGTHS))
    (folder / ".spiceinit").write_text((COMPATIBILITY if hsa else "") + SPICEINIT)

    result = subprocess.run(
        ["ngspice", "-b", str(DECK)],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
        timeout=600,
    )
    text = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(text)
    if result.returncode != 0:
        first = next((line.strip() for line in text.splitlines() if ERROR.search(line)), "no error text")
        raise StudyError(
            f"{corner.name}: ngspice exited with {result.returncode} ({first}), see {folder}/ngspice.out"
        )
    return parse(corner.name, text, figure_names())


# choice

def merit(figures: dict[str, float], tag: str) -> float:
    """Ron x Ioff of a candidate in ohm A, its sleep leakage at a given bounce budget."""
    return figures[f"ron_{tag}"] * figures[f"ioff_pa_{tag}"] * 1e-12


def worse_corner(results: dict[str, dict[str, float]], tag: str) -> str:
    return max(results, key=lambda name: merit(results[name], tag))


def pick(worst: dict[str, float]) -> str:
    return min(worst, key=worst.get)


def check(name: str, figure: str, unit: str, point: float, second: float, tolerance: float, method: str) -> float:
    difference = (second - point) / point
    if abs(difference) > tolerance:
        raise StudyError(
            f"{name}: {method} gives {figure} = {second:.4g} {unit} against {point:.4g} from the "
            f"operating point ({difference:+.1%}, limit {tolerance:.0%})"
        )
    return difference


# report

def report(corners, chosen, results, worse, choice, ron_checks, ioff_checks, default_mode, command=COMMAND) -> str:
    best = chosen[choice]
    lines = [
        "# CCS gate length study",
        "",
        f"The row footer switch (CCS) is the cell {CELL}, a row of sky130_fd_pr__nfet_01v8 fingers between the "
        "virtual ground (VGND) and the true ground (GND), with one gate length for every row. "
        f"This report was generated by `{command}`, and every figure below comes from that command.",
        "",
        f"For each candidate length the study replaces ccs.l in the template, draws {CELL} with its own "
        "generator and extracts the layout with `signoff extract` and wire resistance, as sign-off does. "
        "A candidate keeps the cell's sites and holds as many fingers as fit in them, so its figures include "
        "the junctions, contacts and wiring that are drawn. `signoff extract` matches each layout to a "
        "schematic of its fingers, but the study runs no DRC on the candidates. "
        "`benches/ccs_study.sp` runs the extracted netlists in ngspice once per corner of the specification.",
        "",
        "| L (um) | Fingers | W per finger (um) | Cell area (um2) |",
        "|---:|---:|---:|---:|",
    ]
    for candidate in chosen.values():
        lines.append(f"| {candidate.length:.2f} | {candidate.fingers} | {candidate.width:.2f} | {candidate.area:.2f} |")
    lines += [
        "",
        "The on-resistance is taken with SC at vdd and 50 mV from VGND to GND (Ron = 0.05 V / I), and the "
        "off-current with SC at 0 and vdd on VGND. Both are figures of one cell. The number of cells that "
        "holds a row's VGND bounce within its budget is in proportion to Ron, so the row's sleep leakage is "
        "in proportion to Ron x Ioff and its switch area to Ron x area. The length with the lowest "
        "Ron x Ioff at the worse corner is chosen.",
        "",
        "The off cells run between 0 and -vdd, with the GND port of each netlist renamed because ngspice "
        "joins a net named GND to node 0. The sub-ohm wires on VGND then sit at 0 V. At vdd they would "
        "limit the solution to about 10 fA, which is more than a tenth of some tt off-currents.",
        "",
    ]

    for corner in corners:
        figures = results[corner.name]
        lines += [
            f"## Corner {corner.name}",
            "",
            f"Process {corner.process}, vdd = {corner.vdd:.2f} V, {corner.temp:g} C.",
            "",
            "| L (um) | Ron (ohm) | Ioff (pA) | Ron x Ioff (ohm A) | Ron x area (ohm um2) |",
            "|---:|---:|---:|---:|---:|",
        ]
        for tag, candidate in chosen.items():
            ron = figures[f"ron_{tag}"]
            lines.append(
                f"| {candidate.length:.2f} | {ron:.1f} | {figures[f'ioff_pa_{tag}']:.3f} "
                f"| {merit(figures, tag):.3e} | {ron * candidate.area:.0f} |"
            )
        lines.append("")

    lines += [
        "## Choice",
        "",
        "For each length the worse corner is the one with the larger Ron x Ioff.",
        "",
        "| L (um) | Worse corner | Ron (ohm) | Ron x Ioff (ohm A) | Ron x area (ohm um2) |",
        "|---:|---|---:|---:|---:|",
    ]
    for tag, candidate in chosen.items():
        figures = results[worse[tag]]
        ron = figures[f"ron_{tag}"]
        lines.append(
            f"| {candidate.length:.2f} | {worse[tag]} | {ron:.1f} | {merit(figures, tag):.3e} "
            f"| {ron * candidate.area:.0f} |"
        )
    figures = results[worse[choice]]
    lines += [
        "",
        f"L = {best.length:.2f} um is recommended for the CCS. Its Ron x Ioff at the worse corner "
        f"({merit(figures, choice):.3e} ohm A at {worse[choice]}) is the lowest of the {len(chosen)} lengths, "
        "so a row of these switches leaks least in sleep for a given VGND bounce budget. "
        f"Its Ron x area there is {figures[f'ron_{choice}'] * best.area:.0f} ohm um2.",
        "",
        "Note that the off-current per finger does not fall with L above 0.18 um at these widths. The kit's "
        "nfet_01v8 models are binned by W and L, so the ranking follows the bins that each candidate falls in, "
        "and it holds for these models and the drawn finger width only.",
        "",
        "## Simulator mode",
        "",
        "The figures need ngspice's HSPICE compatibility mode (`set ngbehavior=hsa`), which the study writes "
        "into the `.spiceinit` of each run folder, as signoff does for its own benches. The study runs the "
        "worse corner of the chosen length once more without it to show the difference.",
        "",
        "| Corner | L (um) | Ioff, hsa (pA) | Ioff, default mode (pA) | Difference |",
        "|---|---:|---:|---:|---:|",
    ]
    name, point, plain = default_mode
    lines += [
        f"| {name} | {best.length:.2f} | {point:.3f} | {plain:.3f} | {(plain - point) / point:+.1%} |",
        "",
        "## Second estimate of Ron",
        "",
        "The deck also sweeps VGND from 0 to 100 mV with SC at vdd in 5 mV steps. "
        "The least-squares slope of V against I over the points from 0 to 50 mV must lie within "
        f"{RON_TOLERANCE:.0%} of the operating-point Ron at the tt corner, "
        f"which is checked for L = {LENGTHS[CHECK_LENGTH]:.2f} um and for the chosen length.",
        "",
        "| Corner | L (um) | Ron, operating point (ohm) | Ron, sweep slope (ohm) | Difference |",
        "|---|---:|---:|---:|---:|",
    ]
    for corner_name, tag, point, sweep, difference in ron_checks:
        lines.append(
            f"| {corner_name} | {LENGTHS[tag]:.2f} | {point:.1f} | {sweep:.1f} | {difference:+.3%} |"
        )
    lines += [
        "",
        "## Second estimate of Ioff",
        "",
        "A second set of cells is off with VGND on 1 pF, which starts vdd above GND and which only the cell "
        "discharges. A transient measures the time VGND takes to fall by 5 mV, and I = C dV / dt must lie within "
        f"{IOFF_TOLERANCE:.0%} of the operating-point Ioff of the chosen length at every corner. "
        "The estimate counts junction and gate-induced leakage as the operating point does. "
        "The cell's own capacitance on VGND (a few fF) and the 5 mV fall make it read a little low.",
        "",
        "| Corner | L (um) | Ioff, operating point (pA) | Ioff, transient (pA) | Difference |",
        "|---|---:|---:|---:|---:|",
    ]
    for corner_name, tag, point, second, difference in ioff_checks:
        lines.append(
            f"| {corner_name} | {LENGTHS[tag]:.2f} | {point:.4f} | {second:.4f} | {difference:+.3%} |"
        )
    lines.append("")
    return "\n".join(lines)


def arguments(argv: list[str] | None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog=COMMAND, description="CCS gate length study on extracted ccs_4 layouts")
    parser.add_argument("--spec", type=Path, default=spec.SPEC_PATH, help="specification (TOML)")
    parser.add_argument("--report", type=Path, default=REPORT, help="report to write (Markdown)")
    return parser.parse_args(argv)


def command_line(options: argparse.Namespace) -> str:
    words = [COMMAND]
    if options.spec.resolve() != spec.SPEC_PATH:
        words.append(f"--spec {options.spec}")
    if options.report.resolve() != REPORT:
        words.append(f"--report {options.report}")
    return " ".join(words)


def main(argv: list[str] | None = None) -> int:
    options = arguments(argv)

    try:
        if options.report.is_dir():
            raise StudyError(f"{options.report}: report path is a directory")
        limits = spec.load(options.spec)
        if float(limits.gmin) != 1e-15:
            raise StudyError(f"{options.spec}: specification sets gmin={limits.gmin}, the deck uses 1e-15")
        corners = limits.corners
        typical = [corner for corner in corners if corner.process == "tt"]
        if not typical:
            raise StudyError(f"{options.spec}: specification has no tt corner for the Ron check")
        if not os.environ.get("PDK_ROOT"):
            raise StudyError("PDK_ROOT is not set")

        print(f"drawing and extracting {len(LENGTHS)} candidate layouts", flush=True)
        chosen = candidates(fit.load())

        results = {}
        for corner in corners:
            print(f"{corner.name}: running ngspice", flush=True)
            results[corner.name] = run_corner(corner, BUILD / corner.name, chosen)

        worse = {tag: worse_corner(results, tag) for tag in LENGTHS}
        choice = pick({tag: merit(results[worse[tag]], tag) for tag in LENGTHS})

        ron_checks = []
        figures = results[typical[0].name]
        for tag in dict.fromkeys([CHECK_LENGTH, choice]):
            point, sweep = figures[f"ron_{tag}"], figures[f"ron_fit_{tag}"]
            name = f"{typical[0].name} L={LENGTHS[tag]}"
            difference = check(name, "Ron", "ohm", point, sweep, RON_TOLERANCE, "sweep")
            ron_checks.append((typical[0].name, tag, point, sweep, difference))

        ioff_checks = []
        for corner in corners:
            figures = results[corner.name]
            point, second = figures[f"ioff_pa_{choice}"], figures[f"ioff_pa_tran_{choice}"]
            name = f"{corner.name} L={LENGTHS[choice]}"
            difference = check(name, "Ioff", "pA", point, second, IOFF_TOLERANCE, "transient")
            ioff_checks.append((corner.name, choice, point, second, difference))

        corner = limits.corner(worse[choice])
        print(f"{corner.name}: running ngspice in its default mode", flush=True)
        plain = run_corner(corner, BUILD / f"{corner.name}_default", chosen, hsa=False)
        default_mode = (corner.name, results[corner.name][f"ioff_pa_{choice}"], plain[f"ioff_pa_{choice}"])

        text = report(
            corners, chosen, results, worse, choice, ron_checks, ioff_checks, default_mode, command_line(options)
        )
        files.write_text(options.report, text)
    except (StudyError, spec.SpecError, TemplateError, RulesError, OSError, ValueError,
            subprocess.SubprocessError) as err:
        print(f"ccs_study: {err}", file=sys.stderr)
        return 1

    print(f"L = {LENGTHS[choice]:.2f} um chosen, report in {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
