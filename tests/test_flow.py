"""Routed flow figures"""

from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def run(capsys, routed, route_log="route_clean.log", drc="drc_clean.rpt"):
    routed = routed if isinstance(routed, Path) else CASES / routed
    capsys.readouterr()
    code = figures.main(["--routed", str(routed), "--route-log", str(CASES / route_log),
                         "--drc", str(CASES / drc)])
    return code, capsys.readouterr()


def test_known_run(capsys):
    print("reading the report of a clean routed run")
    code, output = run(capsys, "routed.rpt")
    assert code == 0
    assert output.out.splitlines() == [
        "setup_slack_ns = 0.3469",
        "hold_slack_ns = 0.0680",
        "violations = 0",
        "area_um2 = 2549.23",
    ]


def test_slow_setup_and_fast_hold_worst():
    print("picking setup from the slow corner and hold from the fast one")
    result, _ = figures.figures(case("routed.rpt"), case("route_clean.log"), case("drc_clean.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(0.3469, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.0680, abs=1e-9)
    assert result["area_um2"] == pytest.approx(2549.23, abs=1e-6)


def test_fast_setup_and_slow_hold_worst():
    print("picking negative setup from the fast corner and hold from the slow one")
    result, _ = figures.figures(case("routed_fast_worse.rpt"), case("route_clean.log"),
                                case("drc_clean.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(-0.1875, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.0310, abs=1e-9)
    assert result["area_um2"] == pytest.approx(2611.80, abs=1e-6)


def test_violations_add_up():
    print("adding router markers, antenna violations and unrouted nets")
    result, _ = figures.figures(case("routed_fast_worse.rpt"), case("route_stopped.log"),
                                case("drc_stopped.rpt"))
    assert result["violations"] == 46 + 2 + 1


def test_router_takes_last_count():
    print("taking the router's last count, not its first")
    assert figures.router_violations(case("route_clean.log"), case("drc_clean.rpt")) == 0
    assert figures.router_violations(case("route_stopped.log"), case("drc_stopped.rpt")) == 46


def test_missing_report_fails(capsys, tmp_path):
    print("failing on a routed report that is not there")
    code, output = run(capsys, tmp_path / "absent.rpt")
    assert code == 1
    assert output.out == ""


@pytest.mark.parametrize("name", ["routed_garbled.rpt", "routed_no_fast_hold.rpt"])
def test_bad_routed_report_fails(capsys, name):
    print(f"failing on {name}")
    code, output = run(capsys, name)
    assert code == 1
    assert output.out == ""


def test_unread_line_fails():
    print("failing on a line in no known form")
    text = case("routed.rpt").replace("slack slow setup 0.3469", "slack slow setup 0.3469 ns")
    with pytest.raises(figures.FigureError, match="unread line"):
        figures.parse_routed(text)


def test_empty_routed_report_fails():
    print("failing on an empty routed report")
    with pytest.raises(figures.FigureError):
        figures.parse_routed("")


def test_route_log_without_count_fails():
    print("failing on a route log with no final count")
    with pytest.raises(figures.FigureError, match="no final count"):
        figures.router_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_garbled_drc_report_fails():
    print("failing on a DRC report with text but no markers")
    with pytest.raises(figures.FigureError, match="no violation markers"):
        figures.router_violations(case("route_clean.log"), case("drc_garbled.rpt"))


def test_markers_disagreeing_with_count_fail():
    print("failing where the markers and the router's count differ")
    with pytest.raises(figures.FigureError, match="46 violations but the router counted 0"):
        figures.router_violations(case("route_clean.log"), case("drc_stopped.rpt"))


def test_corner_without_paths_fails():
    print("failing on a corner whose slack is the timer's no-path value")
    text = case("routed.rpt").replace("slack fast hold 0.0680", "slack fast hold 1000000000000000019884624838656.0000")
    with pytest.raises(figures.FigureError, match="no path was timed"):
        figures.parse_routed(text)
