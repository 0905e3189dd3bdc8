import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ignis import ROOT, ccs_study, spec
from ignis.ccs_study import Bin, Candidate, Run, StudyError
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


FINGERS = """.subckt ccs_4 SC VPWR VGND GND
X0 VGND SC GND GND sky130_fd_pr__nfet_01v8 w=1.08 l=0.18
X1 VGND SC GND GND sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36
+ w=1.08 l=0.18
Rw0 GND GND__label0xt0 5.6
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


def figures_of(products):
    """Ron of 100 ohm at every length, with Ioff set so that Ron x Ioff takes the given value."""
    figures = {}
    for tag in ccs_study.LENGTHS:
        figures[f"ron_{tag}"] = 100.0
        figures[f"ioff_pa_{tag}"] = products.get(tag, 1e-8) / 100.0 * 1e12
    return figures


@pytest.mark.parametrize("first, second", [("0p17", "0p18"), ("0p18", "0p17")])
def test_choose_takes_lowest_product_at_the_worse_corner(first, second):
    # the lower tt product of the second length must not decide, its ss product is the worse one
    results = {
        "tt": figures_of({first: 2.0e-9, second: 1.0e-9}),
        "ss": figures_of({first: 2.5e-9, second: 3.0e-9}),
    }
    for order in (results, dict(reversed(results.items()))):
        worse, choice = ccs_study.choose(order)
        assert choice == first
        assert worse[first] == "ss" and worse[second] == "ss"


@pytest.mark.parametrize("length, text", [(0.15, "0.15"), (0.165, "0.165"), (0.2, "0.20"), (0.5, "0.50")])
def test_microns_keeps_the_grid(length, text):
    assert ccs_study.microns(length) == text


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


@pytest.mark.parametrize(
    "change, fault",
    [
        # one gate snapped off the drawn length, as the generator does at 0.165 um
        (("nfet_01v8 w=1.08 l=0.18\nX1", "nfet_01v8 w=1.08 l=0.16\nX1"), "X0 has l=0.16, drawn 0.18"),
        (("+ w=1.08", "+ w=1.02"), "X1 has w=1.02, drawn 1.08"),
        (("w=1.08 l=0.18\nX1", "w=1.08 l=0.1x8\nX1"), "X0 has l=0.1x8"),
        (("X0 ", "X5 "), "has no finger X0"),
        (("X1 VGND SC GND GND sky130_fd_pr__nfet_01v8", "X1 VGND SC GND GND nokit_fd_pr__nfet_01v8"), "mixes devices"),
    ],
)
def test_finger_device_needs_the_drawn_size(tmp_path, change, fault):
    text = FINGERS.replace(*change)
    assert text != FINGERS
    with pytest.raises(StudyError, match=re.escape(fault)):
        ccs_study.finger_device(candidate("0p18", tmp_path / "ccs_4.spice"), text)


def test_finger_device_names_the_device(tmp_path):
    assert ccs_study.finger_device(candidate("0p18", tmp_path / "ccs_4.spice"), FINGERS) == "sky130_fd_pr__nfet_01v8"


LIBRARY = """* models
.lib {first}
.param MC_MM_SWITCH=0
.include continuous/parameters_{first}.spice
.endl {first}

.lib {second}
.include "continuous/parameters_{second}.spice"
.endl {second}
"""


def test_model_section_fault_stops_the_study(tmp_path):
    """The section reader is ignis.ngspice's, tested in test_ngspice; its faults reach the study as its own."""
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY.format(first="tt", second="ss"))
    with pytest.raises(StudyError, match="section ff: no such section"):
        ccs_study.model_section(library, "ff")


def test_model_section_fails_without_library(tmp_path):
    with pytest.raises(StudyError, match="model library not found"):
        ccs_study.model_section(tmp_path / "absent.lib.spice", "tt")


# model bins

# a made-up table: two widths, with edges at 0.18 and 0.25 um for W = 1 to 3 um and at 0.2 um below
STAND_IN = [
    Bin("nokit_model.1", 0.15, 0.18, 1.0, 3.0),
    Bin("nokit_model.2", 0.18, 0.25, 1.0, 3.0),
    Bin("nokit_model.3", 0.25, 0.5, 1.0, 3.0),
    Bin("nokit_model.4", 0.15, 0.2, 0.42, 1.0),
    Bin("nokit_model.5", 0.2, 0.5, 0.42, 1.0),
]


