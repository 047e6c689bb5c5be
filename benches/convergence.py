#!/usr/bin/env python3
# ----------------------------------------------------------------------
# convergence.py    Converter codes at tenfold tighter integration
# ----------------------------------------------------------------------

import sys

from converter_stage import measure, run_stage

CONVERGE = 6

# The slowest decisions come at 0.7 V input common mode, where the PMOS
# input pair has the least gate drive.
SETTINGS = {"bench_mode": CONVERGE, "bench_argument": 0, "input_common": 0.7}

# tenfold the bench's reltol and a maximum step a tenth of the 10 ns
# that the converter benches take from their print step
TIGHT_OPTIONS = "option reltol=1e-5"
TIGHT_STEP = "1n"


def main():
    try:
        bench, _ = run_stage("convergence", "bench", SETTINGS, stop="150u")
        tight, _ = run_stage("convergence", "tight", SETTINGS, stop="150u", options=TIGHT_OPTIONS,
                             step_limit=TIGHT_STEP)
        changes = measure.code_changes(bench, tight, "converge")
    except measure.MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, records in (("bench", bench), ("tight", tight)):
        print(f"codes at {name} settings: " + " ".join(str(item.code) for item in measure.of_phase(records, "converge")))
    print(f"code_changes = {changes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
