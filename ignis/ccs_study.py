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

from ignis import ROOT, files, ngspice, spec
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

# 0.165 would also sit inside the lowest bin, but its gate edges fall on the half grid and the
# generator snaps two of the five gates to 0.16 um, so 0.17 stands for that bin
LENGTHS = {"0p15": 0.15, "0p17": 0.17, "0p18": 0.18, "0p20": 0.2, "0p25": 0.25, "0p35": 0.35, "0p50": 0.5}
CHECK_LENGTH = "0p15"
RON_TOLERANCE = 0.10
IOFF_TOLERANCE = 0.10
JOBS = 2
MODES = {True: "hsa", False: "default"}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S.*?)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(rf"^(\.subckt\s+){CELL}(\s)", re.IGNORECASE | re.MULTILINE)
ENDS = re.compile(rf"^(\.ends\s+){CELL}\b", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s=]+)")
LIMIT = re.compile(r"^\s*(lmin|lmax|wmin|wmax)\s+(\S+)\s*$")

# the deck asks ngspice for the bin of this finger of every on cell
PROBED = "X0"


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float


@dataclasses.dataclass(frozen=True)
class Run:
    figures: dict[str, float]
    bins: dict[str, Bin]
    edges: dict[str, bool]
    source: Path


@dataclasses.dataclass(frozen=True)
class Candidate:
    tag: str
    length: float
    fingers: int
    width: float
    area: float
    netlist: Path


def microns(length: float) -> str:
    """A length in um with two decimals, or three where the grid needs them."""
    text = f"{length:.3f}"
    return text[:-1] if text.endswith("0") else text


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


def candidates(tpl, build: Path = BUILD, jobs: int = JOBS) -> dict[str, Candidate]:
    build.mkdir(parents=True, exist_ok=True)
    config = build / "study.toml"
    config.write_text(configuration(build))
    drawn = [draw(tpl, tag, length, build / tag) for tag, length in LENGTHS.items()]

    # one run folder a worker
    with ThreadPoolExecutor(max_workers=max(1, min(len(drawn), jobs))) as pool:
        extracted = list(pool.map(lambda candidate: extract(candidate, config, build / candidate.tag), drawn))
    return {candidate.tag: candidate for candidate in extracted}


# simulation

def model_section(library: Path, process: str) -> str:
    """The kit's .lib section of a corner, with its includes made absolute."""
    try:
        return "\n".join(ngspice.model_section(library, process)) + "\n"
    except KitError as err:
        raise StudyError(str(err)) from None


# model bins

