# ----------------------------------------------------------------------
# test_system_bench.py    Model parameters from block runs, known answers
# ----------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import sndr  # noqa: E402
import system  # noqa: E402

UNIT = 8.0e-15
LSB = 2.4 / 1024


def dac_text(unit=UNIT, errors=None, swing=1.2):
    """What the dac circuit prints, for a side of given unit weights."""
    errors = errors or {}
    lines = [f"q_unit = {unit * (1 + errors.get('b0', 0)) * swing:.9e} from= 2.5e-07 to= 7.5e-07",
             "b0_before = 0.0", f"b0_after = {swing}"]
    for net in system.NETS:
        units = 2 ** (int(net[1]) - 1) + errors.get(net, 0)
        step = -swing if net.endswith("a") else swing
        lines += [f"q_{net} = {units * unit * step:.9e} from= 3e-06 to= 3.3e-06",
                  f"before_{net} = {0.0 if step > 0 else swing}", f"after_{net} = {swing if step > 0 else 0.0}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------

def test_block_deck_includes_header_and_absolute_paths():
    deck = system.block_deck("dac", "/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[0].startswith("BRASA system bench")
    assert deck[1] == ".include /run/header.spice" and deck[2] == ".include /run/cells.spice"
    includes = [line for line in deck[3:] if line.lower().startswith(".include")]
    assert includes == [f".include {ROOT / 'spice/brasa_cdac.spice'}"]


def test_every_block_deck_exists():
    for name in system.BLOCKS:
        assert (ROOT / "benches" / f"{name}.sp").is_file()


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_figures_read_meas_lines():
    text = "trip_0              =  -1.234e-03 \nfoo = 3\nnoise_uv = 250.5\n"
    assert system.figures_of(text, ["trip_0", "noise_uv"], "x") == {"trip_0": -1.234e-3, "noise_uv": 250.5}


def test_missing_figure_fails():
    with pytest.raises(system.BenchError, match="printed no noise_uv"):
        system.figures_of("window_ns = 5.0\n", ["noise_uv"], "comparator_noise")


def test_figure_printed_twice_fails():
    with pytest.raises(system.BenchError, match="twice"):
        system.figures_of("trip_0 = 1e-3\ntrip_0 = 2e-3\n", ["trip_0"], "comparator")


def test_garbled_figure_fails():
    with pytest.raises(system.BenchError, match="printed no trip_0"):
        system.figures_of("trip_0 = nan\n", ["trip_0"], "comparator")


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def test_array_capacitances_known_answer():
    capacitance = system.array_capacitances(dac_text(errors={"b8b": 0.5, "b3a": -0.25, "b0": 0.1}))
    assert capacitance["b8a"] == pytest.approx(128 * UNIT)
    assert capacitance["b8b"] == pytest.approx(128.5 * UNIT)
    assert capacitance["b3a"] == pytest.approx(3.75 * UNIT)
    assert capacitance["b0"] == pytest.approx(1.1 * UNIT)


def test_array_without_swing_fails():
    with pytest.raises(system.BenchError, match="swung"):
        system.array_capacitances(dac_text(swing=0.1))


def top_plate_text(step_p=-0.5, step_n=0.5, swing=1.2):
    lines = [f"step_p = {step_p}", f"step_n = {step_n}"]
    lines += [f"swing_{net} = {-swing}" for net in ("b8a", "b7a", "b6a")]
    lines += [f"swing_{net} = {swing}" for net in ("b8b", "b7b", "b6b")]
    return "\n".join(lines) + "\n"


def test_total_capacitance_from_the_moves():
    capacitance = system.array_capacitances(dac_text())
    total, sides = system.total_capacitance(top_plate_text(step_p=-0.49, step_n=0.5), capacitance)
    moved = 224 * UNIT * 1.2
    assert sides[0] == pytest.approx(moved / 0.49)
    assert sides[1] == pytest.approx(moved / 0.5)
    assert total == pytest.approx((sides[0] + sides[1]) / 2)


def test_step_against_its_moves_fails():
    capacitance = system.array_capacitances(dac_text())
    with pytest.raises(system.BenchError, match="stepped"):
        system.total_capacitance(top_plate_text(step_p=0.5), capacitance)
    with pytest.raises(system.BenchError, match="swung"):
        system.total_capacitance(top_plate_text(swing=0.2), capacitance)


def test_comparator_trip_known_answer():
    offset, raise_step, lower_step = system.comparator_trip("trip_m15 = -0.024\ntrip_0 = 0.001\ntrip_p15 = 0.0235\n")
    assert offset == pytest.approx(0.001)
    assert raise_step == pytest.approx(0.0225 / 15)
    assert lower_step == pytest.approx(0.025 / 15)


def test_trim_that_lowers_with_sign_one_fails():
    with pytest.raises(system.BenchError, match="raise"):
        system.comparator_trip("trip_m15 = 0.024\ntrip_0 = 0.001\ntrip_p15 = -0.0235\n")


def test_track_time_constant_known_answer():
    # 0.155 LSB of a 1024 LSB step
    tau = system.track_time_constant("error_lsb = 0.155\n")
    assert math.exp(-system.TRACK_TIME / tau) == pytest.approx(0.155 / 1024)


def test_comparator_noise_in_volts():
    noise, window = system.comparator_noise("noise_uv = 212.0\nwindow_ns = 3.2\n")
    assert noise == pytest.approx(212e-6) and window == pytest.approx(3.2e-9)
    with pytest.raises(system.BenchError):
        system.comparator_noise("noise_uv = -3\nwindow_ns = 3.2\n")
    with pytest.raises(system.BenchError, match="window_ns"):
        system.comparator_noise("noise_uv = 212.0\n")


LIFTS = "vref_lift_1 = 0.0035\nvref_lift_2 = 0.0036\nvref_lift_4 = 0.0028\nvref_lift_8 = 0.0017\nvref_lift_16 = 0.0011\n"


def test_reference_lift_between_windows():
    assert system.reference_lift(LIFTS, 4e-9) == pytest.approx(0.0028)
    # halfway between 4 and 8 ns on a log scale
    assert system.reference_lift(LIFTS, 4 * 2 ** 0.5 * 1e-9) == pytest.approx((0.0028 + 0.0017) / 2)
    assert system.reference_lift(LIFTS, 1e-9) == pytest.approx(0.0035)


def test_reference_lift_outside_its_windows_fails():
    with pytest.raises(system.BenchError, match="outside"):
        system.reference_lift(LIFTS, 0.5e-9)
    with pytest.raises(system.BenchError, match="outside"):
        system.reference_lift(LIFTS, 20e-9)


def bias_text(first=1e-4, high=-2e-4, low=5e-4):
    shifts = (high - first, low - first)
    return (f"trip_first = {first}\nshift_high = {shifts[0]}\nshift_low = {shifts[1]}\n"
            f"bias_lsb = {max(abs(value) for value in shifts) / LSB}\n")


def test_decision_shifts_keep_their_side_and_sign():
    high, low, bias = system.decision_shifts(bias_text())
    assert high == pytest.approx(-3e-4) and low == pytest.approx(4e-4)
    assert bias == pytest.approx(4e-4 / LSB)
    high, low, bias = system.decision_shifts(bias_text(high=5e-4, low=-2e-4))
    assert high == pytest.approx(4e-4) and low == pytest.approx(-3e-4)
    assert bias == pytest.approx(4e-4 / LSB)


def test_decision_shift_beyond_its_bracket_fails():
    with pytest.raises(system.BenchError, match="beyond its bracket"):
        system.decision_shifts(bias_text(low=1e-4 + 2 * LSB))
    with pytest.raises(system.BenchError, match="printed no"):
        system.decision_shifts("trip_first = 1e-4\nshift_high = 0\n")


def test_decision_shifts_reach_the_parameter_file():
    capacitance = system.array_capacitances(dac_text())
    text = system.parameter_text(capacitance, 530 * UNIT, 0.0, (0.0, 1e-3, 1e-3), 1e-4, (-3e-4, 4e-4))
    values = dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("#"))
    assert float(values["decision_shift_high"]) == pytest.approx(-3e-4)
    assert float(values["decision_shift_low"]) == pytest.approx(4e-4)


def test_parasitic_is_the_rest_of_the_top_plate():
    capacitance = system.array_capacitances(dac_text())
    text = system.parameter_text(capacitance, 530 * UNIT, 0.0, (0.0, 1e-3, 1e-3), 1e-4, (0.0, 0.0))
    values = dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("#"))
    assert float(values["capacitance_dummy"]) == pytest.approx(UNIT)
    assert float(values["capacitance_parasitic"]) == pytest.approx(18 * UNIT, rel=1e-5)
    with pytest.raises(system.BenchError, match="less than"):
        system.parameter_text(capacitance, 500 * UNIT, 0.0, (0.0, 1e-3, 1e-3), 1e-4, (0.0, 0.0))


# ----------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------

def test_ideal_parameters_give_the_ideal_sndr(tmp_path):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed")
    capacitance = system.array_capacitances(dac_text())
    parameters = tmp_path / "model.parameters"
    parameters.write_text(system.parameter_text(capacitance, 512 * UNIT, 0.0, (0.0, 0.7 * LSB, 0.7 * LSB), 0.0, (0.0, 0.0))
                          .replace("comparator_noise = 0.000000e+00", "comparator_noise = 0.0"))
    record, trim_code = system.run_model(tmp_path, parameters, "+points=4096", "+bin=409")
    assert trim_code == 0
    figures = sndr.sndr_figures(sndr.read_codes(record, 4096), 409)
    assert figures["sndr_db"] == pytest.approx(60.96, abs=0.2)


def test_model_run_with_a_bad_parameter_file_fails(tmp_path):
    parameters = tmp_path / "model.parameters"
    parameters.write_text("vref = 1.2\n")
    with pytest.raises(system.BenchError):
        system.run_model(tmp_path, parameters, "+points=16", "+bin=3")


def test_bench_without_its_environment_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/system.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, cwd=ROOT)
    assert done.returncode != 0
    assert "sndr_db" not in done.stdout
