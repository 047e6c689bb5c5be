# ----------------------------------------------------------------------
# test_model.py    Converter model closed by the controller
# ----------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "standins"))
sys.path.insert(0, str(ROOT / "measure"))

import sndr  # noqa: E402
from model_parameters import parameter_file  # noqa: E402

SOURCES = [ROOT / "rtl/brasa_sar.sv", ROOT / "model/brasa_model.sv", ROOT / "benches/logic/brasa_system_tb.sv"]
IDEAL = ROOT / "tests/cases/model_ideal.parameters"
PERIOD_NS = 714.286
TRACK_NS = 2 * PERIOD_NS
POINTS, BIN = 4096, 409
RECORD_SECONDS = 30


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not installed")
    return found


def build_icarus(place, parameters=None):
    simulation = place / "system.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(simulation)]
    if parameters is not None:
        command.append(f'-DBRASA_PARAMETERS="{parameters}"')
    done = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return simulation


def run_icarus(simulation, record, *plusargs):
    return subprocess.run([tool("vvp"), "-n", str(simulation), f"+record={record}", *plusargs],
                          capture_output=True, text=True, cwd=record.parent)


def codes_of(record):
    return [int(line) for line in record.read_text().split()]


def dc_codes(place, parameters, dc_lsb, trim=0, points=4):
    simulation = build_icarus(place, parameters)
    record = place / "dc.txt"
    done = run_icarus(simulation, record, "+bin=0", f"+dc_lsb={dc_lsb}", f"+trim={trim}", f"+points={points}")
    assert done.returncode == 0, done.stdout + done.stderr
    return codes_of(record)


LSB = 2.4 / 1024
UNIT = 8.0e-15


# ----------------------------------------------------------------------
# Both simulators
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def icarus_record(tmp_path_factory):
    place = tmp_path_factory.mktemp("icarus")
    simulation = build_icarus(place)
    record = place / "codes.txt"
    start = time.monotonic()
    done = run_icarus(simulation, record)
    elapsed = time.monotonic() - start
    assert done.returncode == 0, done.stdout + done.stderr
    return record, elapsed


def test_icarus_record_in_seconds(icarus_record):
    record, elapsed = icarus_record
    assert elapsed < RECORD_SECONDS
    figures = sndr.sndr_figures(sndr.read_codes(record, POINTS), BIN)
    assert figures["sndr_db"] == pytest.approx(60.96, abs=0.2)


