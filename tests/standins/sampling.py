# ----------------------------------------------------------------------
# sampling.py    Ideal sampler, array and comparator stand-ins
# ----------------------------------------------------------------------

import math

from frontend import KIT_BUFFERS

VDD = 1.8
VREF = 1.2
LSB = 2.4 / 1024

# bench timing
PERIOD = 1 / 1.4e6
CYCLE = 14 * PERIOD
WINDOW = 2 * PERIOD
TRACKS = [2e-6 + k * CYCLE for k in range(5)]
EDGE = 2e-9

# bench inputs of each track, VINP and VINN
INPUTS = [(0.1, 1.3), (1.3, 0.1), (-0.1, 1.1), (-0.1, 1.3), (1.3, -0.1)]

SOURCE = 5e3
ARRAY = 4e-12
WIRE = 15e-15
OPEN = 1e16

# droop window, 20 ns before the first evaluation and eleven cycles later
DROOP_START = 2.5 * PERIOD - 20e-9
DROOP_END = 13.5 * PERIOD - 20e-9


def plate(kick):
    """Capacitance of one stand-in top plate with its comparator kick."""
    return ARRAY + WIRE + kick


def library(switch_p=100.0, switch_n=100.0, leak_p=OPEN, leak_n=OPEN,
            kick_p=0.0, kick_n=0.0, comparator=True):
    """Stand-ins for the front end, the DAC side, the comparator and the
    kit buffers. Each switch is a resistor while TRACK is high, each top
    plate leaks to VSS through its own resistor, and the comparator kicks
    each input through a capacitor from its clock."""
    lines = [
        f".param vdd={VDD} vref={VREF}",
        "",
        *KIT_BUFFERS,
        "",
        ".subckt brasa_cdac TOP VREF VSS D8A D8B D7A D7B D6A D6B D5A D5B D4A D4B D3A D3B D2A D2B D1A D1B D0",
        f"carray TOP VSS {ARRAY}",
        ".ends",
        "",
        ".subckt brasa_frontend VDD VSS VINP VINN TOPP TOPN TRACK EQ",
        f"bswitch_p VINP TOPP i = (v(VINP) - v(TOPP)) / {switch_p} * (1 + tanh((v(TRACK) - {VDD / 2}) / 10m)) / 2",
        f"bswitch_n VINN TOPN i = (v(VINN) - v(TOPN)) / {switch_n} * (1 + tanh((v(TRACK) - {VDD / 2}) / 10m)) / 2",
        f"bequalize TOPP TOPN i = (v(TOPP) - v(TOPN)) / 1k * (1 + tanh((v(EQ) - {VDD / 2}) / 10m)) / 2",
        f"rleak_p TOPP VSS {leak_p}",
        f"rleak_n TOPN VSS {leak_n}",
        ".ends",
        ""]
    if comparator:
        lines.append(".subckt brasa_comparator VDD VSS INP INN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP")
        if kick_p:
            lines.append(f"ckick_p INP CLK {kick_p}")
        if kick_n:
            lines.append(f"ckick_n INN CLK {kick_n}")
        lines += ["rcmp CMP VSS 1meg", ".ends", ""]
    return "\n".join(lines)


def track_errors(switch_p=100.0, switch_n=100.0):
    """Held difference less the source difference, in LSB, after each
    track of the bench, for exponential settling with no leakage. Each
    track starts from the common mode that EQ leaves."""
    taus = [(SOURCE + switch) * plate(0.0) for switch in (switch_p, switch_n)]
    held = [0.0, 0.0]
    errors = []
    for inputs in INPUTS:
        middle = sum(held) / 2
        held = [target + (middle - target) * math.exp(-WINDOW / tau) for target, tau in zip(inputs, taus)]
        errors.append(((held[0] - held[1]) - (inputs[0] - inputs[1])) / LSB)
    return errors


def droop(track, leak_p=OPEN, leak_n=OPEN, kick_p=0.0, kick_n=0.0):
    """Signed change of the held difference over the droop window of a
    track, in LSB, for a sample taken exactly at the fall of TRACK. A kick
    lifts its plate through ten of the window's eleven cycles for half a
    cycle each, so the leak sees the plate 5/11 of the lift higher."""
    change = []
    for volts, leak, kick in zip(INPUTS[track], (leak_p, leak_n), (kick_p, kick_n)):
        tau = leak * plate(kick)
        lifted = volts + kick * VDD / plate(kick) * 5 / 11
        start = DROOP_START - WINDOW
        end = DROOP_END - WINDOW
        change.append(lifted * (math.exp(-end / tau) - math.exp(-start / tau)))
    return (change[0] - change[1]) / LSB
