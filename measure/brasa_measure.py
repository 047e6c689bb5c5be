#!/usr/bin/env python3
# ----------------------------------------------------------------------
# brasa_measure.py    Figures from converter bench records
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

UNITS_PER_LSB = 64
MIDSCALE = 512
LOW_CODE, HIGH_CODE = 40, 983
OFFSET_RESOLUTION_LSB = 1 / 16
CENTRE_RESOLUTION_LSB = 1 / 4

RECORD = re.compile(r"phase=(\w+) trim=(\d+) input=(-?\d+) code=(-?\d+) time=([\d.]+)")
TRIM = re.compile(r"trim_code=(\d+)")
END = re.compile(r"end conversions=(\d+)")
STOPPED = re.compile(r"error=(.*)")


class MeasureError(Exception):
    """The records cannot give the figure."""


@dataclass
class Conversion:
    phase: str
    trim: int
    input_lsb: float
    code: int
    time_ns: float


@dataclass
class Records:
    conversions: list
    trim_codes: list


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_records(path):
    """Every line must parse, no code may be unknown, and the log must end."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record file {path}")
    conversions, trim_codes, ended = [], [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if match := RECORD.fullmatch(line):
            phase, trim, units, code, time = match.groups()
            if int(code) < 0 or int(code) > 1023:
                raise MeasureError(f"{path}:{number}: code {code} is unknown or out of range")
            conversions.append(Conversion(phase, int(trim), int(units) / UNITS_PER_LSB, int(code), float(time)))
        elif match := TRIM.fullmatch(line):
            trim_codes.append(int(match[1]))
        elif match := END.fullmatch(line):
            ended = int(match[1])
        elif match := STOPPED.fullmatch(line):
            raise MeasureError(f"{path}:{number}: the tester stopped: {match[1]}")
        else:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
    if ended is None:
        raise MeasureError(f"{path} has no end line: the run stopped before its procedure finished")
    counted = sum(conversion.phase != "discard" for conversion in conversions)
    if counted != ended:
        raise MeasureError(f"{path} holds {counted} conversions, its end line says {ended}")
    return Records(conversions, trim_codes)


def of_phase(records, *phases):
    chosen = [conversion for conversion in records.conversions if conversion.phase in phases]
    if not chosen:
        raise MeasureError(f"no conversion of phase {', '.join(phases)}")
    return chosen


# ----------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------

def transition_and_spread(conversions, target, resolution):
    """Input in LSB at which the code reaches target, and the width over
    which the codes disagree with a single transition there.

    Where the codes are monotonic this is the middle of the tightest
    bracket, which must be no wider than resolution, and the spread is 0.
    Where an input gave the target code or above while a higher input gave
    less, the transition is the middle of the span between the lowest input
    at or above and the highest input below, and the spread is that span."""
    below = [item.input_lsb for item in conversions if item.code < target]
    above = [item.input_lsb for item in conversions if item.code >= target]
    if not below or not above:
        raise MeasureError(f"the transition into code {target} is not bracketed")
    low, high = max(below), min(above)
    if low >= high:
        return (low + high) / 2, low - high
    if high - low > resolution + 1e-9:
        raise MeasureError(f"the transition into code {target} is bracketed only to {high - low:g} LSB")
    return (low + high) / 2, 0.0


def offset_and_spread(records, phase):
    """Differential input of the 511 to 512 transition, and the width over
    which the codes around it disagree."""
    return transition_and_spread(of_phase(records, phase), MIDSCALE, OFFSET_RESOLUTION_LSB)


# ----------------------------------------------------------------------
# Telemetry
# ----------------------------------------------------------------------

def code_centre(conversions, code):
    """Middle of the code's two transitions, and the larger spread of the two."""
    (first, first_spread), (second, second_spread) = (
        transition_and_spread(conversions, edge, CENTRE_RESOLUTION_LSB) for edge in (code, code + 1))
    return (first + second) / 2, max(first_spread, second_spread)