@pytest.mark.parametrize(
    "length, edge, hsa, default",
    [
        (0.15, False, "nokit_model.1", "nokit_model.1"),
        (0.17, False, "nokit_model.1", "nokit_model.1"),
        (0.18, True, "nokit_model.2", "nokit_model.1"),
        (0.2, False, "nokit_model.2", "nokit_model.2"),
        (0.25, True, "nokit_model.3", "nokit_model.2"),
        (0.35, False, "nokit_model.3", "nokit_model.3"),
        (0.5, False, "nokit_model.3", "nokit_model.3"),
    ],
)
def test_bin_edges_of_a_stand_in_table(length, edge, hsa, default):
    for table in (STAND_IN, STAND_IN[::-1]):
        assert ccs_study.on_edge(table, length, 1.08) is edge
        assert ccs_study.binned(table, length, 1.08, hsa=True).name == hsa
        assert ccs_study.binned(table, length, 1.08, hsa=False).name == default


def test_bin_edges_follow_the_width():
    assert ccs_study.on_edge(STAND_IN, 0.2, 0.5)
    assert not ccs_study.on_edge(STAND_IN, 0.18, 0.5)
    assert ccs_study.binned(STAND_IN, 0.2, 0.5, hsa=True).name == "nokit_model.5"
    assert ccs_study.binned(STAND_IN, 0.2, 0.5, hsa=False).name == "nokit_model.4"


@pytest.mark.parametrize("length, width", [(0.145, 1.08), (0.505, 1.08), (0.18, 3.5)])
def test_length_outside_every_bin_fails(length, width):
    with pytest.raises(StudyError, match="no bin holds"):
        ccs_study.binned(STAND_IN, length, width, hsa=True)


MODELS = """* stand-in models
.subckt nokit_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
Mnokit_fd_pr__nfet_01v8 d g s b nokit_model l = {l} w = {w}
.ends nokit_fd_pr__nfet_01v8

.model nokit_model.2 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7
* + lmin = 9
+ wmin = 1E-6 wmax = 3E-6
.model nokit_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.model other_model.1 nmos
+ lmin = 1E-7 lmax = 1E-6 wmin = 1E-6 wmax = 3E-6
"""


def models_section(tmp_path, text):
    (tmp_path / "models.spice").write_text(text)
    (tmp_path / "empty.spice").write_text("* nothing\n")
    return f".include {tmp_path}/empty.spice\n.include {tmp_path}/models.spice\n"


def test_bin_table_reads_the_bins_of_the_device(tmp_path):
    source, table = ccs_study.bin_table(models_section(tmp_path, MODELS), "nokit_fd_pr__nfet_01v8")
    assert source == tmp_path / "models.spice"
    assert table == [
        Bin("nokit_model.2", 0.18, 0.25, 1.0, 3.0),
        Bin("nokit_model.1", 0.15, 0.18, 1.0, 3.0),
    ]


@pytest.mark.parametrize(
    "old, new, fault",
    [
        ("lmin = 1.8E-7", "lmin = 1.8E-7x", "model nokit_model.2 gives lmin = '1.8E-7x'"),
        ("+ wmax = 3E-6 version", "+ version", "model nokit_model.1 gives no wmax"),
        ("lmax = 2.5E-7", "lmax = 1.5E-7", "model nokit_model.2 has empty bin"),
        ("Mnokit_fd_pr__nfet_01v8 d g s b nokit_model l = {l} w = {w}\n", "", "holds no transistor card"),
        ("nokit_model l = {l}", "nokit_absent l = {l}", "no bins of model nokit_absent"),
        (".subckt nokit_fd_pr__nfet_01v8", ".subckt nokit_fd_pr__pfet_01v8", "no model file of the corner defines"),
    ],
)
def test_bin_table_fails_on_garbled_models(tmp_path, old, new, fault):
    assert old in MODELS
    section = models_section(tmp_path, MODELS.replace(old, new))
    with pytest.raises(StudyError, match=re.escape(fault)):
        ccs_study.bin_table(section, "nokit_fd_pr__nfet_01v8")


def test_bin_table_fails_on_missing_model_file(tmp_path):
    with pytest.raises(StudyError, match="absent.spice: model file cannot be read"):
        ccs_study.bin_table(f".include {tmp_path}/absent.spice\n", "nokit_fd_pr__nfet_01v8")


