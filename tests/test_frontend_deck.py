# ----------------------------------------------------------------------
# test_frontend_deck.py    Front-end bench measurements on a stand-in
# ----------------------------------------------------------------------

import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "standins"))

import deck as bench  # noqa: E402
import frontend as standin  # noqa: E402
from frontend import VDD, TRACKS, WINDOW, HALF  # noqa: E402

DECK = ROOT / "benches" / "frontend.sp"
WORST = re.compile(r"^oxide worst device: (\S+)$", re.MULTILINE)
DEVICE = re.compile(r"^oxide (\S+) +held (\S+)(?: from \S+ ns)?  peak (\S+) at \S+ ns  above the supply (\S+) ns$",
                    re.MULTILINE)


def post_command(folder):
    """The bench's own post line from the sign-off configuration, on folder."""
    config = tomllib.loads((ROOT / "signoff" / "brasa.toml").read_text())
    post = next(item["post"] for item in config["bench"] if item["name"] == "frontend")
    words = [str(folder) if word == "$SIGNOFF_DIR" else word for word in shlex.split(post)]
    return words + ["--supply", str(VDD)]


def run_deck(folder, soft, stiff):
    """The bench with its front ends, arrays and buffers replaced, then its
    post script: figures, error lines, whole output and device lines."""
    text = DECK.read_text()
    assert ".include ../spice/brasa_cdac.spice" in text, "the bench no longer includes the DAC level"
    text = text.replace(".include ../spice/brasa_cdac.spice", ".include standin.spice")
    text, count = re.subn(r"(?m)^(xsoft\s[^\n]*\n\+\s*)brasa_frontend$", r"\1standin_soft", text)
    assert count == 1, "the bench has no xsoft instance"
    text, count = re.subn(r"(?m)^(xstiff\s[^\n]*\n\+\s*)brasa_frontend$", r"\1standin_stiff", text)
    assert count == 1, "the bench has no xstiff instance"
    (folder / "standin.spice").write_text(standin.library(soft, stiff))
    (folder / "frontend.sp").write_text(text)
    figures, errors, output = bench.run(folder, "frontend.sp")
    if not errors:
        result = subprocess.run(post_command(folder), cwd=ROOT, capture_output=True, text=True, timeout=600)
        post = result.stdout + result.stderr
        output += post
        for line in post.splitlines():
            if match := bench.FIGURE.match(line.strip()):
                figures[match[1]] = float(match[2])
        errors += [line for line in post.splitlines() if "error" in line.lower()]
        if result.returncode:
            errors.append(f"post script exit {result.returncode}")
    return figures, errors, output


def clean_run(folder, soft, stiff):
    figures, errors, output = run_deck(folder, soft, stiff)
    assert not errors, output[-3000:]
    return figures, output


def worst_device(output):
    found = WORST.findall(output)
    assert len(found) == 1, output[-3000:]
    return found[0]


def devices(output):
    return {name: (None if held == "-" else float(held), float(peak), float(above))
            for name, held, peak, above in DEVICE.findall(output)}


def front_ends():
    return standin.FrontEnd("standin_soft"), standin.FrontEnd("standin_stiff")


# ----------------------------------------------------------------------
# Oxide ratio, worst device and instant
# ----------------------------------------------------------------------

def test_baseline_reads_the_supply_and_the_set_drive(tmp_path):
    figures, output = clean_run(tmp_path, *front_ends())
    assert figures["oxide_max_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vgs_min_ratio"] == pytest.approx(0.95, abs=1e-3)
    assert len(devices(output)) == 2 * (2 * 15 + 19)


@pytest.mark.parametrize("charge_ratio, stack_ratio, device, moment", [
    (1.10, 1.05, "xstiff.MN5", 5e-6),
    (1.05, 1.10, "xsoft.MP12", 25e-6),
])
def test_oxide_takes_the_larger_of_two_in_either_order(tmp_path, charge_ratio, stack_ratio, device, moment):
    soft, stiff = front_ends()
    stiff.nets["charge_gate_n"].set(5e-6, 5e-6 + 5e-9, VDD - charge_ratio * VDD)
    soft.nets["gate_stack_p"].set(25e-6, 25e-6 + 5e-9, VDD - stack_ratio * VDD)
    figures, output = clean_run(tmp_path, soft, stiff)
    assert figures["oxide_max_ratio"] == pytest.approx(1.10, abs=2e-3)
    assert worst_device(output) == device
    assert figures["oxide_worst_time_ns"] == pytest.approx(moment * 1e9, abs=0.5)


def post_hold_ns():
    words = post_command(Path("."))
    return float(words[words.index("--hold") + 1])


