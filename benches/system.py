#!/usr/bin/env python3
# ----------------------------------------------------------------------
# system.py    Model SNDR from this corner's block runs
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from converter_stage import simulator_errors

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import sndr  # noqa: E402

VREF = 1.2
LSB = 2 * VREF / 1024
TRACK_TIME = 2 / 1.4e6
POINTS, BIN, LEVEL_DB = 4096, 409, -1.0
NOISE_SEED = 1

NETS = [f"b{bit}{half}" for bit in range(8, 0, -1) for half in "ab"]
MODEL_SOURCES = ["rtl/brasa_sar.sv", "model/brasa_model.sv", "benches/logic/brasa_system_tb.sv"]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class BenchError(Exception):
    """A block run or the model run cannot give its figures."""


# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------

def block_deck(name, header, netlist):
    """A block bench's deck on this corner's header and netlist, with its
    own includes made absolute, so that it runs in any folder."""
    source = ROOT / "benches" / f"{name}.sp"
    lines = source.read_text().splitlines()
    text = [f"BRASA system bench, {name} circuit", f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include:
            line = f".include {(source.parent / include[1]).resolve()}"
        text.append(line)
    return "\n".join(text) + "\n"


def run_block(name, place, header, netlist):
    """Run one block deck in its own folder and return what it printed."""
    folder = place / name
    folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(block_deck(name, header, netlist))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on the {name} circuit, see {folder}/{name}.log")
    errors = simulator_errors(done.stdout) + simulator_errors(done.stderr)
    if errors:
        raise BenchError(f"the {name} circuit logged {len(errors)} simulator errors, see {folder}/{name}.log: {errors[0]}")
    return done.stdout


def figures_of(text, names, what):
    """The named figures, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise BenchError(f"the {what} circuit printed {match[1]} twice")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the {what} circuit printed no {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"the {what} circuit printed {name} = {value}")
    return found


# ----------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------

def array_capacitances(text):
    """Each switched capacitor of one side, from its charge into the held
    top plate over its own plate's swing, in farads."""
    names = ["q_unit", "b0_before", "b0_after"]
    for net in NETS:
        names += [f"q_{net}", f"before_{net}", f"after_{net}"]
    value = figures_of(text, names, "dac")
    capacitance = {}
    for net in NETS:
        swing = value[f"after_{net}"] - value[f"before_{net}"]
        if abs(swing) < VREF / 2:
            raise BenchError(f"{net} swung by {swing:g} V in the dac circuit")
        capacitance[net] = value[f"q_{net}"] / swing
    swing = value["b0_after"] - value["b0_before"]
    if abs(swing) < VREF / 2:
        raise BenchError(f"b0 swung by {swing:g} V in the dac circuit")
    capacitance["b0"] = value["q_unit"] / swing
    for net, farads in capacitance.items():
        if farads <= 0:
            raise BenchError(f"{net} reads {farads:g} F in the dac circuit")
    return capacitance


MOVES = {"p": ["b8a", "b7a", "b6a"], "n": ["b8b", "b7b", "b6b"]}


def total_capacitance(text, capacitance):
    """Each side's whole top-plate capacitance, from the charge that the
    moving halves put on it over its step, and the mean of the two sides."""
    names = ["step_p", "step_n"] + [f"swing_{net}" for nets in MOVES.values() for net in nets]
    value = figures_of(text, names, "top_plate")
    totals = []
    for side, nets in MOVES.items():
        swings = [value[f"swing_{net}"] for net in nets]
        if any(abs(swing) < VREF / 2 for swing in swings):
            raise BenchError(f"a moving half of side {side} swung by less than {VREF / 2:g} V in the top_plate circuit")
        charge = sum(capacitance[net] * swing for net, swing in zip(nets, swings))
        step = value[f"step_{side}"]
        if step == 0 or charge / step <= 0:
            raise BenchError(f"top plate {side} stepped by {step:g} V against {charge:g} C from its moves")
        totals.append(charge / step)
    return sum(totals) / 2, totals


def comparator_trip(text):
    """Offset and mean trim steps of each sign, in top-plate volts."""
    value = figures_of(text, ["trip_m15", "trip_0", "trip_p15"], "comparator")
    raise_step = (value["trip_p15"] - value["trip_0"]) / 15
    lower_step = (value["trip_0"] - value["trip_m15"]) / 15
    if raise_step <= 0 or lower_step <= 0:
        raise BenchError(f"trim steps of {raise_step:g} V and {lower_step:g} V: TRIM[4] = 1 must raise the trip point")
    return value["trip_0"], raise_step, lower_step


def track_time_constant(text):
    """First-order time constant that leaves the sampling circuit's error
    of a full-scale step at the end of track."""
    error = figures_of(text, ["error_lsb"], "sampling")["error_lsb"] * LSB / (2 * VREF)
    if error <= 0:
        return 0.0
    if error >= 1:
        raise BenchError(f"the sampling circuit left {error:g} of its step")
    return TRACK_TIME / math.log(1 / error)


def comparator_noise(text):
    """Input noise in volts rms and the integration window in seconds."""
    value = figures_of(text, ["noise_uv", "window_ns"], "comparator_noise")
    if value["noise_uv"] <= 0:
        raise BenchError(f"the comparator noise reads {value['noise_uv']:g} uV")
    if value["window_ns"] <= 0:
        raise BenchError(f"the integration window reads {value['window_ns']:g} ns")
    return value["noise_uv"] * 1e-6, value["window_ns"] * 1e-9


LIFT_WINDOWS_NS = [1, 2, 4, 8, 16]


def reference_lift(text, window):
    """VREF's mean lift over the comparator's integration window, between
    the top_plate circuit's windows on a log scale of time."""
    value = figures_of(text, [f"vref_lift_{ns}" for ns in LIFT_WINDOWS_NS], "top_plate")
    window_ns = window * 1e9
    if not LIFT_WINDOWS_NS[0] <= window_ns <= LIFT_WINDOWS_NS[-1]:
        raise BenchError(f"the integration window of {window_ns:g} ns is outside the lift's 1 to 16 ns")
    for shorter, longer in zip(LIFT_WINDOWS_NS, LIFT_WINDOWS_NS[1:]):
        if window_ns <= longer:
            share = math.log(window_ns / shorter) / math.log(longer / shorter)
            return value[f"vref_lift_{shorter}"] + share * (value[f"vref_lift_{longer}"] - value[f"vref_lift_{shorter}"])
    raise BenchError("no lift window")


def decision_shifts(text):
    """Trip point of the decisions after a high and a low MSB, less the
    MSB decision's, in top-plate volts. The decision_bias circuit's
    brackets reach 0.375 LSB either side of the ideal transitions, so a
    shift beyond 0.5 LSB means that a bracket missed."""
    value = figures_of(text, ["trip_first", "shift_high", "shift_low", "bias_lsb"], "decision_bias")
    for name in ("shift_high", "shift_low"):
        if abs(value[name]) > 0.5 * LSB:
            raise BenchError(f"the decision_bias circuit reads {name} = {value[name]:g} V, beyond its bracket")
    return value["shift_high"], value["shift_low"], value["bias_lsb"]


def parameter_text(capacitance, total, track_tau, trip, noise, shifts):
    """The model's parameter file. The dummy takes the mean unit, since it
    is drawn as one, and the rest of the top-plate load is parasitic."""
    switched = sum(capacitance.values())
    dummy = switched / 511
    parasitic = total - switched - dummy
    if parasitic < -1e-6 * total:
        raise BenchError(f"the top plate holds {total:g} F, less than its {switched + dummy:g} F of units")
    parasitic = max(parasitic, 0.0)
    offset, raise_step, lower_step = trip
    lines = ["# BRASA model parameters from this corner's block runs", f"vref = {VREF!r}", "",
             "# dac circuit, extracted array, F"]
    lines += [f"capacitance_{net} = {capacitance[net]:.6e}" for net in NETS + ["b0"]]
    lines += [f"capacitance_dummy = {dummy:.6e}", "", "# top_plate circuit, F",
              f"capacitance_parasitic = {parasitic:.6e}", "", "# sampling circuit, s",
              f"track_time_constant = {track_tau:.6e}", "", "# comparator circuit, V",
              f"comparator_offset = {offset:.6e}", f"trim_step_raise = {raise_step:.6e}",
              f"trim_step_lower = {lower_step:.6e}", "", "# comparator_noise circuit, .noise estimate, V rms",
              f"comparator_noise = {noise:.6e}", f"noise_seed = {NOISE_SEED}", "",
              "# decision_bias circuit, trip point after a high and a low MSB less the MSB's, V",
              f"decision_shift_high = {shifts[0]:.6e}", f"decision_shift_low = {shifts[1]:.6e}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------

def simulate_model(place, name, parameters, sources, compile_options=(), run_options=()):
    """Compile sources around the model with its parameter file in Icarus,
    run them in place and return what the run printed. Any compiler
    message, a failed run or a line naming an error, a fatal or a warning
    fails."""
    simulation = place / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(simulation), f'-DBRASA_PARAMETERS="{parameters}"',
                           *compile_options, *(str(ROOT / source) for source in sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or done.stdout.strip() or done.stderr.strip():
        raise BenchError(f"iverilog: {(done.stdout + done.stderr).strip()}")
    done = subprocess.run(["vvp", "-n", str(simulation), *run_options], cwd=place, capture_output=True, text=True)
    (place / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model run failed, see {place}/model.log")
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"error|fatal|warning", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"the model run logged {errors[0]}")
    return done.stdout


def run_model(place, parameters, *plusargs):
    """Controller and model in Icarus: trim search at zero input, then the
    record. Returns the record's path and the trim code found."""
    record = place / "codes.txt"
    printed = simulate_model(place, "system", parameters, MODEL_SOURCES,
                             run_options=[f"+record={record}", "+search", *plusargs])
    codes = re.findall(r"^trim_code = (\d+)$", printed, re.MULTILINE)
    if len(codes) != 1:
        raise BenchError("the model run printed no single trim code")
    return record, int(codes[0])


# the longest block run first
BLOCKS = ["decision_bias", "comparator", "sampling", "dac", "top_plate", "comparator_noise"]


def model_parameters(place, header, netlist, workers=2):
    """Run every block circuit, write the model's parameter file in place
    and return its path and the figures that it was made from."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {name: pool.submit(run_block, name, place, header, netlist) for name in BLOCKS}
        printed = {name: run.result() for name, run in runs.items()}

    capacitance = array_capacitances(printed["dac"])
    total, sides = total_capacitance(printed["top_plate"], capacitance)
    track_tau = track_time_constant(printed["sampling"])
    trip = comparator_trip(printed["comparator"])
    noise, window = comparator_noise(printed["comparator_noise"])
    *shifts, bias = decision_shifts(printed["decision_bias"])
    parameters = place / "model.parameters"
    parameters.write_text(parameter_text(capacitance, total, track_tau, trip, noise, shifts))

    switched = sum(capacitance.values())
    unit = switched / 511
    weights = [capacitance[net] / unit - 2 ** (int(net[1]) - 1) for net in NETS] + [capacitance["b0"] / unit - 1]
    figures = {
        "total_top_pf": total * 1e12,
        "total_top_p_pf": sides[0] * 1e12,
        "total_top_n_pf": sides[1] * 1e12,
        "gain_error_pct": (total / switched - 1) * 100,
        "weight_error_lsb": max(abs(error) for error in weights),
        "track_tau_ns": track_tau * 1e9,
        "offset_mv": trip[0] * 1e3,
        "trim_raise_mv": trip[1] * 1e3,
        "trim_lower_mv": trip[2] * 1e3,
        "noise_uv": noise * 1e6,
        "window_ns": window * 1e9,
        "decision_shift_high_mv": shifts[0] * 1e3,
        "decision_shift_low_mv": shifts[1] * 1e3,
        "decision_bias_lsb": bias,
    }
    return parameters, figures


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def main():
    try:
        place, header, netlist = environment()
        parameters, figures = model_parameters(place, header, netlist)
        record, trim_code = run_model(place, parameters, f"+points={POINTS}", f"+bin={BIN}", f"+level_db={LEVEL_DB}")
        figures |= {"trim_code": trim_code} | sndr.sndr_figures(sndr.read_codes(record, POINTS), BIN)
    except (BenchError, sndr.RecordError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
