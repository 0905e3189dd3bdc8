"""Drawing rules of the kit, frozen from c4m-pdk-sky130 by rules_gen.py."""

import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

from ignis import files

PATH = Path(__file__).with_name("rules.toml")

SCALARS = (
    "grid",
    "difftap_width",
    "difftap_space",
    "difftap_implant_enclosure",
    "difftap_well_enclosure",
    "ndiff_well_space",
    "ntap_well_space",
    "poly_width",
    "poly_space",
    "poly_difftap_space",
    "gate_min_w",
    "gate_extension",
    "gate_licon_space",
    "sd_width",
    "licon_width",
    "licon_space",
    "poly_licon_difftap_space",
    "poly_licon_psdm_space",
    "li_width",
    "li_space",
    "mcon_width",
    "mcon_space",
    "m1_width",
    "m1_space",
    "m1_area",
    "via_width",
    "nwell_width",
    "nwell_space",
    "implant_width",
    "implant_space",
    "implant_area",
    "npc_licon_enclosure",
    "npc_width",
    "vt_gate_enclosure",
    "tap_diff_space",
    "licon_diff_end_enclosure",
    "npc_space",
    "vt_width",
    "vt_sd_space",
)

# enclosures given as (short side, long side)
PAIRS = (
    "licon_difftap_enclosure",
    "licon_poly_enclosure",
    "licon_li_enclosure",
    "mcon_m1_enclosure",
    "via_m1_enclosure",
)


# a file written in nm fails here, because a length in nm on the kit's 5 nm grid is 0 or at least 5
# while the widest rule in um (nwell_space) is 1.27
BOUND = 5.0


class RulesError(Exception):
    pass


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < math.inf:
        raise RulesError(f"{path}: {key}: expected a length in um, got {value!r}")
    if value >= BOUND:
        raise RulesError(f"{path}: {key}: {value!r} is not a value in um (every rule is under {BOUND:g})")
    return float(value)


def load(path: Path = PATH) -> SimpleNamespace:
    text = files.read_text(path, "drawing rules file", RulesError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise RulesError(f"{path}: {err}") from None

    values = {}
    for key in SCALARS + PAIRS:
        if key not in data:
            raise RulesError(f"{path}: {key}: missing")
        value = data[key]
        if key in PAIRS:
            if not isinstance(value, list) or len(value) != 2:
                raise RulesError(f"{path}: {key}: expected two lengths, got {value!r}")
            values[key] = tuple(_number(path, key, v) for v in value)
        else:
            values[key] = _number(path, key, value)
    unknown = sorted(set(data) - set(values))
    if unknown:
        raise RulesError(f"{path}: {unknown[0]}: unknown rule")
    if values["grid"] <= 0:
        raise RulesError(f"{path}: grid: must be positive, got {values['grid']}")
    return SimpleNamespace(**values)


class Rules:
    """The rules file, read on first use, so that a bad file fails where its error can be reported."""

    def __init__(self, path: Path = PATH):
        self.path = Path(path)
        self._values = None

    def use(self, path: Path):
        self.path = Path(path)
        self._values = None

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        if self._values is None:
            self._values = load(self.path)
        try:
            return getattr(self._values, name)
        except AttributeError:
            raise AttributeError(f"{self.path}: no rule '{name}'") from None


RULES = Rules()
