import re
import subprocess
import sys

import pytest

from ignis import ROOT, platform, spec, template
from ignis.cells import LIBRARY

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
    path.write_text(platform.values(template.load(), spec.load()))
    script = tmp_path / "print.tcl"
    script.write_text(f"source {path}\nputs \"$::ignis::site $::ignis::ccs_reach_um $::ignis::tap_reach_um $::ignis::fill\"\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, check=True)
    limits = spec.load()
    assert result.stdout.split()[-4:] == ["ignis_unit", f"{limits.row('ccs_reach').max:g}",
                                     f"{limits.row('tap_reach').max:g}", "fill_1"]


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
        platform.values(template.load(), limits, "copy")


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
