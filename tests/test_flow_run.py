import json
from pathlib import Path

import pytest

from flow import run
from flow.run import FlowError

CASES = Path("tests/cases")


def timing(name):
    return (CASES / f"flow_timing_{name}.log").read_text()


# timing reports

def test_known_corner_slack():
    assert run.corner_slack(timing("fast")) == pytest.approx((399.5381, 0.1105, 0.1105))


def test_worse_setup_is_picked():
    assert run.corner_slack(timing("setup_worse"))[2] == pytest.approx(-0.0420)


def test_worse_hold_is_picked():
    assert run.corner_slack(timing("hold_worse"))[2] == pytest.approx(-0.0250)


def test_infinite_slack_fails():
    with pytest.raises(FlowError, match="nothing was timed"):
        run.corner_slack(timing("unconstrained"))


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="hold_slack_ns"):
        run.corner_slack(timing("garbled"))


def test_cut_report_fails():
    with pytest.raises(FlowError):
        run.corner_slack(timing("cut"))


def test_untimed_paths_fail():
    with pytest.raises(FlowError, match="untimed"):
        run.corner_slack(timing("untimed"))


def test_repeated_slack_fails():
    with pytest.raises(FlowError, match="2 times"):
        run.corner_slack(timing("fast") + "hold_slack_ns = 0.2000\n")


# routing violations

def test_clean_route_counts_zero():
    assert run.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_known_violation_count():
    assert run.route_violations(CASES / "flow_route_drc_forty.rpt", CASES / "flow_route_forty.log") == 40


def test_report_and_log_that_disagree_fail():
    with pytest.raises(FlowError, match="lists 0 violations"):
        run.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_forty.log")
    with pytest.raises(FlowError, match="lists 40 violations"):
        run.route_violations(CASES / "flow_route_drc_forty.rpt", CASES / "flow_route_clean.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_clean.log")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("srcs: net:_069_ net:_072_\n")
    with pytest.raises(FlowError, match="not empty"):
        run.route_violations(report, CASES / "flow_route_clean.log")


def test_log_without_iterations_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(FlowError, match="no routing iteration"):
        run.route_violations(CASES / "flow_route_drc_clean.rpt", log)


# corner libraries and design figures

def test_corner_libraries(tmp_path):
    slow = tmp_path / "slow.lib"
    fast = tmp_path / "fast.lib"
    slow.write_text("library (slow) {}\n")
    fast.write_text("library (fast) {}\n")
    text = f"SLOW_LIB_FILES: {slow}\nFAST_LIB_FILES: {fast}\n"
    assert run.corner_libraries(text) == {"slow": slow, "fast": fast}


def test_missing_corner_library_fails(tmp_path):
    slow = tmp_path / "slow.lib"
    slow.write_text("library (slow) {}\n")
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        run.corner_libraries(f"SLOW_LIB_FILES: {slow}\nFAST_LIB_FILES: \n")


def test_design_figures(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({
        "finish__design__instance__count__stdcell": 193,
        "finish__design__instance__count__class:tap_cell": 52,
        "finish__design__instance__area__stdcell": 1954.37,
        "finish__design__instance__area__class:tap_cell": 65.06,
        "finish__design__die__area": 4888.11,
    }))
    figures = run.design_figures(metrics)
    assert figures["cells"] == 141
    assert figures["cell_area_um2"] == pytest.approx(1889.31)


def test_garbled_metrics_fail(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text('{"finish__design__instance__count__stdcell": 193,')
    with pytest.raises(FlowError):
        run.design_figures(metrics)


def test_main_without_the_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run.main() == 1
