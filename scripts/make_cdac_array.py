#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_cdac_array.py    DAC unit-array schematic and layout plan
# ----------------------------------------------------------------------

import math
import sys

# ----------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------
# The 512 active units sit in 16 rows of 32, inside a ring of 100 dummy
# units (18 x 34 sites in all). Every net except the four single units
# takes point-symmetric pairs about the array centre, so each
# capacitor's centroid is the centre. B1A, B1B, B0 and the dummy fill
# the 2 x 2 block at the centre, each pair of single units on one
# diagonal.

ROWS        = 16
COLUMNS     = 32
BITS        = 8

UNIT_SIDE   = 1.75        # um, drawn W = L


# ----------------------------------------------------------------------
# Unit assignment
# ----------------------------------------------------------------------

def bottom_nets():
    nets = []
    for k in range(BITS, 0, -1):
        nets += ["B%dA" % k, "B%dB" % k]
    return nets + ["B0"]


def unit_counts():
    counts = {}
    for k in range(1, BITS + 1):
        counts["B%dA" % k] = 2 ** (k - 1)
        counts["B%dB" % k] = 2 ** (k - 1)
    counts["B0"] = 1
    counts["DUMMY"] = 1
    return counts


def assign_units():
    centre_row = (ROWS - 1) / 2
    centre_column = (COLUMNS - 1) / 2
    middle_row, middle_column = ROWS // 2, COLUMNS // 2

    plan = {}
    plan[(middle_row - 1, middle_column - 1)] = "B1A"
    plan[(middle_row, middle_column)] = "B1B"
    plan[(middle_row - 1, middle_column)] = "B0"
    plan[(middle_row, middle_column - 1)] = "DUMMY"

    # symmetric pairs, nearest the centre first
    pairs = []
    for r in range(ROWS):
        for c in range(COLUMNS):
            mirror = (ROWS - 1 - r, COLUMNS - 1 - c)
            if (r, c) in plan or (r, c) > mirror:
                continue
            radius = math.hypot(r - centre_row, c - centre_column)
            angle = math.atan2(r - centre_row, c - centre_column)
            pairs.append((radius, angle, (r, c), mirror))
    pairs.sort()

    # Hand out pairs by largest shortfall to spread every net from the
    # centre to the edge.
    counts = unit_counts()
    wanted = {net: counts[net] // 2 for net in bottom_nets() if counts[net] >= 2}
    total = sum(wanted.values())
    given = {net: 0 for net in wanted}
    for step, (_, _, site, mirror) in enumerate(pairs, start=1):
        net = max(wanted, key=lambda n: (wanted[n] * step / total - given[n], wanted[n]))
        given[net] += 1
        plan[site] = net
        plan[mirror] = net

    for net, count in counts.items():
        placed = sum(1 for n in plan.values() if n == net)
        if placed != count:
            sys.exit("make_cdac_array: %s has %d units, wants %d" % (net, placed, count))
    return plan


# ----------------------------------------------------------------------
# Schematic text
# ----------------------------------------------------------------------

X_STEP = 80
Y_STEP = 100


def text(lines, x, y, size=0.3):
    return "T {%s} %d %d 0 0 %s %s {}" % ("\n".join(lines), x, y, size, size)


def label(name, x, y, net):
    return "C {devices/lab_pin.sym} %d %d 0 0 {name=%s lab=%s}" % (x, y, name, net)


def unit(name, x, y):
    return ("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 "
            "W=%s L=%s MF=1 spiceprefix=X}" % (x, y, name, UNIT_SIDE, UNIT_SIDE))


def pin(kind, number, x, y, net):
    return "C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, x, y, number, net)


def schematic():
    out = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    rule = "-" * 60
    out.append(text([rule, "brasa_cdac_array.sch    DAC unit array, one side", rule], -400, -700, 0.5))
    out.append(text(["Typed out by scripts/make_cdac_array.py."], -400, -560))

    # ports
    ports = [("iopin", "TOP")] + [("ipin", net) for net in bottom_nets()] + [("iopin", "VSS")]
    for i, (kind, net) in enumerate(ports):
        x, y = -400, -400 + 40 * i
        out.append(pin(kind, i + 1, x, y, net))

    # units, ring included
    plan = assign_units()
    for r in range(-1, ROWS + 1):
        for c in range(-1, COLUMNS + 1):
            x, y = c * X_STEP, r * Y_STEP
            name = "C_%d_%d" % (r + 1, c + 1)
            net = plan.get((r, c))
            if net is None:
                top, bottom = "VSS", "VSS"
            elif net == "DUMMY":
                top, bottom = "TOP", "VSS"
            else:
                top, bottom = "TOP", net
            out.append(unit(name, x, y))
            out.append(label("lt_%d_%d" % (r + 1, c + 1), x, y - 30, top))
            out.append(label("lb_%d_%d" % (r + 1, c + 1), x, y + 30, bottom))

    return "\n".join(out) + "\n"


def plan_text():
    plan = assign_units()
    lines = ["size %d %d" % (ROWS, COLUMNS), "side %s" % UNIT_SIDE]
    for (row, column), net in sorted(plan.items()):
        lines.append("%d %d %s" % (row, column, net))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["--plan"]:
        sys.stdout.write(plan_text())
    elif sys.argv[1:]:
        sys.exit("usage: make_cdac_array.py [--plan]")
    else:
        sys.stdout.write(schematic())
