#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_comparator.py    Types out the comparator schematic
# ----------------------------------------------------------------------

PDK = "sky130_fd_pr/"

# pin offsets of the symbols used
PINS = {
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "mim":  {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
SYMBOL = {
    "pfet_01v8": ("pfet", PDK + "pfet_01v8.sym"),
    "pfet_01v8_lvt": ("pfet", PDK + "pfet_01v8_lvt.sym"),
    "nfet_01v8": ("nfet", PDK + "nfet_01v8.sym"),
    "cap_mim_m3_1": ("mim", PDK + "cap_mim_m3_1.sym"),
    "capa": ("capa", "capa.sym"),
}
JUNCTION = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" '
            'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" '
            'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0')

out = []
label_count = [0]


def text(x, y, words, size=0.3):
    out.append("T {%s} %d %d 0 0 %.2f %.2f {}" % (words, x, y, size, size))


def label(x, y, net, flip):
    label_count[0] += 1
    out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
               % (x, y, flip, label_count[0], net))


def fet(name, model, x, y, nets, w, l, nf=1, mult=1, note=None):
    kind, symbol = SYMBOL[model]
    out.append("C {%s} %d %d 0 0 {name=%s\nL=%s\nW=%s\nnf=%d\nmult=%d\n%s\nmodel=%s\nspiceprefix=X\n}"
               % (symbol, x, y, name, l, w, nf, mult, JUNCTION, model))
    for pin, (dx, dy) in PINS[kind].items():
        label(x + dx, y + dy, nets[pin], 0 if pin == "G" else 1)
    if note:
        text(x + 60, y + 30, note, 0.2)


def mim(name, x, y, nets, w, l, note=None):
    kind, symbol = SYMBOL["cap_mim_m3_1"]
    out.append("C {%s} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
               % (symbol, x, y, name, w, l))
    for pin, (dx, dy) in PINS[kind].items():
        label(x + dx, y + dy, nets[pin], 1)
    if note:
        text(x + 30, y - 10, note, 0.2)


def wire_load(name, x, y, net, value):
    out.append("C {capa.sym} %d %d 0 0 {name=%s\nm=1\nvalue=%s}"
               % (x, y, name, value))
    label(x, y - 30, net, 1)
    label(x, y + 30, "VSS", 1)


def port(kind, x, y, net):
    label_count[0] += 1
    out.append("C {%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, x, y, label_count[0], net))


def inverter(prefix, x, y, a, y_net, wp, lp, wn, ln, note=None):
    fet(prefix + "_p", "pfet_01v8", x, y, {"D": y_net, "G": a, "S": "VDD", "B": "VDD"}, wp, lp)
    fet(prefix + "_n", "nfet_01v8", x, y + 100, {"D": y_net, "G": a, "S": "VSS", "B": "VSS"}, wn, ln, note=note)


def nand(prefix, x, y, a, b, y_net, stack, w):
    fet(prefix + "_pa", "pfet_01v8", x, y, {"D": y_net, "G": a, "S": "VDD", "B": "VDD"}, w, 0.15)
    fet(prefix + "_pb", "pfet_01v8", x + 160, y, {"D": y_net, "G": b, "S": "VDD", "B": "VDD"}, w, 0.15)
    fet(prefix + "_na", "nfet_01v8", x, y + 100, {"D": y_net, "G": a, "S": stack, "B": "VSS"}, w, 0.15)
    fet(prefix + "_nb", "nfet_01v8", x, y + 200, {"D": stack, "G": b, "S": "VSS", "B": "VSS"}, w, 0.15)


SIZES = dict(
    tail_w=10, tail_nf=2,
    input_w=5, input_l=2, input_nf=1,
    latch_p_w=4, latch_p_l=0.5, latch_p_nf=2,
    latch_n_w=2, latch_n_l=0.5,
    reset_mid_w=1, reset_out_w=0.5,
    clock_p_w=4, clock_n_w=2,
    buffer_p_w=1, buffer_n_w=0.42, buffer_n_l=0.5,
    nand_w=0.84,
    varactor_w=0.42, varactor_l=0.3,
    base_cap=7,
)
S = SIZES

rule = "-" * 70
out.append("v {xschem version=3.4.5 file_version=1.2}")
out.append("G {}")
out.append("K {}")
out.append("V {}")
out.append("S {}")
out.append("E {}")
text(-400, -1100, rule + "\nbrasa_comparator.sch    StrongARM comparator with signed trim bank\n" + rule, 0.4)
text(-400, -940, "Typed out by scripts/make_comparator.py.")

# ports, in subcircuit order
text(-400, -860, "ports")
for i, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"),
                                 ("ipin", "CLK"), ("ipin", "TRIM4"), ("ipin", "TRIM3"), ("ipin", "TRIM2"),
                                 ("ipin", "TRIM1"), ("ipin", "TRIM0"), ("opin", "CMP")]):
    port(kind, -360, -800 + 40 * i, net)

# clock inverter
text(0, -860, "clock inverter")
inverter("Mclock", 0, -760, "CLK", "clock_n", S["clock_p_w"], 0.15, S["clock_n_w"], 0.15)

