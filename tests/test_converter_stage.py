# ----------------------------------------------------------------------
# test_converter_stage.py    Simulator error lines void a stage
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import converter_stage as stage  # noqa: E402

CASES = ROOT / "tests" / "cases"
STANDINS = ROOT / "tests" / "standins"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------
# Log scan
# ----------------------------------------------------------------------

def test_clean_stage_log_passes():
    assert stage.simulator_errors(case("stage_clean.stdout") + case("stage_clean.stderr")) == []


def test_time_reversal_is_found_in_each_stream():
    assert stage.simulator_errors(case("stage_time_reversal.stdout")) == [
        "Instance: a.xconverter.acontrol   Message: XSPICE time is behind vtime:"]
    assert stage.simulator_errors(case("stage_time_reversal.stderr")) == [
        "Error: time reversal (4.650279e-06->4.65020214e-06) in Icarus Shim VPI!"]


@pytest.mark.parametrize("line", [
    "Error: no such vector v(top)",
    "ERROR: no entry function in ivlng.so",
    "error: unknown subckt: brasa_cdac",
    "Error on line 12 : xheld top_held vref 0",
    "Fatal error in the simulator",
    " Reference value :  4.28628e-06Error: time reversal (4.65e-06->4.64e-06) in Icarus Shim VPI!",
    "Warning simulated event is in the past:",
    "WARNING: output scheduled with impossible delay (-1e-10) at 4.6e-06.",
    "doAnalyses: TRAN:  Timestep too small; time = 2.18e-06, timestep = 1.25e-20: trouble with node \"vdd\"",
    "run simulation(s) aborted",
    "This VVP simulation has already run and can not be reused",
])
def test_error_lines(line):
    assert stage.simulator_errors(f"Note: before\n{line}\nNote: after\n") == [line.strip()]


@pytest.mark.parametrize("line", [
    "Warning: Eta0 = -0.0261666 is negative.",
    "Reducing trtol to 1 for xspice 'A' devices",
    "Note: Truncation error correction, charge based, is selected",
    "error_lsb = 0.15",
    "phase=startup_high trim=0 input=30176 code=991 time=34145.0",
])
def test_ordinary_lines(line):
    assert stage.simulator_errors(line) == []


# ----------------------------------------------------------------------
# Stage runner on a recorded run
# ----------------------------------------------------------------------

@pytest.fixture
def recorded_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(STANDINS), prepend=os.pathsep)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("STANDIN_RECORDS", str(CASES / "stage_clean.conversions"))

    def replay(stdout, stderr):
        monkeypatch.setenv("STANDIN_STDOUT", str(CASES / stdout))
        monkeypatch.setenv("STANDIN_STDERR", str(CASES / stderr))
        return stage.run_stage("start-up", "high", {"bench_mode": 5}, stop="100u")
    return replay


def test_clean_run_returns_its_records(recorded_run):
    records, temperature = recorded_run("stage_clean.stdout", "stage_clean.stderr")
    assert [item.code for item in records.conversions] == [991] * 4
    assert temperature == 125


@pytest.mark.parametrize("stdout, stderr, count", [
    ("stage_time_reversal.stdout", "stage_clean.stderr", 1),
    ("stage_clean.stdout", "stage_time_reversal.stderr", 1),
    ("stage_time_reversal.stdout", "stage_time_reversal.stderr", 2),
])
def test_error_in_either_stream_voids_the_stage(recorded_run, stdout, stderr, count):
    with pytest.raises(stage.measure.MeasureError, match=f"logged {count} simulator errors"):
        recorded_run(stdout, stderr)