def cards(text: str) -> list[str]:
    """SPICE cards with their continuation lines joined and comment lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def bin_table(section: str, device: str) -> tuple[Path, list[Bin]]:
    """The L and W bins, in um, of the model that a kit subcircuit instantiates."""
    for line in section.splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            continue
        path = Path(match.group(2).strip("\"'"))
        try:
            text = path.read_text()
        except OSError as err:
            raise StudyError(f"{path}: model file cannot be read ({err.strerror})") from None
        except UnicodeDecodeError:
            raise StudyError(f"{path}: model file is not text") from None
        if not re.search(rf"^\.subckt\s+{re.escape(device)}\s", text, re.IGNORECASE | re.MULTILINE):
            continue
        return path, bins_of(path, cards(text), device)
    raise StudyError(f"no model file of the corner defines the subcircuit {device}")


def bins_of(path: Path, deck: list[str], device: str) -> list[Bin]:
    model, inside = None, False
    for card in deck:
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == device:
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "mM" and len(words) > 5:
            model = words[5]
            break
    if model is None:
        raise StudyError(f"{path}: subcircuit {device} holds no transistor card")

    table = []
    pattern = re.compile(rf"^\.model\s+({re.escape(model)}\.\d+)\s", re.IGNORECASE)
    for card in deck:
        match = pattern.match(card)
        if not match:
            continue
        values = dict((key.lower(), value) for key, value in PARAMETER.findall(card))
        limits = []
        for key in ("lmin", "lmax", "wmin", "wmax"):
            try:
                number = float(values[key]) * 1e6
            except KeyError:
                raise StudyError(f"{path}: model {match.group(1)} gives no {key}") from None
            except ValueError:
                raise StudyError(f"{path}: model {match.group(1)} gives {key} = '{values[key]}'") from None
            limits.append(round(number, 6))
        lmin, lmax, wmin, wmax = limits
        if not (0 < lmin < lmax and 0 < wmin < wmax):
            raise StudyError(f"{path}: model {match.group(1)} has empty bin L {lmin} to {lmax}, W {wmin} to {wmax}")
        table.append(Bin(match.group(1), lmin, lmax, wmin, wmax))
    if not table:
        raise StudyError(f"{path}: no bins of model {model}")
    return table


def within(value: float, low: float, high: float) -> bool:
    return low - 1e-6 <= value <= high + 1e-6


def held(table: list[Bin], length: float, width: float) -> list[Bin]:
    holding = [b for b in table if within(length, b.lmin, b.lmax) and within(width, b.wmin, b.wmax)]
    if not holding:
        raise StudyError(f"no bin holds W = {width:g} um, L = {length:g} um")
    return holding


def on_edge(table: list[Bin], length: float, width: float) -> bool:
    """True where L closes one bin of the width and opens another."""
    holding = held(table, length, width)
    return any(math.isclose(length, b.lmin) for b in holding) and any(math.isclose(length, b.lmax) for b in holding)


def binned(table: list[Bin], length: float, width: float, hsa: bool) -> Bin:
    """The bin that ngspice must take, which on an edge is the upper one in hsa mode and the lower one otherwise."""
    holding = held(table, length, width)
    return (max if hsa else min)(holding, key=lambda b: (b.lmin, b.wmin))


def parse_bins(corner: str, text: str, tags) -> dict[str, tuple[float, float, float, float]]:
    """The lmin, lmax, wmin and wmax in um that ngspice's showmod printed below each bin_<tag> line."""
    limits, tag = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 1 and words[0].startswith("bin_"):
            tag = words[0][4:]
            limits.setdefault(tag, {})
            continue
        match = LIMIT.match(line)
        if not match or tag is None:
            continue
        key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{corner}: bin of {tag}: {key} garbled: '{line.strip()}'") from None
        if key in limits[tag]:
            raise StudyError(f"{corner}: bin of {tag}: {key} printed twice")
        limits[tag][key] = round(number * 1e6, 6)

    found = {}
    for tag in tags:
        values = limits.get(tag, {})
        missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in values]
        if missing:
            raise StudyError(f"{corner}: bin of {tag} missing from ngspice output ({', '.join(missing)})")
        found[tag] = (values["lmin"], values["lmax"], values["wmin"], values["wmax"])
    return found


def check_bins(corner: str, table: list[Bin], reported, chosen: dict[str, Candidate], hsa: bool) -> dict[str, Bin]:
    """Names the bin that ngspice took for each candidate and fails on any other than the expected one."""
    taken = {}
    for tag, limits in reported.items():
        candidate = chosen[tag]
        found = next((b for b in table if all(map(math.isclose, limits, (b.lmin, b.lmax, b.wmin, b.wmax)))), None)
        if found is None:
            raise StudyError(f"{corner}: ngspice took a bin of L {limits[0]:g} to {limits[1]:g} um for "
                             f"L = {candidate.length:g} um, which the model file does not hold")
        expected = binned(table, candidate.length, candidate.width, hsa)
        if found != expected:
            raise StudyError(f"{corner}: ngspice took {found.name} for L = {candidate.length:g} um in {MODES[hsa]} "
                             f"mode, expected {expected.name}")
        taken[tag] = found
    return taken


# netlists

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


