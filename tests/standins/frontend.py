# ----------------------------------------------------------------------
# frontend.py    Ideal front-end stand-in with set node voltages
# ----------------------------------------------------------------------

VDD = 1.8
VREF = 1.2
EDGE = 0.1e-9

# bench timing
PERIOD = 1 / 1.4e6
CYCLE = 14 * PERIOD
WINDOW = 2 * PERIOD
HALF = PERIOD / 2
TRACKS = [2e-6 + k * CYCLE for k in range(6)] + [2e-6 + 5 * CYCLE + 1e-3]

# every internal net that the bench probes
SIDE_NETS = ["switch", "gate", "base", "base_stack", "boost", "charge_gate", "pass_gate", "lift", "gate_stack"]
SHARED_NETS = ["hold", "hold_late", "delay_in", "delay_out", "track_late", "settle_n", "settle_mid", "settled",
               "eq_gate", "eq_n", "eq_in"]

# the kit buffers that the benches put between their sources and the
# blocks, as ideal followers
KIT_BUFFERS = [line for cell in ("buf_1", "buf_2")
               for line in (f".subckt sky130_fd_sc_hd__{cell} A VGND VNB VPB VPWR X", "efollow X VGND A VGND 1", ".ends")]

TOP = 0.3
DRIVE = 0.95
REST = 0.9


class Net:
    """A net held at a baseline, with later segments laid over earlier ones."""

    def __init__(self, baseline):
        self.baseline = baseline
        self.segments = []

    def set(self, start, stop, value, edge=EDGE):
        self.segments.append((start, stop, value, edge))
        return self

    def value(self, time):
        level = self.baseline
        for start, stop, value, _ in self.segments:
            if start <= time < stop:
                level = value
        return level

    def pwl(self):
        edges = {}
        for start, stop, _, edge in self.segments:
            for bound in (start, stop):
                edges[bound] = min(edge, edges.get(bound, edge))
        points = [(0.0, self.value(0.0))]
        for bound in sorted(edges):
            edge = edges[bound]
            points.append((bound, self.value(bound - edge / 2)))
            points.append((bound + edge, self.value(bound + edge / 2)))
        return " ".join(f"{time:.15g} {value:.6g}" for time, value in points)


class FrontEnd:
    """One stand-in instance. Its gates sit DRIVE * VDD above the top plate while tracking."""

    def __init__(self, name):
        self.name = name
        self.nets = {}
        for side in "pn":
            self.nets[f"top{side}"] = Net(TOP)
            self.nets[f"switch_{side}"] = Net(TOP + 0.1)
            for net in SIDE_NETS[2:]:
                self.nets[f"{net}_{side}"] = Net(REST)
            gate = Net(REST)
            for start in TRACKS:
                gate.set(start, start + WINDOW, TOP + DRIVE * VDD)
            self.nets[f"gate_{side}"] = gate
        for net in SHARED_NETS:
            self.nets[net] = Net(REST)

    def spice(self):
        lines = [f".subckt {self.name} VDD VSS VINP VINN TOPP TOPN TRACK EQ",
                 "rinput_p VINP VSS 5k",
                 "rinput_n VINN VSS 5k"]
        for net, wave in self.nets.items():
            lines.append(f"v{net} {net} VSS pwl({wave.pwl()})")
        lines.append(".ends")
        return "\n".join(lines)


def library(soft, stiff):
    """Stand-ins for the two front ends, the DAC arrays, the comparators
    and the kit buffers."""
    return "\n".join([
        f".param vdd={VDD} vref={VREF}",
        *KIT_BUFFERS,
        ".subckt brasa_comparator VDD VSS INP INN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP",
        "rcmp CMP VSS 1meg",
        ".ends",
        ".subckt brasa_cdac TOP VREF VSS D8A D8B D7A D7B D6A D6B D5A D5B D4A D4B D3A D3B D2A D2B D1A D1B D0",
        "carray TOP VSS 4p",
        ".ends",
        soft.spice(),
        stiff.spice(),
        ""])
