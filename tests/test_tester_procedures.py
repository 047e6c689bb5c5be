# ----------------------------------------------------------------------
# test_tester_procedures.py    Converter benches' tester modes on the model
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "standins"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import brasa_measure as measure  # noqa: E402
import system  # noqa: E402
from model_parameters import parameter_file  # noqa: E402

SOURCES = ["rtl/brasa_sar.sv", "model/brasa_model.sv", "benches/logic/brasa_tester.sv",
           "benches/logic/brasa_model_tester_tb.sv"]
TELEMETRY, CONVERGE, WIDTHS = 0, 6, 7
LSB = 2.4 / 1024


def run_tester(place, parameters, mode, argument=0):
    system.simulate_model(place, "tester", parameters, SOURCES,
                          compile_options=[f"-Pbrasa_model_tester_tb.MODE={mode}",
                                           f"-Pbrasa_model_tester_tb.ARGUMENT={argument}"])
    return measure.read_records(place / "conversions.log")


# ----------------------------------------------------------------------
# Telemetry with a gain error
# ----------------------------------------------------------------------

def dc_code(place, parameters, dc_lsb):
    """Code of the model with the controller at a DC input, no trim."""
    record = place / f"dc_{dc_lsb:g}.txt"
    system.simulate_model(place, "system", parameters, system.MODEL_SOURCES,
                          run_options=[f"+record={record}", "+bin=0", f"+dc_lsb={dc_lsb}", "+points=2"])
    return int(record.read_text().split()[-1])


def dc_gain_error_pct(place, parameters):
    """Gain error from two DC conversions well inside the code range at
    10 % gain error, to a tenth of a percent."""
    low, high = dc_code(place, parameters, -336.5), dc_code(place, parameters, 336.5)
    return ((high - low) / 673 - 1) * 100


@pytest.mark.parametrize("parasitic_share", [0.1, 0.2])
def test_telemetry_finds_the_end_points_of_a_converter_with_gain(tmp_path, parasitic_share):
    path = parameter_file(tmp_path, capacitance_parasitic=2048e-15 * parasitic_share)
    expected = dc_gain_error_pct(tmp_path, path)
    assert expected > 4
    records = run_tester(tmp_path, path, TELEMETRY)
    figures = measure.telemetry(records)
    assert figures["gain_error_pct"] == pytest.approx(expected, abs=0.3)
    assert figures["error_lsb"] < 0.25
    # four transitions to a quarter LSB, one or two brackets each
    assert len(measure.of_phase(records, "edge")) <= 16


def test_telemetry_guesses_the_upper_end_by_symmetry(tmp_path):
    path = parameter_file(tmp_path, capacitance_parasitic=2048e-15 * 0.2)
    edges = measure.of_phase(run_tester(tmp_path, path, TELEMETRY), "edge")
    upper = [item for item in edges if item.input_lsb > 0]
    assert abs(upper[0].code - 983) <= 1


# ----------------------------------------------------------------------
# Convergence inputs
# ----------------------------------------------------------------------

def converge_inputs(records):
    return [item.input_lsb for item in measure.of_phase(records, "converge")]


def test_convergence_converts_all_ten_inputs(tmp_path):
    path = parameter_file(tmp_path)
    inputs = converge_inputs(run_tester(tmp_path, path, CONVERGE, 0))
    assert inputs == [-9 / 16 + index / 8 for index in range(10)]


def test_convergence_inputs_span_the_midscale_transition(tmp_path):
    path = parameter_file(tmp_path)
    codes = [item.code for item in measure.of_phase(run_tester(tmp_path, path, CONVERGE, 0), "converge")]
    assert codes == [511] * 5 + [512] * 5


@pytest.mark.parametrize("first", [0, 3, 8])
def test_convergence_pair_converts_two_neighbours(tmp_path, first):
    path = parameter_file(tmp_path)
    inputs = converge_inputs(run_tester(tmp_path, path, CONVERGE, 16 + first))
    assert inputs == [-9 / 16 + index / 8 for index in (first, first + 1)]