def finger_device(candidate: Candidate, text: str) -> str:
    """The device of the candidate's fingers, each of which must have the candidate's W and L."""
    names, devices = [], set()
    for card in cards(text):
        words = card.split()
        if words[0][0] not in "xX":
            continue
        values = dict(PARAMETER.findall(card))
        if "w" not in values or "l" not in values:
            continue
        names.append(words[0].upper())
        devices.add(card.split("=")[0].split()[-2])
        for key, drawn in (("w", candidate.width), ("l", candidate.length)):
            fault = f"L={candidate.length}: {candidate.netlist}: {words[0]} has {key}={values[key]}"
            try:
                extracted = float(values[key])
            except ValueError:
                raise StudyError(fault) from None
            if not math.isclose(extracted, drawn, abs_tol=1e-6):
                raise StudyError(f"{fault}, drawn {drawn:g}")
    if PROBED not in names:
        raise StudyError(f"L={candidate.length}: {candidate.netlist} has no finger {PROBED}")
    if len(devices) != 1:
        raise StudyError(f"L={candidate.length}: {candidate.netlist} mixes devices {', '.join(sorted(devices))}")
    return devices.pop()


def run_corner(corner: spec.Corner, folder: Path, chosen: dict[str, Candidate], hsa: bool = True) -> Run:
    try:
        library = kit_models()
    except KitError as err:
        raise StudyError(f"{corner.name}: {err}") from None
    missing = sorted(set(LENGTHS) - set(chosen))
    if missing:
        raise StudyError(f"{corner.name}: no candidate layout for {', '.join(missing)}")

    netlists = [renamed(chosen[tag]) for tag in LENGTHS]
    devices = {finger_device(chosen[tag], text) for tag, text in zip(LENGTHS, netlists)}
    if len(devices) != 1:
        raise StudyError(f"{corner.name}: the candidates use devices {', '.join(sorted(devices))}")

    # the section's own files, because .lib reads every section of the library and takes 10 s a run
    section = model_section(library, corner.process)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(section + f".param vdd={corner.vdd}\n.temp {corner.temp}\n")
    (folder / "candidates.spice").write_text("".join(netlists))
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
    figures = parse(corner.name, text, figure_names())
    source, table = bin_table(section, devices.pop())
    label = f"{corner.name} ({MODES[hsa]})"
    bins = check_bins(label, table, parse_bins(label, text, LENGTHS), chosen, hsa)
    edges = {tag: on_edge(table, chosen[tag].length, chosen[tag].width) for tag in LENGTHS}
    return Run(figures, bins, edges, source)


# choice

def merit(figures: dict[str, float], tag: str) -> float:
    """Ron x Ioff of a candidate in ohm A, its sleep leakage at a given bounce budget."""
    return figures[f"ron_{tag}"] * figures[f"ioff_pa_{tag}"] * 1e-12


def worse_corner(results: dict[str, dict[str, float]], tag: str) -> str:
    return max(results, key=lambda name: merit(results[name], tag))


def pick(worst: dict[str, float]) -> str:
    return min(worst, key=worst.get)


def choose(results: dict[str, dict[str, float]]) -> tuple[dict[str, str], str]:
    """The worse corner of every length, and the length with the lowest Ron x Ioff there."""
    worse = {tag: worse_corner(results, tag) for tag in LENGTHS}
    return worse, pick({tag: merit(results[worse[tag]], tag) for tag in LENGTHS})


def check(name: str, figure: str, unit: str, point: float, second: float, tolerance: float, method: str) -> float:
    difference = (second - point) / point
    if abs(difference) > tolerance:
        raise StudyError(
            f"{name}: {method} gives {figure} = {second:.4g} {unit} against {point:.4g} from the "
            f"operating point ({difference:+.1%}, limit {tolerance:.0%})"
        )
    return difference


# report

