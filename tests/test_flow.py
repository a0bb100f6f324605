# ----------------------------------------------------------------------------
# test_flow.py    tests of the flow report reader
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow  # noqa: E402


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold):
    text = ""
    for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)):
        text += f"""
==========================================================================
finish report_worst_slack corner {corner}
--------------------------------------------------------------------------
worst slack max {setup}
worst slack min {hold}
"""
    return text


DRC_REPORT = """violation type: Short
\tsrcs: net:_023_ net:_024_
\tbbox = (72.3800, 104.0150) - (72.5800, 104.6800) on Layer Metal2
violation type: Short
\tsrcs: net:_031_ net:_032_
\tbbox = (76.7000, 80.5400) - (76.9000, 81.1600) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_024_ net:_025_
\tbbox = (73.3400, 104.6800) - (73.5400, 104.8550) on Layer Metal2
"""


def write_run(work, report, setup_ws, hold_ws, drc_text="", drc_errors=0):
    reports = work / "reports" / "ihp-sg13g2" / "lna_sequencer" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "lna_sequencer" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish_corners.rpt").write_text(report)
    (reports / "5_route_drc.rpt").write_text(drc_text)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 23, "detailedroute__route__drc_errors": drc_errors}))


# ---------------------------------------------------------------- corner slacks
def test_corner_report_read_as_printed():
    slacks = run_flow.corner_slacks(corner_report("39.0137", "0.2925", "39.5985", "0.1233"))
    assert slacks == {"slow": {"max": 39.0137, "min": 0.2925}, "fast": {"max": 39.5985, "min": 0.1233}}


@pytest.mark.parametrize("slow, fast, worst", [
    (("1.2500", "0.3000"), ("2.7500", "0.0400"), (1.25, 0.04)),
    (("2.7500", "0.0400"), ("1.2500", "0.3000"), (1.25, 0.04)),
    (("-0.3500", "0.2000"), ("0.6000", "-0.0150"), (-0.35, -0.015)),
    (("0.6000", "-0.0150"), ("-0.3500", "0.2000"), (-0.35, -0.015)),
])
def test_worst_over_corners_either_order(slow, fast, worst):
    slacks = run_flow.corner_slacks(corner_report(*slow, *fast))
    assert run_flow.worst_slack(slacks, "max") == pytest.approx(worst[0], abs=1e-9)
    assert run_flow.worst_slack(slacks, "min") == pytest.approx(worst[1], abs=1e-9)


def test_missing_corner_fails():
    slacks = run_flow.corner_slacks(corner_report("1.0", "0.1", "2.0", "0.2").split("\n\n=====")[0])
    with pytest.raises(run_flow.FlowError, match="corner fast"):
        run_flow.worst_slack(slacks, "max")


@pytest.mark.parametrize("setup", ["n/a", "39.01 ns", ""])
def test_garbled_slack_line_fails(setup):
    with pytest.raises(run_flow.FlowError, match="unreadable"):
        run_flow.corner_slacks(corner_report(setup, "0.1", "2.0", "0.2"))


def test_untimed_corner_fails():
    slacks = run_flow.corner_slacks(corner_report("1e+30", "0.1", "2.0", "0.2"))
    with pytest.raises(run_flow.FlowError, match="no timed max path at corner slow"):
        run_flow.worst_slack(slacks, "max")


# ---------------------------------------------------------------- route violations
def test_violations_counted():
    assert run_flow.drc_violations(DRC_REPORT) == 3
    assert run_flow.drc_violations("") == 0


@pytest.mark.parametrize("text", [
    DRC_REPORT.replace("\tbbox = (76.7000", "\tbbox (76.7000"),
    "detailed route stopped\n",
])
def test_garbled_violations_fail(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.drc_violations(text)


# ---------------------------------------------------------------- whole run
def test_figures_of_a_run(tmp_path):
    write_run(tmp_path, corner_report("39.0137", "0.2925", "39.5985", "0.1233"), 39.013653, 0.123342,
              DRC_REPORT, 3)
    assert run_flow.figures(tmp_path) == pytest.approx(
        {"setup_slack_ns": 39.0137, "hold_slack_ns": 0.1233, "drc_violations": 3}, abs=1e-9)


def test_corner_report_must_agree_with_metrics(tmp_path):
    write_run(tmp_path, corner_report("1.5000", "0.2000", "3.0000", "0.1000"), 3.0, 0.1)
    with pytest.raises(run_flow.FlowError, match="finish__timing__setup__ws"):
        run_flow.figures(tmp_path)


def test_violation_count_must_agree_with_router(tmp_path):
    write_run(tmp_path, corner_report("1.5000", "0.2000", "3.0000", "0.1000"), 1.5, 0.1, "", 4)
    with pytest.raises(run_flow.FlowError, match="counted 4"):
        run_flow.figures(tmp_path)


def test_missing_metric_fails(tmp_path):
    write_run(tmp_path, corner_report("1.5000", "0.2000", "3.0000", "0.1000"), 1.5, 0.1)
    (tmp_path / "logs" / "ihp-sg13g2" / "lna_sequencer" / "base" / "5_2_route.json").write_text("{}")
    with pytest.raises(run_flow.FlowError, match="detailedroute__route__drc_errors"):
        run_flow.figures(tmp_path)


def test_missing_report_prints_no_figure(tmp_path):
    write_run(tmp_path, corner_report("1.5000", "0.2000", "3.0000", "0.1000"), 1.5, 0.1)
    (tmp_path / "reports" / "ihp-sg13g2" / "lna_sequencer" / "base" / "5_route_drc.rpt").unlink()
    script = Path(run_flow.__file__)
    done = subprocess.run([sys.executable, str(script), "--reports-only", "--work", str(tmp_path)],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "5_route_drc.rpt is missing" in done.stderr


# ---------------------------------------------------------------- run folder
@pytest.mark.parametrize("inside, allowed", [
    ("build/sequencer/orfs", True),
    ("build", False),
    ("flow/orfs", False),
    ("", False),
])
def test_run_folder_inside_the_project_only_under_build(tmp_path, monkeypatch, inside, allowed):
    root = tmp_path / "project"
    monkeypatch.setattr(run_flow, "ROOT", root)
    monkeypatch.setattr(run_flow, "BUILD", root / "build")
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    given = root / inside
    if allowed:
        assert run_flow.work_folder(str(given), flow_home) == given
        assert given.is_dir()
    else:
        with pytest.raises(run_flow.FlowError, match="lies inside"):
            run_flow.work_folder(str(given), flow_home)


def test_run_folder_inside_the_flow_refused(tmp_path):
    flow_home = tmp_path / "orfs"
    with pytest.raises(run_flow.FlowError, match="lies inside"):
        run_flow.work_folder(str(flow_home / "build" / "run"), flow_home)
