import heapq
import itertools
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from ignis import ROOT
from ignis.cells import drawn
from ignis.checks import resistance
from ignis.layout import fit
from ignis.layout.draw import LAYERS

CASES = ROOT / "tests" / "cases" / "resistance"
NETWORK = CASES / "network.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TECH = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"

# tool against hand within this factor, which a factor of 2 breaks
FACTOR = 1.5


def run(capsys, *args):
    status = resistance.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return status, out, err


def figures(out):
    return {m.group(1): float(m.group(2)) for line in out.splitlines() if (m := FIGURE.match(line))}


def written(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# networks with known answers

def test_series_parallel_bridge_and_ring(capsys):
    status, out, err = run(capsys, NETWORK, "--port", "A")
    assert status == 0, err
    assert figures(out) == {
        "gate_X1_ohm": 300.0, "gate_X2_ohm": 250.0, "gate_X3_ohm": 144.44, "gate_M4_ohm": 120.0, "largest_ohm": 300.0,
    }
    assert "largest: X1\n" in out


def test_exact_values():
    network = resistance.parse(NETWORK.read_text(), "network")
    gates, left_out = resistance.measure(network, "A")
    ohms = {gate.transistor.name: gate.ohm for gate in gates}
    assert ohms == {"X1": pytest.approx(300), "X2": pytest.approx(250), "X3": pytest.approx(1300 / 9),
                    "M4": pytest.approx(120)}
    assert left_out == []


def test_other_net_is_its_own(capsys):
    status, out, _ = run(capsys, NETWORK, "--port", "B")
    assert status == 0
    assert figures(out) == {"gate_X5_ohm": 1e6, "largest_ohm": 1e6}


def test_gate_on_the_port_node_reads_zero(tmp_path, capsys):
    path = written(tmp_path, ".subckt c A VSS\nX1 y A VSS VSS sky130_fd_pr__nfet_01v8\nR1 A A__1 5\n"
                             "X2 z A__1 VSS VSS sky130_fd_pr__nfet_01v8\n.ends c\n")
    status, out, _ = run(capsys, path, "--port", "A")
    assert status == 0
    assert figures(out) == {"gate_X1_ohm": 0.0, "gate_X2_ohm": 5.0, "largest_ohm": 5.0}


def test_node_names_ignore_case(tmp_path, capsys):
    path = written(tmp_path, ".subckt c A VSS\nR1 a n1 10\nR2 N1 a__2 20\nX1 y A__2 VSS VSS sky130_fd_pr__nfet_01v8\n"
                             ".ends c\n")
    status, out, _ = run(capsys, path, "--port", "a")
    assert status == 0
    assert figures(out) == {"gate_X1_ohm": 30.0, "largest_ohm": 30.0}


def test_continuation_before_any_card_fails(tmp_path, capsys):
    status, out, err = run(capsys, written(tmp_path, "+ w=1\n" + NETWORK.read_text()), "--port", "A")
    assert (status, out) == (2, "")
    assert "case.spice:1: a continuation line opens the netlist" in err


TWO_GATES = """.subckt two A VSS
R1 A A__1 {first}
R2 A A__2 {second}
X1 y A__1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 z A__2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends two
"""


@pytest.mark.parametrize("first, second, name, largest", [(400, 700, "X2", 700), (700, 400, "X1", 700),
                                                          (400, 400.5, "X2", 400.5), (400.5, 400, "X1", 400.5)])
def test_largest_in_either_order(tmp_path, capsys, first, second, name, largest):
    text = TWO_GATES.format(first=first, second=second)
    for order, body in (("cards", text), ("reversed", "\n".join(reversed(text.splitlines()[1:-1])))):
        if order == "reversed":
            body = text.splitlines()[0] + "\n" + body + "\n.ends two\n"
        status, out, _ = run(capsys, written(tmp_path, body), "--port", "A")
        assert status == 0
        assert figures(out)["largest_ohm"] == largest
        assert f"largest: {name}\n" in out


# instances of a flat netlist

def test_instance_keeps_its_own_gates(capsys):
    status, out, _ = run(capsys, CASES / "instances.spice", "--port", "CK", "--instance", "Xb")
    assert status == 0
    assert figures(out) == {"gate_X2_ohm": 700.0, "largest_ohm": 700.0}
    assert "left out, on no net of Xb: X1 (drain xa_n1, source VGND)" in out
    assert "left out, on no net of Xb: X3 (drain Y, source VPWR)" in out


def test_instance_without_a_gate_on_the_port_fails(capsys):
    status, out, err = run(capsys, CASES / "instances.spice", "--port", "CK", "--instance", "xc")
    assert status == 2
    assert out == ""
    assert "no gate on CK belongs to instance xc" in err


# faults, each of which ends the check with no figure

def test_missing_port_fails(capsys):
    status, out, err = run(capsys, NETWORK, "--port", "CK")
    assert (status, out) == (2, "")
    assert "network has no port CK (ports: A B VDD VSS)" in err


def test_port_without_a_gate_fails(capsys):
    status, out, err = run(capsys, NETWORK, "--port", "VDD")
    assert (status, out) == (2, "")
    assert "no transistor gate is on VDD" in err


def test_open_gate_fails(tmp_path, capsys):
    text = NETWORK.read_text().replace(".ends network", "X6 out6 A__open VSS VSS sky130_fd_pr__nfet_01v8\n.ends network")
    status, out, err = run(capsys, written(tmp_path, text), "--port", "A")
    assert (status, out) == (2, "")
    assert "no resistor path from A to the gate of X6 (A__open)" in err


def test_cut_resistor_opens_a_gate(tmp_path, capsys):
    text = NETWORK.read_text().replace("R2 s1 A__s2 0.2k\n", "")
    status, out, err = run(capsys, written(tmp_path, text), "--port", "A")
    assert (status, out) == (2, "")
    assert "no resistor path from A to the gate of X1 (A__s2)" in err


@pytest.mark.parametrize("card, fault", [
    ("R2 s1 A__s2", "is not 'R node node value'"),
    ("R2 s1 A__s2 0.2q", "has the value '0.2q', not a number"),
    ("R2 s1 A__s2 ohm", "has the value 'ohm', not a number"),
    ("R2 s1 A__s2 200 300", "is not 'R node node value'"),
    ("R2 s1 A__s2 -200", "is -200 ohm; a wire resistor is positive"),
    ("R2 s1 A__s2 0", "is 0 ohm; a wire resistor is positive"),
])
def test_garbled_resistor_fails(tmp_path, capsys, card, fault):
    text = NETWORK.read_text().replace("R2 s1 A__s2 0.2k", card)
    status, out, err = run(capsys, written(tmp_path, text), "--port", "A")
    assert (status, out) == (2, "")
    assert f"case.spice:6: R2 {fault}" in err


@pytest.mark.parametrize("old, new, fault", [
    ("C1 A A__s2 1f", "L1 A A__s2 1n", "'L1' is not a resistor, capacitor or transistor"),
    ("X1 out1 A__s2 VSS VSS sky130_fd_pr__nfet_01v8", "X1 out1 A__s2 VSS sky130_fd_pr__nfet_01v8",
     "X1 is not a four-terminal transistor"),
    ("X1 out1 A__s2 VSS VSS sky130_fd_pr__nfet_01v8", "X1 out1 A__s2 sky130_fd_pr__diode_pw2nd_05v5",
     "X1 is not a four-terminal transistor"),
    (".ends network", "", "subcircuit network has no .ends"),
    (".subckt network A B VDD VSS", ".include models.spice\n.subckt network A B VDD VSS",
     "'.include' outside a subcircuit is not read by this check"),
])
def test_unread_card_fails(tmp_path, capsys, old, new, fault):
    text = NETWORK.read_text()
    assert old in text
    status, out, err = run(capsys, written(tmp_path, text.replace(old, new)), "--port", "A")
    assert (status, out) == (2, "")
    assert fault in err


def test_missing_netlist_fails(tmp_path, capsys):
    status, out, err = run(capsys, tmp_path / "absent.spice", "--port", "A")
    assert (status, out) == (2, "")
    assert "absent.spice: netlist not found" in err


def test_netlist_without_a_subcircuit_fails(tmp_path, capsys):
    status, out, err = run(capsys, written(tmp_path, "* nothing\n"), "--port", "A")
    assert (status, out) == (2, "")
    assert "0 subcircuits (none); name one with --cell" in err


def test_second_subcircuit_needs_a_name(tmp_path, capsys):
    text = NETWORK.read_text() + TWO_GATES.format(first=1, second=2)
    status, _, err = run(capsys, written(tmp_path, text), "--port", "A")
    assert status == 2
    assert "2 subcircuits (network, two); name one with --cell" in err
    status, out, _ = run(capsys, written(tmp_path, text), "--port", "A", "--cell", "two")
    assert status == 0
    assert figures(out)["largest_ohm"] == 2.0


@pytest.mark.parametrize("word, ohm", [("100", 100), ("0.2k", 200), ("1MEG", 1e6), ("2.5e3", 2500), ("500m", 0.5)])
def test_spice_values(word, ohm):
    assert resistance.value(word) == pytest.approx(ohm)


# the sign-off rows

def test_spec_row_reads_the_largest_figure():
    config = tomllib.loads((ROOT / "signoff" / "ignis.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "cpff_1_ck_resistance")
    bench = next(bench for bench in config["bench"] if bench["name"] == row["figure"].split(".")[0])
    assert row["figure"] == f"{bench['name']}.largest_ohm"
    assert (row["max"], row["cell"], bench["cell"]) == (1000, "cpff_1_row", "cpff_1_row")
    assert "-m ignis.checks.resistance $SIGNOFF_NETLIST --port CK --instance Xflop" in bench["command"]
    schematic = (ROOT / "cells" / "cpff_1_row" / "cpff_1_row.spice").read_text()
    assert re.search(r"^Xflop D CK SCB Q VPWR VGND GND cpff_1$", schematic, re.MULTILINE)


# hand calculation: the CK pin to the farthest gate on CK of the drawn row, as sheet resistance times
# squares plus contacts, against the tool on the row's rc extraction

def magic_resistances():
    """Ohms per square and per contact of the kit's nominal extraction style."""
    text = TECH.read_text()
    block = re.search(r"^variants \(\),.*?$(.*?)^variants ", text, re.MULTILINE | re.DOTALL).group(1)

    def milliohms(pattern):
        return float(re.search(pattern + r"\s+(\d+)\s*$", block, re.MULTILINE).group(1)) / 1000

    return {"poly": milliohms(r"resist \(allpolynonres\)/active"), "li1": milliohms(r"resist \(allli\)/locali"),
            "met1": milliohms(r"resist \(allm1\)/metal1"), "licon": milliohms(r"contact pc,xpc"),
            "mcon": milliohms(r"contact mcon")}


def boxes(canvas, *layers):
    found = []
    for layer in layers:
        number, datatype = LAYERS[layer]
        for polygon in canvas.cell.get_polygons(layer=number, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            assert len(polygon.points) == 4, f"{layer} shape at ({x0}, {y0}) is no rectangle"
            found.append((x0, y0, x1, y1))
    return found


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] <= box[2] and box[1] <= box[3] else None


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def within(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def channels(poly, diffusion):
    """Where a poly rectangle crosses diffusion, overlapping diffusion rectangles taken as one."""
    found = [box for other in diffusion if (box := overlap(poly, other)) and box[0] < box[2] and box[1] < box[3]]
    merged = True
    while merged:
        merged = False
        for a, b in itertools.combinations(found, 2):
            if overlap(a, b):
                found = [box for box in found if box not in (a, b)]
                found.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
                merged = True
                break
    return found


def hand_estimates(canvas, port):
    """Least resistance from the port's label to each gate that its wiring reaches.

    Every rectangle of li1, poly and met1 joins the points on it (overlaps with its own layer, contacts, the
    label, gates) in pairs, each pair at the sheet resistance times dx over the rectangle's height plus dy
    over its width. A licon off diffusion joins li1 and poly, an mcon li1 and met1. A gate is poly over
    diffusion, taken at its centre.
    """
    ohms = magic_resistances()
    shapes = [(layer, box) for layer in ("li1", "met1") for box in boxes(canvas, layer, f"{layer}.pin")]
    shapes += [("poly", box) for box in boxes(canvas, "poly")]
    diffusion = boxes(canvas, "diff")
    points = [[] for _ in shapes]
    edges = {}

    def join(a, b, ohm):
        edges.setdefault(a, []).append((b, ohm))
        edges.setdefault(b, []).append((a, ohm))

    for i, j in itertools.combinations(range(len(shapes)), 2):
        if shapes[i][0] == shapes[j][0] and (box := overlap(shapes[i][1], shapes[j][1])):
            points[i].append((("joint", i, j), centre(box)))
            points[j].append((("joint", i, j), centre(box)))
    for cut_layer, lower, upper in (("licon", "poly", "li1"), ("mcon", "li1", "met1")):
        for cut in boxes(canvas, cut_layer):
            if cut_layer == "licon" and any(overlap(cut, box) for box in diffusion):
                continue
            at = centre(cut)
            for i, (layer, box) in enumerate(shapes):
                if layer in (lower, upper) and within(at, box):
                    points[i].append(((cut_layer, at, layer), at))
            join((cut_layer, at, lower), (cut_layer, at, upper), ohms[cut_layer])
    label = next(label for label in canvas.cell.labels if label.text == port)
    gates = set()
    for i, (layer, box) in enumerate(shapes):
        if layer == "li1" and within(label.origin, box):
            points[i].append((("label",), tuple(label.origin)))
        if layer == "poly":
            for channel in channels(box, diffusion):
                points[i].append((("gate", channel), centre(channel)))
                gates.add(("gate", channel))
    for (layer, box), inside in zip(shapes, points):
        width, height = box[2] - box[0], box[3] - box[1]
        for (a, (xa, ya)), (b, (xb, yb)) in itertools.combinations(inside, 2):
            join(a, b, ohms[layer] * (abs(xa - xb) / height + abs(ya - yb) / width))

    best, queue, order = {("label",): 0.0}, [(0.0, 0, ("label",))], itertools.count(1)
    while queue:
        distance, _, node = heapq.heappop(queue)
        if distance > best[node]:
            continue
        for other, ohm in edges.get(node, []):
            if distance + ohm < best.get(other, float("inf")):
                best[other] = distance + ohm
                heapq.heappush(queue, (distance + ohm, next(order), other))
    return {gate[1]: best[gate] for gate in gates if gate in best}


def test_hand_estimate_reads_the_tech_file():
    assert magic_resistances() == {"poly": 48.2, "li1": 12.8, "met1": 0.125, "licon": 152.0, "mcon": 9.3}


def test_factor_two_is_outside_the_bound():
    assert FACTOR < 2


def test_ck_to_the_farthest_gate_matches_the_hand_estimate(tmp_path):
    canvas = drawn("cpff_1_row").generator.draw(fit.load())
    estimates = hand_estimates(canvas, "CK")
    assert estimates, "the CK label reaches no gate"
    gate, hand = max(estimates.items(), key=lambda item: item[1])

    command = ["signoff", "extract", "signoff/ignis.toml", "cpff_1_row", "--to", str(tmp_path / "extracted"),
               "--out", str(tmp_path / "log"), "-j", "1"]
    out = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert out.returncode == 0, out.stdout + out.stderr
    netlist = tmp_path / "extracted" / "cpff_1_row.spice"
    gates, _ = resistance.measure(resistance.parse(netlist.read_text(), str(netlist)), "CK", "Xflop")
    tool = max(entry.ohm for entry in gates)
    x, y = centre(gate)
    assert 1 / FACTOR <= tool / hand <= FACTOR, f"tool {tool:.0f} ohm, hand {hand:.0f} ohm to the gate at ({x:.3f}, {y:.3f})"
