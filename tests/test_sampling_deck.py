# ----------------------------------------------------------------------
# test_sampling_deck.py    Sampling bench measurements on a stand-in
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "standins"))

import deck as bench  # noqa: E402
import sampling as standin  # noqa: E402

DECK = ROOT / "benches" / "sampling.sp"
INCLUDE = ".include ../spice/brasa_cdac.spice"


def run_deck(folder, edit=None, **settings):
    """The bench with its front end, arrays, comparator and buffers
    replaced; figures, error lines and output. The step error figures
    are not error lines."""
    text = DECK.read_text()
    assert INCLUDE in text, "the bench no longer includes the DAC level"
    text = text.replace(INCLUDE, ".include standin.spice")
    if edit:
        text = edit(text)
    (folder / "standin.spice").write_text(standin.library(**settings))
    (folder / "sampling.sp").write_text(text)
    figures, errors, output = bench.run(folder, "sampling.sp")
    return figures, [line for line in errors if not bench.FIGURE.match(line.strip())], output


def clean_run(folder, **settings):
    figures, errors, output = run_deck(folder, **settings)
    assert not errors, output[-3000:]
    return figures


# ----------------------------------------------------------------------
# Step error
# ----------------------------------------------------------------------

@pytest.mark.parametrize("switch_p, switch_n", [(48e3, 100.0), (100.0, 48e3)])
def test_step_error_takes_the_larger_track_in_either_order(tmp_path, switch_p, switch_n):
    expected = standin.track_errors(switch_p, switch_n)
    high, low = abs(expected[1]), abs(expected[2])
    assert 0.2 < min(high, low) and abs(high - low) > 0.05
    figures = clean_run(tmp_path, switch_p=switch_p, switch_n=switch_n)
    assert figures["error_high_lsb"] == pytest.approx(high, rel=0.03)
    assert figures["error_low_lsb"] == pytest.approx(low, rel=0.03)
    assert figures["error_lsb"] == pytest.approx(max(high, low), rel=0.03)


def test_fast_switch_reads_no_step_error(tmp_path):
    figures = clean_run(tmp_path)
    assert figures["error_lsb"] < 0.01


def test_swapped_front_end_reads_twice_the_input(tmp_path):
    """Each switch onto the other side's top plate holds minus the input
    difference, so the error is twice the 1.2 V differential input."""
    original = standin.library

    def swapped_library(**settings):
        return original(**settings).replace("VINP TOPP i = (v(VINP) - v(TOPP))", "VINP TOPN i = (v(VINP) - v(TOPN))")\
            .replace("VINN TOPN i = (v(VINN) - v(TOPN))", "VINN TOPP i = (v(VINN) - v(TOPP))")
    standin.library = swapped_library
    try:
        figures = clean_run(tmp_path)
    finally:
        standin.library = original
    assert figures["error_lsb"] == pytest.approx(2 * 1.2 / standin.LSB, rel=0.02)


# ----------------------------------------------------------------------
# Droop of the held difference
# ----------------------------------------------------------------------

@pytest.mark.parametrize("leak_p, leak_n", [(5e9, 2e10), (2e10, 5e9)])
def test_droop_reads_each_end_and_the_larger_in_either_order(tmp_path, leak_p, leak_n):
    low = standin.droop(3, leak_p, leak_n)
    high = standin.droop(4, leak_p, leak_n)
    assert low > 0.05 and high < -0.05 and abs(abs(low) - abs(high)) > 0.05
    figures = clean_run(tmp_path, leak_p=leak_p, leak_n=leak_n)
    assert figures["droop_low_lsb"] == pytest.approx(low, rel=0.02)
    assert figures["droop_high_lsb"] == pytest.approx(high, rel=0.02)
    assert figures["droop_lsb"] == pytest.approx(max(abs(low), abs(high)), rel=0.02)


def test_comparator_kicks_do_not_read_as_droop(tmp_path):
    kick = 20e-15
    lift = kick * standin.VDD / standin.plate(kick) / standin.LSB
    assert lift > 3
    figures = clean_run(tmp_path, kick_p=kick)
    assert abs(figures["droop_low_lsb"]) < 0.01
    assert abs(figures["droop_high_lsb"]) < 0.01


def test_kicks_and_leakage_read_the_leakage_alone(tmp_path):
    kick = 20e-15
    low = standin.droop(3, leak_p=5e9, kick_p=kick)
    high = standin.droop(4, leak_p=5e9, kick_p=kick)
    figures = clean_run(tmp_path, leak_p=5e9, kick_p=kick)
    assert figures["droop_low_lsb"] == pytest.approx(low, rel=0.02)
    assert figures["droop_high_lsb"] == pytest.approx(high, rel=0.02)


# ----------------------------------------------------------------------
# Missing or garbled run
# ----------------------------------------------------------------------

def test_missing_comparator_voids_the_run(tmp_path):
    figures, errors, output = run_deck(tmp_path, comparator=False)
    assert errors, output[-3000:]


def test_open_switch_fails_both_figures(tmp_path):
    figures, errors, output = run_deck(tmp_path, switch_p=1e13)
    assert "droop_lsb" not in figures, output[-3000:]
    assert figures.get("error_lsb", 1e3) > 100, output[-3000:]


def test_short_run_voids_the_droop(tmp_path):
    def shorten(text):
        assert "tran 1n 51.7u 0 20n" in text
        return text.replace("tran 1n 51.7u 0 20n", "tran 1n 48u 0 20n")
    figures, errors, output = run_deck(tmp_path, edit=shorten)
    assert errors or "droop_lsb" not in figures, output[-3000:]
