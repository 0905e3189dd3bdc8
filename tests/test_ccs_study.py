import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ignis import ROOT, ccs_study, spec
from ignis.ccs_study import Candidate, StudyError
from ignis.cells import generator
from ignis.layout import fit
from ignis.template import TemplateError

NAMES = ["ron_0p15", "ioff_pa_0p15"]
GOOD = "Circuit: ccs study\nron_0p15 = 2.167295e+02\nioff_pa_0p15 = 1.268319e+00\n"

NETLIST = """* ccs_4, extracted by Magic
.subckt ccs_4 SC VPWR VGND GND
X0 VGND__label2xt0 SC GND__label0xt0 GND sky130_fd_pr__nfet_01v8 w=1.08 l=0.18
Rw0 GND GND__label0xt0 5.6
Rw1 VGND VGND__label2xt0 0.04
.ends ccs_4
"""


def candidate(tag, netlist):
    return Candidate(tag, ccs_study.LENGTHS[tag], 5, 1.08, 9.5904, netlist)


# parsing ngspice output

def test_parse_reads_figures():
    assert ccs_study.parse("tt", GOOD, NAMES) == {"ron_0p15": 216.7295, "ioff_pa_0p15": 1.268319}


def test_parse_fails_on_missing_figure():
    text = GOOD.replace("ioff_pa_0p15 = 1.268319e+00\n", "")
    with pytest.raises(StudyError, match="tt: figure ioff_pa_0p15 missing"):
        ccs_study.parse("tt", text, NAMES)


@pytest.mark.parametrize(
    "line",
    ["ron_0p15 = 2.2e+02x", "ron_0p15 2.2e+02", "ron_0p15 = nan", "ron_0p15 = -2.2e+02"],
)
def test_parse_fails_on_garbled_line(line):
    text = GOOD.replace("ron_0p15 = 2.167295e+02", line)
    with pytest.raises(StudyError, match="tt: figure ron_0p15"):
        ccs_study.parse("tt", text, NAMES)


def test_parse_fails_on_figure_printed_twice():
    with pytest.raises(StudyError, match="tt: figure ron_0p15 printed twice"):
        ccs_study.parse("tt", GOOD + "ron_0p15 = 2.0e+02\n", NAMES)


def test_parse_fails_on_ngspice_error():
    text = GOOD + "Error: measure  fall_0p15  when(WHEN) : out of interval\n"
    with pytest.raises(StudyError, match="tt: ngspice reported 'Error: measure"):
        ccs_study.parse("tt", text, NAMES)


# second estimates

@pytest.mark.parametrize("second", [110.5, 89.5])
def test_ron_check_fails_past_tolerance(second):
    with pytest.raises(StudyError, match="tt L=0.15: sweep gives Ron"):
        ccs_study.check("tt L=0.15", "Ron", "ohm", 100.0, second, ccs_study.RON_TOLERANCE, "sweep")


@pytest.mark.parametrize("second", [109.5, 90.5])
def test_ron_check_passes_inside_tolerance(second):
    difference = ccs_study.check("tt L=0.15", "Ron", "ohm", 100.0, second, ccs_study.RON_TOLERANCE, "sweep")
    assert difference == pytest.approx((second - 100.0) / 100.0)


@pytest.mark.parametrize("second", [0.1105, 0.0895])
def test_ioff_check_fails_past_tolerance(second):
    with pytest.raises(StudyError, match="ss_100C_1v60 L=0.18: transient gives Ioff"):
        ccs_study.check("ss_100C_1v60 L=0.18", "Ioff", "pA", 0.1, second, ccs_study.IOFF_TOLERANCE, "transient")


@pytest.mark.parametrize("second", [0.1095, 0.0905])
def test_ioff_check_passes_inside_tolerance(second):
    difference = ccs_study.check("tt L=0.18", "Ioff", "pA", 0.1, second, ccs_study.IOFF_TOLERANCE, "transient")
    assert difference == pytest.approx((second - 0.1) / 0.1)


# choice

def test_merit_is_ron_times_ioff():
    assert ccs_study.merit({"ron_0p18": 350.0, "ioff_pa_0p18": 8.0}, "0p18") == pytest.approx(2.8e-9)


@pytest.mark.parametrize(
    "tt, ss, worse",
    [
        # the larger Ron does not decide, the larger product does
        ((400.0, 1.0), (300.0, 2.0), "ss"),
        ((300.0, 2.0), (400.0, 1.0), "tt"),
    ],
)
def test_worse_corner_has_larger_product(tt, ss, worse):
    figures = {
        "tt": {"ron_0p18": tt[0], "ioff_pa_0p18": tt[1]},
        "ss": {"ron_0p18": ss[0], "ioff_pa_0p18": ss[1]},
    }
    assert ccs_study.worse_corner(figures, "0p18") == worse
    assert ccs_study.worse_corner(dict(reversed(figures.items())), "0p18") == worse


