import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset_fingers  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "offset_fingers")
SCHEMATIC = os.path.join(CASES, "schematic.sp")
SCRIPT = os.path.join(ROOT, "benches", "offset_fingers.py")


def extracted(fingers):
    # Input pair finger by finger, as Magic writes it, with a tied dummy and a wrapped line
    lines = ["* sacomp, extracted", ".subckt sacomp inp inn clk en out outb vdd vss"]
    for k in range(fingers):
        lines.append(f"X{2 * k} qn inp ptail1 ptail1 sg13_lv_pmos w=5u l=0.5u pre_layout=0")
        lines.append(f"X{2 * k + 1} qp inn ptail1 ptail1 sg13_lv_pmos w=5u l=0.5u pre_layout=0")
    lines += ["X90 vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.5u", "X91 ptail1 bias vdd vdd sg13_lv_pmos",
              "+ w=16u l=1u", "Cw0 inp vss 1.2e-15", ".ends sacomp"]
    return "\n".join(lines) + "\n"


def schematic():
    with open(SCHEMATIC) as handle:
        return handle.read()


def test_every_extracted_finger_gets_the_shift():
    lines, count = offset_fingers.alter_lines(extracted(16), schematic(), "sacomp", "xtop.xcmp")
    assert count == 16
    assert lines[0] == "*ng_script"
    assert lines[1:] == [f"alter @n.xtop.xcmp.x{2 * k}.nsg13_lv_pmos[delvto] = $&shift" for k in range(16)]


def test_schematic_device_counts_its_fingers():
    lines, count = offset_fingers.alter_lines(schematic(), schematic(), "sacomp", "xcmp")
    assert count == 16
    assert lines[1:] == ["alter @n.xcmp.xmpp1.nsg13_lv_pmos[delvto] = $&shift"]


@pytest.mark.parametrize("fingers", [15, 17, 8, 32])
def test_other_finger_count_fails(fingers):
    with pytest.raises(offset_fingers.FingerError, match=f"{fingers} fingers on inp"):
        offset_fingers.alter_lines(extracted(fingers), schematic(), "sacomp", "xcmp")


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "not found"),
    (".subckt sacomp inp inn\nX1 qn inp t t sg13_lv_pmos ng=16\n", "no .ends"),
    (".subckt sacomp inp inn\nX1 qn inp t t sg13_lv_pmos ng=many\n.ends\n", "not a whole number"),
    (".subckt sacomp inp inn\n.ends\n.subckt sacomp inp inn\n.ends\n", "defined twice"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(offset_fingers.FingerError, match=message):
        offset_fingers.alter_lines(text, schematic(), "sacomp", "xcmp")


def test_command_writes_no_file_on_a_miss(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted(15))
    output = tmp_path / "offset.ngs"
    result = subprocess.run([sys.executable, SCRIPT, str(netlist), SCHEMATIC, "sacomp", "xtop.xcmp", str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "15 fingers on inp" in result.stderr
    assert not output.exists()


def test_command_fails_on_a_missing_netlist(tmp_path):
    output = tmp_path / "offset.ngs"
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), SCHEMATIC, "sacomp",
                             "xtop.xcmp", str(output)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()
