import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frontend_run  # noqa: E402
import spicerun  # noqa: E402
import standby  # noqa: E402
import trimcur  # noqa: E402


def test_tone_amplitude():
    print("0 dBm into 50 ohm needs 0.6325 V open circuit")
    assert frontend_run.tone_amplitude(0) == pytest.approx(0.63246, abs=1e-4)
    assert frontend_run.tone_amplitude(6) == pytest.approx(0.63246 * 10 ** 0.3, rel=1e-4)


def test_standby_takes_worse_logic_state():
    assert standby.total_ua(2.0, 1.0, 5.0) == pytest.approx(7.0)
    assert standby.total_ua(2.0, 5.0, 1.0) == pytest.approx(7.0)


def test_trim_current_sum_in_ma():
    assert trimcur.total_ma(400.0, 10.0, 90.0) == pytest.approx(0.5)


def test_parse_figures():
    text = "header\nfrontend_trim_ua = 1.5\nnoise line = x y\nlogic_done_v = 1.2e+00\n"
    figures = spicerun.parse_figures(text, ["frontend_trim_ua", "logic_done_v"])
    assert figures["frontend_trim_ua"] == 1.5
    assert figures["logic_done_v"] == 1.2


def test_parse_figures_missing_and_garbled():
    with pytest.raises(spicerun.RunError, match="not printed"):
        spicerun.parse_figures("a = 1\n", ["a", "b"])
    with pytest.raises(spicerun.RunError, match="not a number"):
        spicerun.parse_figures("a = nope\n", ["a"])


def test_header_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicerun.RunError, match="unset or missing"):
        spicerun.header_and_netlist()


def test_frontend_slots_step_codes():
    text = frontend_run.deck("/r", "/c.spice", "", dbm=0, bank=7, trim_en=True, stop_ns=62.5,
                             window_ns=60, slots=True)
    # Code 7 then 8: bit 3 rises at the second slot edge
    bit3 = next(line for line in text.splitlines() if line.startswith("VB3 "))
    assert "pwl(0 0 2.5n 0 2.6n 0 22.5n {vdd} 22.6n {vdd}" in bit3
