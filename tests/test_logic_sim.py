# Trim logic bench and reset test

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import logic_sim  # noqa: E402


@pytest.fixture(scope="module")
def gate_netlist():
    print("synthesising trim_fsm")
    subprocess.run(["yosys", "-q", "-c", os.path.join(ROOT, "flow", "synth.tcl")],
                   check=True, env=dict(os.environ, TMPDIR="/tmp"))


@pytest.fixture(scope="module")
def rtl_text():
    print("running the bench on the RTL")
    return logic_sim.run_bench()


def test_bench_rtl(rtl_text):
    assert logic_sim.figure(rtl_text, "failures") == 0


def test_bench_gate_level(gate_netlist):
    print("running the bench on the synthesised netlist")
    assert logic_sim.figure(logic_sim.run_bench(gate_level=True), "failures") == 0


def test_bench_catches_ratchet():
    print("running the bench with the model's hold step zeroed, which must fail")
    text = logic_sim.run_bench(parameters={"ZERO_HOLD_STEP": "1"})
    assert "FAIL falling staircase, offset +3 mV: found 15, best 0, gap 7.500 mV" in text
    assert "FAIL falling staircase, no offset" not in text
    assert logic_sim.figure(text, "failures") > 0


def test_bench_reports_cases(rtl_text):
    print("checking the found and best codes of the synthetic curves")
    cases = re.findall(r"^case (.+)\n  found (\d+), best (\d+), gap (-?[\d.]+) mV", rtl_text, re.MULTILINE)
    found = {name: (int(got), int(best), float(gap)) for name, got, best, gap in cases}
    assert found["peak at 15, no offset"] == (15, 15, 0.0)
    assert found["peak at 0, offset +3 mV"] == (0, 0, 0.0)
    assert found["two peaks 2 mV apart, no offset"] == (4, 11, 2.0)
    assert sum(name.startswith("network") for name in found) == 9


@pytest.mark.parametrize("gate_level", [False, True])
def test_reset(gate_level, gate_netlist):
    print("running the reset test", "at gate level" if gate_level else "on the RTL")
    text = logic_sim.run_reset(gate_level)
    assert logic_sim.figure(text, "reset_unknowns") == 0
    assert logic_sim.figure(text, "powerup_failures") == 0


def test_figure_reader():
    print("checking the figure reader")
    assert logic_sim.figure("x\nfailures = 3\n", "failures") == 3
    with pytest.raises(logic_sim.SimulationError):
        logic_sim.figure("failures = 1\nfailures = 2\n", "failures")
    with pytest.raises(logic_sim.SimulationError):
        logic_sim.figure("failures = many\n", "failures")


def test_missing_source_fails():
    print("checking a missing source")
    with pytest.raises(logic_sim.SimulationError, match="missing source"):
        logic_sim.run_icarus("absent", "trim_fsm_tb", ["/nonexistent/trim_fsm.sv"])


def test_missing_model_fails(monkeypatch):
    print("checking a missing model source")
    monkeypatch.setattr(logic_sim, "MODEL", logic_sim.MODEL[:1] + ["/nonexistent/pohtrimswitch_typ.sv"])
    with pytest.raises(logic_sim.SimulationError, match="missing source"):
        logic_sim.run_bench()
    with pytest.raises(logic_sim.SimulationError, match="missing source"):
        logic_sim.run_verilator()


def test_missing_tool_fails(monkeypatch):
    print("checking a missing simulator")
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(logic_sim.SimulationError, match="iverilog"):
        logic_sim.run_bench()


def test_rtl_lints_clean():
    print("linting the RTL with Verilator")
    models = logic_sim.cell_models()
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "-Wno-fatal", "--top-module", "trim_fsm",
         os.path.join(ROOT, "rtl", "trim_fsm.sv")] + models,
        capture_output=True, text=True)
    own = [l for l in result.stderr.splitlines() if "rtl/trim_fsm.sv" in l and l.startswith("%")]
    assert result.returncode == 0 and not own, "\n".join(own)


def test_bench_verilator():
    print("running the bench in Verilator")
    assert logic_sim.figure(logic_sim.run_verilator(), "failures") == 0
