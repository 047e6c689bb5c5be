# ----------------------------------------------------------------------
# test_logic_sim.py    Figures of the controller benches from their logs
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_sim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------
# Recorded logs
# ----------------------------------------------------------------------

def test_clean_reset_log_gives_zero():
    assert logic_sim.figure("unknown_outputs", case("reset_clean.stdout")) == 0


def test_unknown_dout_is_counted():
    assert logic_sim.figure("unknown_outputs", case("reset_unknown_dout.stdout")) == 25523


def test_error_line_voids_a_zero():
    with pytest.raises(logic_sim.BenchError, match="error lines"):
        logic_sim.figure("unknown_outputs", case("logic_error_line.stdout"))


def test_error_on_stderr_voids_the_run():
    with pytest.raises(logic_sim.BenchError):
        logic_sim.figure("unknown_outputs", case("reset_clean.stdout"), "VVP warning: bad vector\n")


# ----------------------------------------------------------------------
# Missing or garbled figures
# ----------------------------------------------------------------------

def test_garbled_figure_fails():
    with pytest.raises(logic_sim.BenchError, match="lines of unknown_outputs"):
        logic_sim.figure("unknown_outputs", case("reset_garbled.stdout"))


@pytest.mark.parametrize("text", ["", "reset cases 115\n", "unknown_outputs = 0.5\n", "unknown_outputs = -1\n"])
def test_missing_or_wrong_figure_fails(text):
    with pytest.raises(logic_sim.BenchError):
        logic_sim.figure("unknown_outputs", text)


def test_two_figures_fail():
    with pytest.raises(logic_sim.BenchError, match="2 lines"):
        logic_sim.figure("failures", "failures = 0\nfailures = 3\n")


def test_other_figure_name_is_not_taken():
    with pytest.raises(logic_sim.BenchError):
        logic_sim.figure("failures", case("reset_clean.stdout"))


# ----------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------

def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(logic_sim.BENCHES, "reset", (["rtl/nosuch.sv"], "unknown_outputs"))
    with pytest.raises(logic_sim.BenchError, match="missing"):
        logic_sim.run("reset", tmp_path)


def test_reset_bench_runs_clean(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_sim.py"), "reset"],
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip() == "unknown_outputs = 0"
