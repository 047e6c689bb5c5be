#!/usr/bin/env python3
# ----------------------------------------------------------------------
# oxide_stress.py    Held and peak oxide stress of each device
# ----------------------------------------------------------------------

import argparse
import array
import math
import os
import sys
from collections import deque
from pathlib import Path

PREFIX = "s_"


class MeasureError(Exception):
    """The stress record cannot give the figure."""


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_raw(path):
    """Time and every stress vector of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no stress record {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields, names, reading = {}, [], False
    for line in header:
        if reading and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3:
                raise MeasureError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            continue
        reading = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            reading = True
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count")
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise MeasureError(f"{path}: {len(names)} names for {count} real variables")
    values = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes for {points} points of {count} variables")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    columns = {name: values[index::count] for index, name in enumerate(names)}
    if names[0] != "time":
        raise MeasureError(f"{path}: the scale is {names[0]}, not time")
    times = columns.pop("time")
    for name, column in columns.items():
        if not all(math.isfinite(value) for value in column):
            raise MeasureError(f"{path}: {name} is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return times, columns


def device_name(vector):
    """s_soft_mp1 is xsoft.MP1."""
    if not vector.startswith(PREFIX) or vector.count("_") < 2:
        raise MeasureError(f"stress vector {vector} is not named s_INSTANCE_DEVICE")
    instance, device = vector[len(PREFIX):].split("_", 1)
    return f"x{instance}.{device.upper()}"


# ----------------------------------------------------------------------
# Figures of one piecewise-linear record
# ----------------------------------------------------------------------

def interpolate(times, values, index, time):
    start, stop = times[index], times[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (time - start) / (stop - start)


def held_over(times, values, hold):
    """Greatest level that the record holds without a break for hold
    seconds, and where that stretch starts. The record is linear between
    its samples."""
    count = len(times)
    last = times[-1] - hold
    if hold <= 0 or last < times[0]:
        raise MeasureError(f"a record of {times[-1] - times[0]:.3g} s cannot hold for {hold:.3g} s")
    starts = [time for time in times if time <= last]
    ends = [time - hold for time in times if times[0] <= time - hold <= last]
    breaks = sorted(set(starts + ends + [last]))

    best, where = -math.inf, times[0]
    window = deque()
    first = 0           # first sample not yet dropped from the window
    upper = 0           # next sample to enter the window
    early = 0           # segment holding the window's start
    late = 0            # segment holding the window's end
    for begin, finish in zip(breaks, breaks[1:] + [breaks[-1]]):
        while upper < count and times[upper] <= begin + hold:
            while window and values[window[-1]] >= values[upper]:
                window.pop()
            window.append(upper)
            upper += 1
        while first < count and times[first] < finish:
            first += 1
        while window and window[0] < first:
            window.popleft()
        inner = values[window[0]] if window else math.inf
        while early < count - 2 and times[early + 1] <= begin:
            early += 1
        while late < count - 2 and times[late + 1] <= begin + hold:
            late += 1

        def held(time):
            return min(inner, interpolate(times, values, early, time),
                       interpolate(times, values, late, time + hold))

        candidates = [begin, finish]
        if finish > begin:
            rise = (interpolate(times, values, late, finish + hold) - interpolate(times, values, late, begin + hold))
            fall = (interpolate(times, values, early, finish) - interpolate(times, values, early, begin))
            gap = interpolate(times, values, early, begin) - interpolate(times, values, late, begin + hold)
            if rise - fall != 0:
                crossing = begin + gap / (rise - fall) * (finish - begin)
                if begin < crossing < finish:
                    candidates.append(crossing)
        for time in candidates:
            level = held(time)
            if level > best:
                best, where = level, time
    return best, where


def held_maximum(times, values, hold, floor=-math.inf):
    """held_over, on the stretches above floor only: exact wherever the
    result is above floor, and floor with no start where it is not."""
    if hold <= 0 or times[-1] - hold < times[0]:
        raise MeasureError(f"a record of {times[-1] - times[0]:.3g} s cannot hold for {hold:.3g} s")
    if floor == -math.inf:
        return held_over(times, values, hold)
    best, where = floor, None
    count, index = len(times), 0
    while index < count:
        if values[index] <= floor:
            index += 1
            continue
        stop = index
        while stop < count and values[stop] > floor:
            stop += 1
        first, last = max(index - 1, 0), min(stop, count - 1)
        if times[last] - times[first] >= hold and last > first:
            level, start = held_over(times[first:last + 1], values[first:last + 1], hold)
            if level > best:
                best, where = level, start
        index = stop
    return best, where


def time_above(times, values, level):
    """Seconds that the record spends above level."""
    total = 0.0
    for index in range(len(times) - 1):
        start, stop = values[index], values[index + 1]
        span = times[index + 1] - times[index]
        if start > level and stop > level:
            total += span
        elif start > level or stop > level:
            total += span * (max(start, stop) - level) / abs(stop - start)
    return total


# ----------------------------------------------------------------------
# Figures of the bench
# ----------------------------------------------------------------------

def figures(times, columns, supply, hold, resolution):
    """Each device's peak stress and its time above the supply by more
    than the resolution, as ratios of the supply, and its held stress
    wherever that could set the bench's figure (None elsewhere). Worst
    held first."""
    if supply <= 0:
        raise MeasureError(f"supply {supply} V")
    if not columns:
        raise MeasureError("the stress record holds no device")
    rows = {}
    for vector, values in columns.items():
        peak = max(range(len(values)), key=values.__getitem__)
        rows[vector] = {
            "device": device_name(vector),
            "held_ratio": None,
            "held_at_ns": None,
            "peak_ratio": values[peak] / supply,
            "peak_at_ns": times[peak] * 1e9,
            "above_ns": time_above(times, values, supply * (1 + resolution)) * 1e9,
        }

    # A device's held stress is at most its peak, so the devices are taken
    # in order of peak until no peak can beat the greatest held stress.
    best = -math.inf
    for vector in sorted(rows, key=lambda vector: (-rows[vector]["peak_ratio"], rows[vector]["device"])):
        row = rows[vector]
        if row["peak_ratio"] * supply <= best:
            break
        held, start = held_maximum(times, columns[vector], hold, best)
        if start is not None:
            best = held
            row["held_ratio"], row["held_at_ns"] = held / supply, start * 1e9

    def order(row):
        if row["held_ratio"] is None:
            return (1, -row["peak_ratio"], row["device"])
        return (0, -row["held_ratio"], row["device"])
    return sorted(rows.values(), key=order)


def rounded(value, resolution):
    digits = max(0, -math.floor(math.log10(resolution)))
    return round(value, digits), digits


def show(rows, resolution):
    ratio, digits = rounded(rows[0]["held_ratio"], resolution)
    for row in rows:
        held = "-" if row["held_ratio"] is None else f"{row['held_ratio']:.6f} from {row['held_at_ns']:.2f} ns"
        print(f"oxide {row['device']:<16} held {held}  peak {row['peak_ratio']:.6f} at {row['peak_at_ns']:.2f} ns"
              f"  above the supply {row['above_ns']:.3f} ns")
    print(f"oxide worst device: {rows[0]['device']}")
    print(f"oxide_max_ratio = {ratio:.{digits}f}")
    print(f"oxide_worst_time_ns = {rows[0]['held_at_ns']:.2f}")
    print(f"oxide_peak_ratio = {max(row['peak_ratio'] for row in rows):.6f}")
    print(f"oxide_above_ns = {max(row['above_ns'] for row in rows):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Oxide stress figures from a front-end bench's stress record")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--supply", type=float, default=None, help="nominal supply, V (default SIGNOFF_VDD)")
    parser.add_argument("--hold", type=float, required=True, help="hold, ns")
    parser.add_argument("--resolution", type=float, required=True, help="figure resolution, fraction of the supply")
    args = parser.parse_args(argv)
    try:
        supply = args.supply
        if supply is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasureError("no supply given and SIGNOFF_VDD is not set")
            supply = float(os.environ["SIGNOFF_VDD"])
        times, columns = read_raw(args.folder / "stress.raw")
        show(figures(times, columns, supply, args.hold * 1e-9, args.resolution), args.resolution)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
