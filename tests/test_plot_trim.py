import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "benches" / "plot_trim.py"
sys.path.insert(0, str(ROOT / "benches"))
import plot_trim  # noqa: E402
import plot_common  # noqa: E402
import trim_post  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_known_search():
    print("live level 400 - 3*(code-5)^2 mV, held 6 mV above each taken code: code 5 misses by 3 mV")
    curve = plot_trim.trace(plot_trim.read_levels(CASES / "trim_known" / "windows.txt"))
    assert curve["found_code"] == 4
    assert curve["best_code"] == 5
    assert curve["il_gap_db"] == pytest.approx(0.1, abs=1e-6)
    assert curve["strobe_code"] == list(range(16))
    assert curve["margin_mv"][1] == pytest.approx(21.0, abs=1e-6)
    assert curve["margin_mv"][4] == pytest.approx(3.0, abs=1e-6)
    assert curve["margin_mv"][5] == pytest.approx(-3.0, abs=1e-6)
    assert curve["strobe_det_mv"][5] == pytest.approx(400.0, abs=1e-6)
    assert curve["strobe_hold_mv"][5] == pytest.approx(403.0, abs=1e-6)


def test_strobe_times():
    print("code 0 held from the fourth window, strobed 1.5 ns after it ends, then every 20 ns")
    curve = plot_trim.trace(plot_trim.read_levels(CASES / "trim_known" / "windows.txt"))
    assert curve["strobe_ns"][0] == pytest.approx(42.5)
    assert curve["strobe_ns"][15] == pytest.approx(342.5)
    assert curve["start_ns"] == pytest.approx(21.0)
    assert curve["done_ns"] == pytest.approx(361.0)


def test_ant_power():
    print("loss 2.9 dB at the mid code: -2.9 dBm at ANT")
    curve = plot_trim.trace(plot_trim.read_levels(CASES / "trim_known" / "windows.txt"))
    assert curve["ant_dbm"][0] == pytest.approx(-2.9, abs=1e-6)
    assert curve["ant_dbm"][13] == pytest.approx(-2.0, abs=1e-6)


def test_post_script_reads_the_longer_table(tmp_path):
    print("trim_post reads the first six columns of the extended table")
    windows = trim_post.read_windows(CASES / "trim_known" / "windows.txt")
    result = trim_post.evaluate(windows)
    assert result["found_code"] == 4
    assert result["il_gap_db"] == pytest.approx(0.1, abs=1e-6)


def test_code_held_once_fails():
    windows = plot_trim.read_levels(CASES / "trim_known" / "windows.txt")
    shortened = [window for window in windows if not (window["bank"] == 9 and window["time_ns"] == 231)]
    with pytest.raises(trim_post.TrimError, match="code 9 was held for 1 cycles"):
        plot_trim.comparisons(shortened)


def test_writes_png(tmp_path):
    out = tmp_path / "trim.png"
    result = run(out, "test run", CASES / "trim_known")
    assert result.returncode == 0, result.stderr
    assert "found code 4, best code 5" in result.stdout
    assert "code  5 live minus held -3.00 mV" in result.stdout
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_table_fails(tmp_path):
    out = tmp_path / "trim.png"
    result = run(out, "test run", tmp_path)
    assert result.returncode == 1
    assert "windows.txt: missing" in result.stderr
    assert not out.exists()


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "trim.png", "test run", tmp_path / "absent")
    assert result.returncode == 1
    assert "missing run folder" in result.stderr


def test_table_without_levels_fails(tmp_path):
    out = tmp_path / "trim.png"
    result = run(out, "test run", CASES / "trim_six_columns")
    assert result.returncode == 1
    assert "expected 8 fields, got 6" in result.stderr
    assert not out.exists()


def test_garbled_table_fails(tmp_path):
    out = tmp_path / "trim.png"
    result = run(out, "test run", CASES / "trim_garbled")
    assert result.returncode == 1
    assert "not finite" in result.stderr
    assert not out.exists()


def test_limit_comes_from_the_locked_table():
    assert plot_common.limit("trim_typ", "max", KeyError) == 0.3
