# ----------------------------------------------------------------------
# test_widths_bench.py    Code widths from records, and the widths bench
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "standins"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import brasa_measure as measure  # noqa: E402
import system  # noqa: E402
import widths  # noqa: E402
from model_parameters import parameter_file  # noqa: E402

CASES = ROOT / "tests" / "cases"
MIDSCALE = measure.WIDTH_TARGETS["midscale"]
LSB = 2.4 / 1024

# brackets of the case record, in input units
CASE_TRANSITIONS = {510: -122 / 64, 511: -62 / 64, 512: -53 / 64, 513: 4 / 64, 514: 63 / 64}
CASE_WIDTHS = {510: 60 / 64, 511: 9 / 64, 512: 57 / 64, 513: 59 / 64}


def case_conversions():
    return measure.of_phase(measure.read_records(CASES / "widths_midscale.conversions"), "width")


def conversions_of(pairs):
    return [measure.Conversion("width", 0, value, code, 0.0) for value, code in pairs]


# ----------------------------------------------------------------------
# Transitions and widths
# ----------------------------------------------------------------------

def test_case_record_gives_its_transitions():
    found = measure.transitions(case_conversions(), MIDSCALE)
    assert list(found) == MIDSCALE
    for code in MIDSCALE:
        assert found[code] == pytest.approx(CASE_TRANSITIONS[code], abs=1e-12)


def test_case_record_gives_its_widths():
    found = measure.code_widths(measure.transitions(case_conversions(), MIDSCALE))
    assert list(found) == [510, 511, 512, 513]
    for code in found:
        assert found[code] == pytest.approx(CASE_WIDTHS[code], abs=1e-12)


def test_order_of_conversions_does_not_matter():
    forward = measure.transitions(case_conversions(), MIDSCALE)
    assert measure.transitions(list(reversed(case_conversions())), MIDSCALE) == forward


def test_quarter_scale_widths_skip_the_gap():
    found = {255: -257.0, 256: -256.0, 257: -254.75, 767: 254.5, 768: 255.25, 769: 256.5}
    assert measure.code_widths(found) == {255: 1.0, 256: 1.25, 767: 0.75, 768: 1.25}


@pytest.mark.parametrize("pairs, words", [
    ([(-1.0, 511), (-0.5, 511)], "not bracketed"),
    ([(-1.0, 511), (-0.5, 512)], "bracketed only"),
    ([(-1.0, 511), (-0.97, 512), (-0.5, 511), (0.0, 512)], "non-monotonic"),
    ([(-1.0, 511), (-0.97, 512), (-0.97, 511)], "non-monotonic"),
])
def test_transitions_refuse_what_they_cannot_place(pairs, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.transitions(conversions_of(pairs), [512])


def test_transitions_of_no_conversions_fail():
    with pytest.raises(measure.MeasureError, match="no conversions"):
        measure.transitions([], [512])


def test_a_non_monotonic_code_anywhere_in_the_record_fails():
    conversions = case_conversions() + conversions_of([(5.0, 520), (6.0, 519)])
    with pytest.raises(measure.MeasureError, match="non-monotonic"):
        measure.transitions(conversions, MIDSCALE)


def test_widths_need_both_transitions_of_a_code():
    with pytest.raises(measure.MeasureError, match="no code"):
        measure.code_widths({255: -257.0, 767: 254.5})


@pytest.mark.parametrize("found", [
    {510: 0.93, 511: 0.148, 512: 0.219, 513: 0.984},
    {513: 0.984, 512: 0.219, 511: 0.148, 510: 0.93},
])
def test_narrowest_and_widest_in_both_orders(found):
    assert measure.narrowest(found) == (511, 0.148)
    assert measure.widest(found) == (513, 0.984)


@pytest.mark.parametrize("first, second, expected", [
    ({510: 0.93, 511: 0.148, 512: 0.219, 513: 0.984}, {510: 0.906, 511: 0.906, 512: 1.0, 513: 0.898}, 0.781),
    ({510: 0.906, 511: 0.906, 512: 1.0, 513: 0.898}, {510: 0.93, 511: 0.148, 512: 0.219, 513: 0.984}, 0.781),
    ({510: 1.5, 511: 1.0}, {510: 1.0, 511: 1.25}, 0.5),
    ({510: 1.0, 511: 1.25}, {510: 1.0, 511: 1.5}, 0.25),
])
def test_width_difference_in_both_orders(first, second, expected):
    assert measure.width_difference(first, second) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [({510: 1.0}, {511: 1.0}), ({}, {}), ({510: 1.0, 511: 1.0}, {510: 1.0})])
def test_width_difference_of_other_codes_fails(first, second):
    with pytest.raises(measure.MeasureError, match="against"):
        measure.width_difference(first, second)


# ----------------------------------------------------------------------
# Damaged records
# ----------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no record file"):
        measure.read_records(tmp_path / "conversions.log")


def test_garbled_record_fails(tmp_path):
    text = (CASES / "widths_midscale.conversions").read_text().replace("code=511 time=60714.3", "code=5?1 time=60714.3")
    (tmp_path / "conversions.log").write_text(text)
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_records(tmp_path / "conversions.log")


def test_record_of_a_stopped_search_fails(tmp_path):
    (tmp_path / "conversions.log").write_text("error=no guesses.txt in the run folder\nend conversions=0\n")
    with pytest.raises(measure.MeasureError, match="tester stopped: no guesses.txt"):
        measure.read_records(tmp_path / "conversions.log")


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def test_ideal_guesses_and_their_file(tmp_path):
    assert widths.ideal_guesses([255, 512, 769]) == [-257.0, 0.0, 257.0]
    widths.write_guesses(tmp_path / "run", [-2.0, -0.96875, 0.5078125])
    assert (tmp_path / "run" / "guesses.txt").read_text() == "-128\n-62\n33\n"


def test_model_runs_without_noise(tmp_path):
    path = widths.noiseless(parameter_file(tmp_path, comparator_noise=3.0e-4), tmp_path)
    lines = [line for line in path.read_text().splitlines() if line.startswith("comparator_noise")]
    assert lines == ["comparator_noise = 0.0"]


def test_parameter_file_without_noise_fails(tmp_path):
    path = tmp_path / "short.parameters"
    path.write_text("vref = 1.2\n")
    with pytest.raises(system.BenchError, match="0 times"):
        widths.noiseless(path, tmp_path)


def test_model_widths_of_an_offset_converter(tmp_path):
    path = parameter_file(tmp_path, comparator_offset=0.4 * LSB, comparator_noise=2.0e-4)
    found = widths.model_transitions(tmp_path, widths.noiseless(path, tmp_path), "midscale")
    for code in MIDSCALE:
        assert found[code] == pytest.approx(code - 512 + 0.4, abs=1 / 64)