def test_pick_takes_lowest_product():
    rising = {"0p15": 5.5e-9, "0p18": 3.0e-9, "0p50": 1.8e-8}
    falling = dict(reversed(rising.items()))
    assert ccs_study.pick(rising) == "0p18"
    assert ccs_study.pick(falling) == "0p18"
    assert ccs_study.pick({"0p15": 1.0e-9, "0p50": 2.0e-9}) == "0p15"
    assert ccs_study.pick({"0p15": 2.0e-9, "0p50": 1.0e-9}) == "0p50"


# candidate layouts

def test_candidate_template_changes_only_the_length():
    tpl = fit.load()
    candidate = ccs_study.candidate_template(tpl, 0.35)
    assert candidate["ccs.l"] == 0.35
    assert tpl["ccs.l"] != 0.35
    assert {key for key in tpl.values if tpl[key] != candidate[key]} == {"ccs.l"}


def test_candidate_template_refuses_length_under_poly_width():
    with pytest.raises(TemplateError, match="ccs.l"):
        ccs_study.candidate_template(fit.load(), 0.1)


def test_candidate_is_drawn_at_its_length():
    module = generator("ccs_4")
    canvas = module.draw(ccs_study.candidate_template(fit.load(), 0.35))
    widths = [
        round(p.bounding_box()[1][0] - p.bounding_box()[0][0], 3)
        for p in canvas.cell.polygons
        if (p.layer, p.datatype) == (66, 20)
    ]
    assert widths.count(0.35) == module.finger_count(canvas.width, 0.35)


def test_schematic_lists_every_finger():
    text = ccs_study.schematic(3, 1.08, 0.35, "sky130_fd_pr__nfet_01v8")
    devices = re.findall(r"^XM\d VGND SC GND GND sky130_fd_pr__nfet_01v8 w=1.08 l=0.35$", text, re.MULTILINE)
    assert len(devices) == 3
    assert text.splitlines()[1] == ".subckt ccs_4 SC VPWR VGND GND"


def test_configuration_extracts_with_wire_resistance():
    text = ccs_study.configuration(ROOT / "build" / "ccs_study")
    assert 'include = "signoff/ignis.limits.toml"' in text
    assert 'layout = "build/ccs_study/$length/{cell}.gds"' in text
    assert 'parasitics = "rc"' in text


def test_failed_extraction_fails(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    netlist = tmp_path / "extracted" / "ccs_4.spice"
    netlist.parent.mkdir()
    netlist.write_text(NETLIST)
    with pytest.raises(StudyError, match="L=0.18: signoff extract failed"):
        ccs_study.extract(candidate("0p18", netlist), tmp_path / "absent.toml", tmp_path)
    assert not netlist.exists()


# netlists for the deck

def test_renamed_netlist_names_the_subcircuit_and_the_ground_port(tmp_path):
    netlist = tmp_path / "ccs_4.spice"
    netlist.write_text(NETLIST)
    text = ccs_study.renamed(candidate("0p18", netlist))
    assert ".subckt ccs_4_0p18 SC VPWR VGND ground\n" in text
    assert "X0 VGND__label2xt0 SC GND__label0xt0 ground sky130_fd_pr__nfet_01v8" in text
    assert "Rw0 ground GND__label0xt0 5.6" in text
    assert "Rw1 VGND VGND__label2xt0 0.04" in text
    assert ".ends ccs_4_0p18" in text


@pytest.mark.parametrize("text", [NETLIST.replace("ccs_4", "nokit_4"), NETLIST + NETLIST, ""])
def test_renamed_netlist_needs_one_subcircuit(tmp_path, text):
    netlist = tmp_path / "ccs_4.spice"
    netlist.write_text(text)
    with pytest.raises(StudyError, match="L=0.18: .* holds [02] subcircuits ccs_4"):
        ccs_study.renamed(candidate("0p18", netlist))


def test_renamed_netlist_must_exist(tmp_path):
    with pytest.raises(StudyError, match="L=0.18: netlist .* not found"):
        ccs_study.renamed(candidate("0p18", tmp_path / "absent.spice"))


LIBRARY = """* models
.lib {first}
.param MC_MM_SWITCH=0
.include continuous/parameters_{first}.spice
.endl {first}

.lib {second}
.include "continuous/parameters_{second}.spice"
.endl {second}
"""


@pytest.mark.parametrize("first, second", [("tt", "ss"), ("ss", "tt")])
def test_model_section_picks_its_corner(tmp_path, first, second):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY.format(first=first, second=second))
    for process in ("tt", "ss"):
        other = "ss" if process == "tt" else "tt"
        text = ccs_study.model_section(library, process)
        assert f".include {tmp_path}/continuous/parameters_{process}.spice" in text
        assert f"parameters_{other}" not in text


