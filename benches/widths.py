#!/usr/bin/env python3
# ----------------------------------------------------------------------
# widths.py    Code widths on transistors against the model
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

from converter_stage import measure, run_stage
import system

WIDTHS = 7
SETS = {"midscale": 0, "quarter": 1}
FINE = 16

TESTER_SOURCES = ["rtl/brasa_sar.sv", "model/brasa_model.sv", "benches/logic/brasa_tester.sv",
                  "benches/logic/brasa_model_tester_tb.sv"]

# simulated time for each transition searched, ample for the tester's
# 24 tries at 10 us a conversion only where guesses are poor
TIME_PER_TRANSITION_US = 120


# ----------------------------------------------------------------------
# Guesses
# ----------------------------------------------------------------------

def ideal_guesses(targets):
    """Transition into code c at (c - 512) LSB."""
    return [float(code - measure.MIDSCALE) for code in targets]


def write_guesses(folder, guesses_lsb):
    """One guess a line in input units. The model's transitions lie half
    a unit off the grid, and each is rounded up."""
    folder.mkdir(parents=True, exist_ok=True)
    units = [math.floor(value * measure.UNITS_PER_LSB + 0.5) for value in guesses_lsb]
    (folder / "guesses.txt").write_text("".join(f"{value}\n" for value in units))


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def noiseless(parameters, place):
    """The parameter file with the comparator noise at zero. The
    transistors make no noise in transient, and a noisy model would give
    codes that are not monotonic in the input."""
    lines = parameters.read_text().splitlines()
    changed = [index for index, line in enumerate(lines) if re.match(r"\s*comparator_noise\s*=", line)]
    if len(changed) != 1:
        raise system.BenchError(f"{parameters} gives comparator_noise {len(changed)} times, not once")
    lines[changed[0]] = "comparator_noise = 0.0"
    path = place / "model_noiseless.parameters"
    path.write_text("\n".join(lines) + "\n")
    return path


def model_transitions(place, parameters, chosen):
    """The tester's width search on the model from ideal guesses, to one
    input step."""
    folder = place / f"model_widths_{chosen}"
    targets = measure.WIDTH_TARGETS[chosen]
    write_guesses(folder, ideal_guesses(targets))
    system.simulate_model(folder, "tester", parameters, TESTER_SOURCES,
                          compile_options=[f"-Pbrasa_model_tester_tb.MODE={WIDTHS}",
                                           f"-Pbrasa_model_tester_tb.ARGUMENT={SETS[chosen] + FINE}"])
    records = measure.read_records(folder / "conversions.log")
    return measure.transitions(measure.of_phase(records, "width"), targets, 1 / measure.UNITS_PER_LSB)


# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------

def transistor_transitions(chosen, guesses):
    """The same search on the converter from the model's transitions, to
    1/16 LSB, and the number of conversions that it took."""
    stage = f"transistors_{chosen}"
    targets = measure.WIDTH_TARGETS[chosen]
    write_guesses(Path(os.environ["SIGNOFF_DIR"]) / stage, [guesses[code] for code in targets])
    stop = f"{TIME_PER_TRANSITION_US * len(targets) + 30}u"
    records, _ = run_stage("widths", stage, {"bench_mode": WIDTHS, "bench_argument": SETS[chosen]}, stop=stop)
    conversions = measure.of_phase(records, "width")
    return measure.transitions(conversions, targets), len(conversions)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Code widths on transistors against the model")
    parser.add_argument("--set", choices=list(SETS), default="midscale", dest="chosen")
    chosen = parser.parse_args(argv).chosen
    try:
        place, header, netlist = system.environment()
        parameters, _ = system.model_parameters(place, header, netlist, workers=1)
        model = model_transitions(place, noiseless(parameters, place), chosen)
        transistors, conversions = transistor_transitions(chosen, model)
        model_widths, transistor_widths = measure.code_widths(model), measure.code_widths(transistors)
        difference = measure.width_difference(transistor_widths, model_widths)
        narrowest, widest = measure.narrowest(transistor_widths), measure.widest(transistor_widths)
    except (system.BenchError, measure.MeasureError) as error:
        print(f"Error: {error}")
        return 1

    print("code  transistors_lsb  model_lsb")
    for code in transistor_widths:
        print(f"{code:4d}  {transistor_widths[code]:15.4f}  {model_widths[code]:9.4f}")
    print("transitions on transistors, LSB: " + " ".join(f"{code}:{value:g}" for code, value in transistors.items()))
    print("transitions on the model, LSB: " + " ".join(f"{code}:{value:g}" for code, value in model.items()))
    print(f"narrowest_code = {narrowest[0]}")
    print(f"narrowest_lsb = {narrowest[1]:.6g}")
    print(f"widest_code = {widest[0]}")
    print(f"widest_lsb = {widest[1]:.6g}")
    print(f"width_diff_lsb = {difference:.6g}")
    print(f"conversions = {conversions}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
