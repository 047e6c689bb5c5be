# ----------------------------------------------------------------------
# controller_check.py    Controller on transistors against its RTL
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

# The controller's outputs, one bit each, as the benches name them.
OUTPUTS = (["track", "eq", "cmpclk"] + [f"up{bit}" for bit in range(8, -1, -1)]
           + [f"dn{bit}" for bit in range(8, -1, -1)] + [f"dout{bit}" for bit in range(9, -1, -1)] + ["done"])
STROBES = ("cmpclk", "eq")

# A level between these fractions of the supply is no logic value.
LOW_FRACTION, HIGH_FRACTION = 0.2, 0.8

# Buffers and inverters a strobe's gate may sit behind.
FOLLOW_STEPS = 8

SAMPLE = re.compile(r"sample (\d+) (\d+\.\d+) track=([01xz]) eq=([01xz]) cmpclk=([01xz]) up=([01xz]{9}) "
                    r"dn=([01xz]{9}) dout=([01xz]{10}) done=([01xz])")
SAMPLE_COUNT = re.compile(r"samples = (\d+)")


class MeasureError(Exception):
    """The records or the netlist cannot give the figure."""


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass
class Gate:
    strobe: str
    instance: str
    cell: str
    clock_pin: str
    clock_node: str
    enable_pin: str
    enable_node: str


