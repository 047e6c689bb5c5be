#!/usr/bin/env python3
# ----------------------------------------------------------------------
# startup.py    First conversion after a supply ramp from 0 V
# ----------------------------------------------------------------------

import sys

from converter_stage import measure, run_stage

STARTUP = 5

# Supplies ramp from 0 V between 2 and 12 us with reset held until 25.5 us,
# in the low half of the clock as the controller's release window asks.
# The input sits at the code 983 or code 40 input from the start, where
# neither the first nor the settled code can clip.
RAMP = {"bench_mode": STARTUP, "supply_start": 0, "reference_start": 0, "ramp_from": "2u", "ramp_to": "12u", "release": "25.5u"}


def main():
    try:
        worst = 0
        for stage, argument in (("high", 0), ("low", 1)):
            records, _ = run_stage("start-up", stage, RAMP | {"bench_argument": argument}, stop="100u")
            worst = max(worst, measure.startup(records, [f"startup_{stage}"]))
            print(f"first_code_{stage} = {records.conversions[0].code}")
            print(f"settled_code_{stage} = {records.conversions[-1].code}")
    except measure.MeasureError as error:
        print(f"Error: {error}")
        return 1
    print(f"error_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
