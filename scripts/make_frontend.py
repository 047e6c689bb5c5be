#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_frontend.py    Types out the front-end schematic
# ----------------------------------------------------------------------
import sys

NFET = "sky130_fd_pr/nfet_01v8.sym"
PFET = "sky130_fd_pr/pfet_01v8.sym"
PLVT = "sky130_fd_pr/pfet_01v8_lvt.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"
RES = "sky130_fd_pr/res_high_po_0p35.sym"
CAPA = "capa.sym"

PINS = {
    NFET: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    PFET: {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    PLVT: {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    MIM: {"c0": (0, -30), "c1": (0, 30)},
    RES: {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    CAPA: {"p": (0, -30), "m": (0, 30)},
}

FET_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
             "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
             "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

P = dict(
    # switch and bootstrap
    ms_w=2, ms_l=0.15,
    bottom_w=2, bottom_l=0.15,
    base_w=1, base_l=0.15,
    charge_w=0.42, charge_l=1,
    pass_w=0.42, pass_l=0.3,
    passq_w=0.42, passq_l=0.15,
    kick_w=0.5, kick_l=0.5,
    follow_w=0.42, follow_l=0.15,
    lift_w=0.6, lift_l=0.3,
    guard_w=2, guard_l=0.15,
    drop_w=2, drop_l=0.15,
    dropq_w=0.42, dropq_l=0.5,
    cboot=16,
    cgate=3.5,
    rin_l=4.05,
    eq_w=2, eq_l=1,
    pre_w=0.42, pre_l=0.15,
    delay_r_l=19.1, delay_c=6,
)


def fet(sym, name, w, l, d, g, s, b, nf=1, note=None):
    return dict(sym=sym, name=name, w=w, l=l, nf=nf,
                nets={"D": d, "G": g, "S": s, "B": b}, note=note)


def side(s, vin, top):
    """Devices of one bootstrapped switch; s is p or n."""
    sw = f"switch_{s}"
    gate = f"gate_{s}"
    boost = f"boost_{s}"
    base = f"base_{s}"
    pgate = f"pass_gate_{s}"
    cgate = f"charge_gate_{s}"
    gstack = f"gate_stack_{s}"
    S = s.upper()
    d = []
    d.append(dict(sym=RES, name=f"R{S}", l=P["rin_l"],
                  nets={"P": vin, "M": sw, "B": "VSS"},
                  note="5 kOhm, so a stiff source cannot\npush the gate-drain voltage past VDD"))
    d.append(fet(NFET, f"M{S}1", P["ms_w"], P["ms_l"], sw, gate, top, "VSS",
                 note="0.55 kOhm at ss_cold"))
    d.append(fet(NFET, f"M{S}2", P["bottom_w"], P["bottom_l"], sw, gate, base, "VSS"))
    d.append(fet(NFET, f"M{S}3", P["base_w"], P["base_l"], base, pgate, f"base_stack_{s}", "VSS"))
    d.append(fet(NFET, f"M{S}4", P["base_w"], P["base_l"], f"base_stack_{s}", "hold_late", "VSS", "VSS",
                 note="reset late, because a high input\nalready holds the pass gate high"))
    d.append(fet(PFET, f"M{S}5", P["charge_w"], P["charge_l"], "VDD", cgate, boost, boost,
                 note="long channel for low\nleakage while boosted"))
    d.append(fet(PFET, f"M{S}6", P["pass_w"], P["pass_l"], gate, pgate, boost, boost,
                 note="weak, to limit the draw\nfrom the capacitor at hold"))
    d.append(fet(PFET, f"M{S}7", P["passq_w"], P["passq_l"], cgate, pgate, boost, boost))
    d.append(fet(NFET, f"M{S}8", P["follow_w"], P["follow_l"], pgate, gate, base, "VSS"))
    d.append(fet(PLVT, f"M{S}9", P["kick_w"], P["kick_l"], base, "settle_n", pgate, "VDD",
                 note="low threshold for the start at ss_cold"))
    d.append(fet(PFET, f"M{S}10", P["lift_w"], P["lift_l"], f"lift_{s}", "settled", "VDD", "VDD",
                 note="holds the pass gate until the\nkick, and leaks little at ff_hot"))
    d.append(fet(PFET, f"M{S}11", P["lift_w"], P["lift_l"], pgate, "VSS", f"lift_{s}", "VDD",
                 note="cascode, the pass gate\nfollows the base below 0 V"))
    d.append(fet(NFET, f"M{S}12", P["guard_w"], P["guard_l"], gate, "VDD", gstack, "VSS"))
    d.append(fet(NFET, f"M{S}13", P["drop_w"], P["drop_l"], gstack, "hold", "VSS", "VSS"))
    d.append(fet(NFET, f"M{S}14", P["dropq_w"], P["dropq_l"], cgate, pgate, base, "VSS"))
    d.append(fet(NFET, f"M{S}15", P["pre_w"], P["pre_l"], "VDD", "TRACK", gstack, "VSS",
                 note="precharges the gate from\nthe supply, not the capacitor"))
    d.append(dict(sym=MIM, name=f"C{S}1", w=P["cboot"], l=P["cboot"],
                  nets={"c0": boost, "c1": base}, note="0.52 pF, droop under 0.02 VDD"))
    d.append(dict(sym=MIM, name=f"C{S}2", w=P["cgate"], l=P["cgate"],
                  nets={"c0": gate, "c1": "VSS"},
                  note="trims the gate drive to 0.9 to 0.96 VDD,\nleaving room for the drop across the switch"))
    for net in (gate, boost, base, sw):
        d.append(dict(sym=CAPA, name=f"C{S}w{net.split('_')[0]}", value="5f",
                      nets={"p": net, "m": "VSS"}, note="wire estimate"))
    return d


def shared():
    d = []
    d.append(fet(NFET, "MC1", 0.42, 0.15, "hold", "TRACK", "VSS", "VSS"))
    d.append(fet(PFET, "MC2", 0.84, 0.15, "hold", "TRACK", "VDD", "VDD"))
    d.append(fet(NFET, "MC3", 0.42, 0.15, "delay_in", "TRACK", "VSS", "VSS"))
    d.append(fet(PFET, "MC4", 0.84, 0.15, "delay_in", "TRACK", "VDD", "VDD"))
    d.append(dict(sym=RES, name="RC1", l=P["delay_r_l"], nets={"P": "delay_in", "M": "delay_out", "B": "VSS"},
                  note="delays both edges of track_late\nby about 1.5 ns"))
    d.append(dict(sym=MIM, name="CC1", w=P["delay_c"], l=P["delay_c"], nets={"c0": "delay_out", "c1": "VSS"}))
    d.append(fet(NFET, "MC5", 0.42, 0.15, "track_late", "delay_out", "VSS", "VSS"))
    d.append(fet(PFET, "MC6", 0.84, 0.15, "track_late", "delay_out", "VDD", "VDD"))
    d.append(fet(NFET, "MC7", 0.42, 0.15, "settle_n", "TRACK", "settle_mid", "VSS"))
    d.append(fet(NFET, "MC8", 0.42, 0.15, "settle_mid", "track_late", "VSS", "VSS"))
    d.append(fet(PFET, "MC9", 0.42, 0.15, "settle_n", "TRACK", "VDD", "VDD"))
    d.append(fet(PFET, "MC10", 0.42, 0.15, "settle_n", "track_late", "VDD", "VDD"))
    d.append(fet(NFET, "MC11", 0.42, 0.15, "settled", "settle_n", "VSS", "VSS"))
    d.append(fet(PFET, "MC12", 0.84, 0.15, "settled", "settle_n", "VDD", "VDD"))
    d.append(fet(NFET, "MC13", 0.42, 0.15, "hold_late", "track_late", "VSS", "VSS"))
    d.append(fet(PFET, "MC14", 0.84, 0.15, "hold_late", "track_late", "VDD", "VDD"))
    d.append(fet(NFET, "MEQ", P["eq_w"], P["eq_l"], "TOPP", "EQ", "TOPN", "VSS",
                 note="long channel for low\nleakage at ff_hot"))
    for net in ("TRACK", "hold", "settled"):
        d.append(dict(sym=CAPA, name=f"Cw{net.lower()}", value="10f", nets={"p": net, "m": "VSS"},
                      note="wire estimate"))
    return d


def inst_attr(dev):
    sym = dev["sym"]
    if sym in (NFET, PFET, PLVT):
        model = {NFET: "nfet_01v8", PFET: "pfet_01v8", PLVT: "pfet_01v8_lvt"}[sym]
        return (f"name={dev['name']} W={dev['w']} L={dev['l']} nf={dev['nf']} mult=1 "
                f"{FET_AREAS} model={model} spiceprefix=X")
    if sym == MIM:
        return f"name={dev['name']} model=cap_mim_m3_1 W={dev['w']} L={dev['l']} MF=1 spiceprefix=X"
    if sym == RES:
        return f"name={dev['name']} L={dev['l']} model=res_high_po_0p35 spiceprefix=X mult=1"
    if sym == CAPA:
        return f"name={dev['name']} m=1 value={dev['value']} device=\"wire estimate\""
    raise ValueError(sym)


def main():
    out = []
    out.append("v {xschem version=3.4.5 file_version=1.2}")
    out.append("G {}\nK {}\nV {}\nS {}\nE {}")
    out.append("T {------------------------------------------------------------\n"
               "brasa_frontend.sch    Bootstrapped sampling switches and equaliser\n"
               "------------------------------------------------------------} -400 -200 0 0 0.3 0.3 {}")
    out.append("T {Typed out by scripts/make_frontend.py.} -400 -80 0 0 0.3 0.3 {}")
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VINP"), ("ipin", "VINN"),
             ("iopin", "TOPP"), ("iopin", "TOPN"), ("ipin", "TRACK"), ("ipin", "EQ")]
    for i, (kind, lab) in enumerate(ports):
        out.append(f"C {{{kind}.sym}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={lab}}}")
    devices = side("p", "VINP", "TOPP") + side("n", "VINN", "TOPN") + shared()
    label = 100
    col = 0
    row = 0
    for dev in devices:
        x = col * 300
        y = row * 200
        out.append(f"C {{{dev['sym']}}} {x} {y} 0 0 {{{inst_attr(dev)}}}")
        for pin, (dx, dy) in PINS[dev["sym"]].items():
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 "
                       f"{{name=l{label} sig_type=std_logic lab={dev['nets'][pin]}}}")
            label += 1
        if dev.get("note"):
            out.append(f"T {{{dev['note']}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
        col += 1
        if col == 10:
            col = 0
            row += 1
    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
