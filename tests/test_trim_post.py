import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_post  # noqa: E402


def rms_for_loss(loss):
    return math.sqrt(1e-3 * 10 ** (-loss / 10) * 50)


def windows_for(losses, found, mid_loss=2.0, bank_after=None, trimmed_loss=None):
    rows = [dict(time_ns=5, ant_rms_v=rms_for_loss(mid_loss), bank=8, trim_done=0, code=0, started=0)]
    for code, loss in enumerate(losses):
        rows.append(dict(time_ns=30 + 20 * code, ant_rms_v=rms_for_loss(loss + 1), bank=code, trim_done=0, code=0, started=1))
        rows.append(dict(time_ns=40 + 20 * code, ant_rms_v=rms_for_loss(loss), bank=code, trim_done=0, code=0, started=1))
    bank = found if bank_after is None else bank_after
    after = losses[found] if trimmed_loss is None else trimmed_loss
    rows.append(dict(time_ns=400, ant_rms_v=rms_for_loss(after), bank=bank, trim_done=1, code=found, started=1))
    return rows


def write(path, rows):
    lines = ["# " + " ".join(trim_post.COLUMNS)]
    for row in rows:
        lines.append(" ".join(str(row[c]) for c in trim_post.COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def test_known_loss():
    print("0 dBm available, 0.2236 V rms into 50 ohm is 0 dB loss")
    assert trim_post.loss_db(math.sqrt(1e-3 * 50)) == pytest.approx(0.0, abs=1e-9)
    assert trim_post.loss_db(math.sqrt(1e-3 * 50) / 2) == pytest.approx(6.0206, abs=1e-3)


def test_gap_and_best_both_orders():
    losses = [3.0 - 0.1 * k for k in range(8)] + [2.4 + 0.1 * k for k in range(8)]
    result = trim_post.evaluate(windows_for(losses, found=9))
    assert result["best_code"] == 7
    assert result["il_gap_db"] == pytest.approx(losses[9] - losses[7], abs=1e-6)
    assert result["il_mid_db"] == pytest.approx(2.0, abs=1e-6)
    reversed_losses = list(reversed(losses))
    result = trim_post.evaluate(windows_for(reversed_losses, found=8))
    assert result["best_code"] == 8
    assert result["il_gap_db"] == pytest.approx(0.0, abs=1e-6)


def test_gap_taken_from_search_loss():
    print("gap from the search's own loss, trimmed loss reported apart")
    losses = [2.5 - 0.05 * k for k in range(16)]
    result = trim_post.evaluate(windows_for(losses, found=12, trimmed_loss=2.0))
    assert result["best_code"] == 15
    assert result["il_gap_db"] == pytest.approx(0.15, abs=1e-6)
    assert result["il_trimmed_db"] == pytest.approx(2.0, abs=1e-6)
    assert result["il_code0_excess_db"] == pytest.approx(0.75, abs=1e-6)
    reversed_losses = list(reversed(losses))
    result = trim_post.evaluate(windows_for(reversed_losses, found=3, trimmed_loss=2.9))
    assert result["best_code"] == 0
    assert result["il_gap_db"] == pytest.approx(0.15, abs=1e-6)
    assert result["il_code0_excess_db"] == pytest.approx(0.0, abs=1e-6)


def test_settled_window_is_used():
    losses = [2.5] * 16
    losses[4] = 2.0
    result = trim_post.evaluate(windows_for(losses, found=4))
    assert result["losses"][4] == pytest.approx(2.0, abs=1e-6)


def test_bank_disagrees_with_code():
    losses = [2.5] * 16
    with pytest.raises(trim_post.TrimError, match="bank holds"):
        trim_post.evaluate(windows_for(losses, found=4, bank_after=5))


def test_no_done():
    rows = [r for r in windows_for([2.5] * 16, found=3) if not r["trim_done"]]
    with pytest.raises(trim_post.TrimError, match="trim_done never rose"):
        trim_post.evaluate(rows)


def test_missing_code():
    rows = [r for r in windows_for([2.5] * 16, found=3) if r["bank"] != 11]
    with pytest.raises(trim_post.TrimError, match=r"\[11\]"):
        trim_post.evaluate(rows)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(trim_post.TrimError, match="missing"):
        trim_post.read_windows(tmp_path / "windows.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\n")
    with pytest.raises(trim_post.TrimError, match="expected"):
        trim_post.read_windows(bad)
    bad.write_text("1 0.1 x 0 0 0\n")
    with pytest.raises(trim_post.TrimError, match="not a number"):
        trim_post.read_windows(bad)
    bad.write_text("# nothing\n")
    with pytest.raises(trim_post.TrimError, match="no window"):
        trim_post.read_windows(bad)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    losses = [2.5] * 16
    losses[6] = 2.1
    write(tmp_path / "windows.txt", windows_for(losses, found=6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_post.main() == 0
    out = capsys.readouterr().out
    assert "found_code = 6" in out
    assert "il_gap_db = 0.0000" in out
    assert "il_code6_db = 2.1000" in out
    assert "il_code5_db = 2.5000" in out


def test_main_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_post.main() == 1
