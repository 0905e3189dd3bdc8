import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ignis import ROOT, platform, spec, template
from ignis.cells import LIBRARY, cell
from ignis.char import sequential
from ignis.views import liberty
from test_char_clocked import fake_figures

KIT_LYT = platform.FLOW_HOME / "platforms/sky130hd/sky130hd.lyt"
HS_LYT = platform.FLOW_HOME / "platforms/sky130hs/sky130hs.lyt"
TLEF = """VERSION 5.7 ;
SITE unit
  SIZE 0.48 BY 3.33 ;
END unit

LAYER li1
  TYPE ROUTING ;
END li1
END LIBRARY
"""
SITE = "VERSION 5.7 ;\nSITE ignis_unit\n  CLASS CORE ;\n  SIZE 0.480 BY 3.330 ;\nEND ignis_unit\nEND LIBRARY\n"


def test_site_before_the_layers():
    text = platform.tech_lef(TLEF, SITE)
    assert text.index("END unit") < text.index("SITE ignis_unit") < text.index("LAYER li1")
    assert text.count("END LIBRARY") == 1


@pytest.mark.parametrize("tlef, site, reason", [
    (TLEF.replace("LAYER li1", "VIA li1"), SITE, "holds no LAYER"),
    (TLEF, SITE.replace("SITE ignis_unit", "MACRO ignis_unit"), "holds no SITE block"),
])
def test_tech_lef_garbled(tlef, site, reason):
    with pytest.raises(platform.PlatformError, match=reason):
        platform.tech_lef(tlef, site)


def test_merged_lef_holds_every_cell():
    paths = [ROOT / "cells" / entry.name / f"{entry.name}.lef" for entry in LIBRARY]
    text = platform.merged_lef(paths)
    for entry in LIBRARY:
        assert text.count(f"MACRO {entry.name}\n") == 1
    assert text.count("END LIBRARY") == 1


def test_merged_lef_garbled(tmp_path):
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(platform.PlatformError, match="empty.lef: no MACRO block"):
        platform.merged_lef([empty])
    with pytest.raises(platform.PlatformError, match="absent.lef: file not found"):
        platform.merged_lef([tmp_path / "absent.lef"])


def test_layer_map_of_sky130hd():
    text = platform.klayout_tech(KIT_LYT.read_text(), KIT_LYT.with_suffix(".lyp"))
    assert "'met1.drawing : 68/20'" in text
    assert "<base-path/>" in text


def test_sky130hs_technology_is_refused():
    # its .lyt has no LEF/DEF layer map and streams routing to GDS layers 1 to 9
    with pytest.raises(platform.PlatformError, match="does not stream routing to .drawing"):
        platform.klayout_tech(HS_LYT.read_text(), HS_LYT.with_suffix(".lyp"))


