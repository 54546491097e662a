import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# known answers

def test_slow_corner_figures():
    found = flow_report.corner_figures(case("flow_sta_slow.log"))
    assert found["setup"] == pytest.approx(0.3403, abs=1e-6)
    assert found["hold"] == pytest.approx(0.2846, abs=1e-6)
    assert found["slack"] == pytest.approx(0.2846, abs=1e-6)


def test_clock_to_output_counts_from_the_falling_edge():
    found = flow_report.corner_figures(case("flow_sta_slow.log"))
    assert found["clock_to_output"] == pytest.approx(9.4932 - 8.3335, abs=1e-6)


def test_route_violations_read_after_the_last_iteration():
    assert flow_report.route_violations(CASES / "flow_route.json") == 3


# worst of several

def test_negative_setup_wins_over_hold():
    found = flow_report.corner_figures(case("flow_sta_setup_worst.log"))
    assert found["setup"] == pytest.approx(-0.0412, abs=1e-6)
    assert found["hold"] == pytest.approx(0.1205, abs=1e-6)
    assert found["slack"] == pytest.approx(-0.0412, abs=1e-6)


@pytest.mark.parametrize("first, second", [("0.5120", "0.2846"), ("0.2846", "0.5120")])
def test_worst_path_in_either_order(first, second):
    text = f"   {first}   slack (MET)\n\n   {second}   slack (MET)\n"
    assert flow_report.worst_slack(text, "hold") == pytest.approx(0.2846, abs=1e-6)


# reports that must fail

@pytest.mark.parametrize("name", ["flow_sta_truncated.log", "flow_sta_garbled.log", "flow_sta_unannotated.log"])
def test_bad_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_figures(case(name))


def test_no_paths_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack("No paths found.\n", "hold")


def test_negative_slack_marked_met_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack("  -0.0412   slack (MET)\n", "setup")


def test_clock_to_output_elsewhere_fails():
    text = case("flow_sta_slow.log").replace("Endpoint: ctl_nb[8]", "Endpoint: data[8]")
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_figures(text)


@pytest.mark.parametrize("name", ["flow_route_stopped.json", "flow_sta_slow.log", "missing.json"])
def test_route_report_without_count_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(CASES / name)


# whole report, with sta replaced by the case files

def fake_work(tmp_path, route_case="flow_route.json"):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "kirs_sar" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(case(route_case))
    return tmp_path


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    reports = {"slow": "flow_sta_slow.log", "fast": "flow_sta_setup_worst.log"}
    monkeypatch.setattr(flow_report, "run_sta", lambda corner, results, log: case(reports[corner]))
    monkeypatch.setattr(sys, "argv", ["flow_report.py", str(fake_work(tmp_path))])
    assert flow_report.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 0.2846",
        "slack_fast_ns = -0.0412",
        "route_violations = 3",
        "clock_to_output_ns = 1.1597",
    ]


def test_main_prints_nothing_when_one_corner_fails(tmp_path, monkeypatch, capsys):
    reports = {"slow": "flow_sta_slow.log", "fast": "flow_sta_truncated.log"}
    monkeypatch.setattr(flow_report, "run_sta", lambda corner, results, log: case(reports[corner]))
    monkeypatch.setattr(sys, "argv", ["flow_report.py", str(fake_work(tmp_path))])
    assert flow_report.main() == 1
    assert capsys.readouterr().out == ""


def test_main_without_a_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow_report.py", str(tmp_path)])
    assert flow_report.main() == 1
    assert capsys.readouterr().out == ""