@pytest.mark.parametrize("length, ratio, device", [
    (1e-12, 1.05, "xstiff.MN5"),
    (1.3e-9, 1.30, "xsoft.MP5"),
])
def test_oxide_counts_only_what_holds_for_the_hold(tmp_path, length, ratio, device):
    hold = post_hold_ns() * 1e-9
    assert hold < 1.3e-9 - 2 * standin.EDGE, "the long kick no longer outlasts the hold"
    soft, stiff = front_ends()
    stiff.nets["charge_gate_n"].set(5e-6, 5e-6 + 5e-9, VDD - 1.05 * VDD)
    soft.nets["charge_gate_p"].set(15e-6, 15e-6 + length, VDD - 1.30 * VDD, edge=min(standin.EDGE, hold / 10))
    figures, output = clean_run(tmp_path, soft, stiff)
    assert figures["oxide_max_ratio"] == pytest.approx(ratio, abs=2e-3)
    assert worst_device(output) == device
    assert figures["oxide_peak_ratio"] == pytest.approx(1.30, abs=2e-3)
    assert devices(output)["xsoft.MP5"][1] == pytest.approx(1.30, abs=2e-3)


def test_kicks_on_two_devices_in_turn_do_not_add_up(tmp_path):
    soft, stiff = front_ends()
    start, length = 15e-6, post_hold_ns() * 1e-9 / 2
    soft.nets["charge_gate_p"].set(start, start + length, VDD - 1.20 * VDD, edge=length / 10)
    soft.nets["gate_stack_p"].set(start + length, start + 2 * length, VDD - 1.20 * VDD, edge=length / 10)
    figures, output = clean_run(tmp_path, soft, stiff)
    assert figures["oxide_max_ratio"] == pytest.approx(1.0, abs=2e-3)
    assert figures["oxide_peak_ratio"] == pytest.approx(1.20, abs=2e-3)
    found = devices(output)
    assert found["xsoft.MP5"][1] == pytest.approx(1.20, abs=2e-3)
    assert found["xsoft.MP12"][1] == pytest.approx(1.20, abs=2e-3)


@pytest.mark.parametrize("soft_length, stiff_length", [(3e-9, 1.5e-9), (1.5e-9, 3e-9)])
def test_time_above_the_supply_is_the_longest_of_any_device(tmp_path, soft_length, stiff_length):
    soft, stiff = front_ends()
    soft.nets["charge_gate_p"].set(15e-6, 15e-6 + soft_length, VDD - 1.05 * VDD)
    stiff.nets["charge_gate_n"].set(5e-6, 5e-6 + stiff_length, VDD - 1.05 * VDD)
    figures, output = clean_run(tmp_path, soft, stiff)
    assert figures["oxide_above_ns"] == pytest.approx(3.0, abs=0.15)
    found = devices(output)
    assert found["xsoft.MP5"][2] == pytest.approx(soft_length * 1e9, abs=0.15)
    assert found["xstiff.MN5"][2] == pytest.approx(stiff_length * 1e9, abs=0.15)


@pytest.mark.parametrize("input_volts, ratio", [(1.9, 2.0 / VDD), (1.5, 1.0)])
def test_gate_bulk_counts_only_while_the_device_is_off(tmp_path, input_volts, ratio):
    soft, stiff = front_ends()
    start = TRACKS[2] - HALF / 2
    soft.nets["gate_p"].set(start, start + 5e-9, 2.0)
    soft.nets["switch_p"].set(start, start + 5e-9, input_volts)
    soft.nets["topp"].set(start, start + 5e-9, input_volts)
    figures, output = clean_run(tmp_path, soft, stiff)
    assert figures["oxide_max_ratio"] == pytest.approx(ratio, abs=2e-3)
    if ratio > 1.01:
        assert worst_device(output) == "xsoft.MP1"


# ----------------------------------------------------------------------
# Switch gate drive
# ----------------------------------------------------------------------

def dip(front_end, net, track, ratio, after=WINDOW / 2):
    start = TRACKS[track] + after
    front_end.nets[net].set(start, start + 20e-9, standin.TOP + ratio * VDD)


@pytest.mark.parametrize("soft_ratio, stiff_ratio", [(0.90, 0.88), (0.88, 0.90)])
def test_gate_drive_takes_the_least_in_either_order(tmp_path, soft_ratio, stiff_ratio):
    soft, stiff = front_ends()
    dip(soft, "gate_p", 5, soft_ratio)
    dip(stiff, "gate_n", 3, stiff_ratio)
    dip(soft, "gate_n", 1, 0.5, after=50e-9)
    figures, _ = clean_run(tmp_path, soft, stiff)
    assert figures["vgs_min_ratio"] == pytest.approx(0.88, abs=1e-3)


def test_gate_drive_counts_from_the_lower_of_switch_and_top(tmp_path):
    soft, stiff = front_ends()
    for front_end in (soft, stiff):
        for side in "pn":
            front_end.nets[f"switch_{side}"].baseline = standin.TOP - 0.1
    figures, _ = clean_run(tmp_path, soft, stiff)
    assert figures["vgs_min_ratio"] == pytest.approx(0.95 + 0.1 / VDD, abs=1e-3)


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------

def test_missing_net_voids_the_run(tmp_path):
    soft, stiff = front_ends()
    del soft.nets["settle_mid"]
    figures, errors, output = run_deck(tmp_path, soft, stiff)
    assert errors, output[-3000:]


def test_garbled_net_voids_the_run(tmp_path):
    soft, stiff = front_ends()
    soft.nets["boost_p"].set(30e-6, 31e-6, float("nan"))
    figures, errors, output = run_deck(tmp_path, soft, stiff)
    assert errors or "oxide_max_ratio" not in figures, output[-3000:]
