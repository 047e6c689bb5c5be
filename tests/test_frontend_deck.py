# ----------------------------------------------------------------------
# test_frontend_deck.py    Front-end bench measurements on a stand-in
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "standins"))

import deck as bench  # noqa: E402
import frontend as standin  # noqa: E402
from frontend import VDD, TRACKS, WINDOW, HALF  # noqa: E402

DECK = ROOT / "benches" / "frontend.sp"

# device numbers of the bench's list
SOFT_MP1 = 1
SOFT_MP5 = 5
SOFT_MP12 = 12
STIFF_MN5 = 120


def run_deck(folder, soft, stiff):
    """The bench with its front ends, arrays and buffers replaced; figures and error lines."""
    text = DECK.read_text()
    assert ".include ../spice/brasa_cdac.spice" in text, "the bench no longer includes the DAC level"
    text = text.replace(".include ../spice/brasa_cdac.spice", ".include standin.spice")
    text, count = re.subn(r"(?m)^(xsoft\s[^\n]*\n\+\s*)brasa_frontend$", r"\1standin_soft", text)
    assert count == 1, "the bench has no xsoft instance"
    text, count = re.subn(r"(?m)^(xstiff\s[^\n]*\n\+\s*)brasa_frontend$", r"\1standin_stiff", text)
    assert count == 1, "the bench has no xstiff instance"
    (folder / "standin.spice").write_text(standin.library(soft, stiff))
    (folder / "frontend.sp").write_text(text)
    return bench.run(folder, "frontend.sp")


def clean_run(folder, soft, stiff):
    figures, errors, output = run_deck(folder, soft, stiff)
    assert not errors, output[-3000:]
    return figures


def front_ends():
    return standin.FrontEnd("standin_soft"), standin.FrontEnd("standin_stiff")


# ----------------------------------------------------------------------
# Oxide ratio, worst device and instant
# ----------------------------------------------------------------------

def test_baseline_reads_the_supply_and_the_set_drive(tmp_path):
    figures = clean_run(tmp_path, *front_ends())
    assert figures["oxide_max_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vgs_min_ratio"] == pytest.approx(0.95, abs=1e-3)


@pytest.mark.parametrize("charge_ratio, stack_ratio, device, moment", [
    (1.10, 1.05, STIFF_MN5, 5e-6),
    (1.05, 1.10, SOFT_MP12, 25e-6),
])
def test_oxide_takes_the_larger_of_two_in_either_order(tmp_path, charge_ratio, stack_ratio, device, moment):
    soft, stiff = front_ends()
    stiff.nets["charge_gate_n"].set(5e-6, 5e-6 + 5e-9, VDD - charge_ratio * VDD)
    soft.nets["gate_stack_p"].set(25e-6, 25e-6 + 5e-9, VDD - stack_ratio * VDD)
    figures = clean_run(tmp_path, soft, stiff)
    assert figures["oxide_max_ratio"] == pytest.approx(1.10, abs=2e-3)
    assert figures["oxide_worst_device"] == device
    assert figures["oxide_worst_time_ns"] == pytest.approx(moment * 1e9, abs=0.5)


@pytest.mark.parametrize("length, ratio, device", [
    (0.5e-9, 1.05, STIFF_MN5),
    (1.3e-9, 1.30, SOFT_MP5),
])
def test_oxide_counts_only_what_holds_for_one_ns(tmp_path, length, ratio, device):
    soft, stiff = front_ends()
    stiff.nets["charge_gate_n"].set(5e-6, 5e-6 + 5e-9, VDD - 1.05 * VDD)
    soft.nets["charge_gate_p"].set(15e-6, 15e-6 + length, VDD - 1.30 * VDD)
    figures = clean_run(tmp_path, soft, stiff)
    assert figures["oxide_max_ratio"] == pytest.approx(ratio, abs=2e-3)
    assert figures["oxide_worst_device"] == device


@pytest.mark.parametrize("input_volts, ratio", [(1.9, 2.0 / VDD), (1.5, 1.0)])
def test_gate_bulk_counts_only_while_the_device_is_off(tmp_path, input_volts, ratio):
    soft, stiff = front_ends()
    start = TRACKS[2] - HALF / 2
    soft.nets["gate_p"].set(start, start + 5e-9, 2.0)
    soft.nets["switch_p"].set(start, start + 5e-9, input_volts)
    soft.nets["topp"].set(start, start + 5e-9, input_volts)
    figures = clean_run(tmp_path, soft, stiff)
    assert figures["oxide_max_ratio"] == pytest.approx(ratio, abs=2e-3)
    if ratio > 1.01:
        assert figures["oxide_worst_device"] == SOFT_MP1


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
    figures = clean_run(tmp_path, soft, stiff)
    assert figures["vgs_min_ratio"] == pytest.approx(0.88, abs=1e-3)


def test_gate_drive_counts_from_the_lower_of_switch_and_top(tmp_path):
    soft, stiff = front_ends()
    for front_end in (soft, stiff):
        for side in "pn":
            front_end.nets[f"switch_{side}"].baseline = standin.TOP - 0.1
    figures = clean_run(tmp_path, soft, stiff)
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