def test_values_in_tcl(tmp_path):
    path = tmp_path / "ignis.tcl"
    path.write_text(platform.values(template.load(), spec.load(), 0.15))
    script = tmp_path / "print.tcl"
    script.write_text(f"source {path}\nputs \"$::ignis::site $::ignis::ccs_reach_um $::ignis::tap_reach_um $::ignis::fill "
                      "$::ignis::clock_max_transition\"\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, check=True)
    limits = spec.load()
    assert result.stdout.split()[-5:] == ["ignis_unit", f"{limits.row('ccs_reach').max:g}",
                                     f"{limits.row('tap_reach').max:g}", "fill_1", "0.15"]


def test_layer_map_garbled():
    text = KIT_LYT.read_text().replace("'met1.drawing : 68/20';", "")
    with pytest.raises(platform.PlatformError, match="no LEF/DEF layer map of met1.drawing"):
        platform.klayout_tech(text, KIT_LYT.with_suffix(".lyp"))


# refused inputs

SPEC_TEXT = spec.SPEC_PATH.read_text()

# a comment saved in Latin-1, where the micro sign is the single byte 0xb5
LATIN_1 = "# lengths in \u00b5m\n".encode("latin-1")


def spec_copy(tmp_path, name, max_line):
    """The specification with the max line of one row replaced, or the row left out when max_line is None."""
    head, *rows = SPEC_TEXT.split("[[spec]]")
    for index, row in enumerate(rows):
        if re.search(rf'^name = "{name}"$', row, re.MULTILINE):
            if max_line is None:
                rows[index] = ""
            else:
                rows[index] = re.sub(r"^max = .*\n", max_line, row, count=1, flags=re.MULTILINE)
    path = tmp_path / "ignis.limits.toml"
    path.write_text(head + "".join(f"[[spec]]{row}" for row in rows if row))
    assert path.read_text() != SPEC_TEXT
    return path


def refused(capsys, tmp_path, *args):
    out = tmp_path / "out"
    status = platform.main([*args, "--out", str(out)])
    captured = capsys.readouterr()
    assert status == 2 and captured.out == ""
    assert captured.err.startswith("error: ") and captured.err.count("\n") == 1, captured.err
    assert not out.exists()
    return captured.err


@pytest.mark.parametrize("name", ["ccs_reach", "tap_reach"])
@pytest.mark.parametrize("max_line, says", [
    ("max = -50\n", "has max = -50, but a reach must be positive"),
    ("max = 0\n", "has max = 0, but a reach must be positive"),
    ("", "has no max"),
    (None, "specification has no row"),
])
def test_reach_limit_refused(capsys, tmp_path, name, max_line, says):
    """af01a13 had no --spec, and wrote ccs_reach_um {-50} into ignis.tcl from such a row."""
    path = spec_copy(tmp_path, name, max_line)
    err = refused(capsys, tmp_path, "--spec", str(path))
    assert err.startswith(f"error: {path}: ") and says in err and name in err, err


def test_reach_limit_in_values(tmp_path):
    limits = spec.load(spec_copy(tmp_path, "ccs_reach", "max = -50\n"))
    with pytest.raises(platform.PlatformError, match="ccs_reach' has max = -50"):
        platform.values(template.load(), limits, 0.15, "copy")


@pytest.mark.parametrize("option, source, says", [
    ("--spec", spec.SPEC_PATH, "specification is not UTF-8 text"),
    ("--template", template.TEMPLATE_PATH, "template is not UTF-8 text"),
])
def test_not_utf8_through_python_m(tmp_path, option, source, says):
    path = tmp_path / source.name
    path.write_bytes(LATIN_1 + source.read_bytes())
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "ignis.platform", option, str(path), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr == f"error: {path}: {says}\n"
    assert not out.exists()


def test_cell_lef_not_utf8(capsys, tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    for entry in LIBRARY:
        (cells / entry.name).mkdir(parents=True)
        text = (platform.CELL_DIR / entry.name / f"{entry.name}.lef").read_bytes()
        (cells / entry.name / f"{entry.name}.lef").write_bytes(LATIN_1 + text if entry.role == "tap" else text)
    monkeypatch.setattr(platform, "CELL_DIR", cells)
    err = refused(capsys, tmp_path)
    assert err == f"error: {cells / 'tap_1' / 'tap_1.lef'}: file is not UTF-8 text\n"


def test_kit_lef_not_utf8(capsys, tmp_path):
    flow_home = tmp_path / "flow"
    for name in (platform.KIT_TLEF, platform.KIT_LYT):
        (flow_home / name).parent.mkdir(parents=True, exist_ok=True)
        text = (platform.FLOW_HOME / name).read_bytes()
        (flow_home / name).write_bytes(LATIN_1 + text if name == platform.KIT_TLEF else text)
    err = refused(capsys, tmp_path, "--flow-home", str(flow_home))
    assert err == f"error: {flow_home / platform.KIT_TLEF}: file is not UTF-8 text\n"


def test_out_is_a_file(capsys, tmp_path):
    out = tmp_path / "platform"
    out.write_text("")
    status = platform.main(["--out", str(out)])
    captured = capsys.readouterr()
    assert status == 2 and captured.out == ""
    assert captured.err.startswith(f"error: {out}") and captured.err.count("\n") == 1, captured.err


# the clock network's slew limit, read from the Liberty

FF = cell("cpff_1")
CORNERS = list(spec.load().corners)


def clocked_liberty(corner, limit=None) -> str:
    """cpff_1's Liberty from the clocked tests' fake figures, with CK's max_transition replaced by limit."""
    reduced = sequential.reduce(FF, fake_figures(corner=corner), corner)
    text = liberty.render(corner, [FF], {"cpff_1": reduced}, {"cpff_1": 28.7712})
    wanted = f"max_transition : {sequential.CLOCK_MAX_TRANSITION:g};\n            min_pulse_width_high"
    assert text.count(wanted) == 1
    return text if limit is None else text.replace(wanted, wanted.replace(f"{sequential.CLOCK_MAX_TRANSITION:g}", limit))


def lib_folder(tmp_path, limits=None) -> Path:
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in CORNERS:
        (folder / f"{liberty.name(corner)}.lib").write_text(clocked_liberty(corner, (limits or {}).get(corner.name)))
    return folder


def test_clock_limit_is_the_characterisers_through_the_liberty(tmp_path):
    folder = lib_folder(tmp_path)
    paths = sorted(folder.iterdir())
    assert platform.clock_transition(paths) == sequential.CLOCK_MAX_TRANSITION


@pytest.mark.parametrize("first, second", [("0.12", "0.15"), ("0.15", "0.12")])
def test_clock_limit_is_the_least_over_the_corners(tmp_path, first, second):
    folder = lib_folder(tmp_path, {CORNERS[0].name: first, CORNERS[1].name: second})
    assert platform.clock_transition(sorted(folder.iterdir())) == 0.12


@pytest.mark.parametrize("limit, says", [
    ("fast", "max_transition 'fast' is not a number"),
    ("0", "max_transition 0 is not positive"),
    (None, "a clock pin without max_transition"),
])
def test_clock_limit_garbled_or_missing_fails(tmp_path, limit, says):
    text = clocked_liberty(CORNERS[0])
    line = f"            max_transition : {sequential.CLOCK_MAX_TRANSITION:g};\n            min_pulse_width_high"
    path = tmp_path / "x.lib"
    path.write_text(text.replace(line, line.replace(f"max_transition : {sequential.CLOCK_MAX_TRANSITION:g};\n            ", "")
                                 if limit is None else line.replace(f"{sequential.CLOCK_MAX_TRANSITION:g}", limit)))
    with pytest.raises(platform.PlatformError, match=f"cell cpff_1 pin CK: {says}"):
        platform.clock_transition([path])


def test_clock_limit_without_a_clock_pin_or_a_file_fails(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(clocked_liberty(CORNERS[0]).replace("clock : true;", "clock : false;"))
    with pytest.raises(platform.PlatformError, match="no clock pin"):
        platform.clock_transition([path])
    path.write_text(clocked_liberty(CORNERS[0])[:-4])
    with pytest.raises(platform.PlatformError, match="closing cell \\(cpff_1\\) expected"):
        platform.clock_transition([path])
    with pytest.raises(platform.PlatformError, match="Liberty file not found"):
        platform.clock_transition([tmp_path / "absent.lib"])


def test_committed_liberty_states_the_characterisers_clock_limit():
    paths = [ROOT / "lib" / f"{liberty.name(corner)}.lib" for corner in CORNERS]
    assert platform.clock_transition(paths) == sequential.CLOCK_MAX_TRANSITION


DESIGN = """module top (CK, D, SCB, Q);
  input CK, D, SCB;
  output Q;
  cpff_1 flop (.D(D), .CK(CK), .SCB(SCB), .Q(Q));
endmodule
"""


@pytest.mark.parametrize("slew, violated", [(0.149, False), (0.151, True)])
def test_clock_port_and_clock_pin_keep_the_limit_in_openroad(tmp_path, slew, violated):
    """derate.tcl, as ORFS sources it after read_sdc, holds the clock port to the limit of ignis.tcl, and the
    Liberty holds cpff_1's CK; the clock is propagated, as from global routing on."""
    folder = lib_folder(tmp_path)
    out = tmp_path / "platform"
    platform.build(out, lib_dir=folder)
    (tmp_path / "top.v").write_text(DESIGN)
    script = tmp_path / "run.tcl"
    script.write_text("\n".join([
        f"read_lef {out / 'ignis.tlef'}", f"read_lef {out / 'ignis_cells.lef'}",
        f"read_liberty {folder / (liberty.name(CORNERS[0]) + '.lib')}", f"read_verilog {tmp_path / 'top.v'}",
        "link_design top", "create_clock -name CK -period 5 [get_ports CK]", "set_propagated_clock [all_clocks]",
        f"set_input_transition {slew} [get_ports CK]", "set_input_transition 0.5 [get_ports {D SCB}]",
        f"source {ROOT / 'flow' / 'ignis' / 'derate.tcl'}",
        "report_checks -path_delay min_max > /dev/null",
        "report_check_types -max_slew -violators",
        'puts "violations [sta::max_slew_violation_count]"']) + "\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, env={**os.environ, "IGNIS_PLATFORM_TCL": str(out / "ignis.tcl")})
    text = result.stdout + result.stderr
    assert result.returncode == 0 and "violations" in text, text
    found = re.findall(r"^(\S+)\s+(\S+)\s+(\S+)\s+\S+ \(VIOLATED\)", text, re.MULTILINE)
    if violated:
        # the port by its own limit, and CK of cpff_1 by the Liberty, which the port's wire barely slows
        assert [(pin, limit) for pin, limit, _ in found] == [("CK", "0.15"), ("flop/CK", "0.15")], text
    else:
        assert found == [] and "violations 0" in text, text
