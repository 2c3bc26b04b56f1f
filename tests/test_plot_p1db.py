import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "benches" / "plot_p1db.py"
sys.path.insert(0, str(ROOT / "benches"))
import plot_p1db  # noqa: E402
import plot_common  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_known_curves():
    print("gain -2 dB, 0.5 dB down at 13 and 1.5 dB at 16 dBm: P1dB at 14.5 dBm")
    curve = plot_p1db.corner_curves(CASES / "p1db_known")
    assert curve["gain_db"][0] == pytest.approx(-2.0, abs=1e-4)
    assert curve["pout_dbm"][0] == pytest.approx(-7.0, abs=1e-4)
    assert curve["pout_dbm"][-1] == pytest.approx(14.0, abs=1e-4)
    assert curve["p1db_compression_dbm"] == pytest.approx(14.5, abs=1e-3)

    print("M3 gate-drain 1.2 V at 7 and 1.8 V at 10 dBm: 1.5 V at 8.5 dBm")
    assert curve["peak_v"]["m3"][4] == pytest.approx(1.2)
    assert curve["peak_v"]["m4"][0] == pytest.approx(1.0)
    assert curve["stress_limit_dbm"] == pytest.approx(8.5, abs=1e-6)


def test_rating_not_reached(tmp_path):
    print("every device below the rating: no stress point is drawn")
    lines = (CASES / "p1db_known" / "p1db_steps.txt").read_text().splitlines()
    scaled = []
    for line in lines:
        fields = line.split()
        fields[3] = f"{float(fields[3]) / 3:.6g}"
        scaled.append(" ".join(fields))
    (tmp_path / "p1db_steps.txt").write_text("\n".join(scaled) + "\n")
    assert plot_p1db.corner_curves(tmp_path)["stress_limit_dbm"] is None


def test_writes_png(tmp_path):
    out = tmp_path / "p1db.png"
    result = run(out, "test run", f"typ={CASES / 'p1db_known'}", f"fast_hot={CASES / 'p1db_known'}")
    assert result.returncode == 0, result.stderr
    assert "P1dB 14.50 dBm" in result.stdout
    assert "reached at 8.50 dBm" in result.stdout
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_folder_fails(tmp_path):
    out = tmp_path / "p1db.png"
    result = run(out, "test run", f"typ={tmp_path / 'absent'}")
    assert result.returncode == 1
    assert "missing run folder" in result.stderr
    assert not out.exists()


def test_missing_steps_fail(tmp_path):
    out = tmp_path / "p1db.png"
    result = run(out, "test run", f"typ={tmp_path}")
    assert result.returncode == 1
    assert "p1db_steps.txt: missing" in result.stderr
    assert not out.exists()


def test_garbled_steps_fail(tmp_path):
    out = tmp_path / "p1db.png"
    result = run(out, "test run", f"typ={CASES / 'p1db_known'}", f"slow_hot={CASES / 'p1db_garbled'}")
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert not out.exists()


def test_garbled_pair_fails(tmp_path):
    result = run(tmp_path / "p1db.png", "test run", "typ")
    assert result.returncode == 1
    assert "expected CORNER=FOLDER" in result.stderr


def test_limits_come_from_the_tables():
    assert plot_common.limit("p1db", "min", KeyError) == 6
    assert plot_common.limit("offstate_stress", "min", KeyError) == 6
