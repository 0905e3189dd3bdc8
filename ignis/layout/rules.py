"""Drawing rules of the kit, frozen from c4m-pdk-sky130 by rules_gen.py."""

import tomllib
from pathlib import Path
from types import SimpleNamespace

PATH = Path(__file__).with_name("rules.toml")


def load(path: Path = PATH) -> SimpleNamespace:
    return SimpleNamespace(**tomllib.loads(Path(path).read_text()))


RULES = load()
