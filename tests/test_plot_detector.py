import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "benches" / "plot_detector.py"
sys.path.insert(0, str(ROOT / "benches"))
import plot_detector  # noqa: E402
import plot_common  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_known_slope():
    print("level 300 mV + 20 mV/dB + 1 mV/dB^2: slope 20 at 0 dBm, 26 at 3 dBm, 14 at -3 dBm")
    curve = plot_detector.corner_curve(CASES / "detector_known")
    assert curve["centre_dbm"] == 0
    assert curve["centre_mv"] == pytest.approx(300.0, abs=1e-6)
    assert curve["centre_slope_mv_db"] == pytest.approx(20.0, abs=1e-6)
    slopes = dict(zip(curve["slope_pin_dbm"], curve["slope_mv_db"]))
    assert slopes[3] == pytest.approx(26.0, abs=1e-6)
    assert slopes[-3] == pytest.approx(14.0, abs=1e-6)
    assert -6 not in slopes and 6 not in slopes


def test_falling_level_gives_negative_slope(tmp_path):
    print("a detector that falls with power must show a negative slope")
    lines = (CASES / "detector_known" / "detector_transfer.txt").read_text().splitlines()
    flipped = [lines[0]]
    for line in lines[1:]:
        power, level, ant = line.split()
        flipped.append(f"{power} {0.6 - float(level):.9g} {ant}")
    (tmp_path / "detector_transfer.txt").write_text("\n".join(flipped) + "\n")
    assert plot_detector.corner_curve(tmp_path)["centre_slope_mv_db"] == pytest.approx(-20.0, abs=1e-6)


def test_ant_power():
    print("ANT 2 dB below the available power at TX")
    curve = plot_detector.corner_curve(CASES / "detector_known")
    assert curve["ant_dbm"][6] == pytest.approx(-2.0, abs=1e-6)
    assert curve["ant_dbm"][0] == pytest.approx(-8.0, abs=1e-6)


def test_writes_png(tmp_path):
    out = tmp_path / "detector.png"
    result = run(out, "test run", f"typ={CASES / 'detector_known'}")
    assert result.returncode == 0, result.stderr
    assert "300.0 mV and 20.00 mV/dB at 0 dBm" in result.stdout
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_file_fails(tmp_path):
    out = tmp_path / "detector.png"
    result = run(out, "test run", f"typ={tmp_path}")
    assert result.returncode == 1
    assert "detector_transfer.txt: missing" in result.stderr
    assert not out.exists()


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "detector.png", "test run", f"typ={tmp_path / 'absent'}")
    assert result.returncode == 1
    assert "missing run folder" in result.stderr


def test_garbled_file_fails(tmp_path):
    out = tmp_path / "detector.png"
    result = run(out, "test run", f"typ={CASES / 'detector_known'}", f"slow_cold={CASES / 'detector_garbled'}")
    assert result.returncode == 1
    assert "expected 3 numbers, found 2" in result.stderr
    assert not out.exists()


def test_unordered_powers_fail(tmp_path):
    (tmp_path / "detector_transfer.txt").write_text("0 0.3 0.1\n-1 0.28 0.1\n1 0.32 0.1\n")
    with pytest.raises(plot_detector.TransferError, match="do not rise"):
        plot_detector.corner_curve(tmp_path)


def test_limit_comes_from_the_locked_table():
    assert plot_common.limit("detector_slope", "min", KeyError) == 15
