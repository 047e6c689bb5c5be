# ----------------------------------------------------------------------
# test_plot_datasheet.py    Datasheet plots from recorded run figures
# ----------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet as plot  # noqa: E402

VALUES = ROOT / "tests/cases/datasheet_values.csv"
POWER_LOG = "codes: 640 640 640 640 640\nvdd_uw = 5.1\nvref_uw = 1.2\ntotal_uw = 6.3\nconversions = 4\n"


def run_folder(tmp_path, values=None, power=POWER_LOG):
    (tmp_path / "spec/power/tt").mkdir(parents=True)
    if values is None:
        shutil.copy(VALUES, tmp_path / "spec/values.csv")
    else:
        (tmp_path / "spec/values.csv").write_text(values)
    if power is not None:
        (tmp_path / "spec/power/tt/post.log").write_text(power)
    return tmp_path


def test_samples_keep_their_values():
    values = plot.read_values(VALUES)
    assert plot.by_sample(values, "offset_before_trim") == {1: 1.6, 2: -1.8, 3: -2.2}
    assert plot.by_sample(values, "trim_offset") == {1: 0.1, 2: -0.3, 3: -0.7}


def test_figures_read_from_a_bench_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(POWER_LOG + "offset = -1.5e-3\n")
    figures = plot.read_figures(path)
    assert figures["vdd_uw"] == 5.1 and figures["vref_uw"] == 1.2 and figures["offset"] == -1.5e-3


def test_plots_are_written_and_small(tmp_path):
    out = tmp_path / "doc"
    assert plot.main([str(run_folder(tmp_path / "run")), "--label", "test run", "--out", str(out)]) == 0
    for name in ("brasa_trim_residue.png", "brasa_power_split.png"):
        size = (out / name).stat().st_size
        assert 2_000 < size < 100_000, f"{name} is {size} bytes"


@pytest.mark.parametrize("values, words", [
    ("row,where,value\n", "not that of a values file"),
    ("row,where,value,unit,netlist\ntrim_offset,tt sample 1,oops,LSB,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ntrim_offset,tt sample 1,0.1,LSB\n", "4 fields, not 5"),
    ("row,where,value,unit,netlist\ntrim_offset,tt sample 1,nan,LSB,schematic\n", "not finite"),
])
def test_garbled_values_fail(tmp_path, values, words):
    path = tmp_path / "values.csv"
    path.write_text(values)
    with pytest.raises(plot.PlotError, match=words):
        plot.read_values(path)


def test_trim_plot_needs_every_row(tmp_path, capsys):
    values = "".join(line for line in VALUES.read_text().splitlines(keepends=True) if "offset_drift" not in line)
    assert plot.main([str(run_folder(tmp_path, values)), "--label", "x", "--out", str(tmp_path / "doc")]) == 1
    assert "no figure of row offset_drift" in capsys.readouterr().err


def test_sample_given_twice_fails():
    values = plot.read_values(VALUES) + [("trim_offset", "tt sample 2", 0.0, "LSB", "schematic")]
    with pytest.raises(plot.PlotError, match="sample 2 twice"):
        plot.by_sample(values, "trim_offset")


@pytest.mark.parametrize("power, words", [
    (None, "no bench log"),
    ("Error: 3 DONE edges, too few for 4 whole conversions\n", "printed no vdd_uw"),
    ("vdd_uw = 5.1\nvref_uw = 1.2\ntotal_uw = 12.6\n", "do not add up"),
])
def test_power_plot_needs_a_whole_power_run(tmp_path, capsys, power, words):
    assert plot.main([str(run_folder(tmp_path, power=power)), "--label", "x", "--out", str(tmp_path / "doc")]) == 1
    assert words in capsys.readouterr().err


def sine_codes(points=4096, signal_bin=409, amplitude=511.5 * 10 ** (-1 / 20)):
    return [round(511.5 + amplitude * math.sin(2 * math.pi * signal_bin * index / points)) for index in range(points)]


def test_spectrum_of_a_sine_at_minus_one_dbfs(tmp_path):
    levels = plot.sndr_spectrum(sine_codes(), 409, "test", tmp_path / "spectrum.png")
    assert levels[409 - 1] == pytest.approx(-1.0, abs=0.05)
    assert sorted(levels)[-2] < -60
    assert (tmp_path / "spectrum.png").stat().st_size < 100_000


def test_spectrum_refuses_a_tone_off_its_bin(tmp_path):
    with pytest.raises(plot.PlotError, match="largest bin is 410, not the tone's bin 409"):
        plot.sndr_spectrum(sine_codes(signal_bin=410), 409, "test", tmp_path / "spectrum.png")


@pytest.mark.parametrize("text, words", [("12\n1024\n", "'1024' is not a code"), ("12\n-3\n", "not a code"),
                                         ("12\n13\n", "holds 2 codes, not 4096")])
def test_garbled_record_fails(tmp_path, text, words):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(plot.PlotError, match=words):
        plot.read_codes(path, 4096)