# ----------------------------------------------------------------------
# Code widths
# ----------------------------------------------------------------------

MIDSCALE, QUARTER, FINE = 0, 1, 16


def run_widths(place, parameters, argument, guesses_lsb):
    if guesses_lsb is not None:
        (place / "guesses.txt").write_text("".join(f"{round(value * 64)}\n" for value in guesses_lsb))
    return run_tester(place, parameters, WIDTHS, argument)


@pytest.mark.parametrize("miss_lsb", [0.4, -0.3, 1.7, -1.3])
def test_width_search_finds_the_midscale_transitions(tmp_path, miss_lsb):
    path = parameter_file(tmp_path, comparator_offset=0.3 * LSB)
    targets = measure.WIDTH_TARGETS["midscale"]
    records = run_widths(tmp_path, path, MIDSCALE, [code - 512 + 0.3 + miss_lsb for code in targets])
    conversions = measure.of_phase(records, "width")
    found = measure.transitions(conversions, targets)
    for code in targets:
        assert found[code] == pytest.approx(code - 512 + 0.3, abs=1 / 16)
    assert len(conversions) <= (20 if abs(miss_lsb) < 1 else 30)


def test_width_search_takes_one_step_at_fine_resolution(tmp_path):
    path = parameter_file(tmp_path, comparator_offset=-0.45 * LSB)
    targets = measure.WIDTH_TARGETS["quarter"]
    records = run_widths(tmp_path, path, QUARTER + FINE, [code - 512 + 0.2 for code in targets])
    found = measure.transitions(measure.of_phase(records, "width"), targets, 1 / 64)
    assert list(found) == [255, 256, 257, 767, 768, 769]
    for code in targets:
        assert found[code] == pytest.approx(code - 512 - 0.45, abs=1 / 64)


def test_width_search_on_a_narrow_code(tmp_path):
    # A smaller MSB half on one side narrows a midscale code; each
    # transition found must lie between two DC conversions an input step
    # apart that read either side of it.
    path = parameter_file(tmp_path, capacitance_b8b=1.024e-12 * 0.994)
    targets = measure.WIDTH_TARGETS["midscale"]
    records = run_widths(tmp_path, path, MIDSCALE + FINE, [code - 512 for code in targets])
    found = measure.transitions(measure.of_phase(records, "width"), targets, 1 / 64)
    for code, value in found.items():
        assert dc_code(tmp_path, path, value - 1 / 128) < code <= dc_code(tmp_path, path, value + 1 / 128)
    widths = measure.code_widths(found)
    assert measure.narrowest(widths)[1] < 0.5 < measure.widest(widths)[1]


@pytest.mark.parametrize("guesses, words", [
    (None, "no guesses.txt"),
    ([-2.0, -1.0, 0.0], "3 guesses, not 5"),
    ([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0], "more than 5"),
])
def test_width_search_stops_without_its_guesses(tmp_path, guesses, words):
    path = parameter_file(tmp_path)
    with pytest.raises(system.BenchError, match=words):
        run_widths(tmp_path, path, MIDSCALE, guesses)
    log = (tmp_path / "conversions.log").read_text()
    assert "phase=" not in log
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_records(tmp_path / "conversions.log")


def test_width_search_refuses_a_garbled_guess(tmp_path):
    path = parameter_file(tmp_path)
    (tmp_path / "guesses.txt").write_text("-128\n-64\nzero\n64\n128\n")
    with pytest.raises(system.BenchError, match="line 3 of guesses.txt"):
        run_tester(tmp_path, path, WIDTHS, MIDSCALE)


def test_width_search_refuses_an_unknown_set(tmp_path):
    path = parameter_file(tmp_path)
    with pytest.raises(system.BenchError, match="no set of code widths"):
        run_widths(tmp_path, path, 2, [-2.0, -1.0, 0.0, 1.0, 2.0])
