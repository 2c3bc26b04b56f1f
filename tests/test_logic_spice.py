# Trim logic SPICE writer tests

import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import logic_spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic_spice")
CELLS = os.path.join(CASES, "cells.spice")
TOGGLE = os.path.join(CASES, "toggle.json")


def toggle_module():
    with open(TOGGLE) as handle:
        return json.load(handle)["modules"]["toggle"]


def write_json(tmp_path, module):
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps({"modules": {"toggle": module}}))
    return str(path)


def test_pins_follow_library_order(monkeypatch):
    print("checking a toggle flop against its known netlist")
    monkeypatch.setattr(logic_spice, "PORTS", ["clk", "reset_b", "q", "vdd", "vss"])
    lines = logic_spice.convert(toggle_module(), logic_spice.read_cell_pins(CELLS), "toggle")
    assert lines == [
        ".subckt toggle clk reset_b q vdd vss",
        "Xinv_1_1 next q vdd vss sg13g2_inv_1",
        "Xstate q clk next reset_b vdd vss sg13g2_dfrbpq_1",
        ".ends",
    ]


def test_missing_netlist_fails(tmp_path, capsys):
    print("checking a missing netlist")
    code = logic_spice.main([str(tmp_path / "absent.json"), CELLS, str(tmp_path / "out.sp")])
    assert code == 1
    assert "netlist not found" in capsys.readouterr().err


def test_missing_library_fails(tmp_path, capsys):
    print("checking a missing cell library")
    code = logic_spice.main([TOGGLE, str(tmp_path / "absent.spice"), str(tmp_path / "out.sp"), "--top", "toggle"])
    assert code == 1
    assert "cell library not found" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    print("checking a truncated netlist")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(open(TOGGLE).read()[:200])
    code = logic_spice.main([str(garbled), CELLS, str(tmp_path / "out.sp"), "--top", "toggle"])
    assert code == 1
    assert "is not Yosys JSON" in capsys.readouterr().err


def test_unknown_cell_fails(monkeypatch):
    print("checking a cell that the library lacks")
    monkeypatch.setattr(logic_spice, "PORTS", ["clk", "reset_b", "q", "vdd", "vss"])
    module = toggle_module()
    module["cells"]["$abc$1"]["type"] = "sg13g2_inv_2"
    with pytest.raises(logic_spice.NetlistError, match="sg13g2_inv_2"):
        logic_spice.convert(module, logic_spice.read_cell_pins(CELLS))


def test_open_input_fails(monkeypatch):
    print("checking an unconnected flop input")
    monkeypatch.setattr(logic_spice, "PORTS", ["clk", "reset_b", "q", "vdd", "vss"])
    module = toggle_module()
    del module["cells"]["state"]["connections"]["RESET_B"]
    with pytest.raises(logic_spice.NetlistError, match="RESET_B"):
        logic_spice.convert(module, logic_spice.read_cell_pins(CELLS))


def test_missing_port_fails():
    print("checking a netlist without the trim ports")
    with pytest.raises(logic_spice.NetlistError, match="lacks ports"):
        logic_spice.convert(toggle_module(), logic_spice.read_cell_pins(CELLS))


def test_kit_netlist(tmp_path):
    print("synthesising trim_fsm and writing it on the kit's cells")
    assert shutil.which("yosys"), "yosys is needed"
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                       "sg13g2_stdcell.spice")
    subprocess.run(["yosys", "-q", "-c", os.path.join(ROOT, "flow", "synth.tcl")],
                   check=True, env=dict(os.environ, TMPDIR="/tmp"))
    netlist = os.path.join(ROOT, "build", "logic", "trim_fsm_syn.json")
    output = tmp_path / "trim_logic.sp"
    assert logic_spice.main([netlist, kit, str(output)]) == 0

    pins = logic_spice.read_cell_pins(kit)
    lines = [l for l in output.read_text().splitlines() if l and not l.startswith("*")]
    assert lines[0].split()[2:] == logic_spice.PORTS
    kinds = []
    for line in lines[1:-1]:
        words = line.split()
        kinds.append(words[-1])
        assert len(words) == len(pins[words[-1]]) + 2, line
    assert kinds.count("sg13g2_slgcp_1") == 1
    assert kinds.count("sg13g2_dfrbpq_1") == 17
