# ----------------------------------------------------------------------
# test_oxide_stress.py    Held and peak stress of piecewise-linear records
# ----------------------------------------------------------------------

import array
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import oxide_stress as oxide  # noqa: E402

NS = 1e-9


def record(*points):
    """Times in ns and values of a piecewise-linear record."""
    return array.array("d", [time * NS for time, _ in points]), array.array("d", [value for _, value in points])


def write_raw(path, times, columns, points=None, flags="real"):
    names = ["time"] + list(columns)
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(times) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'notype'}" for index, name in enumerate(names)]
    values = array.array("d")
    for index, time in enumerate(times):
        values.append(time)
        values.extend(column[index] for column in columns.values())
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.tobytes())


# ----------------------------------------------------------------------
# Held maximum
# ----------------------------------------------------------------------

@pytest.mark.parametrize("hold, level", [(1, 1.0), (2, 1.0), (3, 0.5), (4, 0.0)])
def test_plateau_holds_its_top_for_its_length(hold, level):
    times, values = record((0, 0), (1, 0), (2, 1), (4, 1), (5, 0), (9, 0))
    held, start = oxide.held_maximum(times, values, hold * NS)
    assert held == pytest.approx(level, abs=1e-9)


@pytest.mark.parametrize("hold, level", [(0.5, 0.75), (1, 0.5), (1.5, 0.25)])
def test_triangle_holds_where_its_sides_are_one_hold_apart(hold, level):
    times, values = record((0, 0), (1, 1), (2, 0), (3, 0))
    held, start = oxide.held_maximum(times, values, hold * NS)
    assert held == pytest.approx(level, abs=1e-9)
    assert start == pytest.approx((1 - hold / 2) * NS, abs=1e-12)


@pytest.mark.parametrize("first, second", [((1.2, 0.5), (1.1, 2.0)), ((1.1, 2.0), (1.2, 0.5))])
def test_short_high_pulse_loses_to_long_lower_one_in_either_order(first, second):
    (height_a, length_a), (height_b, length_b) = first, second
    times, values = record((0, 0), (1, 0), (1.01, height_a), (1.01 + length_a, height_a), (1.02 + length_a, 0),
                           (5, 0), (5.01, height_b), (5.01 + length_b, height_b), (5.02 + length_b, 0), (9, 0))
    held, start = oxide.held_maximum(times, values, 1 * NS)
    assert held == pytest.approx(1.1, abs=1e-9)
    assert max(values) == pytest.approx(1.2)


@pytest.mark.parametrize("floor, level, found", [(0.3, 0.75, True), (0.8, 0.8, False)])
def test_floor_leaves_the_held_level_above_it_exact(floor, level, found):
    times, values = record((0, 0), (1, 1), (2, 0), (3, 0), (4, 0.6), (6, 0.6), (7, 0))
    held, start = oxide.held_maximum(times, values, 0.5 * NS, floor)
    assert held == pytest.approx(level, abs=1e-9)
    assert (start is not None) == found


def test_hold_longer_than_the_record_fails():
    times, values = record((0, 0), (1, 1))
    with pytest.raises(oxide.MeasureError):
        oxide.held_maximum(times, values, 2 * NS)


# ----------------------------------------------------------------------
# Time above a level
# ----------------------------------------------------------------------

def test_time_above_counts_the_crossings_exactly():
    times, values = record((0, 0), (1, 2), (2, 0), (3, 0), (4, 2), (6, 2), (7, 0))
    assert oxide.time_above(times, values, 1.0) == pytest.approx(4.0 * NS, abs=1e-15)


def test_time_above_is_zero_at_the_level_itself():
    times, values = record((0, 1), (5, 1))
    assert oxide.time_above(times, values, 1.0) == 0.0


# ----------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("long_name, short_name", [("s_soft_mp5", "s_stiff_mn9"), ("s_stiff_mn9", "s_soft_mp5")])
def test_worst_device_is_the_one_with_the_greatest_held_stress(long_name, short_name):
    grid = (0, 2, 2.01, 4.01, 4.02, 6, 6.01, 6.31, 6.32, 9)
    times, long_pulse = record(*zip(grid, (1.8, 1.8, 1.89, 1.89, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8)))
    _, short_pulse = record(*zip(grid, (1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 2.0, 2.0, 1.8, 1.8)))
    rows = oxide.figures(times, {long_name: long_pulse, short_name: short_pulse}, 1.8, 1 * NS, 1e-4)
    assert rows[0]["device"] == oxide.device_name(long_name)
    assert rows[0]["held_ratio"] == pytest.approx(1.05, abs=1e-9)
    assert rows[0]["above_ns"] == pytest.approx(2.0, abs=0.02)
    short = next(row for row in rows if row["device"] == oxide.device_name(short_name))
    assert short["peak_ratio"] == pytest.approx(2.0 / 1.8, abs=1e-9)
    assert short["held_ratio"] == pytest.approx(1.0, abs=1e-9)


def test_raw_file_round_trip_and_printed_figures(tmp_path, capsys):
    times, values = record((0, 1.8), (2, 1.8), (2.01, 1.89), (4.01, 1.89), (4.02, 1.8), (9, 1.8))
    write_raw(tmp_path / "stress.raw", times, {"s_soft_mp5": values})
    assert oxide.main([str(tmp_path), "--supply", "1.8", "--hold", "1", "--resolution", "1e-4"]) == 0
    output = capsys.readouterr().out
    assert "oxide_max_ratio = 1.0500" in output
    assert "oxide worst device: xsoft.MP5" in output


def test_missing_record_fails(tmp_path):
    assert oxide.main([str(tmp_path), "--supply", "1.8", "--hold", "1", "--resolution", "1e-4"]) == 1


def test_truncated_record_fails(tmp_path):
    times, values = record((0, 1.8), (9, 1.8))
    write_raw(tmp_path / "stress.raw", times, {"s_soft_mp5": values}, points=3)
    assert oxide.main([str(tmp_path), "--supply", "1.8", "--hold", "1", "--resolution", "1e-4"]) == 1


def test_unfinite_value_fails(tmp_path):
    times, values = record((0, 1.8), (5, float("nan")), (9, 1.8))
    write_raw(tmp_path / "stress.raw", times, {"s_soft_mp5": values})
    assert oxide.main([str(tmp_path), "--supply", "1.8", "--hold", "1", "--resolution", "1e-4"]) == 1


def test_vector_without_a_device_name_fails(tmp_path):
    times, values = record((0, 1.8), (9, 1.8))
    write_raw(tmp_path / "stress.raw", times, {"stress": values})
    assert oxide.main([str(tmp_path), "--supply", "1.8", "--hold", "1", "--resolution", "1e-4"]) == 1


def test_no_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    times, values = record((0, 1.8), (9, 1.8))
    write_raw(tmp_path / "stress.raw", times, {"s_soft_mp5": values})
    assert oxide.main([str(tmp_path), "--hold", "1", "--resolution", "1e-4"]) == 1
