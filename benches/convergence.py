#!/usr/bin/env python3
# ----------------------------------------------------------------------
# convergence.py    Converter codes at tenfold tighter integration
# ----------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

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
    # The two stages run side by side, one ngspice each, so that the bench
    # takes the time of the tight stage alone.
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            bench_run = pool.submit(run_stage, "convergence", "bench", SETTINGS, stop="150u")
            tight_run = pool.submit(run_stage, "convergence", "tight", SETTINGS, stop="150u",
                                    options=TIGHT_OPTIONS, step_limit=TIGHT_STEP)
            (bench, _), (tight, _) = bench_run.result(), tight_run.result()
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
