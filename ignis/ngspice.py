"""What every ngspice run of the project shares: its mode, its .spiceinit and the kit's models."""

import os
import re
from pathlib import Path

COMPATIBILITY = "set ngbehavior=hsa\n"
SPICEINIT = "set ng_nomodcheck\nset num_threads=1\n"

# ngspice joins a net named GND to node 0, even inside a subcircuit
GROUND = re.compile(r"(?<![\w.])GND(?![\w.])")


class KitError(Exception):
    pass


def kit_models() -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    return Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
