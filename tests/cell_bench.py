"""A testbench of signoff/ignis.toml run on another netlist of cpff_1: a planted copy of the schematic or a
behavioural stand-in."""

import re
import shutil
import subprocess
from dataclasses import dataclass

from ignis import ROOT

CORNER = "tt_025C_1v80"
CASES = ROOT / "tests" / "cases" / "cpff_1"
SCHEMATIC = ROOT / "cells" / "cpff_1" / "cpff_1.spice"
PRINTED = re.compile(r"^(\w+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.MULTILINE | re.IGNORECASE)


@dataclass
class Run:
    figures: dict[str, float]
    log: str


def planted(tmp_path, patch: str) -> str:
    """The schematic with a deliberate test bug from tests/cases/cpff_1 applied to a copy."""
    path = CASES / patch
    assert path.read_text().startswith("Deliberate test bug"), path
    copy = tmp_path / "planted"
    (copy / "cells" / "cpff_1").mkdir(parents=True)
    shutil.copy(SCHEMATIC, copy / "cells" / "cpff_1" / "cpff_1.spice")
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(copy), "-i", str(path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return (copy / "cells" / "cpff_1" / "cpff_1.spice").read_text()


def standin(**params) -> str:
    header = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
    return header + "\n" + (CASES / "pulse_standin.spice").read_text()


def run(tmp_path, bench: str, text: str, *at: str, corner: str = CORNER):
    """signoff sim of one bench at one corner, nominal, with cpff_1 taken from text; each run's figures by
    its folder's name."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = tmp_path / "cpff_1.spice"
    netlist.write_text(text)
    config = (ROOT / "signoff" / "ignis.toml").read_text().replace("include = ", 'name = "copy"\ninclude = ', 1)
    config += f'\n[[cell]]\nname = "cpff_1"\nschematic = "{netlist}"\n'
    (tmp_path / "copy.toml").write_text(config)
    command = ["signoff", "sim", str(tmp_path / "copy.toml"), bench, "--schematic", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(tmp_path / "sim")]
    for item in at:
        command += ["--at", item]
    out = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1200)
    runs = {}
    for path in sorted((tmp_path / "sim").rglob("run.log")):
        log = path.read_text()
        found = {}
        for name, value in PRINTED.findall(log):
            found.setdefault(name, float(value))
        runs[path.parent.name] = Run(found, log)
    return out, runs


def ran(out) -> bool:
    """A run whose figures miss a row still ran; an ngspice or measure fault did not."""
    return out.returncode in (0, 1) and "ngspice" not in out.stdout and "found nothing" not in out.stdout
