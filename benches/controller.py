#!/usr/bin/env python3
# ----------------------------------------------------------------------
# controller.py    Flow's controller on transistors against its RTL
# ----------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

from converter_stage import ROOT, simulator_errors

sys.path.insert(0, str(ROOT / "measure"))

import controller_check as check  # noqa: E402
import oxide_stress  # noqa: E402

CONTROLLER = ROOT / "build" / "power" / "brasa_sar.spice"
FLOW_NETLIST = ROOT / "build" / "flow" / "brasa_sar.v"
CORE = ROOT / "spice" / "brasa_core.spice"
RTL = [ROOT / "rtl" / "brasa_sar.sv", ROOT / "benches" / "logic" / "controller_samples.sv"]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT = "sky130_fd_sc_hd__"
CLOCK_BUFFER = KIT + "clkbuf_2"

PERIOD = 1 / 1.4e6
EDGE = 2e-9
CYCLES = 14
# Reset is released 0.8 periods after a rising edge, as in the converter
# benches: 214 ns into the low half, 143 ns ahead of the next rising edge.
RELEASE = 0.8 * PERIOD
RELEASE_AHEAD = 50e-9
# The comparator decides while CMPCLK is high and holds through the next
# rising edge, so its output moves 0.2 periods into the low half.
DECISION = 0.7 * PERIOD
# Alternate bits, then their complement: every DOUT, UP and DN bit takes
# both values, and CMP changes at every compare cycle.
CODES = (0b1010101010, 0b0101010101)
FIRST_COMPARE, LAST_COMPARE = 2, 11
# the base settings; a run at --at tightening=N divides both by N
RELTOL = 1e-4
STEP = 10e-9
# ngspice time limit, inside the 30 minutes that signoff gives a command
LIMIT_S = 1500
DOUT_LOAD = "5f"
LEVELS = ("0", "{vdd}")

# deck nodes of the controller's inputs and rails; an output's node is
# its name and OUTPUT, since ngspice reads v(eq) as a comparison
OUTPUT = "_out"
INPUT_NODES = {"clk": "clock", "rstn": "reset_n", "cmp": "cmp", "vdd": "vdd", "vss": "0"}

DECK = """BRASA controller from the flow's netlist, alone
.include {header}
.include {netlist}
.include {controller}

* supply behind its source impedance
vsupply supply 0 {{vdd}}
rsupply supply vdd 1

* clock through a kit clock buffer, reset and comparator behind 1 kOhm
vclock clock_source 0 pulse(0 {{vdd}} 0 {edge} {edge} {high} {period})
rclock clock_source clock_in 1k
{clock_buffer}
vreset reset_source 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rreset reset_source reset_n 1k
vcmp cmp_source 0 {cmp_source}
rcmp cmp_source cmp 1k

* controller from its gate-level netlist
{controller_instance}

* the core's buffers and inverters on the strobes and DAC moves
{loads}

* output pins into the gates of the next stage, estimate
{dout_loads}

* circuit temperature, to show which one the run used
btemperature sensed 0 v=temper
rtemperature sensed 0 1meg

* KLU takes 0.6 times the CPU time of the default solver here; it stalled
* only the converter benches, after reset, with the controller in d_cosim.
.options klu

.control
set num_threads=1
set filetype=binary
option reltol={reltol}
echo integration: reltol {reltol}, maximum step {step}
save v(sensed) {saved}
tran 10n {stop} 0 {step}
meas tran temperature find v(sensed) at=1u
write controller.raw {saved}
.endc
.end
"""


class BenchError(Exception):
    pass


def half_supply_times():
    """The sources' half-supply crossings: first rising clock edge,
    release of reset, the comparator's changes and stop, in seconds."""
    first_rise = EDGE / 2
    starts = [first_rise + (1 + conversion * CYCLES) * PERIOD for conversion in range(len(CODES))]
    changes = []
    for start, code in zip(starts, CODES):
        for cycle in range(FIRST_COMPARE, LAST_COMPARE + 1):
            changes.append((start - first_rise + cycle * PERIOD + DECISION, code >> (LAST_COMPARE - cycle) & 1))
    stop = starts[-1] - first_rise + CYCLES * PERIOD
    instants = [first_rise + cycle * PERIOD + quarter * PERIOD / 4
                for cycle in range(round((stop - first_rise) / PERIOD)) for quarter in (1, 3)]
    return first_rise, RELEASE + EDGE / 2, changes, stop, instants