def telemetry(records):
    """Error of each telemetry input from the line through the two
    outermost code centres, and that line's slope against the ideal."""
    edges = of_phase(records, "edge")
    (low_centre, low_spread), (high_centre, high_spread) = code_centre(edges, LOW_CODE), code_centre(edges, HIGH_CODE)
    if high_centre <= low_centre:
        raise MeasureError("the outermost code centres are in the wrong order")
    slope = (HIGH_CODE - LOW_CODE) / (high_centre - low_centre)
    inputs = of_phase(records, "telemetry")
    if len(inputs) != 8:
        raise MeasureError(f"{len(inputs)} telemetry inputs, not 8")
    errors = [item.code - (LOW_CODE + (item.input_lsb - low_centre) * slope) for item in inputs]
    figures = {
        "error_lsb": max(abs(error) for error in errors),
        "gain_error_pct": (slope - 1) * 100,
        "inputs": len(inputs),
        "edge_spread_lsb": max(low_spread, high_spread),
    }
    for name, wanted in (("over", 1023), ("under", 0)):
        figures[f"{name}_code"] = of_phase(records, name)[-1].code
    figures["overrange_ok"] = int(figures["over_code"] == 1023 and figures["under_code"] == 0)
    return figures


# ----------------------------------------------------------------------
# Trim and start-up
# ----------------------------------------------------------------------

def trim_figures(records):
    if len(records.trim_codes) != 1:
        raise MeasureError(f"{len(records.trim_codes)} trim searches in the records, not 1")
    before, before_spread = offset_and_spread(records, "before")
    after, after_spread = offset_and_spread(records, "after")
    return {"offset_before_lsb": before, "offset_after_lsb": after, "trim_code": records.trim_codes[0],
            "offset_spread_lsb": max(before_spread, after_spread)}


def trim_code(records):
    if len(records.trim_codes) != 1:
        raise MeasureError(f"{len(records.trim_codes)} trim searches in the records, not 1")
    return records.trim_codes[0]


def startup(records, phases, settled_after=3):
    """Greatest difference between the first code after power-up and the
    code that the same input settles to."""
    worst = 0
    for phase in phases:
        codes = [item.code for item in of_phase(records, phase)]
        if len(codes) <= settled_after:
            raise MeasureError(f"phase {phase} has {len(codes)} conversions, fewer than {settled_after + 1}")
        worst = max(worst, abs(codes[0] - codes[settled_after]))
    return worst


# ----------------------------------------------------------------------
# Convergence
# ----------------------------------------------------------------------

def code_step(records, phase):
    """Index of the first conversion of the phase whose code differs from
    the next one's, in the order converted."""
    codes = [item.code for item in of_phase(records, phase)]
    for index in range(len(codes) - 1):
        if codes[index + 1] != codes[index]:
            return index
    raise MeasureError(f"the {phase} codes never change")


def code_step_into(records, phase, target):
    """Index of the last conversion of the phase below target before the
    first one at or above it, in the order converted, or None where the
    codes never rise through target."""
    codes = [item.code for item in of_phase(records, phase)]
    for index in range(len(codes) - 1):
        if codes[index] < target <= codes[index + 1]:
            return index
    return None


def code_reversals(records, phase):
    """Number of conversions of the phase whose code is below the code
    before it, in the order converted."""
    codes = [item.code for item in of_phase(records, phase)]
    return sum(later < earlier for earlier, later in zip(codes, codes[1:]))


def code_changes(first, second, phase):
    """Number of the second run's inputs of the phase whose codes differ
    from the first run's at the same input. The second run may convert a
    part of the first run's inputs, in the same order."""
    ones, others = of_phase(first, phase), of_phase(second, phase)
    inputs = [item.input_lsb for item in ones]
    chosen = [item.input_lsb for item in others]
    start = inputs.index(chosen[0]) if chosen[0] in inputs else -1
    if start < 0 or inputs[start:start + len(chosen)] != chosen:
        raise MeasureError(f"the second run converted {phase} inputs that the first did not")
    return sum(one.code != other.code for one, other in zip(ones[start:], others))


