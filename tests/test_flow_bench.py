"""Tests of the flow bench's report reading (benches/flow.py)."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def copy_run(tmp_path, name="routed"):
    work = tmp_path / name
    shutil.copytree(FIXTURES / name, work)
    return work


def stage_file(work, folder, name):
    return work / folder / flow.STAGE / name


def edit_final_metrics(work, change):
    path = stage_file(work, "logs", "6_report.json")
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


def slack_metrics(overall, slow, fast, check="setup"):
    return {
        f"finish__timing__{check}__ws": overall,
        f"finish__timing__{check}__ws__corner:slow": slow,
        f"finish__timing__{check}__ws__corner:fast": fast,
    }


# Known runs

def test_routed_run():
    result = flow.figures(FIXTURES / "routed")
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(0.226898)
    assert result["hold_slack_ns"] == pytest.approx(0.0697965)
    assert result["setup_corners"] == pytest.approx({"slow": 0.226898, "fast": 0.541466})
    assert result["hold_corners"] == pytest.approx({"slow": 0.2354, "fast": 0.0697965})
    assert result["die_area_um2"] == pytest.approx(1122.92)
    assert result["cells"] == 36
    assert result["fillers"] == 57


def test_stopped_route_has_two_violations():
    report = stage_file(FIXTURES / "route_stopped", "reports", "5_route_drc.rpt")
    assert flow.drc_report_count(report) == 2
    assert flow.route_violations(FIXTURES / "route_stopped") == 2


def test_step_times():
    wall, cpu, steps = flow.flow_time(FIXTURES / "routed")
    assert steps == 2
    assert wall == pytest.approx(0.52 + 0.53)
    assert cpu == pytest.approx(0.46 + 0.05 + 0.45 + 0.07)


def test_step_time_past_an_hour(tmp_path):
    logs = tmp_path / "logs" / flow.STAGE
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(
        "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 100.50 sys 2.50 (99%). Peak memory: 1KB.\n")
    assert flow.flow_time(tmp_path) == pytest.approx((3723.5, 103.0, 1))


# Worst of the corners

@pytest.mark.parametrize("slow, fast", [(0.3, -0.1), (-0.1, 0.3)])
def test_worst_corner_in_either_order(slow, fast):
    worst, corners = flow.worst_slack(slack_metrics(-0.1, slow, fast), "setup", "metrics")
    assert worst == -0.1
    assert corners == {"slow": slow, "fast": fast}


@pytest.mark.parametrize("slow, fast", [(0.25, 0.08), (0.08, 0.25)])
def test_hold_worst_corner_in_either_order(slow, fast):
    worst, _ = flow.worst_slack(slack_metrics(0.08, slow, fast, "hold"), "hold", "metrics")
    assert worst == 0.08


def test_corners_disagree_with_the_flow():
    with pytest.raises(flow.FlowError, match="worst corner"):
        flow.worst_slack(slack_metrics(0.2, 0.3, 0.25), "setup", "metrics")


def test_untimed_slack_fails():
    with pytest.raises(flow.FlowError, match="no setup path"):
        flow.worst_slack(slack_metrics(1e30, 1e30, 1e30), "setup", "metrics")


# Missing and garbled reports

@pytest.mark.parametrize("folder, name", [
    ("logs", "6_report.json"),
    ("logs", "5_2_route.json"),
    ("reports", "5_route_drc.rpt"),
])
def test_missing_report_fails(tmp_path, folder, name):
    work = copy_run(tmp_path)
    stage_file(work, folder, name).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(work)


def test_truncated_metrics_fail(tmp_path):
    work = copy_run(tmp_path)
    path = stage_file(work, "logs", "6_report.json")
    path.write_text(path.read_text()[:200])
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(work)


def test_missing_corner_fails(tmp_path):
    work = copy_run(tmp_path)
    edit_final_metrics(work, lambda metrics: metrics.pop("finish__timing__hold__ws__corner:fast"))
    with pytest.raises(flow.FlowError, match="corner:fast"):
        flow.figures(work)


def test_slack_as_text_fails(tmp_path):
    work = copy_run(tmp_path)
    edit_final_metrics(work, lambda metrics: metrics.update({"finish__timing__setup__ws": "0.22"}))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(work)


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Short between _12_ and _13_ on Metal2\n")
    with pytest.raises(flow.FlowError, match="does not start"):
        flow.drc_report_count(report)


def test_truncated_drc_report_fails(tmp_path):
    text = stage_file(FIXTURES / "route_stopped", "reports", "5_route_drc.rpt").read_text()
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(text[:text.rindex("bbox")])
    with pytest.raises(flow.FlowError, match="no box"):
        flow.drc_report_count(report)


def test_drc_report_and_metrics_disagree(tmp_path):
    work = copy_run(tmp_path)
    shutil.copy(stage_file(FIXTURES / "route_stopped", "reports", "5_route_drc.rpt"),
                stage_file(work, "reports", "5_route_drc.rpt"))
    with pytest.raises(flow.FlowError, match="lists 2 violations"):
        flow.route_violations(work)


def test_no_step_times_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no step times"):
        flow.flow_time(tmp_path)


# The bench as signoff runs it

def test_failed_flow_exits_nonzero(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        flow.main(command=("sh", "-c", "echo slack = 5; exit 3"), work=tmp_path / "work")
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_flow_without_reports_exits_nonzero(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        flow.main(command=("true",), work=tmp_path / "work")
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_bench_prints_figures_and_notes_only(tmp_path, capsys):
    work = tmp_path / "work"
    flow.main(command=("cp", "-r", str(FIXTURES / "routed"), str(work)), work=work)
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if not line.startswith("note: ")]
    assert figures == ["route_violations = 0", "setup_slack_ns = 0.226898", "hold_slack_ns = 0.0697965"]
    assert all(" = " not in line for line in lines if line.startswith("note: "))


def test_slack_just_below_zero_prints_negative(capsys):
    result = flow.figures(FIXTURES / "routed")
    result["hold_slack_ns"] = -2e-5
    flow.report(result, 1.0, 1.0, 1, 1.0)
    assert "hold_slack_ns = -2e-05" in capsys.readouterr().out.splitlines()
