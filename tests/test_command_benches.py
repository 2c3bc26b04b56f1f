import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicerun  # noqa: E402
import standby  # noqa: E402
import trimcur  # noqa: E402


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


def test_deck_includes_body_after_its_needs():
    print("frontend.sp comes after the analog top and the run's parameters")
    text = spicerun.deck("Title", ".include header\n", "frontend.sp", dict(tone_dbm=12, trim_on=0))
    lines = text.splitlines()
    assert lines[0] == "Title"
    assert lines[1] == ".include header"
    top = next(i for i, line in enumerate(lines) if line.endswith("spice/pohtrimswitch.sp"))
    power = lines.index(".param tone_dbm=12")
    body = next(i for i, line in enumerate(lines) if line.endswith("benches/frontend.sp"))
    assert top < power < body
    assert lines[-1] == ".end"


def test_deck_missing_body():
    with pytest.raises(spicerun.RunError, match="missing"):
        spicerun.deck("Title", "", "no_such_body.sp")


def test_prepare_needs_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spicerun.RunError, match="SIGNOFF_DIR"):
        spicerun.prepare()