def rising_from(chosen: dict[str, Candidate], figures: dict[str, float]) -> float | None:
    """The shortest length from which the off-current per finger never falls, unless that is the longest."""
    ordered = sorted(chosen.values(), key=lambda candidate: candidate.length)
    per_finger = [figures[f"ioff_pa_{candidate.tag}"] / candidate.fingers for candidate in ordered]
    start = len(ordered) - 1
    while start > 0 and per_finger[start - 1] <= per_finger[start]:
        start -= 1
    return ordered[start].length if start < len(ordered) - 1 else None


def listing(words: list[str]) -> str:
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def report(corners, chosen, runs, ron_checks, ioff_checks, library_length, command=COMMAND) -> str:
    results = {name: run.figures for name, run in runs[True].items()}
    worse, choice = choose(results)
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
        "`benches/ccs_study.sp` runs the extracted netlists in ngspice at each corner of the specification, "
        "once in each of the two modes described under Simulator mode.",
        "",
        "| L (um) | Fingers | W per finger (um) | Cell area (um2) |",
        "|---:|---:|---:|---:|",
    ]
    for candidate in chosen.values():
        lines.append(
            f"| {microns(candidate.length)} | {candidate.fingers} | {candidate.width:.2f} | {candidate.area:.2f} |"
        )
    lines += [
        "",
        "The on-resistance is taken with SC at vdd and 50 mV from VGND to GND (Ron = 0.05 V / I), and the "
        "off-current with SC at 0 and vdd on VGND. Both are figures of one cell. The number of cells that "
        "holds a row's VGND bounce within its budget is in proportion to Ron, so the row's sleep leakage is "
        "in proportion to Ron x Ioff and its switch area to Ron x area. The length with the lowest "
        "Ron x Ioff at the worse corner is chosen. The figures of the corner sections and of the choice "
        "come from ngspice's HSPICE compatibility mode, as the library's own figures do.",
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
                f"| {microns(candidate.length)} | {ron:.1f} | {figures[f'ioff_pa_{tag}']:.3f} "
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
            f"| {microns(candidate.length)} | {worse[tag]} | {ron:.1f} | {merit(figures, tag):.3e} "
            f"| {ron * candidate.area:.0f} |"
        )
    figures = results[worse[choice]]
    lines += [
        "",
        f"L = {microns(best.length)} um is recommended for the CCS. Its Ron x Ioff at the worse corner "
        f"({merit(figures, choice):.3e} ohm A at {worse[choice]}) is the lowest of the {len(chosen)} lengths, "
        "so a row of these switches leaks least in sleep for a given VGND bounce budget. "
        f"Its Ron x area there is {figures[f'ron_{choice}'] * best.area:.0f} ohm um2.",
        "",
    ]
    rising = rising_from(chosen, figures)
    if rising is not None:
        lines += [
            f"Note that the off-current per finger at {worse[choice]} does not fall with L above "
            f"{microns(rising)} um at these widths. The kit's nfet_01v8 models are binned by W and L, so the "
            "ranking follows the bins that each candidate falls in, and it holds for these models and the drawn "
            "finger width only.",
            "",
        ]
    lines += simulator_mode(corners, chosen, runs, choice, library_length)
    lines += [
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
            f"| {corner_name} | {microns(LENGTHS[tag])} | {point:.1f} | {sweep:.1f} | {difference:+.3%} |"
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
            f"| {corner_name} | {microns(LENGTHS[tag])} | {point:.4f} | {second:.4f} | {difference:+.3%} |"
        )
    lines.append("")
    return "\n".join(lines)


