import subprocess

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
    with pytest.raises(platform.PlatformError, match="absent.lef: not found"):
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
