"""Build buf_x2 with c4m-flexcell on the 3.33 um row and run the kit's KLayout deck on it."""

import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

from ignis import ROOT

OUT_DIR = ROOT / "build" / "flexcell"
CELL = "buf_x2"


def make_cell(gds: Path) -> None:
    from c4m.flexcell.factory import StdCellCanvas
    from c4m.pdk.sky130.pdkmaster import gds_layers, tech
    from c4m.pdk.sky130.stdcell import StdCellFactory
    from pdkmaster.design.library import RoutingGaugeLibrary
    from pdkmaster.io.klayout import export2db, merge

    # flexcell draws its rails on li1 inside the cell; the in-cell half of the template rail (0.24 um)
    # would short the supplies there, so the full 0.48 um is asked for
    canvas = StdCellCanvas(
        tech=tech,
        nmos=tech.primitives["nfet_01v8"], nmos_min_w=0.84,
        pmos=tech.primitives["pfet_01v8_hvt"], pmos_min_w=0.84,
        cell_height=3.33, cell_horplacement_grid=0.48,
        m1_vssrail_width=0.48, m1_vddrail_width=0.48,
        well_edge_height=1.70,
    )
    library = RoutingGaugeLibrary(name="flexcell_trial", tech=tech, routinggauge=canvas.routinggauge)
    factory = StdCellFactory(lib=library, canvas=canvas)
    cell = factory.buf(drive=2)
    print(f"{cell.name}: {cell.layout.boundary}")

    merge(library)
    layout = export2db(cell, gds_layers=gds_layers, add_pin_label=True)
    layout.write(str(gds))


def find_deck() -> Path:
    deck = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if shutil.which("klayout") is None:
        sys.exit("klayout is not on PATH")
    if not deck.is_file():
        sys.exit(f"no DRC deck at {deck}")
    return deck


def run_deck(deck: Path, gds: Path, report: Path) -> Counter:
    # the deck runs no front-end or back-end rules unless asked
    report.unlink(missing_ok=True)
    command = [
        "klayout", "-b", "-r", str(deck),
        "-rd", f"input={gds}", "-rd", f"top_cell={CELL}", "-rd", f"report={report}",
        "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not report.is_file():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        sys.exit(f"DRC deck did not run (exit {result.returncode})")

    return count_markers(report)


def count_markers(report: Path) -> Counter:
    """Markers by rule in a KLayout report database; an unreadable report raises."""
    root = ElementTree.parse(report).getroot()
    if root.tag != "report-database":
        raise ValueError(f"{report}: not a KLayout report database")
    markers = Counter()
    for item in root.iter("item"):
        category = item.findtext("category")
        if not category:
            raise ValueError(f"{report}: marker without a rule")
        markers[category.strip("'")] += 1
    return markers


def main() -> int:
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    gds = OUT_DIR / f"{CELL}.gds"
    report = OUT_DIR / f"{CELL}_drc.xml"

    deck = find_deck()
    start = time.monotonic()
    make_cell(gds)
    built = time.monotonic()
    markers = run_deck(deck, gds, report)
    checked = time.monotonic()

    for rule, count in sorted(markers.items()):
        print(f"{rule:24} {count}")
    print(f"{sum(markers.values())} markers, build {built - start:.1f} s, deck {checked - built:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
