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

# tester argument that converts only the pair of inputs from N
PAIR = 16


def main():
    # The tight stage converts only the two inputs on either side of the
    # step into code 512 that the bench stage found, one of which lies
    # within 1/16 LSB of the transition, where the first decision is
    # closest. A converter whose offset puts that step outside the inputs
    # is checked at its first code step instead. A code that falls while
    # the input rises at the bench's settings is integration error as well,
    # since the converter is monotonic at these steps, so it counts as a
    # change.
    try:
        bench, _ = run_stage("convergence", "bench", SETTINGS, stop="150u")
        first = measure.code_step_into(bench, "converge", measure.MIDSCALE)
        if first is None:
            first = measure.code_step(bench, "converge")
        tight, _ = run_stage("convergence", "tight", SETTINGS | {"bench_argument": PAIR + first}, stop="60u",
                             options=TIGHT_OPTIONS, step_limit=TIGHT_STEP)
        moved = measure.code_changes(bench, tight, "converge")
        reversals = measure.code_reversals(bench, "converge")
    except measure.MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, records in (("bench", bench), ("tight", tight)):
        print(f"codes at {name} settings: " + " ".join(str(item.code) for item in measure.of_phase(records, "converge")))
    steps = measure.of_phase(bench, "converge")[first:first + 2]
    print(f"tight inputs from index {first}, codes {steps[0].code} and {steps[1].code} at bench settings")
    print(f"codes_moved = {moved}")
    print(f"code_reversals = {reversals}")
    print(f"code_changes = {moved + reversals}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
