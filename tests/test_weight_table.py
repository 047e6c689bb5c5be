# ----------------------------------------------------------------------
# test_weight_table.py    Weight error table from sample logs
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import weight_table  # noqa: E402


def write_sample(runs, seed, shift, drop=None, garble=None):
    folder = runs / f"tt_sample_{seed}"
    folder.mkdir(parents=True)
    lines = ["unit_ff = 8.0e+00"]
    for index, name in enumerate(weight_table.FIGURES[:-1]):
        lines.append(f"{name} = {shift * (index - 8) / 1000:.6e}")
    lines.append(f"weight_error_lsb = {abs(shift) * 8 / 1000:.6e}")
    lines = [line for line in lines if not (drop and line.startswith(f"{drop} "))]
    if garble:
        lines = [f"{garble} = nonsense" if line.startswith(f"{garble} ") else line for line in lines]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_table_holds_each_sample_in_seed_order(tmp_path):
    for seed, shift in ((10, 3.0), (2, -1.0)):
        write_sample(tmp_path, seed, shift)
    rows = weight_table.table(tmp_path).splitlines()
    assert rows[0] == "| Capacitor | seed 2 | seed 10 |"
    assert rows[2] == "| B8A | +0.0080 | -0.0240 |"
    assert rows[18] == "| B0 | -0.0080 | +0.0240 |"
    assert rows[19] == "| worst | 0.0080 | 0.0240 |"


@pytest.mark.parametrize("drop, garble, words", [
    ("weight_error_b4a_lsb", None, "lacks weight_error_b4a_lsb"),
    ("weight_error_lsb", None, "lacks weight_error_lsb"),
    (None, "weight_error_b0_lsb", "as nonsense"),
])
def test_damaged_sample_fails(tmp_path, drop, garble, words):
    write_sample(tmp_path, 1, 1.0)
    write_sample(tmp_path, 2, 1.0, drop=drop, garble=garble)
    with pytest.raises(weight_table.TableError, match=words):
        weight_table.table(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(weight_table.TableError, match="no sample runs"):
        weight_table.table(tmp_path)
