#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_datasheet.py    Datasheet plots from a sign-off run
# ----------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"([A-Za-z_]\w*) = (-?[\d.]+(?:[eE][-+]?\d+)?)")
SAMPLE = re.compile(r"sample (\d+)")
TEMPERATURE = re.compile(r"temp=(-?\d+)")
STYLE = {"figure.dpi": 100, "font.size": 8, "axes.grid": True, "grid.alpha": 0.3}


class PlotError(Exception):
    """The run does not hold what a plot needs."""


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_values(path):
    """Rows of a run's spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no values file {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path}: header {header} is not that of a values file")
        rows = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise PlotError(f"{path}:{number}: {len(fields)} fields, not 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise PlotError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: value {fields[2]!r} is not finite")
            rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    return rows


def read_figures(path):
    """Figures that a bench printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no bench log {path}")
    return {match[1]: float(match[2]) for match in FIGURE.finditer(path.read_text())}


def of_row(rows, name):
    chosen = [row for row in rows if row[0] == name]
    if not chosen:
        raise PlotError(f"the run has no figure of row {name}")
    return chosen


def by_sample(rows, name):
    """Values of a row keyed by mismatch sample, each sample once."""
    found = {}
    for row in of_row(rows, name):
        match = SAMPLE.search(row[1])
        if not match:
            raise PlotError(f"row {name} at {row[1]!r} names no sample")
        if int(match[1]) in found:
            raise PlotError(f"row {name} holds sample {match[1]} twice")
        found[int(match[1])] = row[2]
    return found


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def trim_residue(values, label, out):
    """Offset of each mismatch sample before and after the 27 C trim, and
    after it at the ends of the temperature range."""
    before, after = by_sample(values, "offset_before_trim"), by_sample(values, "trim_offset")
    if set(before) != set(after):
        raise PlotError("the samples before and after trim differ")
    drift = {}
    for row in of_row(values, "offset_drift"):
        sample, temperature = SAMPLE.search(row[1]), TEMPERATURE.search(row[1])
        if not sample or not temperature:
            raise PlotError(f"drift row at {row[1]!r} names no sample or temperature")
        drift.setdefault(int(temperature[1]), {})[int(sample[1])] = row[2]
    samples = sorted(before)

    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=(4.2, 2.6))
        axes.axhspan(-1, 1, color="tab:green", alpha=0.12, label="after-trim limit, 1 LSB")
        axes.plot(samples, [before[sample] for sample in samples], "o", color="tab:gray", label="before trim, 27 C")
        axes.plot(samples, [after[sample] for sample in samples], "s", color="tab:blue", label="after trim, 27 C")
        for temperature, marker in zip(sorted(drift), ("v", "^")):
            points = sorted(drift[temperature].items())
            axes.plot([sample for sample, _ in points], [value for _, value in points], marker, fillstyle="none",
                      label=f"after trim, {temperature} C")
        axes.set_xticks(samples)
        axes.set_xlabel("mismatch sample")
        axes.set_ylabel("offset (LSB)")
        axes.set_title(f"Offset before and after trim ({label})", fontsize=7)
        axes.legend(fontsize=6, loc="best")
        figure.tight_layout()
        figure.savefig(out)
        plt.close(figure)