# ----------------------------------------------------------------------
# Code widths
# ----------------------------------------------------------------------

# transitions that the tester's width search finds, by its argument bit 0
WIDTH_TARGETS = {"midscale": [510, 511, 512, 513, 514], "quarter": [255, 256, 257, 767, 768, 769]}
WIDTH_RESOLUTION_LSB = 1 / 16


def monotonic(conversions):
    """Fail where a higher input gave a lower code, or one input two codes."""
    ordered = sorted(conversions, key=lambda item: (item.input_lsb, item.code))
    for lower, higher in zip(ordered, ordered[1:]):
        if higher.code < lower.code or (higher.input_lsb == lower.input_lsb and higher.code != lower.code):
            raise MeasureError(f"non-monotonic codes: {lower.code} at {lower.input_lsb:g} LSB, "
                               f"{higher.code} at {higher.input_lsb:g} LSB")


def transitions(conversions, targets, resolution=WIDTH_RESOLUTION_LSB):
    """Input in LSB at which the code first reaches each target, the middle
    of its tightest bracket, from codes that must be monotonic."""
    if not conversions:
        raise MeasureError("no conversions to place transitions")
    monotonic(conversions)
    found = {}
    for target in targets:
        below = [item.input_lsb for item in conversions if item.code < target]
        above = [item.input_lsb for item in conversions if item.code >= target]
        if not below or not above:
            raise MeasureError(f"the transition into code {target} is not bracketed")
        low, high = max(below), min(above)
        if high - low > resolution + 1e-9:
            raise MeasureError(f"the transition into code {target} is bracketed only to {high - low:g} LSB")
        found[target] = (low + high) / 2
    return found


def code_widths(found):
    """Width in LSB of every code whose transitions in and out were found."""
    widths = {code: found[code + 1] - found[code] for code in sorted(found) if code + 1 in found}
    if not widths:
        raise MeasureError("no code has both of its transitions")
    return widths


def narrowest(widths):
    code = min(widths, key=widths.get)
    return code, widths[code]


def widest(widths):
    code = max(widths, key=widths.get)
    return code, widths[code]


def width_difference(first, second):
    """Largest magnitude of a code's width difference between two sets of
    widths of the same codes."""
    if not first or sorted(first) != sorted(second):
        raise MeasureError(f"widths of codes {sorted(first)} against codes {sorted(second)}")
    return max(abs(first[code] - second[code]) for code in first)


# ----------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------