def test_model_section_fails_without_its_corner(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY.format(first="tt", second="ss"))
    with pytest.raises(StudyError, match="no section ff"):
        ccs_study.model_section(library, "ff")


def test_model_section_fails_without_endl(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY.format(first="tt", second="ss").replace(".endl ss\n", ""))
    with pytest.raises(StudyError, match="section ss has no .endl"):
        ccs_study.model_section(library, "ss")


def test_model_section_fails_without_library(tmp_path):
    with pytest.raises(StudyError, match="model library not found"):
        ccs_study.model_section(tmp_path / "absent.lib.spice", "tt")


# ngspice

def bare_candidates(folder, model="sky130_fd_pr__nfet_01v8"):
    """Five fingers of W = 1.08 um at every length, with no wiring."""
    chosen = {}
    for tag, length in ccs_study.LENGTHS.items():
        netlist = folder / f"{tag}.spice"
        netlist.write_text(ccs_study.schematic(5, 1.08, length, model))
        chosen[tag] = Candidate(tag, length, 5, 1.08, 9.5904, netlist)
    return chosen


def test_typical_corner_runs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = next(c for c in spec.load().corners if c.process == "tt")
    run = tmp_path / "run"
    figures = ccs_study.run_corner(corner, run, bare_candidates(tmp_path))

    # one transistor a length in a deck of its own; only the models are shared with the study's run
    lines = ["second estimate of Ron x W", ".include corner.spice", ".options gmin=1e-15", "vg g 0 {vdd}"]
    for tag, length in ccs_study.LENGTHS.items():
        lines += [f"vd_{tag} d_{tag} 0 0.05", f"xm_{tag} d_{tag} g 0 0 sky130_fd_pr__nfet_01v8 w=1.08 l={length}"]
    lines += [".control", "op"]
    for tag in ccs_study.LENGTHS:
        lines += [f"let reference_{tag} = 0.05 / (-i(vd_{tag})) * 1.08", f'echo "reference_{tag} = $&reference_{tag}"']
    lines += [".endc", ".end"]
    (run / "reference.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=run, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    for tag in ccs_study.LENGTHS:
        reference = float(re.search(rf"^reference_{tag} = (\S+)$", result.stdout, re.MULTILINE).group(1))
        assert figures[f"ron_{tag}"] * 5 * 1.08 == pytest.approx(reference, rel=0.10)


def test_ngspice_failure_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = next(c for c in spec.load().corners if c.process == "tt")
    with pytest.raises(StudyError, match="tt_025C_1v80: ngspice"):
        ccs_study.run_corner(corner, tmp_path / "run", bare_candidates(tmp_path, "nokit_fd_pr__nfet_01v8"))


def test_missing_candidate_fails_before_ngspice(tmp_path):
    corner = next(c for c in spec.load().corners if c.process == "tt")
    chosen = bare_candidates(tmp_path)
    del chosen["0p35"]
    with pytest.raises(StudyError, match="no candidate layout for 0p35"):
        ccs_study.run_corner(corner, tmp_path / "run", chosen)
    assert not (tmp_path / "run" / "ngspice.out").exists()


# command line

def run_study(*arguments, pdk=False):
    # without PDK_ROOT the study stops before drawing if an input check lets a bad file through
    environment = {key: value for key, value in os.environ.items() if pdk or key != "PDK_ROOT"}
    return subprocess.run(
        [sys.executable, "-m", "ignis.ccs_study", *map(str, arguments)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_missing_spec_fails_without_report(tmp_path):
    missing = tmp_path / "absent.toml"
    report = tmp_path / "report.md"
    result = run_study("--spec", missing, "--report", report)
    assert result.returncode != 0
    assert f"{missing}: specification not found" in result.stderr
    assert not report.exists()


def test_garbled_spec_fails_and_keeps_report(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "sky130\n[[corner]\nname = tt\n')
    report = tmp_path / "report.md"
    report.write_text("earlier report\n")
    result = run_study("--spec", garbled, "--report", report)
    assert result.returncode != 0
    assert str(garbled) in result.stderr
    assert "PDK_ROOT" not in result.stderr
    assert report.read_text() == "earlier report\n"


def test_garbled_spec_fails_without_report(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = = 1\n")
    report = tmp_path / "report.md"
    result = run_study("--spec", garbled, "--report", report)
    assert result.returncode != 0
    assert str(garbled) in result.stderr
    assert not report.exists()


def test_missing_pdk_fails_without_report(tmp_path):
    report = tmp_path / "report.md"
    result = run_study("--report", report)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not report.exists()


def test_report_directory_fails(tmp_path):
    result = run_study("--report", tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path}: report path is a directory" in result.stderr
