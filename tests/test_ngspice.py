import re

import pytest

from ignis import ROOT, spec
from ignis.cells import cell
from ignis.char import run, tables
from ignis.char.session import Session
from ignis.ngspice import KitError, kit_models, model_section
from ignis.views import liberty

CASES = ROOT / "tests" / "cases" / "char"
MODELS = CASES / "models.lib"
DEVICES = CASES / "devices.spice"


def library(tmp_path, text: str, name: str = "models.lib"):
    path = tmp_path / name
    path.write_text(text)
    (tmp_path / "devices.spice").write_text("* devices\n")
    return path


# sections of the stand-in library

@pytest.mark.parametrize("section, speed", [("tt", "1"), ("ss", "0.7")])
def test_section_cards_with_absolute_includes(section, speed):
    assert model_section(MODELS, section) == [f".param speed={speed}", f'.include "{DEVICES}"']


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_section_is_found_in_either_order(tmp_path, order):
    text = "".join(f".lib {name}\n.param corner_{name}=1\n.include devices.spice\n.endl {name}\n" for name in order)
    path = library(tmp_path, text)
    for name in order:
        assert model_section(path, name)[0] == f".param corner_{name}=1"


def test_include_is_relative_to_the_library_not_the_working_folder(tmp_path, monkeypatch):
    (tmp_path / "kit").mkdir()
    path = library(tmp_path / "kit", ".LIB tt\n.inc 'devices.spice'\n.ENDL\n")
    monkeypatch.chdir(tmp_path)
    cards = model_section(path.relative_to(tmp_path), "TT")
    assert cards[0] == f'.inc "{tmp_path / "kit" / "devices.spice"}"'


def test_comments_and_other_sections_are_left_out(tmp_path):
    text = "* tt\n.lib ff\n.param x=2\n.endl ff\n.lib tt\n* models\n\n.param x=1\n.endl tt\n.param y=3\n"
    assert model_section(library(tmp_path, text), "tt") == [".param x=1"]


# faults, each naming the library and the section

@pytest.mark.parametrize("text, fault", [
    (".lib tt\n.param x=1\n.endl tt\n", "no such section"),
    (".lib ff\n* nothing but comments\n\n.endl ff\n", "no cards"),
    (".lib ff\n.param x=1\n", "no .endl"),
    (".lib ff\n.param x=1\n.lib ss\n.param x=2\n.endl ss\n", "no .endl before line 3"),
    (".lib ff\n.lib other.lib tt\n.endl ff\n", "nested '.lib other.lib tt' in line 2 is not supported"),
    (".lib ff\n.param x=1\n.endl ff\n.lib ff\n.param x=2\n.endl ff\n", "appears 2 times"),
    (".lib ff\n.param x=1\n.endl ss\n", "closes it with '.endl ss'"),
    (".lib ff\n.include absent.spice\n.endl ff\n", "absent.spice in line 2 not found"),
    (".lib ff\n.include a.spice b.spice\n.endl ff\n", "unparsed include"),
])
def test_bad_section_fails_naming_file_and_section(tmp_path, text, fault):
    path = library(tmp_path, text)
    with pytest.raises(KitError, match=re.escape(f"{path}, section ff: ") + ".*" + re.escape(fault)) as caught:
        model_section(path, "ff")
    assert "\n" not in str(caught.value)


def test_missing_library_fails(tmp_path):
    with pytest.raises(KitError, match=re.escape(f"{tmp_path / 'absent.lib'}, section tt: model library not found")):
        model_section(tmp_path / "absent.lib", "tt")


def test_unreadable_library_fails(tmp_path):
    with pytest.raises(KitError, match=re.escape(f"{tmp_path}, section tt: model library cannot be read")):
        model_section(tmp_path, "tt")


def test_library_that_is_not_text_fails(tmp_path):
    path = tmp_path / "models.lib"
    path.write_bytes(b".lib tt\n.param x=\xff\n.endl tt\n")
    with pytest.raises(KitError, match=re.escape(f"{path}, section tt: model library is not UTF-8 text")):
        model_section(path, "tt")


# the kit

@pytest.mark.parametrize("process", ["tt", "ss"])
def test_kit_sections_hold_only_params_and_includes_of_existing_files(process):
    cards = model_section(kit_models(), process)
    assert any(card.startswith(".include") for card in cards)
    for card in cards:
        assert re.fullmatch(r"\.param \w+=\S+|\.include \"/\S+\"", card), card


def test_section_load_gives_the_same_tables_as_lib(tmp_path, monkeypatch):
    """bufv_2 at both corners of the specification on the kit's models, once through `.lib` and once through
    the section's own cards. The raw figures and the Liberty text must match to the last digit."""
    entry = cell("bufv_2")
    corners = list(spec.load().corners)
    netlists = {entry.name: ROOT / "cells" / entry.name / f"{entry.name}.spice"}
    areas = {entry.name: liberty.area(ROOT / "cells" / entry.name / f"{entry.name}.lef")}

    def characterise(folder):
        outcome = run.characterise([entry], corners, netlists, kit_models(), folder, 1)
        texts = [liberty.render(corner, [entry], tables.reduce([entry], outcome.figures[corner.name], corner), areas)
                 for corner in corners]
        return outcome.figures, texts

    section = characterise(tmp_path / "section")
    with monkeypatch.context() as patch:
        patch.setattr(Session, "model_cards", lambda self: [f".lib {self.models} {self.corner.process}"])
        whole = characterise(tmp_path / "lib")

    decks = [path.read_text() for path in sorted(tmp_path.glob("*/w0/*/session.sp"))]
    assert [len(re.findall(r"^\.lib ", deck, re.MULTILINE)) for deck in decks] == [1, 1, 0, 0]
    assert section[0] == whole[0]
    assert section[1] == whole[1]
