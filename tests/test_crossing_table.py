# ----------------------------------------------------------------------
# test_crossing_table.py    Crossing table from the runs' spec tables
# ----------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossing_table  # noqa: E402

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
CORNERS = {"Mean trim step": ["tt"]}


def table(folder, bench, crossing, rows):
    path = folder / f"{bench}.{crossing}" / "spec"
    path.mkdir(parents=True)
    (path / "table.md").write_text(HEAD + rows)


def row(words, worst, status):
    return f"| {words} | at most 1 | {worst} | V | here | {worst} | {worst} | {status} |\n"


def test_met_and_missed_rows_keep_their_figures(tmp_path):
    table(tmp_path, "frontend", "hot", row("Oxide", "0.99", "met on the schematic"))
    table(tmp_path, "frontend", "cold", row("Oxide", "1.02", "missed on the schematic"))
    lines, failures = crossing_table.collect(tmp_path, ["frontend"], ["hot", "cold"], CORNERS)
    assert lines[2] == "| frontend | hot | Oxide | 0.99 V | at most 1 | met on the schematic |"
    assert lines[3] == "| frontend | cold | Oxide | 1.02 V | at most 1 | missed on the schematic |"
    assert failures == 1


def test_a_row_held_at_fewer_corners_is_marked_and_not_counted(tmp_path):
    table(tmp_path, "comparator", "cold", row("Mean trim step", "0.4", "missed on the schematic"))
    lines, failures = crossing_table.collect(tmp_path, ["comparator"], ["cold"], CORNERS)
    assert lines[2].endswith("missed on the schematic (row held at tt only) |")
    assert failures == 0


def test_missing_and_garbled_runs_count_as_failed(tmp_path):
    table(tmp_path, "dac", "hot", "| Oxide | 0.99 |\n")
    lines, failures = crossing_table.collect(tmp_path, ["dac"], ["hot", "cold"], CORNERS)
    assert "failed" in lines[2] and "unreadable" in lines[2]
    assert "failed" in lines[3]
    assert failures == 2