def check_release(first_rise, release):
    phase = (release - first_rise) % PERIOD
    if not (PERIOD / 2 < phase < PERIOD - RELEASE_AHEAD):
        raise BenchError(f"reset is released {phase * 1e9:.1f} ns after a rising edge, not in the low half "
                         f"{RELEASE_AHEAD * 1e9:.0f} ns ahead of the next one")


def pwl_points(changes):
    """Source points of the comparator pattern, each change an edge whose
    middle is at the change's time."""
    points, level = ["0 0"], 0
    for time, value in changes:
        if value != level:
            points += [f"{time - EDGE / 2:.6e} {LEVELS[level]}", f"{time + EDGE / 2:.6e} {LEVELS[value]}"]
            level = value
    return " ".join(points)


def wrap(line, width=100):
    out, current = [], ""
    for word in line.split():
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return "\n".join(out + [current])


def normal(name):
    return "".join(character for character in name.lower() if character.isalnum())


def controller_instance(subcircuit):
    """The controller's instance, from the port order of its .subckt line."""
    nodes, outputs = [], set()
    for port in subcircuit.ports:
        name = normal(port)
        if name in INPUT_NODES:
            nodes.append(INPUT_NODES[name])
        elif name in check.OUTPUTS:
            nodes.append(name + OUTPUT)
            outputs.add(name)
        else:
            raise BenchError(f"port {port} of {subcircuit.name} is none of the controller's")
    if missing := [name for name in check.OUTPUTS if name not in outputs] + \
            [port for port in INPUT_NODES if INPUT_NODES[port] not in nodes]:
        raise BenchError(f"{subcircuit.name} has no port for {', '.join(missing)}")
    if len(set(nodes)) != len(nodes):
        raise BenchError(f"two ports of {subcircuit.name} land on one node")
    return wrap(" ".join(["xcontroller", *nodes, subcircuit.name]))


def instance(name, cell, ports, pins):
    return " ".join([name, *(pins[port] for port in ports[cell]), cell])


def core_loads(text, ports, pins):
    """The core's kit cells on the controller's outputs, each with its own
    open output, and the outputs that they load."""
    lines, loaded = [], set()
    rails = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    for line in check.spice_lines(text):
        words = line.split()
        if not words[0].lower().startswith("x") or not words[-1].startswith(KIT):
            continue
        cell, nodes = words[-1], words[1:-1]
        if cell not in ports:
            raise BenchError(f"the core's {words[0]} is of {cell}, which the bench's cells do not hold")
        if len(nodes) != len(ports[cell]):
            raise BenchError(f"the core's {words[0]} has {len(nodes)} nodes for the {len(ports[cell])} ports of {cell}")
        wired = dict(zip(ports[cell], nodes))
        inputs = [pin for pin in wired if pins[cell].get(pin, ("", False))[0] == "input"]
        if not any(normal(wired[pin]) in check.OUTPUTS for pin in inputs):
            continue
        named = {}
        for pin, node in wired.items():
            if pin in rails:
                named[pin] = rails[pin]
            elif pin in inputs:
                if normal(node) not in check.OUTPUTS:
                    raise BenchError(f"the core's {words[0]} has input {pin} on {node}, which is no controller output")
                named[pin] = normal(node) + OUTPUT
                loaded.add(normal(node))
            else:
                named[pin] = f"load_{words[0][1:]}_{pin}".lower()
        lines.append(instance(f"xload_{words[0][1:]}".lower(), cell, ports, named))
    return lines, loaded


def dout_loads():
    names = [name for name in check.OUTPUTS if name.startswith("dout") or name == "done"]
    return [f"c{name} {name}{OUTPUT} 0 {DOUT_LOAD}" for name in names], set(names)


def bench_cells(ports, subcircuit, loads):
    """The kit cells that signoff gave, and a fault for a cell that the
    deck does not use."""
    given = {cell for cell in ports if cell.startswith(KIT)}
    used = {item.cell for item in subcircuit.instances} | {CLOCK_BUFFER} | {line.split()[-1] for line in loads}
    if unused := sorted(given - used):
        raise BenchError(f"the bench's cell list holds {', '.join(unused)}, which the deck does not use")
    return used


