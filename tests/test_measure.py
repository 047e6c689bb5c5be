# ----------------------------------------------------------------------
# test_measure.py    Known answers for the bench measurements
# ----------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import brasa_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
TELEMETRY, TRIM, SEARCH, OFFSET, FREE, STARTUP, CONVERGE, WIDTHS = range(8)


def write_log(folder, lines, end=True):
    counted = sum(1 for line in lines if line.startswith("phase=") and not line.startswith("phase=discard"))
    text = "\n".join(lines + ([f"end conversions={counted}"] if end else [])) + "\n"
    (folder / "conversions.log").write_text(text)
    return folder / "conversions.log"


def record(phase, input_lsb, code, trim=0, time=0.0):
    return f"phase={phase} trim={trim} input={round(input_lsb * 64)} code={code} time={time:.1f}"


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def test_reads_a_clean_log(tmp_path):
    path = write_log(tmp_path, [record("discard", 0, 500), record("before", 0.5, 512), "trim_code=21"])
    records = measure.read_records(path)
    assert [item.code for item in records.conversions] == [500, 512]
    assert records.conversions[1].input_lsb == 0.5
    assert records.trim_codes == [21]


@pytest.mark.parametrize("lines, end, words", [
    (["phase=before trim=0 input=3 code=512 time=1.0", "garbage"], True, "unreadable"),
    (["phase=before trim=0 input=3 code=-1 time=1.0"], True, "unknown"),
    (["phase=before trim=0 input=3 code=512 time=1.0"], False, "no end line"),
])
def test_refuses_a_damaged_log(tmp_path, lines, end, words):
    path = write_log(tmp_path, lines, end)
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_records(path)


def test_refuses_a_missing_log(tmp_path):
    with pytest.raises(measure.MeasureError, match="no record file"):
        measure.read_records(tmp_path / "conversions.log")


def test_refuses_a_log_cut_short(tmp_path):
    (tmp_path / "conversions.log").write_text(record("before", 0, 512) + "\nend conversions=2\n")
    with pytest.raises(measure.MeasureError, match="holds 1 conversions"):
        measure.read_records(tmp_path / "conversions.log")


# ----------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------

def conversions_of(pairs):
    return [measure.Conversion("before", 0, value, code, 0.0) for value, code in pairs]


@pytest.mark.parametrize("pairs", [
    [(-1.0, 510), (0.25, 512), (0.3125, 512), (0.2, 511), (0.0, 511)],
    [(0.0, 511), (0.2, 511), (0.3125, 512), (0.25, 512), (-1.0, 510)],
])
def test_transition_is_the_tightest_bracket(pairs):
    assert measure.transition_and_spread(conversions_of(pairs), 512, 1 / 16)[0] == pytest.approx(0.225)


def test_transition_sign_follows_the_input():
    pairs = [(-0.25, 512), (-0.3, 511)]
    assert measure.transition_and_spread(conversions_of(pairs), 512, 1 / 16)[0] == pytest.approx(-0.275)


@pytest.mark.parametrize("pairs", [
    [(-1.0, 510), (0.0, 512), (0.1, 512), (0.5, 511), (0.7, 511), (2.0, 513)],
    [(2.0, 513), (0.7, 511), (0.5, 511), (0.1, 512), (0.0, 512), (-1.0, 510)],
])
def test_codes_that_disagree_give_the_middle_and_the_spread(pairs):
    # 0.0 LSB reads 512 while 0.7 LSB reads 511: the codes disagree over 0.7 LSB.
    value, spread = measure.transition_and_spread(conversions_of(pairs), 512, 1 / 16)
    assert value == pytest.approx(0.35)
    assert spread == pytest.approx(0.7)


def test_monotonic_codes_have_no_spread():
    value, spread = measure.transition_and_spread(conversions_of([(-0.25, 512), (-0.3, 511)]), 512, 1 / 16)
    assert (value, spread) == (pytest.approx(-0.275), 0.0)


