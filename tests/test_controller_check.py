# ----------------------------------------------------------------------
# test_controller_check.py    Controller bench: gates, samples, margins
# ----------------------------------------------------------------------

import os
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import controller as bench  # noqa: E402
import controller_check as check  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
CASES = ROOT / "tests" / "cases"
NS = 1e-9
VDD = 1.8


@pytest.fixture(scope="module")
def kit():
    ports = check.cell_ports((KIT / "spice/sky130_fd_sc_hd.spice").read_text())
    pins = check.liberty_pins((KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib").read_text())
    return ports, pins


def strobes(kit, text=None):
    text = text or (CASES / "controller_strobes.spice").read_text()
    return check.read_subcircuit(text, "brasa_sar", kit[0])


def record(*points):
    """Times in ns and values of a piecewise-linear record."""
    return [time * NS for time, _ in points], [value for _, value in points]


# ----------------------------------------------------------------------
# Strobe gates in the netlist
# ----------------------------------------------------------------------

def test_liberty_marks_the_flip_flop_clock(kit):
    _, pins = kit
    assert pins["sky130_fd_sc_hd__dfrtp_1"]["CLK"] == ("input", True)
    assert pins["sky130_fd_sc_hd__dfrtp_1"]["Q"] == ("output", False)
    assert pins["sky130_fd_sc_hd__nor2b_1"]["B_N"] == ("input", False)


def test_gate_behind_a_port_buffer_and_its_pins(kit):
    gate = check.strobe_gate(strobes(kit), kit[1], "cmpclk", "clk")
    assert (gate.instance, gate.cell) == ("x_143_", "sky130_fd_sc_hd__nor2_1")
    assert (gate.clock_pin, gate.clock_node) == ("B", "clknet_leaf_0")
    assert (gate.enable_pin, gate.enable_node) == ("A", "window_n")


def test_reset_is_a_side_input_of_the_eq_gate(kit):
    gate = check.strobe_gate(strobes(kit), kit[1], "eq", "clk")
    assert (gate.instance, gate.clock_pin, gate.enable_pin) == ("x_144_", "A1", "B1_N")
    assert (gate.clock_node, gate.enable_node) == ("clknet_leaf_1", "reset_window")


def test_gate_with_its_enable_on_the_clock_fails(kit):
    text = (CASES / "controller_strobes.spice").read_text().replace(
        "x_144_ clknet_leaf_1 net2 reset_window", "x_144_ clknet_leaf_1 net2 clknet_leaf_0")
    with pytest.raises(check.MeasureError, match="2 pins from the clock and 0 from a flip-flop"):
        check.strobe_gate(strobes(kit, text), kit[1], "eq", "clk")


def test_instance_of_an_unknown_cell_fails(kit):
    text = (CASES / "controller_strobes.spice").read_text().replace("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_99")
    with pytest.raises(check.MeasureError, match="buf_99"):
        strobes(kit, text)


def with_cell(text, line):
    return text.replace(".ends brasa_sar", line + "\n.ends brasa_sar")


def test_tap_cell_without_liberty_is_passed_over(kit):
    text = with_cell((CASES / "controller_strobes.spice").read_text(),
                     "xtap_0 VGND VPWR sky130_fd_sc_hd__tapvpwrvgnd_1")
    gate = check.strobe_gate(strobes(kit, text), kit[1], "cmpclk", "clk")
    assert (gate.instance, gate.enable_node) == ("x_143_", "window_n")


def test_cell_with_signal_pins_and_no_liberty_fails(kit):
    pins = {cell: value for cell, value in kit[1].items() if cell != "sky130_fd_sc_hd__buf_8"}
    with pytest.raises(check.MeasureError, match="no cell sky130_fd_sc_hd__buf_8"):
        check.strobe_gate(strobes(kit), pins, "cmpclk", "clk")


def test_truncated_subcircuit_fails(kit):
    text = (CASES / "controller_strobes.spice").read_text().replace(".ends brasa_sar", "")
    with pytest.raises(check.MeasureError, match="no .ends"):
        strobes(kit, text)


def test_controller_instance_follows_the_subckt_port_order(kit):
    ports = "clk rst_n cmp track eq cmpclk " + " ".join(f"up_{bit}" for bit in range(8, -1, -1)) + " " + \
            " ".join(f"dn_{bit}" for bit in range(8, -1, -1)) + " " + " ".join(f"dout_{bit}" for bit in range(9, -1, -1))
    forward = check.Subcircuit("brasa_sar", ports.split() + ["done", "VDD", "VSS"], [])
    line = bench.controller_instance(forward).replace("\n+", "")
    assert line.split()[:4] == ["xcontroller", "clock", "reset_n", "cmp"]
    assert line.split()[-4:] == ["done_out", "vdd", "0", "brasa_sar"]
    turned = check.Subcircuit("brasa_sar", ["VSS", "done", *reversed(ports.split()), "VDD"], [])
    line = bench.controller_instance(turned).replace("\n+", "")
    assert line.split()[1:3] == ["0", "done_out"] and line.split()[-3:-1] == ["clock", "vdd"]
    with pytest.raises(bench.BenchError, match="no port for done"):
        bench.controller_instance(check.Subcircuit("brasa_sar", ports.split() + ["VDD", "VSS"], []))


# ----------------------------------------------------------------------
# Strobe margins
# ----------------------------------------------------------------------

def clock_pin(rise_at=10.0, fall_at=360.0, period=714.0):
    """Two clock periods at the gate, each edge 0.2 ns, crossing half the
    supply at rise_at and fall_at in the first period."""
    points = [(0, 0)]
    for start in (0, period):
        points += [(start + rise_at - 0.1, 0), (start + rise_at + 0.1, VDD),
                   (start + fall_at - 0.1, VDD), (start + fall_at + 0.1, 0)]
    return points + [(2 * period, 0)]


def enable_pin(*changes):
    """Enable that moves through half the supply at each change, 0.1 ns edges."""
    points, level = [(0, 0)], 0
    for change in changes:
        points += [(change - 0.05, level), (change + 0.05, VDD - level)]
        level = VDD - level
    return points + [(1428, level)]


def on_grid(clock, enable):
    times = sorted({time for time, _ in clock + enable})
    def at(points, time):
        record_times, values = record(*points)
        return check.value_at(record_times, values, time * NS)
    return [time * NS for time in times], [at(clock, time) for time in times], [at(enable, time) for time in times]


def test_hold_and_setup_sides_have_the_known_answer():
    times, clock, enable = on_grid(clock_pin(), enable_pin(10.3))
    margin = check.strobe_margins(times, clock, enable, VDD)
    assert margin.changes == 1
    assert margin.hold == pytest.approx(0.3 * NS, abs=1e-13)
    assert margin.setup == pytest.approx(349.7 * NS, abs=1e-13)


def test_enable_ahead_of_its_clock_edge_is_a_negative_margin():
    times, clock, enable = on_grid(clock_pin(), enable_pin(9.8))
    assert check.strobe_margins(times, clock, enable, VDD).hold == pytest.approx(-0.2 * NS, abs=1e-13)


def test_enable_after_the_falling_edge_is_a_negative_setup_margin():
    times, clock, enable = on_grid(clock_pin(), enable_pin(361.5))
    margin = check.strobe_margins(times, clock, enable, VDD)
    assert margin.setup == pytest.approx(-1.5 * NS, abs=1e-13)
    assert margin.hold == pytest.approx(351.5 * NS, abs=1e-13)


@pytest.mark.parametrize("first, second", [(10.3, 724.5), (10.5, 724.3)])
def test_least_hold_of_two_edges_in_either_order(first, second):
    times, clock, enable = on_grid(clock_pin(), enable_pin(first, second))
    margin = check.strobe_margins(times, clock, enable, VDD)
    assert margin.changes == 2
    assert margin.hold == pytest.approx(0.3 * NS, abs=1e-13)
    assert margin.hold_at == pytest.approx((first if first < 10.4 else second) * NS, abs=1e-13)


def test_enable_that_never_changes_fails():
    times, clock, enable = on_grid(clock_pin(), enable_pin())
    with pytest.raises(check.MeasureError, match="never changes"):
        check.strobe_margins(times, clock, enable, VDD)


def test_unfinite_record_fails():
    times, clock, enable = on_grid(clock_pin(), enable_pin(10.3))
    enable[3] = float("nan")
    with pytest.raises(check.MeasureError, match="not finite"):
        check.strobe_margins(times, clock, enable, VDD)


# ----------------------------------------------------------------------
# Samples and comparison
# ----------------------------------------------------------------------

def test_levels_at_instants_and_between_the_thresholds():
    times, values = record((0, 0), (10, 0), (10.2, VDD), (20, VDD), (20.2, 0.9), (30, 0.9))
    columns = {name: values for name in check.OUTPUTS}
    levels = check.sample_levels(times, columns, [5 * NS, 10.1 * NS, 15 * NS, 25 * NS], VDD)
    assert levels["done"] == ["0", "x", "1", "x"]
    assert check.logic_value(0.2 * VDD - 1e-3, VDD) == "0" and check.logic_value(0.8 * VDD + 1e-3, VDD) == "1"


def test_instant_outside_the_record_fails():
    times, values = record((0, 0), (10, 0))
    with pytest.raises(check.MeasureError, match="outside the record"):
        check.sample_levels(times, {name: values for name in check.OUTPUTS}, [11 * NS], VDD)


def test_missing_output_record_fails():
    times, values = record((0, 0), (10, 0))
    with pytest.raises(check.MeasureError, match="lacks done"):
        check.sample_levels(times, {name: values for name in check.OUTPUTS if name != "done"}, [5 * NS], VDD)


def test_mismatches_count_each_sample_of_each_output():
    rtl = {name: ["0", "1", "0"] for name in check.OUTPUTS}
    spice = {name: ["0", "1", "0"] for name in check.OUTPUTS}
    assert sum(check.compare(rtl, spice).values()) == 0
    spice["dout3"] = ["1", "1", "1"]
    spice["eq"] = ["0", "x", "0"]
    rtl["up0"] = ["x", "1", "0"]
    spice["up0"] = ["x", "1", "0"]
    found = check.compare(rtl, spice)
    assert (found["dout3"], found["eq"], found["up0"], sum(found.values())) == (2, 1, 1, 4)


def test_an_output_that_never_moves_is_named():
    levels = {name: ["0", "1"] for name in check.OUTPUTS} | {"dn4": ["1", "1"]}
    assert check.unvaried(levels) == ["dn4"]


# ----------------------------------------------------------------------
# RTL samples
# ----------------------------------------------------------------------

def rtl_case():
    return (CASES / "controller_rtl.stdout").read_text()


def case_instants():
    _, _, _, _, instants = bench.half_supply_times()
    return instants


def test_recorded_rtl_run_reads_every_sample():
    levels = check.read_rtl_samples(rtl_case(), case_instants())
    assert len(levels["dout9"]) == 58
    assert "".join(levels[f"dout{bit}"][26] for bit in range(9, -1, -1)) == "1010101010"
    assert "".join(levels[f"dout{bit}"][54] for bit in range(9, -1, -1)) == "0101010101"
    assert check.unvaried(levels) == []


@pytest.mark.parametrize("old, new", [
    ("sample 7 2679.571 track=0 eq=0 cmpclk=1", "sample 7 2679.571 track=0 eq=0 cmpclk=1 extra"),
    ("sample 7 2679.571", "sample 8 2679.571"),
    ("sample 7 2679.571", "sample 7 2680.571"),
    ("samples = 58", "samples = 57"),
    ("up=000000000 dn=100000000 dout=0000000000 done=0\nsample 9", "up=00000000 dn=100000000 dout=0000000000 done=0\nsample 9"),
])
def test_garbled_rtl_samples_fail(old, new):
    assert old in rtl_case()
    with pytest.raises(check.MeasureError):
        check.read_rtl_samples(rtl_case().replace(old, new, 1), case_instants())


def test_rtl_run_cut_short_fails():
    text = rtl_case().split("sample 40 ")[0]
    with pytest.raises(check.MeasureError):
        check.read_rtl_samples(text, case_instants())


# ----------------------------------------------------------------------
# Pattern and runs
# ----------------------------------------------------------------------

def test_pattern_keeps_its_edges_away_from_the_clock():
    first_rise, release, changes, stop, instants = bench.half_supply_times()
    bench.check_release(first_rise, release)
    period = bench.PERIOD
    assert len(instants) == 2 * 29 and stop == pytest.approx(29 * period)
    assert len(changes) == 20
    for time, _ in changes:
        assert 0.6 * period < (time - first_rise) % period < 0.8 * period
    for time in instants:
        assert abs((time - first_rise) % (period / 2) - period / 4) < 1e-12
    with pytest.raises(bench.BenchError, match="not in the low half"):
        bench.check_release(first_rise, first_rise + 0.95 * period)


def test_pattern_moves_every_output_of_the_rtl(tmp_path):
    first_rise, release, changes, stop, instants = bench.half_supply_times()
    levels = bench.rtl_samples(tmp_path, first_rise, release, changes, stop, instants)
    assert check.unvaried(levels) == []


@pytest.mark.parametrize("script", ["echo 'Error: no such vector'", "echo 'doAnalyses: TRAN:  Timestep too small'",
                                    "exit 3"])
def test_simulator_error_or_exit_fails_the_run(tmp_path, script):
    with pytest.raises(bench.BenchError):
        bench.run(["sh", "-c", script], tmp_path, "run.log", 10)


def test_time_out_fails_the_run(tmp_path):
    with pytest.raises(bench.BenchError, match="ran past"):
        bench.run(["sleep", "5"], tmp_path, "run.log", 0.5)


def test_bench_fails_without_its_signoff_settings(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().out.startswith("Error: ")


def bench_cells(config, name):
    config = tomllib.loads((ROOT / config).read_text())
    return sorted(next(item["cell"] for item in config["bench"] if item["name"] == name))


def test_tight_run_and_power_bench_list_the_same_kit_cells():
    cells = bench_cells("signoff/brasa.toml", "controller")
    assert cells == bench_cells("benches/controller.toml", "controller")
    assert cells == [cell for cell in bench_cells("signoff/brasa.toml", "power") if cell.startswith(bench.KIT)]


def test_listed_cell_that_the_deck_does_not_use_fails(kit):
    subcircuit = strobes(kit)
    used = {item.cell for item in subcircuit.instances} | {bench.CLOCK_BUFFER}
    given = {cell: kit[0][cell] for cell in used}
    assert bench.bench_cells(given, subcircuit, []) == used
    with pytest.raises(bench.BenchError, match="o41a_1"):
        bench.bench_cells(given | {"sky130_fd_sc_hd__o41a_1": []}, subcircuit, [])


def test_core_loads_every_strobe_and_move_with_its_own_cells(kit):
    lines, loaded = bench.core_loads((ROOT / "spice" / "brasa_core.spice").read_text(), *kit)
    assert loaded == {name for name in check.OUTPUTS if not name.startswith("dout") and name != "done"}
    assert len(lines) == 3 + 8 * 4 + 2
    cells = {line.split()[1]: sorted(other.split()[-1] for other in lines if other.split()[1] == line.split()[1])
             for line in lines}
    assert cells["eq_out"] == ["sky130_fd_sc_hd__buf_2"]
    assert cells["up5_out"] == ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"]
    assert cells["dn0_out"] == ["sky130_fd_sc_hd__inv_1"]
    assert len({line.split()[-2] for line in lines}) == len(lines)
