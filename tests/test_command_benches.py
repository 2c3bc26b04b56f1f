import os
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


def test_deck_puts_extra_lines_before_body():
    print("extra lines such as .ic come after the parameters and ahead of the body deck")
    text = spicerun.deck("Title", "", "logic_search.sp", dict(held=1), [".ic v(a)=1"])
    lines = text.splitlines()
    body = next(i for i, line in enumerate(lines) if line.endswith("benches/logic_search.sp"))
    assert lines.index(".param held=1") < lines.index(".ic v(a)=1") < body


def write_netlist(tmp_path):
    path = tmp_path / "logic.sp"
    path.write_text(".subckt logic clk d q r vdd vss\n"
                    "Xdfrbpq_1_1 done clk d r vdd vss sg13g2_dfrbpq_1\n"
                    "Xinv_1_1 n1 done vdd vss sg13g2_inv_1\n"
                    "Xdfrbpq_1_2 count_0 clk n1 r vdd vss sg13g2_dfrbpq_1\n"
                    ".ends\n")
    return str(path)


def test_register_state(tmp_path):
    print("each flip-flop gets both latches set, high for a 1 and low for a 0")
    lines = spicerun.register_state(write_netlist(tmp_path), "xlogic", dict(done=1, count_0=0), 1.08)
    assert lines == [
        ".ic v(xlogic.xdfrbpq_1_1.net5)=1.08 v(xlogic.xdfrbpq_1_1.net2)=0 "
        "v(xlogic.xdfrbpq_1_1.net4)=1.08 v(xlogic.xdfrbpq_1_1.net6)=0",
        ".ic v(xlogic.xdfrbpq_1_2.net5)=0 v(xlogic.xdfrbpq_1_2.net2)=1.08 "
        "v(xlogic.xdfrbpq_1_2.net4)=0 v(xlogic.xdfrbpq_1_2.net6)=1.08",
    ]


def test_register_state_must_name_every_flop(tmp_path):
    netlist = write_netlist(tmp_path)
    with pytest.raises(spicerun.RunError, match="flip-flops"):
        spicerun.register_state(netlist, "xlogic", dict(done=1), 1.2)
    with pytest.raises(spicerun.RunError, match="flip-flops"):
        spicerun.register_state(netlist, "xlogic", dict(done=1, count_0=0, best_0=1), 1.2)
    with pytest.raises(spicerun.RunError, match="missing"):
        spicerun.register_state(str(tmp_path / "none.sp"), "xlogic", dict(done=1), 1.2)


def test_kit_flop_latch_nodes():
    print("the kit's flip-flop holds its output level on net5 and net4, and the inverse on net2 and net6")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / spicerun.STDCELLS
    devices, inside = [], False
    for line in kit.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", spicerun.FLOP]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words:
            devices.append(words[1:4])
    inverters = {(gate, drain) for drain, gate, source in devices if source in ("VDD", "VSS")}
    assert {("net5", "net2"), ("net5", "net1"), ("net1", "Q"), ("net6", "net4")} <= inverters
    assert sum(1 for drain, gate, source in devices if {drain, source} == {"net4", "net5"}) == 2


def test_supply_volts(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert spicerun.supply_volts() == pytest.approx(1.08)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(spicerun.RunError, match="SIGNOFF_VDD"):
        spicerun.supply_volts()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(spicerun.RunError, match="SIGNOFF_VDD"):
        spicerun.supply_volts()


def test_state_after_search():
    state = standby.AFTER_SEARCH
    best = sum(state[f"best_{bit}"] << bit for bit in range(4))
    count = sum(state[f"count_{bit}"] << bit for bit in range(4))
    assert (best, count) == (14, 0)
    assert state["trim_done"] == 1 and state["start_seen"] == 1 and state["active"] == 0


def test_logic_windows_hold_whole_periods():
    print("each logic window spans whole cmp periods and ends on clk edges")
    for run in (standby.BEFORE_RUN, standby.AFTER_RUN, trimcur.SEARCH_RUN):
        length = run["to_ns"] - run["from_ns"]
        assert length > 0 and length % 40 == 0
        assert run["from_ns"] % 10 == 2.5 and run["to_ns"] <= run["stop_ns"]
    assert standby.BEFORE_RUN["start_ns"] > standby.BEFORE_RUN["stop_ns"]
    assert trimcur.SEARCH_RUN["reset_ns"] < trimcur.SEARCH_RUN["start_ns"] < trimcur.SEARCH_RUN["from_ns"]
