# ----------------------------------------------------------------------
# test_comparator_deck.py    Comparator bench measurements on a stand-in
# ----------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "standins"))

import comparator as standin  # noqa: E402
import deck as bench  # noqa: E402

LSB = 2.4 / 1024
VDD = 1.8


def run_deck(folder, deck, **settings):
    """The bench with the comparator and kit cells replaced, at 1.8 V."""
    folder.mkdir(exist_ok=True)
    for name in (deck, "comparator_fixture.spice"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    (folder / "standin.spice").write_text(standin.library(**settings))
    text = (folder / deck).read_text()
    title, rest = text.split("\n", 1)
    (folder / deck).write_text(f"{title}\n.param vdd={VDD}\n.include standin.spice\n{rest}")
    return bench.run(folder, deck)


def clean_run(folder, deck, **settings):
    figures, errors, output = run_deck(folder, deck, **settings)
    assert not errors, output[-3000:]
    return figures


# ----------------------------------------------------------------------
# Span bench
# ----------------------------------------------------------------------

@pytest.mark.parametrize("offset", [1.3e-3, -2.1e-3])
def test_span_bench_reads_the_set_offset_and_step(tmp_path, offset):
    figures = clean_run(tmp_path, "comparator.sp", offset=offset, step=1.6e-3)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.1)
    assert figures["step_lsb"] == pytest.approx(1.6e-3 / LSB, abs=0.01)
    assert figures["offset_over_span"] == pytest.approx(offset / (15 * 1.6e-3), abs=0.01)


def test_span_bench_without_decisions_fails(tmp_path):
    figures, errors, _ = run_deck(tmp_path, "comparator.sp", delay=2e-6)
    assert errors or "offset_over_span" not in figures or abs(figures["offset_over_span"]) > 1


# ----------------------------------------------------------------------
# Sweep bench
# ----------------------------------------------------------------------

def test_sweep_reads_step_span_decision_and_hold(tmp_path):
    figures = clean_run(tmp_path, "comparator_sweep.sp", offset=0.4e-3, step=1.6e-3, delay=20e-9)
    assert figures["monotonic"] == 1
    assert figures["held"] == 1
    assert figures["step_lsb"] == pytest.approx(1.6e-3 / LSB, abs=0.01)
    assert figures["raise_lsb"] == pytest.approx(15 * 1.6e-3 / LSB, abs=0.05)
    assert figures["lower_lsb"] == pytest.approx(15 * 1.6e-3 / LSB, abs=0.05)
    assert figures["offset_high_mv"] == pytest.approx(0.4, abs=0.1)
    # latch delay of 20 ns plus the bridges' few ns
    assert 20 < figures["decision_ns"] < 25
    assert figures["hysteresis_lsb"] == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("hysteresis", [0.5e-3, -0.3e-3])
def test_sweep_reads_the_set_hysteresis_with_its_sign(tmp_path, hysteresis):
    # The stand-in's trip point is lower by the hysteresis after a high decision.
    figures = clean_run(tmp_path, "comparator_sweep.sp", hysteresis=hysteresis)
    assert figures["hysteresis_lsb"] == pytest.approx(-hysteresis / LSB, abs=0.03)


def test_sweep_sees_a_trim_sign_decoded_backwards(tmp_path):
    figures = clean_run(tmp_path, "comparator_sweep.sp", sign=-1)
    assert figures["monotonic"] == 0
    assert figures["raise_lsb"] < 0 and figures["lower_lsb"] < 0


def test_sweep_sees_a_latch_that_does_not_hold(tmp_path):
    assert clean_run(tmp_path, "comparator_sweep.sp", clearing=True)["held"] == 0


def test_decision_time_follows_the_latch_delay(tmp_path):
    fast = clean_run(tmp_path / "fast", "comparator_sweep.sp", delay=20e-9)["decision_ns"]
    slow = clean_run(tmp_path / "slow", "comparator_sweep.sp", delay=60e-9)["decision_ns"]
    assert slow - fast == pytest.approx(40, abs=0.5)
