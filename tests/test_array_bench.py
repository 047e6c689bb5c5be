# ----------------------------------------------------------------------
# test_array_bench.py    Array bench against known capacitors
# ----------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "array.sp"
PORTS = "TOP B8A B8B B7A B7B B6A B6B B5A B5B B4A B4B B3A B3B B2A B2B B1A B1B B0 VSS"


def stand_in(farads):
    """Ideal array: one capacitor from TOP to each net given, in fF."""
    lines = [".subckt brasa_cdac_array " + PORTS]
    for index, (net, value) in enumerate(farads.items()):
        lines.append("c%d TOP %s %gf" % (index, net, value))
    lines.append(".ends")
    return "\n".join(lines)


def binary_array(unit):
    farads = {"B0": unit, "B1A": unit, "B1B": unit}
    for bit in range(2, 9):
        farads["B%dA" % bit] = farads["B%dB" % bit] = unit * 2 ** (bit - 1)
    return farads


def run_bench(folder, array_text):
    title, *rest = DECK.read_text().split("\n")
    deck = folder / "array.sp"
    deck.write_text("\n".join([title, ".param vdd=1.8 vref=1.2", array_text] + rest))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error", output):
        raise RuntimeError("array bench failed:\n" + output[-2000:])
    figures = dict(re.findall(r"(?m)^(unit_ff|array_pf) = (\S+)", output))
    if set(figures) != {"unit_ff", "array_pf"}:
        raise RuntimeError("array bench printed %s" % sorted(figures))
    return {name: float(value) for name, value in figures.items()}


def test_binary_array_reads_its_unit_and_total(tmp_path):
    farads = binary_array(8.0)
    farads["VSS"] = 70.0
    figures = run_bench(tmp_path, stand_in(farads))
    assert figures["unit_ff"] == pytest.approx(8.0, rel=0.005)
    assert figures["array_pf"] == pytest.approx(sum(farads.values()) / 1000, rel=0.005)


@pytest.mark.parametrize("unit, neighbour", [(5.0, 11.0), (11.0, 5.0)])
def test_unit_is_the_capacitor_on_b0(tmp_path, unit, neighbour):
    farads = binary_array(8.0)
    farads["B0"], farads["B1A"] = unit, neighbour
    assert run_bench(tmp_path, stand_in(farads))["unit_ff"] == pytest.approx(unit, rel=0.005)


def test_missing_array_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, "* no array")


def test_array_with_b0_left_open_fails(tmp_path):
    farads = binary_array(8.0)
    del farads["B0"]
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, stand_in(farads))
