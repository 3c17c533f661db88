import math
import shutil
from pathlib import Path

import pytest

from measure import flow
from measure.flow import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def work_folder(root, drc="drc_clean.rpt", antenna="antenna_clean.log", route="route_clean.log"):
    logs = root / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = root / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / "metrics.json", logs / "6_report.json")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / antenna, reports / "drt_antennas.log")
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"sta_{corner}.log", root / f"sta_{corner}.log")
    return root


def test_clean_run(tmp_path):
    result = flow.figures(str(work_folder(tmp_path)))
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(0.4612)
    assert result["hold_slack_ns"] == pytest.approx(0.1297)
    assert result["cells"] == 4593
    assert result["cell_area_um2"] == pytest.approx(54566.3)


def test_router_and_antenna_violations_add_up(tmp_path):
    work = work_folder(tmp_path, drc="drc_three.rpt", antenna="antenna_two.log", route="route_three.log")
    result = flow.figures(str(work))
    assert (result["drc_violations"], result["antenna_violations"], result["violations"]) == (3, 2, 5)


def test_drc_count_is_the_final_iteration():
    assert flow.drc_violations(text("drc_clean.rpt"), text("route_clean.log")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        flow.drc_violations(text("drc_garbled.rpt"), text("route_three.log"))


def test_drc_report_that_disagrees_with_the_log_fails():
    with pytest.raises(ReportError):
        flow.drc_violations(text("drc_clean.rpt"), text("route_three.log"))


def test_antenna_report_that_disagrees_with_the_log_fails():
    with pytest.raises(ReportError):
        flow.antenna_violations(text("antenna_two.log"), text("route_clean.log"))


def test_route_log_without_counts_fails():
    with pytest.raises(ReportError):
        flow.drc_violations("", "[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(ReportError):
        flow.antenna_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT / "drt_antennas.log").unlink()
    with pytest.raises(ReportError):
        flow.figures(str(work))


def test_worst_slack_in_both_orders():
    slow, fast = text("sta_slow.log"), text("sta_fast.log")
    forward = flow.worst_slack({"slow": slow, "fast": fast})
    backward = flow.worst_slack({"fast": slow, "slow": fast})
    for result in (forward, backward):
        assert result["setup_slack_ns"] == pytest.approx(0.4612)
        assert result["hold_slack_ns"] == pytest.approx(0.1297)
    assert forward["setup_slack_slow_ns"] == pytest.approx(0.4612)
    assert forward["hold_slack_fast_ns"] == pytest.approx(0.1297)


def test_negative_slack_is_kept():
    log = text("sta_fast.log").replace("worst slack min 0.1297", "worst slack min -0.0350")
    setup, hold = flow.corner_slack(log, "fast")
    assert (setup, hold) == (pytest.approx(1.2169), pytest.approx(-0.035))


@pytest.mark.parametrize("case", [
    "sta_untimed.log", "sta_no_hold.log", "sta_unconstrained.log", "sta_bare.log", "sta_spef_warning.log"])
def test_unusable_timing_log_fails(case):
    with pytest.raises(ReportError):
        flow.corner_slack(text(case), "slow")


def test_garbled_slack_fails():
    with pytest.raises(ReportError):
        flow.corner_slack(text("sta_slow.log").replace("0.2423", "0.24.23"), "slow")


def test_metrics_without_area_fail():
    with pytest.raises(ReportError):
        flow.design_size('{"finish__design__instance__count__stdcell": 4593}')


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path)), "--seconds", "300"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(lines["violations"]) == 0
    assert math.isclose(float(lines["run_minutes"]), 5.0)


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    assert flow.main([str(tmp_path / "nowhere")]) == 1
    assert "cannot read" in capsys.readouterr().err