def simulator_mode(corners, chosen, runs, choice, library_length) -> list[str]:
    first = runs[True][corners[0].name]
    width = chosen[choice].width
    used = sorted({b for run in runs[True].values() for b in run.bins.values()}
                  | {b for run in runs[False].values() for b in run.bins.values()}, key=lambda b: b.lmin)
    edges = [microns(chosen[tag].length) for tag in LENGTHS if first.edges[tag]]
    model = used[0].name.rsplit(".", 1)[0]
    lines = [
        "## Simulator mode",
        "",
        f"The kit's sky130_fd_pr__nfet_01v8 is a subcircuit around the BSIM4 model {model}, which is binned "
        f"in L and W. The study reads the bins from `{first.source.name}` of the corner's model section, "
        f"and for the finger width of {width:.2f} um the candidates fall in these bins:",
        "",
        "| Bin | lmin (um) | lmax (um) | wmin (um) | wmax (um) |",
        "|---|---:|---:|---:|---:|",
    ]
    for model_bin in used:
        lines.append(
            f"| {model_bin.name} | {microns(model_bin.lmin)} | {microns(model_bin.lmax)} "
            f"| {model_bin.wmin:.2f} | {model_bin.wmax:.2f} |"
        )
    lines += [
        "",
        f"A length that closes one bin and opens the next lies on an edge. Of the candidates, "
        f"{listing(edges)} um are edges, and every drawn length stays on the 0.005 um grid. "
        "ngspice models an edge length with the upper bin in its HSPICE compatibility mode "
        "(`set ngbehavior=hsa`) and with the lower bin in its default mode, so the study runs the deck in both. "
        "After the operating point the deck prints with `showmod` the lmin, lmax, wmin and wmax of the model "
        f"that ngspice bound to finger {PROBED} of each on cell. The study looks that bin up in the model file, "
        "and a run fails if it took any bin but the upper one on an edge in hsa mode, the lower one on an edge "
        "in default mode, or the one bin that holds a length inside a bin. Every finger of a candidate's "
        "extracted netlist must have the candidate's W and L, so the bin of one finger stands for the cell.",
        "",
        "| Corner | L (um) | Edge | Bin, hsa | Ron, hsa (ohm) | Ioff, hsa (pA) | Bin, default | Ron, default (ohm) "
        "| Ioff, default (pA) | Ioff, default against hsa |",
        "|---|---:|---|---|---:|---:|---|---:|---:|---:|",
    ]
    for corner in corners:
        hsa, plain = runs[True][corner.name], runs[False][corner.name]
        for tag, candidate in chosen.items():
            point, other = hsa.figures[f"ioff_pa_{tag}"], plain.figures[f"ioff_pa_{tag}"]
            lines.append(
                f"| {corner.name} | {microns(candidate.length)} | {'yes' if hsa.edges[tag] else 'no'} "
                f"| {hsa.bins[tag].name} | {hsa.figures[f'ron_{tag}']:.1f} | {point:.3f} "
                f"| {plain.bins[tag].name} | {plain.figures[f'ron_{tag}']:.1f} | {other:.3f} "
                f"| {(other - point) / point:+.1%} |"
            )

    lines += ["", "The library's figures use hsa mode. Sign-off sets `ngbehavior=hsa` for its benches and the "
              "characteriser writes it into the `.spiceinit` of its runs."]
    tag = next((tag for tag, length in LENGTHS.items() if math.isclose(length, library_length)), None)
    if tag is not None:
        model_bin = runs[True][corners[0].name].bins[tag]
        lines[-1] += (
            f" ccs_4 is drawn at L = {microns(library_length)} um in the template, so the library's figures "
            f"model it with {model_bin.name}, the bin from {microns(model_bin.lmin)} to "
            f"{microns(model_bin.lmax)} um."
        )
    else:
        lines[-1] += f" The template's L = {microns(library_length)} um is not one of the candidates."

    plain = {name: run.figures for name, run in runs[False].items()}
    worse, other = choose(plain)
    figures = plain[worse[other]]
    verdict = "the same length as in hsa mode" if other == choice else "not the length chosen in hsa mode"
    lines += [
        "",
        f"With the default-mode figures the lowest Ron x Ioff at the worse corner is at L = "
        f"{microns(LENGTHS[other])} um ({merit(figures, other):.3e} ohm A at {worse[other]}), {verdict}.",
        "",
    ]
    return lines


