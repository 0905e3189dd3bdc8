"""Cell generators, one module a cell, each with draw(template) -> Canvas."""

import importlib

CELLS = ("tap_1", "ccs_4", "bufv_2")


class UnknownCell(Exception):
    pass


def generator(name: str):
    if name not in CELLS:
        raise UnknownCell(f"unknown cell '{name}'; cells are {', '.join(CELLS)}")
    return importlib.import_module(f"ignis.cells.{name}")
