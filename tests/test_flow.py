import pytest

from gumflash import flow

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 175.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
Design area 6399 um^2 50% utilization.
"""
DRC_REPORT = """violation type: Short
  srcs: net12 net40
  bbox = ( 10.2, 20.3 ) - ( 10.5, 20.6 ) on Layer met1
violation type: Cut Spacing
  srcs: net7
  bbox = ( 31.0, 4.1 ) - ( 31.2, 4.3 ) on Layer via
"""
FINISH_LOG = "Design area 6399 um^2 50% utilization.\n"


def session(setup, hold, leakage="3.000000e-09"):
    return f"""worst slack max {setup}
worst slack min {hold}
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Total                9.000000e-04 4.000000e-04 {leakage} {1.3e-03 + float(leakage):.6e} 100.0%
"""


def test_violations_add_drc_and_antenna():
    assert flow.drc_violations(ROUTE_LOG, DRC_REPORT) == 2
    assert flow.antenna_violations(ROUTE_LOG) == 1
    assert flow.drc_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


def test_violations_reject_bad_reports():
    with pytest.raises(ValueError):
        flow.drc_violations(ROUTE_LOG, DRC_REPORT.split("violation type: Cut")[0])
    with pytest.raises(ValueError):
        flow.drc_violations("Design area 6399 um^2 50% utilization.\n", "")
    with pytest.raises(ValueError):
        flow.antenna_violations("[INFO ANT-0002] Found net violations.\n")


def test_worst_slack_over_corners_in_both_orders():
    typical = session("1.0000", "0.3000")
    for slow, fast in [(session("0.1200", "0.4000"), session("1.3000", "-0.0500")),
                       (session("1.3000", "-0.0500"), session("0.1200", "0.4000"))]:
        results = flow.figures(ROUTE_LOG, DRC_REPORT, FINISH_LOG, slow, fast, typical)
        assert results["setup_slack_ns"] == 0.12
        assert results["hold_slack_ns"] == -0.05


def test_figures():
    results = flow.figures(ROUTE_LOG, DRC_REPORT, FINISH_LOG, session("0.1", "0.2"), session("0.3", "0.4"),
                           session("1.0", "0.3", leakage="3.600000e-09"))
    assert results["violations"] == 3
    assert results["area_um2"] == 6399
    assert results["power_uw"] == pytest.approx(1300.0036)
    # 3.6 nW at 1.8 V
    assert results["leakage_na"] == pytest.approx(2.0)


def test_timing_reports_reject_bad_sessions():
    good = session("0.1000", "0.2000")
    for timing in ["", good + good, good.replace("worst slack min 0.2000\n", ""), good.replace("0.1000", "INF")]:
        with pytest.raises(ValueError):
            flow.figures(ROUTE_LOG, DRC_REPORT, FINISH_LOG, timing, good, good)
        with pytest.raises(ValueError):
            flow.figures(ROUTE_LOG, DRC_REPORT, FINISH_LOG, good, timing, good)
    for typical in ["", good.replace(" 100.0%", ""), good.replace("9.000000e-04", "1.900000e-03")]:
        with pytest.raises(ValueError):
            flow.figures(ROUTE_LOG, DRC_REPORT, FINISH_LOG, good, good, typical)


def test_missing_report_fails(tmp_path, monkeypatch, capsys):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (logs / "6_report.log").write_text(FINISH_LOG)
    variables = {"DESIGN_NAME": "sequencer", "RESULTS_DIR": str(tmp_path), "LOG_DIR": str(logs),
                 "REPORTS_DIR": str(reports), "SLOW_LIB_FILES": "slow.lib", "FAST_LIB_FILES": "fast.lib",
                 "LIB_FILES": "sky130_fd_sc_hd__tt_025C_1v80.lib"}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(flow, "run_flow", lambda folder, environment: None)
    monkeypatch.setattr(flow, "flow_variables", lambda folder, environment: variables)
    monkeypatch.setattr(flow, "timing_session", lambda *arguments: session("0.1000", "0.2000"))
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code == 1
    assert "5_route_drc.rpt" in capsys.readouterr().err

    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code == 1
    assert "=" not in capsys.readouterr().out


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""
