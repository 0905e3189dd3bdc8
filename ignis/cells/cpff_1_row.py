from ignis.cells import drawn, generator
from ignis.layout.draw import abut


def draw(tpl):
    entry = drawn("cpff_1_row")
    parts = {name: generator(name).draw(tpl) for name in dict.fromkeys(entry.cells)}
    return abut(entry.name, [parts[name] for name in entry.cells], entry.ports, tpl)
