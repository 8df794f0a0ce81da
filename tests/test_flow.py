# Flow report tests

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "flow"
SCRIPT = Path(__file__).parent.parent / "flow" / "run_flow.py"

spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def case(name):
    return run_flow.read_text(CASES / name)


# Route violations

def test_clean_route_has_no_violations():
    assert run_flow.read_route_violations(case("route_clean.json")) == 0


def test_route_violations_add_drc_errors_and_antenna_nets():
    assert run_flow.read_route_violations(case("route_dirty.json")) == 5


@pytest.mark.parametrize("name", ["route_no_antenna_count.json", "route_cut_short.json"])
def test_incomplete_route_metrics_are_refused(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations(case(name))


@pytest.mark.parametrize("count", ["-1", "2.5", "true", "null", '"0"'])
def test_route_count_must_be_a_whole_number(count):
    text = '{"detailedroute__route__drc_errors": %s, "detailedroute__antenna__violating__nets": 0}' % count
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations(text)


# Corner slacks

def test_slow_corner_slacks_in_ns():
    setup, hold = run_flow.read_corner_slacks(case("sta_slow.rpt"))
    assert setup == pytest.approx(13.0649)
    assert hold == pytest.approx(0.1619)


def test_negative_hold_keeps_its_sign():
    setup, hold = run_flow.read_corner_slacks(case("sta_hold_miss.rpt"))
    assert setup == pytest.approx(2.5031)
    assert hold == pytest.approx(-0.0412)
    assert min(setup, hold) == pytest.approx(-0.0412)


def test_negative_setup_is_the_worse_slack():
    setup, hold = run_flow.read_corner_slacks(case("sta_setup_miss.rpt"))
    assert (setup, hold) == pytest.approx((-1.25, 0.3))
    assert min(setup, hold) == pytest.approx(-1.25)


def test_picosecond_report_is_scaled_to_ns():
    setup, hold = run_flow.read_corner_slacks(case("sta_picoseconds.rpt"))
    assert setup == pytest.approx(15.0114)
    assert hold == pytest.approx(0.2824)


@pytest.mark.parametrize("name", ["sta_no_units.rpt", "sta_garbled.rpt", "sta_cut_short.rpt",
                                  "sta_unconstrained.rpt"])
def test_unreadable_timing_report_is_refused(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_corner_slacks(case(name))


def test_missing_report_is_refused():
    with pytest.raises(run_flow.FlowError):
        run_flow.read_text(CASES / "6_sta_typical.rpt")


# Derates in the final SDC

def test_final_sdc_derates():
    assert run_flow.read_derates(case("sdc_final.sdc")) == pytest.approx((0.95, 1.05))


@pytest.mark.parametrize("name", ["sdc_no_derate.sdc", "sdc_weak_derate.sdc", "sdc_early_only.sdc",
                                  "sdc_late_below_one.sdc"])
def test_missing_or_weak_derate_is_refused(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_derates(case(name))


# Flow variables and figures

def test_corner_liberty_from_make():
    text = case("make_print.txt")
    assert run_flow.read_make_variable(text, "FAST_LIB_FILES") == [
        "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"]
    assert run_flow.read_make_variable("SLOW_LIB_FILES: a.lib b.lib\n", "SLOW_LIB_FILES") == ["a.lib", "b.lib"]


@pytest.mark.parametrize("text", ["", "SLOW_LIB_FILES: \n", "SLOW_LIB_FILES_EXTRA: a.lib\n"])
def test_empty_make_variable_is_refused(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_make_variable(text, "SLOW_LIB_FILES")


def test_figure_lines():
    lines = run_flow.figure_lines(0, {"slow": 0.16194, "fast": -0.0412})
    assert lines == ["route_violations = 0", "slack_slow_ns = 0.1619", "slack_fast_ns = -0.0412"]