def spice_lines(text):
    """Lines of a SPICE text with continuations joined and comments out."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip() if " $" in line else line.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"a continuation line opens the text: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def cell_ports(text):
    """Port order of every .subckt in a SPICE text."""
    ports = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def read_subcircuit(text, name, ports):
    """One subcircuit of cell instances, each pin named, from a SPICE text
    and the port orders of its cells."""
    found, current = [], None
    for line in spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            if current is not None or found:
                raise MeasureError(f"subcircuit {name} is defined twice or nested")
            current = Subcircuit(name, words[2:], [])
        elif current is None:
            continue
        elif head == ".ends":
            found.append(current)
            current = None
        elif head.startswith("x"):
            cell, nodes = words[-1], words[1:-1]
            if cell not in ports:
                raise MeasureError(f"instance {words[0]} of {name} is of {cell}, which no cell netlist defines")
            if len(nodes) != len(ports[cell]):
                raise MeasureError(f"instance {words[0]} has {len(nodes)} nodes, and {cell} has {len(ports[cell])} ports")
            current.instances.append(Instance(words[0], cell, dict(zip(ports[cell], nodes))))
        else:
            raise MeasureError(f"line {line!r} of {name} is not a cell instance")
    if current is not None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    if not found:
        raise MeasureError(f"no subcircuit {name}")
    if not found[0].instances:
        raise MeasureError(f"subcircuit {name} holds no cell")
    return found[0]


def liberty_pins(text):
    """{cell: {pin: (direction, is_clock)}} of a Liberty text."""
    cells, cell, pin = {}, None, None
    pattern = (r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)|(?<![\w])pin\s*\(\s*"?([\w$]+)"?\s*\)'
               r'|\bdirection\s*:\s*"?(\w+)"?|\bclock\s*:\s*"?(\w+)"?')
    for match in re.finditer(pattern, text):
        if match[1]:
            cell, pin = match[1], None
            cells[cell] = {}
        elif match[2] and cell is not None:
            pin = match[2]
            cells[cell][pin] = ("", False)
        elif pin is not None and match[3]:
            cells[cell][pin] = (match[3], cells[cell][pin][1])
        elif pin is not None and match[4]:
            cells[cell][pin] = (cells[cell][pin][0], match[4].lower() == "true")
    if not cells:
        raise MeasureError("the Liberty text holds no cell")
    return cells


SUPPLY_PINS = {"VGND", "VNB", "VPB", "VPWR"}


def _pins_of(instance, pins, direction):
    # tap cells have supply pins only, and no Liberty view
    if instance.cell not in pins and set(instance.pins) <= SUPPLY_PINS:
        return []
    if instance.cell not in pins:
        raise MeasureError(f"the Liberty file has no cell {instance.cell} of instance {instance.name}")
    return [pin for pin in instance.pins if pins[instance.cell].get(pin, ("", False))[0] == direction]


def _drivers(subcircuit, pins):
    drivers = {}
    for instance in subcircuit.instances:
        for pin in _pins_of(instance, pins, "output"):
            node = instance.pins[pin]
            if node in drivers:
                raise MeasureError(f"node {node} has two drivers, {drivers[node][0].name} and {instance.name}")
            drivers[node] = (instance, pin)
    return drivers


def _is_flip_flop(instance, pins):
    return any(is_clock for _, is_clock in pins[instance.cell].values())


def _source(node, drivers, pins, ports):
    """What a node comes from behind single-input cells: ("port", name),
    ("flop", instance) or ("logic", instance)."""
    for _ in range(FOLLOW_STEPS):
        if node in ports:
            return "port", node
        if node not in drivers:
            raise MeasureError(f"node {node} has no driver and is no port")
        instance, _ = drivers[node]
        if _is_flip_flop(instance, pins):
            return "flop", instance.name
        inputs = _pins_of(instance, pins, "input")
        if len(inputs) != 1:
            return "logic", instance.name
        node = instance.pins[inputs[0]]
    raise MeasureError(f"more than {FOLLOW_STEPS} single-input cells in a row before node {node}")


def strobe_gate(subcircuit, pins, strobe, clock_port):
    """The gate that drives a strobe port, behind any buffers: the first
    cell with more than one input. Its clock pin comes from the clock port
    behind single-input cells, and its enable from one flip-flop; any other
    pin (a reset) is a side input."""
    drivers = _drivers(subcircuit, pins)
    ports = set(subcircuit.ports)
    if strobe not in ports or clock_port not in ports:
        raise MeasureError(f"subcircuit {subcircuit.name} has no port {strobe if strobe not in ports else clock_port}")
    node = strobe
    for _ in range(FOLLOW_STEPS):
        if node not in drivers:
            raise MeasureError(f"strobe node {node} has no driver")
        instance, _ = drivers[node]
        inputs = _pins_of(instance, pins, "input")
        if len(inputs) > 1:
            break
        if not inputs:
            raise MeasureError(f"strobe {strobe} comes from {instance.name}, which has no input")
        node = instance.pins[inputs[0]]
    else:
        raise MeasureError(f"no gate within {FOLLOW_STEPS} cells of port {strobe}")
    clocks, enables = [], []
    for pin in inputs:
        kind, name = _source(instance.pins[pin], drivers, pins, ports)
        if kind == "port" and name == clock_port:
            clocks.append(pin)
        elif kind == "flop":
            enables.append(pin)
    if len(clocks) != 1 or len(enables) != 1:
        raise MeasureError(f"gate {instance.name} of {strobe} has {len(clocks)} pins from the clock and "
                           f"{len(enables)} from a flip-flop, one of each expected")
    return Gate(strobe, instance.name, instance.cell, clocks[0], instance.pins[clocks[0]],
                enables[0], instance.pins[enables[0]])


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def check_record(times, values, name):
    if len(times) < 2 or len(values) != len(times):
        raise MeasureError(f"{name}: {len(values)} values for {len(times)} times")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name} is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{name}: time does not rise")


def value_at(times, values, instant):
    """The record, linear between its points, at an instant inside it."""
    if not times[0] <= instant <= times[-1]:
        raise MeasureError(f"instant {instant:.6g} s lies outside the record, {times[0]:.6g} to {times[-1]:.6g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    return values[low] + (values[high] - values[low]) * (instant - times[low]) / span


def logic_value(volts, supply):
    if volts < LOW_FRACTION * supply:
        return "0"
    if volts > HIGH_FRACTION * supply:
        return "1"
    return "x"


def sample_levels(times, columns, instants, supply):
    """{output: [logic value at each instant]} of each output's record."""
    if supply <= 0:
        raise MeasureError(f"supply {supply} V")
    if not instants:
        raise MeasureError("no sample instant")
    missing = [name for name in OUTPUTS if name not in columns]
    if missing:
        raise MeasureError(f"the record lacks {', '.join(missing)}")
    levels = {}
    for name in OUTPUTS:
        check_record(times, columns[name], name)
        levels[name] = [logic_value(value_at(times, columns[name], instant), supply) for instant in instants]
    return levels