def test_kit_bins_at_the_finger_width():
    library = ccs_study.kit_models()
    source, table = ccs_study.bin_table(ccs_study.model_section(library, "tt"), "sky130_fd_pr__nfet_01v8")
    assert source.name == "models_fet.spice"
    edges = [length for length in ccs_study.LENGTHS.values() if ccs_study.on_edge(table, length, 1.08)]
    assert edges == [0.18, 0.25, 0.5]
    lower = ccs_study.binned(table, 0.18, 1.08, hsa=False)
    upper = ccs_study.binned(table, 0.18, 1.08, hsa=True)
    assert (lower.lmin, lower.lmax, upper.lmin, upper.lmax) == (0.15, 0.18, 0.18, 0.25)


SHOWMOD = """bin_{tag}
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xon_{tag}.x0:nshort_m

       lmin               {lmin}
       lmax               2.5e-07
       wmin                 1e-06
       wmax                 3e-06

"""


def test_parse_bins_reads_showmod():
    text = SHOWMOD.format(tag="0p18", lmin="1.8e-07") + SHOWMOD.format(tag="0p20", lmin="1.8e-07")
    assert ccs_study.parse_bins("tt", text, ["0p18", "0p20"]) == {
        "0p18": (0.18, 0.25, 1.0, 3.0),
        "0p20": (0.18, 0.25, 1.0, 3.0),
    }


@pytest.mark.parametrize(
    "text, fault",
    [
        (SHOWMOD.format(tag="0p18", lmin="1.8e-07"),
         "bin of 0p20 missing from ngspice output (lmin, lmax, wmin, wmax)"),
        (SHOWMOD.format(tag="0p18", lmin="1.8e-07") + "bin_0p20\nNo matching instances or models\n",
         "bin of 0p20 missing"),
        (SHOWMOD.format(tag="0p18", lmin="1.8e-07") + SHOWMOD.format(tag="0p20", lmin="?????????"),
         "bin of 0p20: lmin garbled"),
        (SHOWMOD.format(tag="0p18", lmin="1.8e-07").replace("lmax", "lmin", 1)
         + SHOWMOD.format(tag="0p20", lmin="1.8e-07"), "bin of 0p18: lmin printed twice"),
    ],
)
def test_parse_bins_fails_on_missing_or_garbled_output(text, fault):
    with pytest.raises(StudyError, match=re.escape(f"tt: {fault}")):
        ccs_study.parse_bins("tt", text, ["0p18", "0p20"])


def stand_in_candidates(tmp_path):
    return {tag: candidate(tag, tmp_path / f"{tag}.spice") for tag in ("0p17", "0p18", "0p25")}


@pytest.mark.parametrize("hsa, names", [(True, ("1", "2", "3")), (False, ("1", "1", "2"))])
def test_check_bins_names_the_expected_bins(tmp_path, hsa, names):
    chosen = stand_in_candidates(tmp_path)
    limits = {b.name: (b.lmin, b.lmax, b.wmin, b.wmax) for b in STAND_IN}
    reported = {tag: limits[f"nokit_model.{name}"] for tag, name in zip(chosen, names)}
    taken = ccs_study.check_bins("tt", STAND_IN, reported, chosen, hsa)
    assert [taken[tag].name for tag in chosen] == [f"nokit_model.{name}" for name in names]


@pytest.mark.parametrize("hsa, wrong, expected", [(True, "1", "2"), (False, "2", "1")])
def test_check_bins_fails_on_the_other_bin_of_an_edge(tmp_path, hsa, wrong, expected):
    chosen = {"0p18": candidate("0p18", tmp_path / "0p18.spice")}
    taken = next(b for b in STAND_IN if b.name == f"nokit_model.{wrong}")
    reported = {"0p18": (taken.lmin, taken.lmax, taken.wmin, taken.wmax)}
    mode = "hsa" if hsa else "default"
    fault = f"tt: ngspice took nokit_model.{wrong} for L = 0.18 um in {mode} mode, expected nokit_model.{expected}"
    with pytest.raises(StudyError, match=re.escape(fault)):
        ccs_study.check_bins("tt", STAND_IN, reported, chosen, hsa)


def test_check_bins_fails_on_a_bin_not_in_the_table(tmp_path):
    chosen = {"0p18": candidate("0p18", tmp_path / "0p18.spice")}
    with pytest.raises(StudyError, match="which the model file does not hold"):
        ccs_study.check_bins("tt", STAND_IN, {"0p18": (0.18, 0.2, 1.0, 3.0)}, chosen, True)


# ngspice

