# OpenROAD flow script

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run_flow  # noqa: E402


def case(name):
    return run_flow.read_text(os.path.join(CASES, name))


def test_route_violations_known_count():
    print("counting a DRC report of three violations and one antenna net")
    drc, antenna = run_flow.route_violations(case("route_drc_three.rpt"), case("route_metrics_three.json"))
    assert (drc, antenna) == (3, 1)


def test_route_violations_clean():
    print("counting an empty DRC report")
    assert run_flow.route_violations(case("route_drc_clean.rpt"), case("route_metrics_clean.json")) == (0, 0)


def test_route_report_and_metrics_disagree():
    print("checking that an empty report with three recorded violations fails")
    with pytest.raises(run_flow.FlowError, match="lists 0 violations"):
        run_flow.route_violations(case("route_drc_clean.rpt"), case("route_metrics_three.json"))


@pytest.mark.parametrize("report, metrics", [
    ("route_drc_garbled.rpt", "route_metrics_three.json"),
    ("route_drc_three.rpt", "route_metrics_garbled.json"),
])
def test_garbled_route_inputs_fail(report, metrics):
    print(f"checking that {report} with {metrics} fails")
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(case(report), case(metrics))


def test_missing_report_fails():
    print("checking a missing report")
    with pytest.raises(run_flow.FlowError, match="missing"):
        case("route_drc_absent.rpt")


def test_session_figures():
    print("reading one timing session")
    figures = run_flow.session_figures(case("sta_slow.log"))
    assert figures == {"setup_slack_ns": 1.234, "hold_slack_ns": 0.512, "cells": 130, "core_area_um2": 4225.7376}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(order):
    print("picking the worst slacks with the corners in the order", order)
    corners = [(corner, run_flow.session_figures(case(f"sta_{corner}.log"))) for corner in order]
    assert run_flow.worst_slacks(corners) == (1.234, 0.056)


def test_negative_slack_is_worst():
    print("picking a negative setup slack")
    corners = [(name, run_flow.session_figures(case(name))) for name in ("sta_fast.log", "sta_setup_miss.log")]
    assert run_flow.worst_slacks(corners) == (-0.31, 0.056)


@pytest.mark.parametrize("name", ["sta_truncated.log", "sta_garbled.log", "sta_unconstrained.log"])
def test_bad_session_fails(name):
    print(f"checking that {name} fails")
    with pytest.raises(run_flow.FlowError):
        run_flow.session_figures(case(name))


def test_no_corner_fails():
    print("checking that no timed corner fails")
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks([])


def test_missing_tool_fails():
    print("checking a missing tool")
    with pytest.raises(run_flow.FlowError, match="not on PATH"):
        run_flow.require_tool("no_such_flow_tool")


def test_timeout_fails(tmp_path):
    print("checking that a step over its time fails")
    with pytest.raises(run_flow.FlowError, match="timed out"):
        run_flow.run_command(["sleep", "5"], str(tmp_path / "sleep.log"), 0.2)


def test_failed_step_fails(tmp_path):
    print("checking that a failing step fails")
    with pytest.raises(run_flow.FlowError, match="exited with 3"):
        run_flow.run_command(["sh", "-c", "exit 3"], str(tmp_path / "exit.log"), 10)


def test_unset_work_folder_fails(monkeypatch, capsys):
    print("checking that the script stops without SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_flow.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
