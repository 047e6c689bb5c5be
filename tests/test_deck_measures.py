# ----------------------------------------------------------------------
# test_deck_measures.py    Known answers for the dac and sampling decks
# ----------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from converter_stage import simulator_errors  # noqa: E402

STANDINS = ROOT / "tests" / "standins" / "ideal_cells.spice"

ARRAY_INCLUDE = ".include ../spice/brasa_cdac.spice"
NETS = ["b8a", "b8b", "b7a", "b7b", "b6a", "b6b", "b5a", "b5b",
        "b4a", "b4b", "b3a", "b3b", "b2a", "b2b", "b1a", "b1b", "b0"]
WEIGHTS = [128, 128, 64, 64, 32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1]

VDD, VREF = 1.8, 1.2
LSB = 2.4 / 1024
UNIT = 5e-15
TOP = 100e-15
TOP_LOAD = 60e-15
PERIOD = 1 / 1.4e6


# ----------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------

def run_deck(folder, deck, parameters, standin_edit=None, deck_edit=None):
    """Run a bench deck with its array include pointed at the ideal
    stand-ins, and return its printed figures and its error lines."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    text = (ROOT / "benches" / deck).read_text()
    assert text.count(ARRAY_INCLUDE) == 1, f"{deck} no longer includes the array once"

    standins = STANDINS.read_text()
    if standin_edit:
        standins = standin_edit(standins)
    (folder / "standins.spice").write_text(standins)

    values = {"vdd": VDD, "vref": VREF, "standin_unit": UNIT, "standin_top": TOP,
              "standin_tau_rise": 10e-9, "standin_tau_fall": 5e-9, "standin_switch": 95e3}
    values.update({f"standin_error_{net}": 0 for net in NETS})
    values.update(parameters)
    title, body = text.split("\n", 1)
    body = body.replace(ARRAY_INCLUDE, ".include standins.spice")
    if deck_edit:
        body = deck_edit(body)
    lines = [title, ".param " + " ".join(f"{name}={value!r}" for name, value in values.items()), body]
    (folder / deck).write_text("\n".join(lines))

    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = math.nan
    errors = simulator_errors(output)
    if done.returncode:
        errors.append(f"ngspice exited with {done.returncode}")
    return figures, errors


def valid(figures, errors, name):
    return not errors and name in figures and math.isfinite(figures[name])


# ----------------------------------------------------------------------
# DAC deck
# ----------------------------------------------------------------------

def capacitances(parameters):
    return [weight * UNIT * (1 + parameters.get(f"standin_error_{net}", 0)) for net, weight in zip(NETS, WEIGHTS)]


def expected_weight_errors(parameters):
    values = capacitances(parameters)
    mean_unit = sum(values) / 511
    return {net: value / mean_unit - weight for net, value, weight in zip(NETS, values, WEIGHTS)}


def expected_dac(parameters):
    values = capacitances(parameters)
    free_total = sum(values) + UNIT + TOP + TOP_LOAD
    fall_step = VREF * values[0] / free_total
    rise_step = VREF * values[1] / free_total
    rise_ns = parameters["standin_tau_rise"] * math.log(rise_step / (LSB / 4)) * 1e9
    fall_ns = parameters["standin_tau_fall"] * math.log(fall_step / (LSB / 4)) * 1e9
    return {"unit_ff": values[16] * 1e15,
            "array_pf": (sum(values) + UNIT + TOP) * 1e12,
            "top_step_mv": rise_step * 1e3,
            "settle_tau_ns": parameters["standin_tau_rise"] * 1e9,
            "rise_ns": rise_ns,
            "fall_ns": fall_ns,
            "settle_ns": max(rise_ns, fall_ns)}


# The rise is slower in the first case and the fall in the second, and
# the largest weight error sits first, inside, and on B0 in turn.
DAC_CASES = [
    {"standin_tau_rise": 10e-9, "standin_tau_fall": 5e-9, "standin_error_b8a": 0.01},
    {"standin_tau_rise": 5e-9, "standin_tau_fall": 10e-9, "standin_error_b8a": -0.01, "standin_error_b6b": 0.05},
    {"standin_tau_rise": 8e-9, "standin_tau_fall": 8e-9, "standin_error_b8a": 0.002, "standin_error_b0": 0.6},
]


@pytest.fixture(scope="module", params=range(len(DAC_CASES)))
def dac_run(request, tmp_path_factory):
    parameters = DAC_CASES[request.param]
    figures, errors = run_deck(tmp_path_factory.mktemp("dac"), "dac.sp", parameters)
    assert not errors, errors
    return parameters, figures


@pytest.mark.parametrize("name, tolerance", [
    ("unit_ff", 0.002), ("array_pf", 0.003), ("top_step_mv", 0.002),
    ("settle_tau_ns", 0.01), ("rise_ns", 0.01), ("fall_ns", 0.01), ("settle_ns", 0.01),
])
def test_dac_figures(dac_run, name, tolerance):
    parameters, figures = dac_run
    assert figures[name] == pytest.approx(expected_dac(parameters)[name], rel=tolerance)


def test_dac_weight_errors(dac_run):
    parameters, figures = dac_run
    expected = expected_weight_errors(parameters)
    for net in NETS:
        assert figures[f"weight_error_{net}_lsb"] == pytest.approx(expected[net], abs=0.03), net
    assert figures["weight_error_lsb"] == pytest.approx(max(map(abs, expected.values())), abs=0.03)


def test_one_percent_on_b8a_reads_its_sign(dac_run):
    parameters, figures = dac_run
    reading = figures["weight_error_b8a_lsb"]
    assert math.copysign(1, reading) == math.copysign(1, parameters["standin_error_b8a"])
    assert reading == pytest.approx(expected_weight_errors(parameters)["b8a"], abs=0.03)
    if parameters == DAC_CASES[0]:
        assert reading == pytest.approx(0.957, abs=0.03)


def drop_net(net):
    return lambda text: re.sub(rf"\b{net.upper()}\b", "LOOSE", text)


def stick_plate(text):
    return text.replace("xdrive0   D0   B0   VREF VSS ideal_driver", "vstuck0   B0   VSS  0")


@pytest.mark.parametrize("edit, name", [
    (drop_net("b8a"), "weight_error_lsb"),
    (stick_plate, "unit_ff"),
    (stick_plate, "weight_error_lsb"),
])
def test_dac_fails_without_its_input(tmp_path, edit, name):
    figures, errors = run_deck(tmp_path, "dac.sp", DAC_CASES[0], standin_edit=edit)
    assert not valid(figures, errors, name)


# The sampling deck's cases are in test_sampling_deck.py, on a stand-in
# that carries the comparator and kit buffers that the deck now loads.