def power_split(figures, label, out, limit=12.0, stretch=6.0):
    """VDD and VREF power over whole conversions, against the rows."""
    for name in ("vdd_uw", "vref_uw", "total_uw"):
        if name not in figures:
            raise PlotError(f"the power run printed no {name}")
    if not math.isclose(figures["vdd_uw"] + figures["vref_uw"], figures["total_uw"], rel_tol=1e-3):
        raise PlotError("the power run's supply and reference do not add up to its total")

    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=(4.2, 1.8))
        axes.barh([0], [figures["vdd_uw"]], height=0.5, color="tab:blue", label=f"VDD {figures['vdd_uw']:.2f} uW")
        axes.barh([0], [figures["vref_uw"]], height=0.5, left=[figures["vdd_uw"]], color="tab:orange",
                  label=f"VREF {figures['vref_uw']:.2f} uW")
        axes.axvline(limit, color="tab:red", label=f"limit {limit:g} uW")
        axes.axvline(stretch, color="tab:red", linestyle="--", label=f"stretch {stretch:g} uW")
        axes.set_yticks([])
        axes.set_ylim(-0.4, 1.0)
        axes.set_xlim(0, limit * 1.1)
        axes.set_xlabel("power at 100 kS/s, tt (uW)")
        axes.set_title(f"Supply and reference power ({label})", fontsize=7)
        axes.legend(fontsize=6, loc="upper center", ncol=4)
        figure.tight_layout()
        figure.savefig(out)
        plt.close(figure)


CODES = 1024
SAMPLE_RATE = 100e3


def read_codes(path, points):
    """A system bench record: exactly points codes, one a line."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no record file {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip().isdigit() or int(line) >= CODES:
            raise PlotError(f"{path}:{number}: {line!r} is not a code")
        codes.append(int(line))
    if len(codes) != points:
        raise PlotError(f"{path} holds {len(codes)} codes, not {points}")
    return codes


def spectrum_dbfs(codes):
    """One-sided spectrum with no window, in dB against a full-scale sine,
    for a coherent record; bin 0 is left out."""
    import numpy

    values = numpy.array(codes, dtype=float)
    points = len(values)
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    power[1:-1] *= 2
    full_scale = (CODES / 2) ** 2 / 2 * points ** 2
    return 10 * numpy.log10(numpy.maximum(power[1:], 1e-30) / full_scale)


def sndr_spectrum(codes, signal_bin, label, out):
    """Spectrum of a coherent record with the tone's bin marked."""
    levels = spectrum_dbfs(codes)
    if int(levels.argmax()) + 1 != signal_bin:
        raise PlotError(f"the largest bin is {int(levels.argmax()) + 1}, not the tone's bin {signal_bin}")
    frequencies = [(index + 1) * SAMPLE_RATE / len(codes) / 1e3 for index in range(len(levels))]

    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=(4.2, 2.6))
        axes.plot(frequencies, levels, linewidth=0.5, color="tab:blue")
        axes.set_ylim(max(-140, float(levels.min()) - 5), 5)
        axes.set_xlim(0, SAMPLE_RATE / 2e3)
        axes.set_xlabel("frequency (kHz)")
        axes.set_ylabel("level (dBFS)")
        axes.set_title(f"Spectrum, {len(codes)} points, tone in bin {signal_bin} (model, {label})", fontsize=7)
        figure.tight_layout()
        figure.savefig(out)
        plt.close(figure)
    return levels


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a BRASA sign-off run")
    parser.add_argument("run", type=Path, help="a run folder holding spec/values.csv")
    parser.add_argument("--power-run", type=Path, help="run folder of the power bench, if not the same run")
    parser.add_argument("--label", required=True, help="the run's name on each plot")
    parser.add_argument("--power-label", help="the power run's name, if not the same run")
    parser.add_argument("--spectrum", type=Path, help="a system bench record of codes, one a line")
    parser.add_argument("--points", type=int, default=4096, help="codes in the record")
    parser.add_argument("--bin", type=int, default=409, help="bin of the record's tone")
    parser.add_argument("--spectrum-label", help="the system run's name")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        values = read_values(args.run / "spec/values.csv")
        power_run = args.power_run or args.run
        figures = read_figures(power_run / "spec/power/tt/post.log")
        args.out.mkdir(parents=True, exist_ok=True)
        trim_residue(values, args.label, args.out / "brasa_trim_residue.png")
        power_split(figures, args.power_label or args.label, args.out / "brasa_power_split.png")
        if args.spectrum:
            sndr_spectrum(read_codes(args.spectrum, args.points), args.bin, args.spectrum_label or args.label,
                          args.out / "brasa_spectrum.png")
    except PlotError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
