"""What every ngspice run of the project shares: its mode, its .spiceinit and the kit's models."""

import os
import re
from pathlib import Path

from ignis import ROOT, files

COMPATIBILITY = "set ngbehavior=hsa\n"
SPICEINIT = "set ng_nomodcheck\nset num_threads=1\n"

# ngspice joins a net named GND to node 0, even inside a subcircuit
GROUND = re.compile(r"(?<![\w.])GND(?![\w.])")

INCLUDE = re.compile(r"^\s*(\.inc(?:lude)?)\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*$", re.IGNORECASE)


class KitError(Exception):
    pass


# the kit's combined model library, under PDK_ROOT
KIT_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


def kit_models() -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    return Path(pdk) / KIT_MODELS


def named(path) -> str:
    """A file as a generated view names it: within the kit relative to PDK_ROOT, within the project relative
    to it, and otherwise in full."""
    path = Path(os.path.abspath(path))
    for base in (os.environ.get("PDK_ROOT"), ROOT):
        if base and path.is_relative_to(os.path.abspath(base)):
            return str(path.relative_to(os.path.abspath(base)))
    return str(path)


def sections(library) -> list[str]:
    """Names of the `.lib` sections of a model library, in their order."""
    text = files.read_text(library, "model library", KitError)
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            found.append(words[1])
    return found


def model_section(library, section: str) -> list[str]:
    """The cards of one `.lib` section of a model library, with its `.include` paths made absolute.

    Given to ngspice in place of `.lib`, which reads every section of the library, so a session loads only
    the files of its own corner.
    """
    library = Path(library)
    where = f"{library}, section {section}"
    text = files.read_text(library, "model library", KitError, where)

    folder = library.resolve().parent
    cards, inside, found = [], False, 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # section bounds
        if keyword == ".lib" and inside:
            if len(words) == 2:
                raise KitError(f"{where}: no .endl before line {number}")
            raise KitError(f"{where}: nested '{line.strip()}' in line {number} is not supported")
        if keyword == ".lib":
            if len(words) == 2 and words[1].lower() == section.lower():
                inside, found = True, found + 1
            continue
        if keyword == ".endl":
            if inside and len(words) > 1 and words[1].lower() != section.lower():
                raise KitError(f"{where}: line {number} closes it with '{line.strip()}'")
            inside = False
            continue
        if not inside:
            continue

        # includes, relative to the library
        if keyword in (".inc", ".include"):
            match = INCLUDE.match(line)
            if not match:
                raise KitError(f"{where}: unparsed include '{line.strip()}' in line {number}")
            path = folder / next(name for name in match.group(2, 3, 4) if name is not None)
            if not path.is_file():
                raise KitError(f"{where}: included file {path} in line {number} not found")
            line = f'{match.group(1)} "{path}"'
        cards.append(line.strip())

    if inside:
        raise KitError(f"{where}: no .endl")
    if found == 0:
        raise KitError(f"{where}: no such section")
    if found > 1:
        raise KitError(f"{where}: the section appears {found} times")
    if not cards:
        raise KitError(f"{where}: the section has no cards")
    return cards