def test_verilator_gives_the_same_codes(icarus_record, tmp_path):
    verilator = tool("verilator")
    done = subprocess.run([verilator, "--binary", "--timing", "-Wno-fatal", "--top-module", "brasa_system_tb",
                           "-Mdir", str(tmp_path / "build"), "-o", "system", *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    record = tmp_path / "codes.txt"
    start = time.monotonic()
    done = subprocess.run([str(tmp_path / "build/system"), f"+record={record}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert time.monotonic() - start < RECORD_SECONDS
    assert codes_of(record) == codes_of(icarus_record[0])


# ----------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------

def test_ideal_file_gives_the_ideal_codes(icarus_record, tmp_path):
    simulation = build_icarus(tmp_path, IDEAL)
    record = tmp_path / "codes.txt"
    assert run_icarus(simulation, record).returncode == 0
    assert codes_of(record) == codes_of(icarus_record[0])


@pytest.mark.parametrize("damage", ["drop", "garble", "unknown", "twice", "trailing"])
def test_damaged_parameter_file_stops_the_run(tmp_path, damage):
    lines = IDEAL.read_text().splitlines()
    place = [number for number, line in enumerate(lines) if line.startswith("comparator_offset")][0]
    if damage == "drop":
        del lines[place]
    elif damage == "garble":
        lines[place] = "comparator_offset 0.0"
    elif damage == "unknown":
        lines.append("comparator_gain = 2.0")
    elif damage == "twice":
        lines.append(lines[place])
    else:
        lines[place] = "comparator_offset = 0.0 volts"
    path = tmp_path / "model.parameters"
    path.write_text("\n".join(lines) + "\n")
    simulation = build_icarus(tmp_path, path)
    record = tmp_path / "codes.txt"
    done = run_icarus(simulation, record, "+points=4")
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert not record.exists() or not record.read_text().strip()


def test_missing_parameter_file_stops_the_run(tmp_path):
    simulation = build_icarus(tmp_path, tmp_path / "none.parameters")
    done = run_icarus(simulation, tmp_path / "codes.txt", "+points=4")
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


# ----------------------------------------------------------------------
# Each term of the model
# ----------------------------------------------------------------------

def test_ideal_code_centres(tmp_path):
    assert dc_codes(tmp_path, IDEAL, 0.5) == [512] * 4
    assert dc_codes(tmp_path, IDEAL, -0.5) == [511] * 4
    assert dc_codes(tmp_path, IDEAL, 250.5) == [762] * 4
    assert dc_codes(tmp_path, IDEAL, -250.5) == [261] * 4


def test_offset_moves_the_midscale_transition(tmp_path):
    path = parameter_file(tmp_path, comparator_offset=5 * LSB)
    assert dc_codes(tmp_path, path, 0.5) == [507] * 4
    path = parameter_file(tmp_path, comparator_offset=-5 * LSB)
    assert dc_codes(tmp_path, path, 0.5) == [517] * 4


def test_trim_sign_one_raises_the_transition(tmp_path):
    path = parameter_file(tmp_path, trim_step_raise=1.0 * LSB, trim_step_lower=2.0 * LSB)
    assert dc_codes(tmp_path, path, 0.5, trim=0b10011) == [509] * 4
    assert dc_codes(tmp_path, path, 0.5, trim=0b00011) == [518] * 4
    assert dc_codes(tmp_path, path, 0.5, trim=0b11111) == [497] * 4


def test_parasitic_gives_gain_error(tmp_path):
    # 2 % of the 512 units on the top plate raises the code slope by 2 %.
    path = parameter_file(tmp_path, capacitance_parasitic=0.02 * 512 * UNIT)
    assert dc_codes(tmp_path, path, 250.25) == [512 + math.floor(250.25 * 1.02)] * 4
    assert dc_codes(tmp_path, path, -250.25) == [512 + math.floor(-250.25 * 1.02)] * 4


def test_weight_error_moves_its_own_transition(tmp_path):
    # B8A one unit light on both sides: the MSB move is 255 LSB instead of
    # 256 in either direction, so every code beyond midscale moves one
    # code away from it.
    path = parameter_file(tmp_path, capacitance_b8a=127 * UNIT, capacitance_dummy=2 * UNIT)
    assert dc_codes(tmp_path, path, -0.5) == [510] * 4
    assert dc_codes(tmp_path, path, 0.5) == [513] * 4
    assert dc_codes(tmp_path, path, 255.5) == [768] * 4
    assert dc_codes(tmp_path, path, -255.5) == [255] * 4
    assert dc_codes(tmp_path, IDEAL, -255.5) == [256] * 4


def test_track_settling_leaves_its_error(tmp_path):
    # One percent of the step from the equalised common mode is left.
    tau = TRACK_NS * 1e-9 / math.log(100)
    path = parameter_file(tmp_path, track_time_constant=tau)
    assert dc_codes(tmp_path, path, 250.25) == [512 + math.floor(250.25 * 0.99)] * 4


@pytest.mark.parametrize("shift_high, shift_low", [(0.5 * LSB, 0.0), (0.0, -0.5 * LSB)])
def test_decision_shift_moves_only_its_own_side(tmp_path, shift_high, shift_low):
    # A raised trip after a high MSB moves the transition into 513 from
    # +1 to +1.5 LSB and leaves every code below midscale; a lowered trip
    # after a low MSB moves the transition into 511 from -1 to -1.5 LSB
    # and leaves every code above. The MSB decision itself does not move.
    path = parameter_file(tmp_path, decision_shift_high=shift_high, decision_shift_low=shift_low)
    inputs = (1.25, 0.25, -0.25, -1.25)
    ideal = [dc_codes(tmp_path, IDEAL, value)[0] for value in inputs]
    shifted = [dc_codes(tmp_path, path, value)[0] for value in inputs]
    assert ideal == [513, 512, 511, 510]
    if shift_high:
        assert shifted == [512, 512, 511, 510]
    else:
        assert shifted == [513, 512, 511, 511]


def test_noise_is_seeded_and_costs_its_share(tmp_path):
    sigma = 0.3e-3
    first = parameter_file(tmp_path, comparator_noise=sigma, noise_seed=11)
    simulation = build_icarus(tmp_path, first)
    records = []
    for name in ("a.txt", "b.txt"):
        assert run_icarus(simulation, tmp_path / name).returncode == 0
        records.append(codes_of(tmp_path / name))
    assert records[0] == records[1]
    figures = sndr.sndr_figures(sndr.read_codes(tmp_path / "a.txt", POINTS), BIN)
    quantisation = LSB ** 2 / 12
    expected = 60.96 - 10 * math.log10((quantisation + sigma ** 2) / quantisation)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)

    other = tmp_path / "other"
    other.mkdir()
    second = parameter_file(other, comparator_noise=sigma, noise_seed=12)
    assert run_icarus(build_icarus(other, second), other / "c.txt").returncode == 0
    assert codes_of(other / "c.txt") != records[0]


# ----------------------------------------------------------------------
# Tester trim search on the model
# ----------------------------------------------------------------------

TESTER_SOURCES = [ROOT / "rtl/brasa_sar.sv", ROOT / "model/brasa_model.sv", ROOT / "benches/logic/brasa_tester.sv",
                  ROOT / "benches/logic/brasa_model_tester_tb.sv"]


def procedure_trim_code(place, parameters):
    """Trim code that the transistor benches' tester procedure finds."""
    simulation = place / "tester.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(simulation), f'-DBRASA_PARAMETERS="{parameters}"',
                           *map(str, TESTER_SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([tool("vvp"), "-n", str(simulation)], capture_output=True, text=True, cwd=place)
    assert done.returncode == 0, done.stdout + done.stderr
    codes = [line.split("=")[1] for line in (place / "conversions.log").read_text().splitlines()
             if line.startswith("trim_code=")]
    assert len(codes) == 1
    return int(codes[0])


def task_trim_code(place, parameters):
    """Trim code that the model's own search task finds."""
    simulation = build_icarus(place, parameters)
    done = run_icarus(simulation, place / "codes.txt", "+search", "+bin=0", "+points=1")
    assert done.returncode == 0, done.stdout + done.stderr
    codes = [line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("trim_code =")]
    assert len(codes) == 1
    return int(codes[0])


@pytest.mark.parametrize("offset_mv, raise_mv, lower_mv, sign", [
    (10.1, 1.71, 1.65, 0),
    (-7.3, 1.71, 1.65, 1),
    (0.5, 1.71, 1.65, 0),
    (-0.5, 1.71, 1.65, 1),
    (-40.0, 1.71, 1.65, 1),
    (3.9, 0.9, 2.6, 0),
])
def test_trim_task_agrees_with_the_tester(tmp_path, offset_mv, raise_mv, lower_mv, sign):
    path = parameter_file(tmp_path, comparator_offset=offset_mv * 1e-3, trim_step_raise=raise_mv * 1e-3,
                          trim_step_lower=lower_mv * 1e-3)
    tester = tmp_path / "tester"
    tester.mkdir()
    found = task_trim_code(tmp_path, path)
    assert found == procedure_trim_code(tester, path)
    assert found >> 4 == sign

    # what is left is within one step of zero, or the span is used up
    step = raise_mv if sign else lower_mv
    shift = (1 if sign else -1) * (found & 15) * step
    assert abs(offset_mv + shift) <= step or found & 15 == 15