@pytest.mark.parametrize("pairs, words", [
    ([(0.0, 512), (0.5, 513)], "not bracketed"),
    ([(0.0, 511), (0.5, 512)], "bracketed only"),
])
def test_transition_refuses_what_it_cannot_place(pairs, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.transition_and_spread(conversions_of(pairs), 512, 1 / 16)


# ----------------------------------------------------------------------
# Telemetry error
# ----------------------------------------------------------------------

def linear_code(input_lsb, offset, gain):
    return max(0, min(1023, int((input_lsb - offset) / gain // 1) + 512))


def telemetry_lines(offset, gain, bump=0):
    """Records of a linear converter, with the inputs on its own code
    centres; bump moves the code of the fourth input."""
    lines = []
    for code in (40, 41, 983, 984):
        edge = offset + (code - 512) * gain
        lines += [record("edge", edge - 0.1, linear_code(edge - 0.1, offset, gain)),
                  record("edge", edge + 0.1, linear_code(edge + 0.1, offset, gain))]
    for index, code in enumerate((40, 175, 309, 444, 579, 714, 848, 983)):
        centre = offset + (code - 512 + 0.5) * gain
        lines.append(record("telemetry", centre, linear_code(centre, offset, gain) + bump * (index == 3)))
    lines += [record("over", 560, 1023), record("under", -560, 0)]
    return lines


@pytest.mark.parametrize("offset, gain", [(0.0, 1.0), (3.4, 1.025), (-2.7, 0.97)])
def test_linear_converter_scores_zero(tmp_path, offset, gain):
    figures = measure.telemetry(measure.read_records(write_log(tmp_path, telemetry_lines(offset, gain))))
    assert figures["error_lsb"] < 0.02
    assert figures["gain_error_pct"] == pytest.approx((1 / gain - 1) * 100, abs=0.05)
    assert figures["overrange_ok"] == 1


@pytest.mark.parametrize("bump", [2, -2])
def test_a_moved_code_scores_its_distance(tmp_path, bump):
    figures = measure.telemetry(measure.read_records(write_log(tmp_path, telemetry_lines(1.0, 1.01, bump))))
    assert figures["error_lsb"] == pytest.approx(2, abs=0.02)


def test_overrange_flag_sees_a_clipped_code_missing(tmp_path):
    lines = telemetry_lines(0.0, 1.0)[:-2] + [record("over", 560, 1020), record("under", -560, 0)]
    assert measure.telemetry(measure.read_records(write_log(tmp_path, lines)))["overrange_ok"] == 0


# ----------------------------------------------------------------------
# Tester procedures in Icarus against a linear converter
# ----------------------------------------------------------------------

def run_tester(folder, mode, offset, gain=1.0, step=0.7, argument=0):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    sources = [ROOT / "benches/logic/brasa_tester.sv", ROOT / "tests/logic/converter_stub.sv", ROOT / "tests/logic/tester_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", "tester.vvp", f"-Ptester_tb.MODE={mode}", f"-Ptester_tb.OFFSET_LSB={offset}",
                    f"-Ptester_tb.GAIN={gain}", f"-Ptester_tb.TRIM_STEP={step}", f"-Ptester_tb.FORCED={argument}",
                    *map(str, sources)], cwd=folder, check=True)
    subprocess.run(["vvp", "-n", "tester.vvp"], cwd=folder, check=True, capture_output=True)
    return measure.read_records(folder / "conversions.log")


@pytest.mark.parametrize("offset", [-4.3, 4.3])
def test_trim_search_corrects_either_sign(tmp_path, offset):
    figures = measure.trim_figures(run_tester(tmp_path, TRIM, offset))
    assert figures["offset_before_lsb"] == pytest.approx(offset, abs=1 / 16)
    assert abs(figures["offset_after_lsb"]) <= 0.7
    assert figures["trim_code"] >> 4 == (offset < 0)


def test_trim_search_stops_at_the_end_of_its_span(tmp_path):
    figures = measure.trim_figures(run_tester(tmp_path, TRIM, 12.0))
    assert figures["trim_code"] == 15
    assert figures["offset_after_lsb"] == pytest.approx(12.0 - 15 * 0.7, abs=1 / 16)


@pytest.mark.parametrize("offset, gain", [(3.3, 1.02), (-2.1, 0.97)])
def test_telemetry_procedure_on_a_linear_converter(tmp_path, offset, gain):
    records = run_tester(tmp_path, TELEMETRY, offset, gain)
    figures = measure.telemetry(records)
    assert figures["error_lsb"] < 0.05
    assert figures["gain_error_pct"] == pytest.approx((1 / gain - 1) * 100, abs=0.1)
    assert len(records.conversions) < 40
    # four edges to a quarter LSB, each next one started from the last
    assert len(measure.of_phase(records, "edge")) <= 14


# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

@pytest.mark.parametrize("argument, phase, code", [(0, "startup_high", 983), (1, "startup_low", 40)])
def test_startup_procedure_takes_its_input(tmp_path, argument, phase, code):
    records = run_tester(tmp_path, STARTUP, 0.4, argument=argument)
    assert measure.startup(records, [phase]) == 0
    assert [item.code for item in records.conversions] == [code] * 4


def test_offset_procedure_keeps_the_given_trim(tmp_path):
    records = run_tester(tmp_path, OFFSET, 3.0, argument=4)
    assert {item.trim for item in records.conversions} == {4}
    assert measure.offset_and_spread(records, "after")[0] == pytest.approx(3.0 - 4 * 0.7, abs=1 / 16)
    # the conversion at zero input starts the search, and is not repeated
    inputs = [item.input_lsb for item in measure.of_phase(records, "after")]
    assert inputs.count(0.0) == 1
    assert len(inputs) <= 6


@pytest.mark.parametrize("first, settled, expected", [(983, 983, 0), (973, 983, 10), (45, 40, 5)])
def test_startup_difference(tmp_path, first, settled, expected):
    lines = [record("startup", 0, first)] + [record("startup", 0, settled)] * 3
    assert measure.startup(measure.read_records(write_log(tmp_path, lines)), ["startup"]) == expected


def test_startup_needs_a_settled_code(tmp_path):
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.startup(measure.read_records(write_log(tmp_path, [record("startup", 0, 3)] * 2)), ["startup"])


# ----------------------------------------------------------------------
# Convergence
# ----------------------------------------------------------------------

def converge_records(folder, codes):
    lines = [record("converge", -100 + 1 / 16 + index / 8, code) for index, code in enumerate(codes)]
    folder.mkdir()
    return measure.read_records(write_log(folder, lines))


@pytest.mark.parametrize("second, changes", [
    ([409, 409, 410, 410], 0),
    ([409, 410, 410, 410], 1),
    ([410, 409, 409, 410], 2),
])
def test_code_changes_count_inputs_that_moved(tmp_path, second, changes):
    first = converge_records(tmp_path / "first", [409, 409, 410, 410])
    assert measure.code_changes(first, converge_records(tmp_path / "second", second), "converge") == changes
    assert measure.code_changes(converge_records(tmp_path / "again", second), first, "converge") == changes


def test_code_changes_refuse_runs_of_other_inputs(tmp_path):
    first = converge_records(tmp_path / "first", [409, 409, 410])
    with pytest.raises(measure.MeasureError, match="did not"):
        measure.code_changes(converge_records(tmp_path / "second", [409, 409]), first, "converge")
    lines = [record("converge", -50 + index / 8, 460) for index in range(3)]
    (tmp_path / "third").mkdir()
    other = measure.read_records(write_log(tmp_path / "third", lines))
    with pytest.raises(measure.MeasureError, match="did not"):
        measure.code_changes(first, other, "converge")


def pair_records(place, first_index, codes):
    place.mkdir()
    lines = [record("converge", -100 + 1 / 16 + (first_index + index) / 8, code) for index, code in enumerate(codes)]
    return measure.read_records(write_log(place, lines))


@pytest.mark.parametrize("first_index, codes, changes", [
    (1, [409, 410], 0),
    (1, [410, 410], 1),
    (2, [409, 410], 1),
    (0, [410, 410], 2),
])
def test_code_changes_of_a_pair_against_its_own_inputs(tmp_path, first_index, codes, changes):
    first = pair_records(tmp_path / "first", 0, [409, 409, 410, 410])
    assert measure.code_changes(first, pair_records(tmp_path / "pair", first_index, codes), "converge") == changes


@pytest.mark.parametrize("codes, step", [
    ([409, 409, 410, 410], 1),
    ([409, 410, 410, 410], 0),
    ([409, 409, 409, 410], 2),
    ([410, 410, 409, 409], 1),
])
def test_code_step_is_the_last_input_before_the_codes_change(tmp_path, codes, step):
    assert measure.code_step(converge_records(tmp_path / "run", codes), "converge") == step


@pytest.mark.parametrize("codes, step", [
    ([510, 510, 511, 511, 512, 512], 3),
    ([510, 511, 511, 511, 511, 512], 4),
    ([511, 512, 512, 512, 512, 512], 0),
    ([511, 511, 513, 512, 512, 512], 1),
    ([510, 510, 511, 511, 511, 511], None),
    ([512, 512, 513, 513, 513, 513], None),
])
def test_code_step_into_finds_the_rise_through_its_target(tmp_path, codes, step):
    assert measure.code_step_into(converge_records(tmp_path / "run", codes), "converge", 512) == step


@pytest.mark.parametrize("codes, reversals", [
    ([409, 409, 410, 410], 0),
    ([409, 410, 409, 410], 1),
    ([410, 409, 409, 409], 1),
    ([406, 406, 408, 406, 409, 409, 407, 407], 2),
])
def test_code_reversals_count_falling_codes(tmp_path, codes, reversals):
    assert measure.code_reversals(converge_records(tmp_path / "run", codes), "converge") == reversals


def test_code_step_fails_where_the_codes_never_change(tmp_path):
    with pytest.raises(measure.MeasureError, match="never change"):
        measure.code_step(converge_records(tmp_path / "run", [409, 409, 409]), "converge")


def test_convergence_procedure_crosses_one_transition(tmp_path):
    records = run_tester(tmp_path, CONVERGE, 0.3, gain=1.1)
    inputs = [item.input_lsb for item in measure.of_phase(records, "converge")]
    codes = [item.code for item in measure.of_phase(records, "converge")]
    assert len(inputs) == 10
    assert inputs[1] - inputs[0] == pytest.approx(1 / 8)
    assert codes == sorted(codes) and codes[-1] == codes[0] + 1


# ----------------------------------------------------------------------
# Code widths
# ----------------------------------------------------------------------

@pytest.mark.parametrize("offset, gain", [(-0.6, 1.03), (0.45, 0.97)])
def test_width_search_reaches_quarter_scale_from_ideal_guesses(tmp_path, offset, gain):
    # At 3 % gain error the quarter-scale transitions lie near 8 LSB from
    # the ideal guesses.
    targets = measure.WIDTH_TARGETS["quarter"]
    (tmp_path / "guesses.txt").write_text("".join(f"{(code - 512) * 64}\n" for code in targets))
    conversions = measure.of_phase(run_tester(tmp_path, WIDTHS, offset, gain, argument=1), "width")
    found = measure.transitions(conversions, targets)
    for code in targets:
        assert found[code] == pytest.approx(offset + (code - 512) * gain, abs=1 / 16)
    for width in measure.code_widths(found).values():
        assert width == pytest.approx(gain, abs=1 / 8)
    assert len(conversions) < 50


# ----------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------

def test_constant_power():
    rows = [(time * 1e-6, 1.8, 2e-6, 1.2, 1e-6) for time in range(11)]
    assert measure.average_power_uw(rows, 1e-6, 9e-6) == pytest.approx(1.8 * 2 + 1.2 * 1)


def test_pulse_power_takes_its_duty_cycle():
    rows = []
    for period in range(4):
        start = period * 10e-6
        rows += [(start, 1.8, 0.0, 1.2, 0.0), (start + 1e-9, 1.8, 10e-6, 1.2, 0.0),
                 (start + 2e-6, 1.8, 10e-6, 1.2, 0.0), (start + 2e-6 + 1e-9, 1.8, 0.0, 1.2, 0.0)]
    rows.append((40e-6, 1.8, 0.0, 1.2, 0.0))
    assert measure.average_power_uw(rows, 0.0, 40e-6) == pytest.approx(18 * 0.2, rel=1e-3)


def test_power_follows_the_sign_of_the_current():
    rows = [(time * 1e-6, 1.8, -2e-6, 1.2, 0.0) for time in range(3)]
    assert measure.average_power_uw(rows, 0.0, 2e-6) == pytest.approx(-3.6)


@pytest.mark.parametrize("start, stop, words", [(2e-6, 1e-6, "empty or reversed"), (0.0, 5e-6, "spans")])
def test_power_window_must_lie_in_the_waveform(start, stop, words):
    rows = [(time * 1e-6, 1.8, 1e-6, 1.2, 0.0) for time in range(3)]
    with pytest.raises(measure.MeasureError, match=words):
        measure.average_power_uw(rows, start, stop)


def test_power_refuses_a_garbled_waveform(tmp_path):
    path = tmp_path / "power.dat"
    path.write_text("0 1.8 0 1e-6 0 1.2 0 0\n1e-6 1.8 1e-6 nonsense 1e-6 1.2 1e-6 0\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_columns(path, 4)


def conversion_rows(current_of, edges=(10e-6, 20e-6, 30e-6, 40e-6, 50e-6), stop=52e-6, step=0.05e-6, high=0.7e-6):
    """Rows of time, VDD, its current, VREF, its current and DONE, with
    DONE high for 0.7 us after each edge and the currents given by time."""
    rows = []
    for index in range(round(stop / step) + 1):
        time = index * step
        done = 1.8 if any(edge <= time < edge + high for edge in edges) else 0.0
        supply, reference = current_of(time)
        rows.append((time, 1.8, supply, 1.2, reference, done))
    return rows


def test_power_split_of_constant_currents():
    figures = measure.power_split(conversion_rows(lambda time: (2e-6, 1e-6)), 4)
    assert figures["vdd_uw"] == pytest.approx(3.6, rel=1e-6)
    assert figures["vref_uw"] == pytest.approx(1.2, rel=1e-6)
    assert figures["total_uw"] == pytest.approx(4.8, rel=1e-6)
    assert figures["conversion_us"] == pytest.approx(10.0, rel=1e-3)


def test_power_window_runs_from_rising_done_edges():
    # A burst after the last rising edge, while DONE is still high, lies
    # outside a window of rising edges and inside one of falling edges.
    def current(time):
        return 2e-6 + 100e-6 * (30.2e-6 <= time < 30.5e-6), 0.0
    figures = measure.power_split(conversion_rows(current), 2)
    assert figures["vdd_uw"] == pytest.approx(3.6, rel=1e-3)
    figures = measure.power_split(conversion_rows(current), 3)
    assert figures["vdd_uw"] == pytest.approx((3.6 * 30 + 180 * 0.3) / 30, rel=1e-2)


def test_one_conversion_ends_at_the_second_done_edge():
    # As the bench records it: two DONE pulses, the record ending 0.9 us
    # after the second edge, a burst inside the conversion and one after it.
    def current(time):
        return 2e-6 + 100e-6 * (15.025e-6 <= time < 15.525e-6) + 100e-6 * (20.225e-6 <= time < 20.625e-6), 0.0
    rows = conversion_rows(current, edges=(10e-6, 20e-6), stop=20.9e-6)
    figures = measure.power_split(rows, 1)
    assert figures["vdd_uw"] == pytest.approx((3.6 * 10 + 180 * 0.5) / 10, rel=1e-2)
    assert figures["conversions"] == 1
    assert figures["conversion_us"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("edges", [(), (10e-6,)])
def test_one_conversion_needs_two_done_edges(edges):
    rows = conversion_rows(lambda time: (1e-6, 0.0), edges=edges, stop=20.9e-6)
    with pytest.raises(measure.MeasureError, match=f"{len(edges)} DONE edges, too few for 1"):
        measure.power_split(rows, 1)


def test_power_split_keeps_supply_and_reference_apart():
    figures = measure.power_split(conversion_rows(lambda time: (0.0, 5e-6)), 4)
    assert figures["vdd_uw"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vref_uw"] == pytest.approx(6.0, rel=1e-6)


def test_power_skips_the_conversion_after_reset():
    # Current drawn before the first DONE edge only, as during reset.
    figures = measure.power_split(conversion_rows(lambda time: (50e-6 * (time < 9e-6), 0.0)), 4)
    assert figures["vdd_uw"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("edges, conversions, words", [
    ((10e-6, 20e-6, 30e-6), 4, "3 DONE edges, too few for 4"),
    ((10e-6, 20e-6, 25e-6, 40e-6, 50e-6), 4, "not 1e-05 s"),
    ((10e-6, 15e-6, 20e-6, 25e-6, 30e-6), 4, "not 1e-05 s"),
])
def test_power_refuses_a_controller_off_its_rate(edges, conversions, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.power_split(conversion_rows(lambda time: (1e-6, 0.0), edges=edges), conversions)


def code_rows(codes, edges=(10e-6, 20e-6, 30e-6)):
    """Rows of time, DONE and DOUT[9:0], each code set 0.2 us before its
    DONE pulse."""
    rows = []
    for index in range(round(32e-6 / 0.01e-6) + 1):
        time = index * 0.01e-6
        done = 1.8 if any(edge <= time < edge + 0.7e-6 for edge in edges) else 0.0
        code = next((code for edge, code in reversed(list(zip(edges, codes))) if time >= edge - 0.2e-6), 0)
        rows.append((time, done, *[1.8 * (code >> bit & 1) for bit in range(9, -1, -1)]))
    return rows


def test_codes_read_in_the_middle_of_done():
    assert measure.codes_at_done(code_rows([640, 641, 5]), 0.9) == [640, 641, 5]


def test_codes_keep_the_bit_order():
    assert measure.codes_at_done(code_rows([512 + 1, 2, 256]), 0.9) == [513, 2, 256]


def test_codes_need_a_whole_done_pulse():
    with pytest.raises(measure.MeasureError, match="never made a whole pulse"):
        measure.codes_at_done(code_rows([640], edges=(31.5e-6,)), 0.9)


@pytest.mark.parametrize("codes, spread", [([640, 642, 641], 2), ([642, 640, 641], 2)])
def test_power_command_prints_codes_and_spread(tmp_path, capsys, codes, spread):
    rows = conversion_rows(lambda time: (2e-6, 1e-6))
    (tmp_path / "power.dat").write_text("\n".join(
        " ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) for row in rows) + "\n")
    (tmp_path / "codes.dat").write_text("\n".join(
        " ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) for row in code_rows(codes)) + "\n")
    assert measure.main(["power", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"code_spread = {spread}" in out and f"code = {codes[-1]}" in out
    assert "total_uw = 4.8" in out and "vdd_uw = 3.6" in out and "vref_uw = 1.2" in out


def test_power_command_fails_without_codes(tmp_path, capsys):
    rows = conversion_rows(lambda time: (2e-6, 1e-6))
    (tmp_path / "power.dat").write_text("\n".join(
        " ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) for row in rows) + "\n")
    assert measure.main(["power", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().out


def test_power_command_refuses_a_garbled_waveform(tmp_path, capsys):
    (tmp_path / "power.dat").write_text("0 1.8 0 2e-6 0 1.2 0 1e-6 0 0\n1e-6 1.8 1e-6 2e-6 1e-6\n")
    assert measure.main(["power", str(tmp_path)]) == 1
    assert "5 numbers, not 10" in capsys.readouterr().out
