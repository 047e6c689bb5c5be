# ----------------------------------------------------------------------
# test_decision_bias_deck.py    Decision bias bench on a stand-in core
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "standins"))

import deck as bench  # noqa: E402

DECK = ROOT / "benches" / "decision_bias.sp"
INCLUDE = ".include ../spice/brasa_core.spice"
VDD, VREF = 1.8, 1.2
LSB = 2.4 / 1024


def core(first, high, low):
    """A core whose top plates follow the inputs, less one LSB for each
    side's MSB move (DN8 after a high MSB, UP8 after a low one), and whose
    comparator trips at first, moved by high or low once DN8 or UP8 has
    moved."""
    return "\n".join([
        f".param vdd={VDD} vref={VREF}",
        ".subckt brasa_core VDD VSS VREF VINP VINN TRACK EQ CMPCLK",
        "+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0",
        "+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0",
        "+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP",
        f"etopp topp VSS vol = 'v(VINP) - {LSB / 2} * (v(DN8) - v(UP8)) / {VDD}'",
        f"etopn topn VSS vol = 'v(VINN) + {LSB / 2} * (v(DN8) - v(UP8)) / {VDD}'",
        f"bcmp CMP VSS v = '{VDD} * (1 + tanh((v(topp) - v(topn) - {first} - {high} * v(DN8) / {VDD}"
        f" - {low} * v(UP8) / {VDD}) / 1u)) / 2'",
        "rload VREF VSS 1meg",
        ".ends",
        ""])


def run_deck(folder, first, high, low):
    text = DECK.read_text()
    assert text.count(INCLUDE) == 1, "the bench no longer includes the core once"
    (folder / "core.spice").write_text(core(first, high, low))
    (folder / "decision_bias.sp").write_text(text.replace(INCLUDE, ".include core.spice"))
    return bench.run(folder, "decision_bias.sp")


@pytest.mark.parametrize("high, low", [(0.15 * LSB, -0.2 * LSB), (-0.2 * LSB, 0.15 * LSB)])
def test_shifts_keep_their_side_and_the_larger_is_the_figure(tmp_path, high, low):
    first = 0.1 * LSB
    figures, errors, output = run_deck(tmp_path, first, high, low)
    assert not errors, output[-3000:]
    # five halvings of a 0.75 LSB bracket leave 0.023 LSB; the trip is its middle
    assert figures["trip_first"] == pytest.approx(first, abs=0.015 * LSB)
    assert figures["shift_high"] == pytest.approx(high, abs=0.03 * LSB)
    assert figures["shift_low"] == pytest.approx(low, abs=0.03 * LSB)
    assert figures["bias_lsb"] == pytest.approx(0.2, abs=0.03)


def test_no_shift_reads_no_bias(tmp_path):
    figures, errors, output = run_deck(tmp_path, -0.2 * LSB, 0.0, 0.0)
    assert not errors, output[-3000:]
    assert figures["bias_lsb"] < 0.03


@pytest.mark.parametrize("high, low", [(2 * LSB, 0.0), (0.0, -0.6 * LSB)])
def test_trip_outside_the_bracket_fails(tmp_path, high, low):
    figures, errors, output = run_deck(tmp_path, 0.0, high, low)
    assert errors, output[-3000:]
    assert "bias_lsb" not in figures
