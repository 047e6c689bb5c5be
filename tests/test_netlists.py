# ----------------------------------------------------------------------
# test_netlists.py    Leaf-cell netlists against the levels above
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"

PORTS = {
    "brasa_frontend": "VDD VSS VINP VINN TOPP TOPN TRACK EQ",
    "brasa_comparator": "VDD VSS INP INN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP",
    "brasa_cdac_array": "TOP B8A B8B B7A B7B B6A B6B B5A B5B B4A B4B B3A B3B B2A B2B B1A B1B B0 VSS",
    "brasa_dac_driver": "IN OUT VREF VSS",
}


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist")
    return path.read_text().replace("\n+", " ")


def instances(text):
    """Instance lines of the project's own subcircuits: (name, nodes, cell)."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in PORTS:
            found.append((words[0], words[1:-1], words[-1]))
    return found


@pytest.mark.parametrize("cell", PORTS)
def test_cell_ports_keep_their_order(cell):
    match = re.search(rf"(?m)^\*\*\.subckt {cell} (.*)$", netlist(cell))
    assert match, f"{cell} has no subcircuit line"
    assert match[1].split() == PORTS[cell].split()


@pytest.mark.parametrize("cell", PORTS)
def test_every_mosfet_has_junction_areas(cell):
    for line in netlist(cell).split("\n"):
        if re.search(r"sky130_fd_pr__[np]fet", line):
            for key in ("ad=", "as=", "pd=", "ps="):
                assert key in line, f"{line.split()[0]} of {cell} has no {key}"


@pytest.mark.parametrize("path", ["spice/brasa_cdac.spice", "spice/brasa_core.spice", "benches/brasa_converter.spice"])
def test_levels_above_match_the_cells(path):
    text = (ROOT / path).read_text().replace("\n+", " ")
    for name, nodes, cell in instances(text):
        assert len(nodes) == len(PORTS[cell].split()), f"{name} in {path} has {len(nodes)} nodes for {cell}"
        assert not any(node.lower().startswith("m=") for node in nodes), f"{name} in {path} carries m="


def test_array_has_every_unit_apart():
    units = [line for line in netlist("brasa_cdac_array").split("\n") if "cap_mim_m3_1" in line]
    on_top = [line for line in units if line.split()[1] == "TOP"]
    assert len(on_top) == 512
    assert all("w=1.75" in line.lower() and "l=1.75" in line.lower() for line in units)
    assert all(re.search(r"\bmf=1\b", line.lower()) for line in units)