def bare_candidates(folder, model="sky130_fd_pr__nfet_01v8"):
    """Five fingers of W = 1.08 um at every length, with no wiring, named X0 to X4 as Magic names them."""
    chosen = {}
    for tag, length in ccs_study.LENGTHS.items():
        netlist = folder / f"{tag}.spice"
        netlist.write_text(re.sub(r"^XM(\d)", lambda m: f"X{int(m.group(1)) - 1}",
                                  ccs_study.schematic(5, 1.08, length, model), flags=re.MULTILINE))
        chosen[tag] = Candidate(tag, length, 5, 1.08, 9.5904, netlist)
    return chosen


def test_typical_corner_runs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = next(c for c in spec.load().corners if c.process == "tt")
    run = tmp_path / "run"
    figures = ccs_study.run_corner(corner, run, bare_candidates(tmp_path)).figures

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


def test_both_modes_take_their_bins_at_an_edge(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = next(c for c in spec.load().corners if c.process == "tt")
    chosen = bare_candidates(tmp_path)
    upper = ccs_study.run_corner(corner, tmp_path / "hsa", chosen, hsa=True)
    lower = ccs_study.run_corner(corner, tmp_path / "default", chosen, hsa=False)
    assert "ngbehavior=hsa" in (tmp_path / "hsa" / ".spiceinit").read_text()
    assert "ngbehavior" not in (tmp_path / "default" / ".spiceinit").read_text()
    assert upper.edges["0p18"] and not upper.edges["0p17"]
    assert (upper.bins["0p18"].lmin, upper.bins["0p18"].lmax) == (0.18, 0.25)
    assert (lower.bins["0p18"].lmin, lower.bins["0p18"].lmax) == (0.15, 0.18)
    assert upper.bins["0p17"] == lower.bins["0p17"] == lower.bins["0p18"]
    assert upper.bins["0p20"] == lower.bins["0p20"] == upper.bins["0p18"]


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


# report

def stand_in_runs(tmp_path):
    corners = [spec.Corner("tt", "tt", 1.8, 25.0), spec.Corner("ss", "ss", 1.6, 100.0)]
    chosen = {tag: Candidate(tag, length, 5, 1.08, 9.5904, tmp_path / f"{tag}.spice")
              for tag, length in ccs_study.LENGTHS.items()}
    runs = {}
    for hsa in (True, False):
        runs[hsa] = {}
        for corner in corners:
            figures = {}
            for index, tag in enumerate(ccs_study.LENGTHS):
                figures.update({f"ron_{tag}": 200.0 + 10 * index, f"ioff_pa_{tag}": 1.0 + index % 3,
                                f"ron_fit_{tag}": 200.0, f"ioff_pa_tran_{tag}": 1.0})
            bins = {tag: ccs_study.binned(STAND_IN, length, 1.08, hsa)
                    for tag, length in ccs_study.LENGTHS.items()}
            edges = {tag: ccs_study.on_edge(STAND_IN, length, 1.08)
                     for tag, length in ccs_study.LENGTHS.items()}
            runs[hsa][corner.name] = Run(figures, bins, edges, tmp_path / "models.spice")
    return corners, chosen, runs


def test_report_gives_both_bins_at_every_edge(tmp_path):
    corners, chosen, runs = stand_in_runs(tmp_path)
    text = ccs_study.report(corners, chosen, runs, [], [], 0.18)
    section = text.split("## Simulator mode")[1].split("\n## ")[0]
    for corner in ("tt", "ss"):
        for length, upper, lower in [("0.18", "nokit_model.2", "nokit_model.1"),
                                     ("0.25", "nokit_model.3", "nokit_model.2")]:
            row = next(line for line in section.splitlines() if line.startswith(f"| {corner} | {length} |"))
            cells = [cell.strip() for cell in row.split("|")[1:-1]]
            assert cells[2:4] == ["yes", upper] and cells[6] == lower
    assert "the library's figures model it with nokit_model.2, the bin from 0.18 to 0.25 um" in section
    assert "Of the candidates, 0.18 and 0.25 um are edges" in section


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


@pytest.mark.parametrize("arguments", [("--spec", "absent.toml"), ("--jobs", "0")])
def test_bad_input_exits_2(tmp_path, arguments):
    """--jobs 0 cannot fail on af01a13, whose argparse refuses the unknown option with exit 2 as well."""
    result = run_study(*arguments, "--report", tmp_path / "report.md")
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "report.md").exists()


def test_report_directory_fails(tmp_path):
    result = run_study("--report", tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path}: report path is a directory" in result.stderr
