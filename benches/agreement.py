#!/usr/bin/env python3
# ----------------------------------------------------------------------
# agreement.py    Model against transistors on the telemetry inputs
# ----------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

from converter_stage import measure, run_stage
import system

TELEMETRY, OFFSET = 0, 3

# trim codes whose 511 to 512 transition is compared, 0 first
TRIMS = {"zero": 0, "raise": 31, "lower": 15}

TESTER_SOURCES = ["rtl/brasa_sar.sv", "model/brasa_model.sv", "benches/logic/brasa_tester.sv",
                  "benches/logic/brasa_model_tester_tb.sv"]


# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------

def transistor_offsets():
    """Transition of 511 to 512 on the converter at each compared trim code."""
    offsets = {}
    for name, code in TRIMS.items():
        records, _ = run_stage("agreement", f"offset_{name}", {"bench_mode": OFFSET, "bench_argument": code})
        offsets[name] = measure.offset_and_spread(records, "after")[0]
    return offsets


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def model_codes(place, parameters, inputs_lsb):
    """The model's codes for the given inputs, after its own trim search."""
    folder = place / "model_telemetry"
    folder.mkdir(exist_ok=True)
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{value!r}\n" for value in inputs_lsb))
    record, trim_code = system.run_model(folder, parameters, f"+inputs={inputs}")
    codes = [int(line) for line in record.read_text().split()]
    if len(codes) != len(inputs_lsb):
        raise system.BenchError(f"the model converted {len(codes)} of {len(inputs_lsb)} inputs")
    return codes, trim_code


def model_offset(place, parameters, name, code):
    """Transition of 511 to 512 on the model, found by the transistor
    benches' own tester procedure."""
    folder = place / f"model_offset_{name}"
    folder.mkdir(exist_ok=True)
    system.simulate_model(folder, "tester", parameters, TESTER_SOURCES,
                          compile_options=[f"-Pbrasa_model_tester_tb.MODE={OFFSET}",
                                           f"-Pbrasa_model_tester_tb.ARGUMENT={code}"])
    return measure.offset_and_spread(measure.read_records(folder / "conversions.log"), "after")[0]


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def largest_difference(transistor_codes, model_codes):
    if len(transistor_codes) != len(model_codes) or not transistor_codes:
        raise system.BenchError(f"{len(transistor_codes)} transistor codes against {len(model_codes)} model codes")
    return max(abs(first - second) for first, second in zip(transistor_codes, model_codes))


def trim_shifts(offsets):
    """Transition shift of the large raising and lowering codes, in LSB,
    each positive when it moves the way its sign bit says."""
    return offsets["raise"] - offsets["zero"], offsets["zero"] - offsets["lower"]


def main():
    try:
        place, header, netlist = system.environment()

        # The telemetry procedure on transistors takes longest, so it runs
        # beside the block circuits and the offset runs.
        with ThreadPoolExecutor(max_workers=2) as pool:
            telemetry_run = pool.submit(run_stage, "agreement", "telemetry",
                                        {"bench_mode": TELEMETRY, "bench_argument": 0}, "500u")

            def other_runs():
                made = system.model_parameters(place, header, netlist, workers=1)
                return made, transistor_offsets()

            (parameters, made_from), offsets = pool.submit(other_runs).result()
            records, _ = telemetry_run.result()

        telemetry = measure.of_phase(records, "telemetry")
        if len(telemetry) != 8:
            raise system.BenchError(f"{len(telemetry)} telemetry inputs on transistors, not 8")
        transistor_codes = [item.code for item in telemetry]
        codes, model_trim = model_codes(place, parameters, [item.input_lsb for item in telemetry])
        difference = largest_difference(transistor_codes, codes)
        transistor_telemetry = measure.telemetry(records)

        model_offsets = {name: model_offset(place, parameters, name, code) for name, code in TRIMS.items()}
        transistor_raise, transistor_lower = trim_shifts(offsets)
        model_raise, model_lower = trim_shifts(model_offsets)
    except (system.BenchError, measure.MeasureError) as error:
        print(f"Error: {error}")
        return 1

    print("inputs in LSB: " + " ".join(f"{item.input_lsb:g}" for item in telemetry))
    print("codes on transistors: " + " ".join(str(code) for code in transistor_codes))
    print("codes on the model: " + " ".join(str(code) for code in codes))
    print(f"trim_code_transistors = {measure.trim_code(records)}")
    print(f"trim_code_model = {model_trim}")
    print(f"gain_error_transistors_pct = {transistor_telemetry['gain_error_pct']:.6g}")
    print(f"charge_gain_error_model_pct = {made_from['gain_error_pct']:.6g}")
    print(f"decision_shift_high_model_mv = {made_from['decision_shift_high_mv']:.6g}")
    print(f"decision_shift_low_model_mv = {made_from['decision_shift_low_mv']:.6g}")
    print(f"raise_transistors_lsb = {transistor_raise:.6g}")
    print(f"raise_model_lsb = {model_raise:.6g}")
    print(f"lower_transistors_lsb = {transistor_lower:.6g}")
    print(f"lower_model_lsb = {model_lower:.6g}")
    print(f"trim_shift_diff_lsb = {max(abs(model_raise - transistor_raise), abs(model_lower - transistor_lower)):.6g}")
    print(f"max_code_diff_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