def read_columns(path, columns):
    """ngspice wrdata: time and value pairs, one line a time point."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(words)} numbers, not {2 * columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append((values[0], *values[1::2]))
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    return rows


def average_power_uw(rows, start, stop):
    """Mean of the sum of v * i delivered by each supply between start and
    stop (seconds), by the trapezoid rule. Each row is time, then a voltage
    and the current into the circuit for every supply."""
    if not stop > start:
        raise MeasureError("the power window is empty or reversed")
    if rows[0][0] > start or rows[-1][0] < stop:
        raise MeasureError(f"the waveform spans {rows[0][0]:g} to {rows[-1][0]:g} s, not the window {start:g} to {stop:g} s")

    def power(row):
        return sum(volts * amps for volts, amps in zip(row[1::2], row[2::2]))

    def at(time):
        for left, right in zip(rows, rows[1:]):
            if left[0] <= time <= right[0]:
                share = 0 if right[0] == left[0] else (time - left[0]) / (right[0] - left[0])
                return (left[0] + share * (right[0] - left[0]), power(left) + share * (power(right) - power(left)))
        raise MeasureError(f"time {time:g} s is outside the waveform")

    points = [at(start)] + [(row[0], power(row)) for row in rows if start < row[0] < stop] + [at(stop)]
    energy = sum((right[0] - left[0]) * (left[1] + right[1]) / 2 for left, right in zip(points, points[1:]))
    return energy / (stop - start) * 1e6


CONVERSION_S = 14 / 1.4e6
PERIOD_TOLERANCE = 0.01


def rising_edges(times, values, thresholds):
    """Times at which values rise through thresholds, interpolated."""
    edges = []
    points = list(zip(times, values, thresholds))
    for (time, value, level), (next_time, next_value, next_level) in zip(points, points[1:]):
        below, above = value - level, next_value - next_level
        if below < 0 <= above:
            edges.append(time + (next_time - time) * -below / (above - below))
    return edges


def done_edges(rows, conversions):
    """Rising DONE edges (at half the supply) that bound the first whole
    conversions after the one that follows reset, each 14 clock cycles
    long. Each row is time, VDD, its current, VREF, its current, DONE."""
    edges = rising_edges([row[0] for row in rows], [row[5] for row in rows], [row[1] / 2 for row in rows])
    if len(edges) < conversions + 1:
        raise MeasureError(f"{len(edges)} DONE edges, too few for {conversions} whole conversions")
    edges = edges[:conversions + 1]
    for left, right in zip(edges, edges[1:]):
        if abs((right - left) / CONVERSION_S - 1) > PERIOD_TOLERANCE:
            raise MeasureError(f"a conversion from {left:g} s took {right - left:g} s, not {CONVERSION_S:g} s")
    return edges


def power_split(rows, conversions):
    """Mean VDD and VREF power over whole conversions, microwatts."""
    edges = done_edges(rows, conversions)
    supply = [(row[0], row[1], row[2]) for row in rows]
    reference = [(row[0], row[3], row[4]) for row in rows]
    vdd_uw = average_power_uw(supply, edges[0], edges[-1])
    vref_uw = average_power_uw(reference, edges[0], edges[-1])
    return {"vdd_uw": vdd_uw, "vref_uw": vref_uw, "total_uw": vdd_uw + vref_uw, "conversions": conversions,
            "conversion_us": (edges[-1] - edges[0]) / conversions * 1e6}


def codes_at_done(rows, threshold):
    """DOUT in the middle of every DONE pulse. Each row is time, DONE,
    then DOUT[9] down to DOUT[0]."""
    times = [row[0] for row in rows]
    rises = rising_edges(times, [row[1] for row in rows], [threshold] * len(rows))
    falls = rising_edges(times, [-row[1] for row in rows], [-threshold] * len(rows))
    codes = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), None)
        if fall is None:
            break
        middle = min(rows, key=lambda row: abs(row[0] - (rise + fall) / 2))
        codes.append(sum(1 << (9 - index) for index, level in enumerate(middle[2:12]) if level > threshold))
    if not codes:
        raise MeasureError("DONE never made a whole pulse")
    return codes


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from a BRASA bench run folder")
    parser.add_argument("figure", choices=["telemetry", "trim", "trim_code", "offset", "startup", "power"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--conversions", type=int, default=4, help="power: whole conversions averaged")
    args = parser.parse_args(argv)
    try:
        if args.figure == "power":
            rows = read_columns(args.folder / "power.dat", 5)
            figures = power_split(rows, args.conversions)
            supply = sorted(row[1] for row in rows)[len(rows) // 2]
            codes = codes_at_done(read_columns(args.folder / "codes.dat", 11), supply / 2)
            print("codes: " + " ".join(map(str, codes)))
            show(figures | {"code": codes[-1], "code_spread": max(codes) - min(codes)})
            return 0
        records = read_records(args.folder / "conversions.log")
        if args.figure == "telemetry":
            show(telemetry(records))
        elif args.figure == "trim":
            show(trim_figures(records))
        elif args.figure == "trim_code":
            print(trim_code(records))
        elif args.figure == "offset":
            offset, spread = offset_and_spread(records, "after")
            show({"offset_lsb": offset, "offset_spread_lsb": spread})
        elif args.figure == "startup":
            phases = sorted({item.phase for item in records.conversions if item.phase.startswith("startup")})
            show({"error_lsb": startup(records, phases) if phases else startup(records, ["startup"])})
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