def arguments(argv: list[str] | None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog=COMMAND, description="CCS gate length study on extracted ccs_4 layouts")
    parser.add_argument("--spec", type=Path, default=spec.SPEC_PATH, help="specification (TOML)")
    parser.add_argument("--report", type=Path, default=REPORT, help="report to write (Markdown)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"extractions and ngspice runs at once (default {JOBS})")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error(f"--jobs {options.jobs}: expected at least 1")
    return options


def command_line(options: argparse.Namespace) -> str:
    words = [COMMAND]
    if options.spec.resolve() != spec.SPEC_PATH:
        words.append(f"--spec {options.spec}")
    if options.report.resolve() != REPORT:
        words.append(f"--report {options.report}")
    return " ".join(words)


def inputs(options: argparse.Namespace) -> spec.Spec:
    if options.report.is_dir():
        raise StudyError(f"{options.report}: report path is a directory")
    limits = spec.load(options.spec)
    try:
        gmin = float(limits.gmin)
    except ValueError:
        raise StudyError(f"{options.spec}: gmin={limits.gmin} is not a number") from None
    if gmin != 1e-15:
        raise StudyError(f"{options.spec}: specification sets gmin={limits.gmin}, the deck uses 1e-15")
    if not any(corner.process == "tt" for corner in limits.corners):
        raise StudyError(f"{options.spec}: specification has no tt corner for the Ron check")
    if not os.environ.get("PDK_ROOT"):
        raise StudyError("PDK_ROOT is not set")
    return limits


def main(argv: list[str] | None = None) -> int:
    options = arguments(argv)

    try:
        limits = inputs(options)
        tpl = fit.load()
    except (StudyError, spec.SpecError, TemplateError, RulesError, ValueError) as err:
        print(f"ccs_study: {err}", file=sys.stderr)
        return 2

    try:
        corners = limits.corners
        typical = next(corner for corner in corners if corner.process == "tt")

        print(f"drawing and extracting {len(LENGTHS)} candidate layouts", flush=True)
        chosen = candidates(tpl, jobs=options.jobs)

        # every corner in hsa mode, then again in the default mode
        jobs = [(corner, hsa) for hsa in MODES for corner in corners]
        print(f"running ngspice {len(jobs)} times", flush=True)
        with ThreadPoolExecutor(max_workers=min(len(jobs), options.jobs)) as pool:
            done = pool.map(
                lambda job: run_corner(job[0], BUILD / f"{job[0].name}_{MODES[job[1]]}", chosen, hsa=job[1]), jobs
            )
            runs = {hsa: {} for hsa in MODES}
            for (corner, hsa), run in zip(jobs, done):
                runs[hsa][corner.name] = run

        results = {name: run.figures for name, run in runs[True].items()}
        worse, choice = choose(results)

        ron_checks = []
        figures = results[typical.name]
        for tag in dict.fromkeys([CHECK_LENGTH, choice]):
            point, sweep = figures[f"ron_{tag}"], figures[f"ron_fit_{tag}"]
            name = f"{typical.name} L={LENGTHS[tag]}"
            difference = check(name, "Ron", "ohm", point, sweep, RON_TOLERANCE, "sweep")
            ron_checks.append((typical.name, tag, point, sweep, difference))

        ioff_checks = []
        for corner in corners:
            figures = results[corner.name]
            point, second = figures[f"ioff_pa_{choice}"], figures[f"ioff_pa_tran_{choice}"]
            name = f"{corner.name} L={LENGTHS[choice]}"
            difference = check(name, "Ioff", "pA", point, second, IOFF_TOLERANCE, "transient")
            ioff_checks.append((corner.name, choice, point, second, difference))

        text = report(corners, chosen, runs, ron_checks, ioff_checks, tpl["ccs.l"], command_line(options))
        files.write_text(options.report, text)
    except (StudyError, spec.SpecError, TemplateError, RulesError, OSError, ValueError,
            subprocess.SubprocessError) as err:
        print(f"ccs_study: {err}", file=sys.stderr)
        return 1

    print(f"L = {microns(LENGTHS[choice])} um chosen, report in {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