def run(command, place, log, limit, environment=None):
    try:
        done = subprocess.run(command, cwd=place, capture_output=True, text=True, timeout=limit, env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {limit} s, see {place}")
    (place / log).write_text(done.stdout + done.stderr)
    errors = simulator_errors(done.stdout) + simulator_errors(done.stderr)
    if done.returncode != 0 or errors:
        first = f": {errors[0]}" if errors else ""
        raise BenchError(f"{command[0]} exit {done.returncode} with {len(errors)} error lines, see {place}/{log}{first}")
    return done


def rtl_samples(place, first_rise, release, changes, stop, instants):
    """The RTL's outputs at each instant, from Icarus on the same pattern."""
    pattern = place / "pattern.txt"
    pattern.write_text("\n".join([f"clock {first_rise * 1e9:.6f} {PERIOD * 1e9:.6f}", f"release {release * 1e9:.6f}",
                                  f"stop {stop * 1e9:.6f}", f"cmp {len(changes)}",
                                  *(f"{time * 1e9:.6f} {value}" for time, value in changes),
                                  f"samples {len(instants)}", *(f"{time * 1e9:.6f}" for time in instants)]) + "\n")
    missing = [str(source) for source in RTL if not source.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    compiled = run(["iverilog", "-g2012", "-o", "controller_samples.vvp", *map(str, RTL)], place, "iverilog.log", 120)
    if compiled.stderr.strip():
        raise BenchError(f"iverilog: {compiled.stderr.strip().splitlines()[0]}")
    simulated = run(["vvp", "-n", "controller_samples.vvp", f"+pattern={pattern.name}"], place, "rtl.log", 120)
    return check.read_rtl_samples(simulated.stdout, instants)


def main():
    try:
        place = Path(os.environ["SIGNOFF_DIR"])
        supply, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        tightening = float(os.environ.get("SIGNOFF_TIGHTENING", "1"))
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
        if not CONTROLLER.is_file():
            raise BenchError(f"no {CONTROLLER.relative_to(ROOT)}: run make controller-spice")
        if FLOW_NETLIST.is_file() and FLOW_NETLIST.stat().st_mtime > CONTROLLER.stat().st_mtime:
            raise BenchError(f"{CONTROLLER.relative_to(ROOT)} is older than the flow's netlist: run make controller-spice")

        # netlist and strobe gates
        ports = check.cell_ports(check.read_text(netlist))
        pins = check.liberty_pins(check.read_text(liberty))
        subcircuit = check.read_subcircuit(check.read_text(CONTROLLER), "brasa_sar", ports)
        clock = [port for port in subcircuit.ports if normal(port) == "clk"]
        if len(clock) != 1:
            raise BenchError(f"{subcircuit.name} has {len(clock)} clock ports")
        gates = [check.strobe_gate(subcircuit, pins, strobe, clock[0]) for strobe in check.STROBES]
        loads, loaded = core_loads(check.read_text(CORE), ports, pins)
        capacitors, held = dout_loads()
        if unloaded := [name for name in check.OUTPUTS if name not in loaded | held]:
            raise BenchError(f"no load on {', '.join(unloaded)}")
        used = bench_cells(ports, subcircuit, loads)

        # the RTL first, since it is quick and shows a pattern that misses an output
        first_rise, release, changes, stop, instants = half_supply_times()
        check_release(first_rise, release)
        rtl = rtl_samples(place, first_rise, release, changes, stop, instants)
        if idle := check.unvaried(rtl):
            raise BenchError(f"the pattern leaves {', '.join(idle)} at one value in the RTL")

        # transistors
        probes = {name: f"v({name}{OUTPUT})" for name in check.OUTPUTS}
        for gate in gates:
            probes[f"{gate.strobe}_clock"] = f"v(xcontroller.{gate.clock_node})"
            probes[f"{gate.strobe}_enable"] = f"v(xcontroller.{gate.enable_node})"
        step = STEP / tightening
        reltol = RELTOL / tightening
        clock_buffer = instance("xclock_buffer", CLOCK_BUFFER, ports,
                                {"A": "clock_in", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "X": "clock"})
        (place / "controller.sp").write_text(DECK.format(
            header=header, netlist=netlist, controller=CONTROLLER, edge=f"{EDGE:g}", high=f"{PERIOD / 2 - EDGE:.6e}",
            period=f"{PERIOD:.6e}", clock_buffer=clock_buffer, release=f"{release - EDGE / 2:.6e}",
            release_end=f"{release + EDGE / 2:.6e}", cmp_source=wrap(f"pwl({pwl_points(changes)})"),
            controller_instance=controller_instance(subcircuit), loads="\n".join(loads),
            dout_loads="\n".join(capacitors), reltol=f"{reltol:g}", step=f"{step:g}", stop=f"{stop:.6e}",
            saved=wrap(" ".join(probes.values()))))
        (place / "controller.raw").unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = run(["ngspice", "-b", "controller.sp"], place, "controller.log", LIMIT_S * tightening)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        sensed = [line.split("=")[1].split()[0] for line in done.stdout.splitlines() if line.strip().startswith("temperature")]
        rows = [line.split(":")[1].strip() for line in done.stdout.splitlines() if line.startswith("No. of Data Rows")]
        if not rows:
            raise BenchError("ngspice printed no transient's time points")
        if len(sensed) != 1 or abs(float(sensed[0]) - temperature) > 0.01:
            raise BenchError(f"the circuit ran at {sensed} C, not {temperature:g} C")
        try:
            times, columns = oxide_stress.read_raw(place / "controller.raw")
        except oxide_stress.MeasureError as error:
            raise BenchError(str(error))
        records = {}
        for name, probe in probes.items():
            if probe.lower() not in columns:
                raise BenchError(f"the record lacks {probe}")
            records[name] = columns[probe.lower()]
        if times[-1] < stop * (1 - 1e-9):
            raise BenchError(f"the record ends at {times[-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us")

        spice = check.sample_levels(times, records, instants, supply)
        mismatches = check.compare(rtl, spice)
        margins = [check.strobe_margins(times, records[f"{gate.strobe}_clock"], records[f"{gate.strobe}_enable"], supply)
                   for gate in gates]
    except (KeyError, ValueError, OSError) as error:
        print(f"Error: controller bench: {type(error).__name__} {error}")
        return 1
    except (BenchError, check.MeasureError) as error:
        print(f"Error: controller bench: {error}")
        return 1

    print(f"integration: reltol {reltol:g}, maximum step {step:g} s; kit cells {len(used)}, "
          f"controller instances {len(subcircuit.instances)}")
    for name in check.OUTPUTS:
        if mismatches[name]:
            print(f"mismatched {name}: RTL {''.join(rtl[name])}, transistors {''.join(spice[name])}")
    for gate, margin in zip(gates, margins):
        print(f"strobe {gate.strobe}: gate {gate.instance} ({gate.cell.removeprefix(KIT)}), clock pin {gate.clock_pin} "
              f"on {gate.clock_node}, enable pin {gate.enable_pin} on {gate.enable_node}; {margin.changes} changes, "
              f"hold side {margin.hold * 1e9:.4f} ns at {margin.hold_at * 1e9:.3f} ns, "
              f"setup side {margin.setup * 1e9:.4f} ns at {margin.setup_at * 1e9:.3f} ns")
    print(f"temperature_c = {float(sensed[0]):g}")
    print(f"sample_instants = {len(instants)}")
    print(f"compared_outputs = {len(check.OUTPUTS)}")
    print(f"compared_samples = {len(instants) * len(check.OUTPUTS)}")
    print(f"mismatches = {sum(mismatches.values())}")
    for gate, margin in zip(gates, margins):
        print(f"enable_changes_{gate.strobe} = {margin.changes}")
    print(f"strobe_hold_margin_ns = {min(margin.hold for margin in margins) * 1e9:.4f}")
    print(f"strobe_setup_margin_ns = {min(margin.setup for margin in margins) * 1e9:.4f}")
    print(f"strobe_margin_ns = {min(min(margin.hold, margin.setup) for margin in margins) * 1e9:.4f}")
    print(f"time_points = {rows[-1]}")
    print(f"ngspice_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
