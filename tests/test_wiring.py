"""Wiring estimates of drawn RF segments."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wiring  # noqa: E402

STACK = """
DIELECTRIC oxTopMetal2      {THICKNESS=1.5    ER=4.1  }
CONDUCTOR TopMetal2         {THICKNESS=3.0    WMIN=2.0 SMIN=2.0 RPSQ=0.011 }
CONDUCTOR TopMetal1         {THICKNESS=2.0    WMIN=1.5 SMIN=1.5 RPSQ=0.018 }
"""


def test_bar_inductance_known_answers():
    # 4 um by 3 um TopMetal2 bar: about 9, 17 and 35 pH over 20, 31 and 54 um
    for length, expected in ((20, 9.28e-12), (31, 16.94e-12), (54, 35.26e-12)):
        value = wiring.bar_inductance(length * 1e-6, 4e-6, 3e-6)
        assert value == pytest.approx(expected, rel=0.01)


def test_bar_inductance_thin_wire_limit():
    # 1 cm of a 10 um square bar: 2e-7 l (ln(2l/(w+t)) + 0.5) is 11.4 nH
    value = wiring.bar_inductance(1e-2, 10e-6, 10e-6)
    assert value == pytest.approx(2e-7 * 1e-2 * (math.log(1e-2 / 10e-6) + 0.5), rel=0.001)


def test_skin_resistance_known_answer():
    # Aluminium of 3.3e-8 ohm m at 60 GHz: skin depth 0.373 um; 54 um of a 4 by 3 um bar about 0.38 ohm
    assert wiring.skin_depth(3.3e-8) == pytest.approx(0.3733e-6, rel=0.01)
    assert wiring.bar_resistance(54e-6, 4e-6, 3e-6, 3.3e-8) == pytest.approx(0.3817, rel=0.01)


def test_skin_resistance_above_dc():
    # A section much thicker than the skin carries more resistance than at DC, a thin one the DC value
    thick = wiring.bar_resistance(20e-6, 4e-6, 3e-6, 3.3e-8)
    assert thick > 3.3e-8 * 20e-6 / (4e-6 * 3e-6) * 2
    thin = wiring.bar_resistance(20e-6, 0.5e-6, 0.49e-6, 4.3e-8)
    assert thin == pytest.approx(4.3e-8 * 20e-6 / (0.5e-6 * 0.49e-6), rel=1e-6)


def test_read_stack():
    stack = wiring.read_stack(STACK)
    assert stack["TopMetal2"] == pytest.approx((3e-6, 3.3e-8))
    assert stack["TopMetal1"] == pytest.approx((2e-6, 3.6e-8))
    assert "oxTopMetal2" not in stack


def test_read_stack_refuses_garbled_input():
    with pytest.raises(wiring.WiringError):
        wiring.read_stack("DIELECTRIC air {THICKNESS=5.0 ER=1.0}")
    with pytest.raises(wiring.WiringError):
        wiring.read_stack("CONDUCTOR TopMetal2 {WMIN=2.0 RPSQ=0.011}")


def test_estimate_refuses_unknown_metal_and_empty_bar():
    stack = wiring.read_stack(STACK)
    with pytest.raises(wiring.WiringError):
        wiring.estimate(stack, "Metal9", 20, 4)
    with pytest.raises(wiring.WiringError):
        wiring.estimate(stack, "TopMetal2", 0, 4)


def test_parameter_file_sums_segments_at_a_pin():
    stack = wiring.read_stack(STACK)
    text = wiring.parameter_file("test", stack, [
        ("tx", "TopMetal2", 20, 4, "first"),
        ("tx", "TopMetal2", 31, 4, "second"),
        ("rx", "TopMetal1", 10, 4, "third"),
    ], [("ant", 1.0, "feed"), ("txn", None, "pin on the tap")])
    params = dict(part.split("=") for line in text.splitlines() if line.startswith(".param")
                  for part in line.split()[1:])
    assert float(params["wire_tx_l"]) == pytest.approx(9.28e-12 + 16.94e-12, rel=0.01)
    assert float(params["wire_rx_l"]) > 0
    assert "wire_ant_l" not in params
    assert "txn: pin on the tap, no trunk, no estimate" in text