# StrongARM core
text(400, -860, "StrongARM latch")
fet("Mtail", "pfet_01v8", 400, -760, {"D": "tail", "G": "clock_n", "S": "VDD", "B": "VDD"},
    S["tail_w"], 0.15, S["tail_nf"], note="tail drop under 50 mV at ss_cold")
fet("Minput_pos", "pfet_01v8_lvt", 300, -600, {"D": "mid_pos", "G": "INN", "S": "tail", "B": "VDD"},
    S["input_w"], S["input_l"], S["input_nf"], note="10 um2 each for offset and top-plate load")
fet("Minput_neg", "pfet_01v8_lvt", 600, -600, {"D": "mid_neg", "G": "INP", "S": "tail", "B": "VDD"},
    S["input_w"], S["input_l"], S["input_nf"])
fet("Mlatch_p_pos", "pfet_01v8_lvt", 300, -440, {"D": "out_pos", "G": "out_neg", "S": "mid_pos", "B": "VDD"},
    S["latch_p_w"], S["latch_p_l"], S["latch_p_nf"], note="lvt to turn on at ss_cold")
fet("Mlatch_p_neg", "pfet_01v8_lvt", 600, -440, {"D": "out_neg", "G": "out_pos", "S": "mid_neg", "B": "VDD"},
    S["latch_p_w"], S["latch_p_l"], S["latch_p_nf"])
fet("Mlatch_n_pos", "nfet_01v8", 300, -280, {"D": "out_pos", "G": "out_neg", "S": "VSS", "B": "VSS"},
    S["latch_n_w"], S["latch_n_l"])
fet("Mlatch_n_neg", "nfet_01v8", 600, -280, {"D": "out_neg", "G": "out_pos", "S": "VSS", "B": "VSS"},
    S["latch_n_w"], S["latch_n_l"])

# reset switches
text(900, -860, "reset switches")
for i, net in enumerate(["mid_pos", "mid_neg", "out_pos", "out_neg"]):
    w = S["reset_mid_w"] if net.startswith("mid") else S["reset_out_w"]
    fet("Mreset_" + net, "nfet_01v8", 900, -760 + 120 * i,
        {"D": net, "G": "clock_n", "S": "VSS", "B": "VSS"}, w, 0.15)

# integration capacitors
if S["base_cap"]:
    text(1200, -860, "integration capacitors")
    for i, net in enumerate(["mid_pos", "mid_neg"]):
        mim("Cmid_" + net.split("_")[1], 1200, -760 + 120 * i, {"c0": net, "c1": "VSS"},
            S["base_cap"], S["base_cap"], note="sets noise and trim step" if i == 0 else None)

# wire estimates
text(1500, -860, "wire estimates")
for i, (net, value) in enumerate([("mid_pos", "2f"), ("mid_neg", "2f"), ("out_pos", "2f"), ("out_neg", "2f"),
                                  ("clock_n", "3f"), ("tail", "2f"), ("CMP", "3f")]):
    wire_load("Cwire_%s" % net.lower(), 1500 + 120 * i, -760, net, value)

# output inverters and NAND latch
text(0, -100, "output inverters")
inverter("Mbuffer_pos", 0, 0, "out_pos", "set_n", S["buffer_p_w"], 0.15, S["buffer_n_w"], S["buffer_n_l"],
         note="weak pull-down raises the trip level")
inverter("Mbuffer_neg", 300, 0, "out_neg", "reset_n", S["buffer_p_w"], 0.15, S["buffer_n_w"], S["buffer_n_l"])
text(700, -100, "NAND latch")
nand("Mnand_cmp", 700, 0, "set_n", "cmp_n", "CMP", "stack_cmp", S["nand_w"])
nand("Mnand_cmp_n", 1100, 0, "reset_n", "CMP", "cmp_n", "stack_cmp_n", S["nand_w"])

# trim decode
text(0, 400, "trim decode")
inverter("Msign", 0, 500, "TRIM4", "sign_n", 0.84, 0.15, 0.42, 0.15)
x = 300
for k in range(4):
    for side, sign in (("pos", "TRIM4"), ("neg", "sign_n")):
        nand("Mdecode_%s%d" % (side, k), x, 500, "TRIM%d" % k, sign, "select_%s%d_n" % (side, k),
             "stack_%s%d" % (side, k), 0.42)
        inverter("Mdrive_%s%d" % (side, k), x + 320, 500, "select_%s%d_n" % (side, k), "select_%s%d" % (side, k),
                 0.84, 0.15, 0.42, 0.15)
        x += 520

# trim varactors
text(0, 900, "trim varactors")
x = 0
for k in range(4):
    for side in ("pos", "neg"):
        fet("Mtrim_%s%d" % (side, k), "pfet_01v8", x, 1000,
            {"D": "select_%s%d" % (side, k), "G": "mid_" + side, "S": "select_%s%d" % (side, k), "B": "VDD"},
            S["varactor_w"], S["varactor_l"], mult=2 ** k,
            note="unit varactor, inverted only when selected" if x == 0 else None)
        x += 200

print("\n".join(out))
