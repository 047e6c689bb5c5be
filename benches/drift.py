#!/usr/bin/env python3
# ----------------------------------------------------------------------
# drift.py    Offset at the row's temperature after a 27 C trim
# ----------------------------------------------------------------------

import os
import sys

from converter_stage import measure, run_stage

SEARCH, OFFSET = 2, 3
TRIM_TEMPERATURE = 27


def main():
    # A differential offset added at the input (volts, from --at
    # input_offset) drives the trim search towards the end of its span.
    added = {"input_offset": float(os.environ.get("SIGNOFF_INPUT_OFFSET", "0"))}
    try:
        records, trimmed_at = run_stage("offset drift", "search", {"bench_mode": SEARCH, "bench_argument": 0} | added,
                                        temperature=f"option temp={TRIM_TEMPERATURE}")
        code = measure.trim_code(records)
        records, run_at = run_stage("offset drift", "offset", {"bench_mode": OFFSET, "bench_argument": code} | added)
        wanted = float(os.environ["SIGNOFF_TEMP"])
        if abs(trimmed_at - TRIM_TEMPERATURE) > 0.01 or abs(run_at - wanted) > 0.01:
            raise measure.MeasureError(f"the stages ran at {trimmed_at:g} C and {run_at:g} C, not {TRIM_TEMPERATURE} C and {wanted:g} C")
        offset, spread = measure.offset_and_spread(records, "after")
    except measure.MeasureError as error:
        print(f"Error: {error}")
        return 1
    print(f"trim_code = {code}")
    print(f"temperature_trim = {trimmed_at:g}")
    print(f"temperature_run = {run_at:g}")
    print(f"offset_lsb = {offset:.6g}")
    print(f"offset_spread_lsb = {spread:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
