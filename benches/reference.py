#!/usr/bin/env python3
# ----------------------------------------------------------------------
# reference.py    VREF lift over the comparator's integration window
# ----------------------------------------------------------------------

import sys

import system


def main():
    try:
        place, header, netlist = system.environment()
        printed = {name: system.run_block(name, place, header, netlist) for name in ("top_plate", "comparator_noise")}
        _, window = system.comparator_noise(printed["comparator_noise"])
        lift = system.reference_lift(printed["top_plate"], window)
    except system.BenchError as error:
        print(f"Error: {error}")
        return 1
    print(f"window_ns = {window * 1e9:.6g}")
    print(f"reference_lift_mv = {lift * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
