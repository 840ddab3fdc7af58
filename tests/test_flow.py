import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("flow", HERE.parent / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (HERE / "cases" / name).read_text()


def test_good_reports():
    corners = {"slow": case("flow_slow_good.log"), "fast": case("flow_fast_good.log")}
    violations, setup, hold = flow.figures(case("flow_route_good.log"), corners)
    assert violations == 0
    assert setup == pytest.approx(19.0957)
    assert hold == pytest.approx(0.125)


def test_violations_add_up():
    corners = {"slow": case("flow_slow_violations.log"), "fast": case("flow_fast_good.log")}
    violations, _, _ = flow.figures(case("flow_route_good.log"), corners)
    assert violations == 3


def test_missing_hold_section_fails():
    corners = {"slow": case("flow_slow_good.log"), "fast": case("flow_fast_no_hold.log")}
    with pytest.raises(flow.ReportError, match="fast hold slack"):
        flow.figures(case("flow_route_good.log"), corners)


def test_garbled_slack_fails():
    corners = {"slow": case("flow_slow_good.log"), "fast": case("flow_fast_garbled.log")}
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.figures(case("flow_route_good.log"), corners)


def test_unfinished_route_fails():
    corners = {"slow": case("flow_slow_good.log"), "fast": case("flow_fast_good.log")}
    with pytest.raises(flow.ReportError, match="route completion"):
        flow.figures(case("flow_route_unfinished.log"), corners)


def test_unconstrained_design_fails():
    text = case("flow_slow_good.log").replace("worst slack max 19.0957", "worst slack max INF")
    with pytest.raises(flow.ReportError, match="slow setup slack"):
        flow.figures(case("flow_route_good.log"), {"slow": text})


def test_timing_warning_fails():
    text = case("flow_fast_good.log") + "[WARNING STA-0366] port 'trim_start' not found.\n"
    with pytest.raises(flow.ReportError, match="STA-0366"):
        flow.figures(case("flow_route_good.log"), {"slow": case("flow_slow_good.log"), "fast": text})