def crossings(times, values, level, rising):
    """Instants where the record crosses level upwards (or downwards),
    linear between its points."""
    found = []
    for index in range(len(times) - 1):
        start, stop = values[index], values[index + 1]
        if (start < level <= stop) if rising else (start > level >= stop):
            found.append(times[index] + (times[index + 1] - times[index]) * (level - start) / (stop - start))
    return found


@dataclass
class Margins:
    changes: int
    hold: float
    hold_at: float
    setup: float
    setup_at: float


def strobe_margins(times, clock, enable, supply):
    """Hold and setup margins of a gate's enable against its clock pin,
    both at half the supply. Each change of the enable belongs to the
    rising clock edge nearest it: the hold side runs from that edge to the
    change, and the setup side from the change to the next falling edge."""
    check_record(times, clock, "clock pin")
    check_record(times, enable, "enable pin")
    level = supply / 2
    rises, falls = crossings(times, clock, level, True), crossings(times, clock, level, False)
    changes = sorted(crossings(times, enable, level, True) + crossings(times, enable, level, False))
    if not rises or not falls:
        raise MeasureError("the clock pin never rises or never falls through half the supply")
    if not changes:
        raise MeasureError("the enable never changes")
    hold = setup = (math.inf, None)
    for change in changes:
        edge = min(rises, key=lambda rise: abs(change - rise))
        following = [fall for fall in falls if fall > edge]
        if not following:
            raise MeasureError(f"no falling clock edge after the one at {edge * 1e9:.3f} ns")
        hold = min(hold, (change - edge, change))
        setup = min(setup, (following[0] - change, change))
    return Margins(len(changes), hold[0], hold[1], setup[0], setup[1])


# ----------------------------------------------------------------------
# RTL samples
# ----------------------------------------------------------------------

def read_rtl_samples(text, instants, resolution=1e-12):
    """{output: [logic value at each instant]} from the Icarus bench's
    sample lines, which must cover every instant, in order, once."""
    samples, count = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("sample "):
            match = SAMPLE.fullmatch(line.strip())
            if not match:
                raise MeasureError(f"line {number}: unreadable sample {line!r}")
            samples.append(match)
        elif match := SAMPLE_COUNT.fullmatch(line.strip()):
            count.append(int(match[1]))
    if len(count) != 1 or count[0] != len(samples):
        raise MeasureError(f"the RTL bench printed {len(samples)} samples and the counts {count}")
    if len(samples) != len(instants):
        raise MeasureError(f"the RTL bench printed {len(samples)} samples for {len(instants)} instants")
    levels = {name: [] for name in OUTPUTS}
    for index, (match, instant) in enumerate(zip(samples, instants)):
        if int(match[1]) != index or abs(float(match[2]) * 1e-9 - instant) > resolution:
            raise MeasureError(f"sample {match[1]} at {match[2]} ns, where sample {index} at {instant * 1e9:.3f} ns was due")
        bits = "".join(match.groups()[2:])
        for name, bit in zip(OUTPUTS, bits):
            levels[name].append(bit)
    return levels


def compare(rtl, spice):
    """Mismatched samples of each output. A value that is no logic level
    on either side mismatches."""
    if set(rtl) != set(OUTPUTS) or set(spice) != set(OUTPUTS):
        raise MeasureError("both sides must hold every output")
    mismatches = {}
    for name in OUTPUTS:
        if len(rtl[name]) != len(spice[name]) or not rtl[name]:
            raise MeasureError(f"{name}: {len(rtl[name])} RTL samples and {len(spice[name])} on transistors")
        mismatches[name] = sum(left != right or left not in "01" for left, right in zip(rtl[name], spice[name]))
    return mismatches


def unvaried(levels):
    """Outputs that do not take both values in these samples."""
    return [name for name in OUTPUTS if not {"0", "1"} <= set(levels[name])]


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    return path.read_text()
