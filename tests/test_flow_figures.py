# ----------------------------------------------------------------------
# test_flow_figures.py    Flow figures from recorded report lines
# ----------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures as flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------

def test_last_pass_of_the_route_log_counts():
    assert flow.route_violations(case("flow_route.log")) == 0


def test_violations_left_by_the_last_pass_are_counted():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 7.")
    assert flow.route_violations(text) == 7


def test_earlier_passes_do_not_count():
    # 43 and 16 stand in earlier passes of the recorded log
    text = case("flow_route.log")
    assert "Number of violations = 43." in text and "Number of violations = 16." in text
    assert flow.route_violations(text) == 0


def test_route_log_cut_before_the_end_fails():
    text = case("flow_route.log")
    with pytest.raises(flow.FlowError, match="never reaches the end"):
        flow.route_violations(text[:text.index("[INFO DRT-0198]")])


def test_route_log_without_a_count_fails():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(text)


def test_garbled_count_fails():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_error_in_the_route_log_fails():
    with pytest.raises(flow.FlowError, match="error lines"):
        flow.route_violations(case("flow_route.log") + "[ERROR DRT-0305] Net clk of signal type CLOCK is not routable.\n")


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def test_slack_of_each_recorded_corner():
    assert flow.slack(case("flow_timing_slow.rpt"), "slow") == (47.1359, 0.8902)
    assert flow.slack(case("flow_timing_fast.rpt"), "fast") == (48.8903, 0.2352)


def test_negative_slack_keeps_its_sign():
    text = case("flow_timing_fast.rpt").replace("worst slack min 0.2352", "worst slack min -0.2352")
    assert flow.slack(text, "fast") == (48.8903, -0.2352)


def test_report_of_another_corner_fails():
    with pytest.raises(flow.FlowError, match="another corner"):
        flow.slack(case("flow_timing_slow.rpt"), "fast")


def test_unconstrained_endpoints_fail():
    with pytest.raises(flow.FlowError, match="unconstrained endpoints"):
        flow.slack(case("flow_timing_unconstrained.rpt"), "slow")


@pytest.mark.parametrize("dropped", ["worst slack max", "worst slack min", "check_setup begin", "check_setup end"])
def test_report_missing_a_line_fails(dropped):
    text = "\n".join(line for line in case("flow_timing_slow.rpt").splitlines() if not line.startswith(dropped))
    with pytest.raises(flow.FlowError):
        flow.slack(text, "slow")


def test_garbled_slack_fails():
    text = case("flow_timing_slow.rpt").replace("worst slack max 47.1359", "worst slack max INF")
    with pytest.raises(flow.FlowError):
        flow.slack(text, "slow")


def test_two_worst_slacks_fail():
    with pytest.raises(flow.FlowError, match="two worst"):
        flow.slack(case("flow_timing_slow.rpt") + "worst slack min 3.0\n", "slow")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.slack("", "slow")


# ----------------------------------------------------------------------
# Worst over the corners
# ----------------------------------------------------------------------

def test_least_slack_is_taken_in_either_order():
    assert flow.worst({"slow": (47.1, 0.9), "fast": (48.9, 0.2)}) == (47.1, 0.2)
    assert flow.worst({"slow": (48.9, 0.2), "fast": (47.1, 0.9)}) == (47.1, 0.2)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": (47.1, 0.9)})


# ----------------------------------------------------------------------
# Reports against their sources
# ----------------------------------------------------------------------

def reports(folder, root=ROOT):
    shutil.copy(CASES / "flow_route.log", folder / "route.log")
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"flow_timing_{corner}.rpt", folder / f"timing_{corner}.rpt")
    (folder / flow.STAMP).write_text(flow.digest(root))


def test_fresh_reports_give_the_figures(tmp_path):
    reports(tmp_path)
    violations, corners = flow.figures(tmp_path)
    assert violations == 0
    assert flow.worst(corners) == (47.1359, 0.2352)


def test_reports_of_other_sources_fail(tmp_path):
    project = tmp_path / "project"
    for name in flow.SOURCES:
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, project / name)
    folder = tmp_path / "flow"
    folder.mkdir()
    reports(folder, project)
    flow.figures(folder, project)
    with open(project / "rtl" / "brasa_sar.sv", "a") as source:
        source.write("\n")
    with pytest.raises(flow.FlowError, match="other sources"):
        flow.figures(folder, project)


def test_missing_stamp_fails(tmp_path):
    reports(tmp_path)
    (tmp_path / flow.STAMP).unlink()
    with pytest.raises(flow.FlowError, match="no report"):
        flow.figures(tmp_path)


def test_missing_timing_report_fails(tmp_path):
    reports(tmp_path)
    (tmp_path / "timing_fast.rpt").unlink()
    with pytest.raises(flow.FlowError, match="no report"):
        flow.figures(tmp_path)
