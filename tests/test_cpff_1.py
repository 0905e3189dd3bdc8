import re
import subprocess

import pytest

from ignis import ROOT, spec
from ignis.cells import subckt_cards
from ignis.ngspice import COMPATIBILITY, SPICEINIT, kit_models, model_section

CORNER = "tt_025C_1v80"
FACTOR = 1.5
FIGURE = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)")
PRINTED = re.compile(r"^(\w+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.MULTILINE | re.IGNORECASE)

# off devices of the vigilant part in sleep, by stored Q; every one sees vdd across it
OFF = {
    0: ["XMP7", "XMN12", "XMP9"],
    1: ["XMN11", "XMP8", "XMN13"],
}
# the nor's pfet stack, both gates high in sleep (SCB, and ckd near the risen VGND)
STACK = ["XMP5", "XMP6"]


def sizes():
    text = (ROOT / "cells" / "cpff_1" / "cpff_1.spice").read_text()
    found = {}
    for card in subckt_cards(text, "cpff_1"):
        words = card.split()
        values = dict(word.split("=") for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        found[words[0]] = (model, float(values["w"]), float(values["l"]))
    return found


def hand_deck(corner, stored):
    """One off device per source, so each current is read alone."""
    devices = sizes()
    lines = ["cpff_1 off devices", *model_section(kit_models(), corner.process), f".temp {corner.temp}",
             f"vdd vdd 0 {corner.vdd}", ".options gmin=1e-15"]
    names = []
    for index, instance in enumerate(OFF[stored]):
        model, w, l = devices[instance]
        if "nfet" in model:
            lines += [f"vm{index} vdd d{index} 0", f"x{index} d{index} 0 0 0 {model} w={w} l={l}"]
        else:
            lines += [f"vm{index} s{index} 0 0", f"x{index} s{index} vdd vdd vdd {model} w={w} l={l}"]
        names.append(f"vm{index}")
    (top_model, top_w, top_l), (low_model, low_w, low_l) = (devices[name] for name in STACK)
    lines += ["vmstack drain 0 0",
              f"xtop mid vdd vdd vdd {top_model} w={top_w} l={top_l}",
              f"xlow drain vdd mid vdd {low_model} w={low_w} l={low_l}"]
    names.append("vmstack")
    lines += [".control", "op", *(f"print abs(i({name}))" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def hand_sum(tmp_path, corner, stored):
    text, names = hand_deck(corner, stored)
    (tmp_path / ".spiceinit").write_text(COMPATIBILITY + SPICEINIT)
    (tmp_path / "hand.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stdout + out.stderr
    currents = [float(value) for value in re.findall(r"^abs\(i\(\w+\)\) = (\S+)", out.stdout, re.MULTILINE)]
    assert len(currents) == len(names), out.stdout
    return sum(currents) * 1e12


def bench_figures(tmp_path):
    command = ["signoff", "sim", "signoff/ignis.toml", "cpff_1_leakage", "--corner", CORNER,
               "--out", str(tmp_path / "sim")]
    out = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert out.returncode == 0, out.stdout + out.stderr
    line = next(line for line in out.stdout.splitlines() if line.startswith(f"cpff_1_leakage {CORNER}:"))
    return {name: float(value) for name, value in FIGURE.findall(line.split(":", 1)[1])}


@pytest.fixture(scope="module")
def leakage(tmp_path_factory):
    return bench_figures(tmp_path_factory.mktemp("leakage"))


@pytest.mark.parametrize("stored", [0, 1])
def test_sleep_leakage_is_the_sum_of_the_off_devices(tmp_path, leakage, stored):
    corner = spec.load().corner(CORNER)
    hand = hand_sum(tmp_path, corner, stored)
    simulated = leakage[f"sleep_q{stored}_pa"]
    assert 1 / FACTOR <= simulated / hand <= FACTOR, f"bench {simulated:.3f} pA, hand sum {hand:.3f} pA"


def test_sleep_leakage_is_well_under_active(leakage):
    for stored in (0, 1):
        assert leakage[f"sleep_q{stored}_pa"] < leakage[f"active_q{stored}_pa"] / 10


# the retention bench on a behavioural stand-in of cpff_1 whose faults are set by parameters

STANDIN = ROOT / "tests" / "cases" / "cpff_1" / "standin.spice"
HEALTHY = {"offset": 0, "leak0": 0, "leak1": 0, "tau_wake": "1p", "tau_cool": "1p"}


def ran(out):
    """A run whose reads miss the bench's own row still ran; an ngspice or measure fault did not."""
    return out.returncode in (0, 1) and "ngspice" not in out.stdout and "found nothing" not in out.stdout


def retention(tmp_path, *at, text=None, bench="cpff_1_retention", **params):
    """Figures of each run of a testbench on the stand-in, and the logs of every run."""
    values = dict(HEALTHY, **params)
    header = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    tmp_path.mkdir(parents=True, exist_ok=True)
    standin = tmp_path / "standin.spice"
    standin.write_text(header + "\n" + (text or STANDIN.read_text()))
    config = (ROOT / "signoff" / "ignis.toml").read_text().replace('include = ', 'name = "standin"\ninclude = ', 1)
    config += f'\n[[cell]]\nname = "cpff_1"\nschematic = "{standin}"\n'
    (tmp_path / "standin.toml").write_text(config)
    command = ["signoff", "sim", str(tmp_path / "standin.toml"), bench, "--schematic",
               "--corner", CORNER, "--samples", "0", "--out", str(tmp_path / "sim")]
    for item in at:
        command += ["--at", item]
    out = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    figures, logs = [], ""
    for path in sorted((tmp_path / "sim").rglob("run.log")):
        text = path.read_text()
        found = {}
        for name, value in PRINTED.findall(text):
            found.setdefault(name, float(value))
        figures.append(found)
        logs += text
    return out, figures, logs


@pytest.mark.parametrize("offset, errors", [(0.099, 0), (0.101, 8)])
def test_a_read_past_a_tenth_of_vdd_is_an_error(tmp_path, offset, errors):
    out, figures, _ = retention(tmp_path, "search=0", offset=offset)
    assert ran(out), out.stdout + out.stderr
    assert figures[0]["errors"] == errors


@pytest.mark.parametrize("leaks", [("1u", 0), (0, "1u")])
def test_sleep_depth_is_the_lower_vgnd(tmp_path, leaks):
    out, figures, _ = retention(tmp_path, "search=0", leak0=leaks[0], leak1=leaks[1])
    assert ran(out), out.stdout + out.stderr
    found = figures[0]
    vdd = spec.load().corner(CORNER).vdd
    assert found["level_s0"] != pytest.approx(found["level_s1"], rel=0.05)
    lower = min(found["level_s0"], found["level_s1"])
    assert found["vgnd_short_pct"] == pytest.approx(100 * lower / vdd, rel=1e-3)


@pytest.mark.parametrize("rule, params", [
    ("t1", {"leak0": "10u", "leak1": "10u", "tau_cool": "1.5n"}),
    ("t2", {"tau_wake": "0.5n"}),
])
def test_search_brackets_the_shortest_time(tmp_path, rule, params):
    out, figures, logs = retention(tmp_path / "search", **params)
    assert ran(out), out.stdout + out.stderr
    found = figures[0]
    least, lost = found[f"{rule}_min_ns"], found[f"{rule}_lost_ns"]
    stated = {"t1": 0.5, "t2": 1.0}[rule]
    assert 0 < lost < least < stated
    assert least - lost == pytest.approx(stated / 2 ** 6, rel=1e-3)

    # the bench at each end of the bracket
    out, figures, _ = retention(tmp_path / "ends", "search=0", f"{rule}={lost}n,{least}n", **params)
    assert ran(out), out.stdout + out.stderr
    assert sorted(run["errors"] for run in figures)[0] == 0
    assert sorted(run["errors"] for run in figures)[1] > 0


def test_no_loss_down_to_zero_is_stated(tmp_path):
    out, figures, logs = retention(tmp_path)
    assert ran(out), out.stdout + out.stderr
    assert figures[0]["t1_min_ns"] == 0 and figures[0]["t2_min_ns"] == 0
    assert "t1_lost_ns" not in figures[0] and "t2_lost_ns" not in figures[0]
    assert "t1: no loss down to 0 ns" in logs and "t2: no loss down to 0 ns" in logs


def test_cell_without_the_nor_output_fails_the_run(tmp_path):
    text = re.sub(r"^bckb .*\n", "", STANDIN.read_text(), flags=re.MULTILINE)
    out, _, _ = retention(tmp_path, "search=0", text=text)
    assert out.returncode != 0 and not ran(out)
    assert "ck_b" in out.stdout


@pytest.mark.parametrize("leaks", [("2p", 0), (0, "2p")])
def test_sleep_figure_is_the_larger_stored_value(tmp_path, leaks):
    out, figures, _ = retention(tmp_path, bench="cpff_1_leakage", leak0=leaks[0], leak1=leaks[1])
    assert ran(out), out.stdout + out.stderr
    found = figures[0]
    assert found["sleep_q0_pa"] != pytest.approx(found["sleep_q1_pa"], rel=0.2)
    assert found["sleep_pa"] == max(found["sleep_q0_pa"], found["sleep_q1_pa"])


def test_leakage_run_with_a_latch_in_the_wrong_state_fails(tmp_path):
    text = re.sub(r"^bm .*$", "bm 0 m i = -v(m) / 10k", STANDIN.read_text(), flags=re.MULTILINE)
    out, _, _ = retention(tmp_path, text=text, bench="cpff_1_leakage")
    assert out.returncode != 0
    assert "a latch settled in the wrong state" in out.stdout


# clock to Q, measured again from the waveform of the same run

def crossings(time, value, level, rising):
    found = []
    for i in range(1, len(time)):
        before, after = value[i - 1] - level, value[i] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after))
    return found


def test_clock_to_q_agrees_with_the_waveform(tmp_path):
    command = ["signoff", "sim", "signoff/ignis.toml", "cpff_1_clk_q", "--corner", CORNER, "--out", str(tmp_path / "sim")]
    out = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert out.returncode == 0, out.stdout + out.stderr
    run = next((tmp_path / "sim").rglob("run.sp")).parent
    text = (run / "run.sp").read_text()
    figures = {name: float(value) for name, value in PRINTED.findall((run / "run.log").read_text())}

    waves = run / "waves.txt"
    (run / ".spiceinit").write_text(COMPATIBILITY + SPICEINIT)
    (run / "waves.sp").write_text(text.replace("\n.endc", f"\nwrdata {waves} v(ck) v(q)\n.endc", 1))
    done = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=run, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [[float(word) for word in line.split()] for line in waves.read_text().splitlines() if line.strip()]
    time, ck, q = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]

    half = spec.load().corner(CORNER).vdd / 2
    clock = crossings(time, ck, half, rising=True)
    rise = crossings(time, q, half, rising=True)[0] - clock[0]
    fall = crossings(time, q, half, rising=False)[0] - clock[1]
    assert figures["clk_q_rise_ns"] == pytest.approx(rise * 1e9, rel=0.02)
    assert figures["clk_q_fall_ns"] == pytest.approx(fall * 1e9, rel=0.02)


def test_latch_on_vgnd_loses_the_data_in_sleep(tmp_path):
    text = (ROOT / "cells" / "cpff_1" / "cpff_1.spice").read_text()
    planted = text.replace("XMN11 m mb GND GND", "XMN11 m mb VGND GND").replace("XMN12 mb m GND GND", "XMN12 mb m VGND GND")
    assert planted.count("VGND GND sky130_fd_pr__nfet_01v8 ") == 2
    out, figures, _ = retention(tmp_path, "search=0", text=planted)
    assert ran(out), out.stdout + out.stderr
    assert figures[0]["errors"] > 0
