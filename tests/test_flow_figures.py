"""Tests of the controller flow's figures."""

import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_figures"
SCRIPT = ROOT / "flow" / "flow_figures.py"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)
FigureError = flow_figures.FigureError


def case(name):
    return (CASES / name).read_text()


def report_folder(root, slow_sdc="applied.sdc", fast_sdc="applied.sdc", fast_slack="slack_ps.txt"):
    """A report folder as run_flow.sh leaves it, from the cases."""
    shutil.copy(CASES / "route_clean.txt", root / "route.txt")
    for corner, sdc, slack in (("slow", slow_sdc, "slack_ns.txt"), ("fast", fast_sdc, fast_slack)):
        (root / corner).mkdir()
        shutil.copy(CASES / sdc, root / corner / "applied.sdc")
        shutil.copy(CASES / slack, root / corner / "slack.txt")
    return root


# Route violations
def test_route_counts_markers():
    assert flow_figures.route_violations(case("route_clean.txt")) == 0
    assert flow_figures.route_violations(case("route_three.txt")) == 3


@pytest.mark.parametrize("text", [case("route_garbled.txt"), "cells 213\n", "drc_markers 0\ndrc_markers 0\n"])
def test_route_rejects_garbled(text):
    with pytest.raises(FigureError):
        flow_figures.route_violations(text)


# Slack and its unit
def test_slack_in_ns():
    assert flow_figures.worst_slacks_ns(case("slack_ns.txt")) == pytest.approx((28.8588, 0.2721))


def test_slack_in_ps_keeps_scale_and_sign():
    assert flow_figures.worst_slacks_ns(case("slack_ps.txt")) == pytest.approx((28.8588, -0.0951))


@pytest.mark.parametrize("name", ["slack_inf.txt", "slack_no_unit.txt", "slack_twice.txt"])
def test_slack_rejects_garbled(name):
    with pytest.raises(FigureError):
        flow_figures.worst_slacks_ns(case(name))


# Derate read back
@pytest.mark.parametrize(
    "name, percent",
    [
        ("applied.sdc", 5.0),
        ("derate_types.sdc", 3.0),
        ("derate_instance.sdc", 5.0),
        ("derate_early_wide.sdc", 4.0),
        ("derate_late_wide.sdc", 4.0),
        ("derate_clock_rise.sdc", 0.0),
        ("derate_none.sdc", 0.0),
    ],
)
def test_derate_takes_the_smallest(name, percent):
    assert flow_figures.derate_percent(case(name)) == pytest.approx(percent)


@pytest.mark.parametrize("name", ["derate_no_clock.sdc", "derate_garbled.sdc"])
def test_derate_rejects_garbled(name):
    with pytest.raises(FigureError):
        flow_figures.derate_percent(case(name))


# Whole report folder
@pytest.mark.parametrize("slow_sdc, fast_sdc", [("applied.sdc", "derate_types.sdc"), ("derate_types.sdc", "applied.sdc")])
def test_figures_take_the_worse_corner_derate(tmp_path, slow_sdc, fast_sdc):
    values = flow_figures.figures(report_folder(tmp_path, slow_sdc, fast_sdc))
    assert values["derate_pct"] == pytest.approx(3.0)


def test_figures_keep_corners_apart(tmp_path):
    values = flow_figures.figures(report_folder(tmp_path))
    assert values["route_violations"] == 0
    assert values["setup_slack_slow_ns"] == pytest.approx(28.8588)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.2721)
    assert values["setup_slack_fast_ns"] == pytest.approx(28.8588)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.0951)


def test_main_prints_six_figures(tmp_path, capsys):
    assert flow_figures.main([str(report_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 0",
        "derate_pct = 5.00",
        "setup_slack_slow_ns = 28.8588",
        "hold_slack_slow_ns = 0.2721",
        "setup_slack_fast_ns = 28.8588",
        "hold_slack_fast_ns = -0.0951",
    ]


@pytest.mark.parametrize("missing", ["route.txt", "fast/slack.txt", "slow/applied.sdc"])
def test_main_fails_on_a_missing_report(tmp_path, capsys, missing):
    (report_folder(tmp_path) / missing).unlink()
    assert flow_figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_bad_corner_slack(tmp_path, capsys):
    assert flow_figures.main([str(report_folder(tmp_path, fast_slack="slack_inf.txt"))]) == 1
    assert capsys.readouterr().out == ""


def test_main_needs_a_folder(capsys):
    assert flow_figures.main([]) == 2
    assert capsys.readouterr().out == ""
