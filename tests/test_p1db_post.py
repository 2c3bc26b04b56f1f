import math
import shutil
import sys
from pathlib import Path

import pytest

import post_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import p1db_post  # noqa: E402

POWERS = [-5, -2, 1, 4, 6, 8, 10, 12, 14, 16, 18]


def compression_db(pin):
    return 0.0 if pin <= 10 else 0.25 * (pin - 10)


def amplitude(pin, gain_db):
    available_w = 1e-3 * 10 ** (pin / 10)
    return math.sqrt(2 * 50 * available_w * 10 ** (gain_db / 10))


def rows(m3_vgd_slope=0.1, bank_vds_slope=0.05):
    table = []
    for pin in POWERS:
        table.append([
            pin, amplitude(pin, -1.7 - compression_db(pin)),
            0.5 + 0.02 * (pin - 6), 1.0 + m3_vgd_slope * (pin - 6),
            0.02, 1.2,
            0.8 + bank_vds_slope * (pin - 6), 0.7,
        ])
    return table


def write(folder, table):
    lines = [" ".join(f"{value:.9g}" for value in row) for row in table]
    (folder / p1db_post.STEPS_FILE).write_text("\n".join(lines) + "\n")


def run_post(folder):
    return post_run.run_post("p1db_post.py", folder)


def test_known_compression(tmp_path):
    print("gain -1.7 dB, compressing 0.25 dB per dB above 10 dBm: P1dB at 14 dBm")
    write(tmp_path, rows())
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["small_signal_gain_db"] == pytest.approx(-1.7, abs=1e-6)
    assert figures["p1db_compression_dbm"] == pytest.approx(14.0, abs=1e-3)
    assert figures["stress_limit_dbm"] == pytest.approx(11.0, abs=1e-3)
    assert figures["p1db_dbm"] == pytest.approx(11.0, abs=1e-3)
    assert figures["m3_vgd_peak_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["m3_vds_peak_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["bank_vds_peak_v"] == pytest.approx(0.8, abs=1e-6)
    assert figures["m4_vgd_peak_v"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("m3_slope, bank_slope, limit", [(0.1, 0.05, 11.0), (0.05, 0.14, 11.0)])
def test_stress_limit_takes_first_device(tmp_path, m3_slope, bank_slope, limit):
    print(f"M3 Vgd rises {m3_slope} V/dB, bank Vds {bank_slope} V/dB")
    write(tmp_path, rows(m3_slope, bank_slope))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["stress_limit_dbm"] == pytest.approx(limit, abs=1e-3)


def test_compression_before_stress(tmp_path):
    print("devices stay under 1.5 V, so the 14 dBm compression point stands")
    write(tmp_path, rows(m3_vgd_slope=0.01, bank_vds_slope=0.01))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["stress_limit_dbm"] == pytest.approx(18.0, abs=1e-3)
    assert figures["p1db_dbm"] == pytest.approx(14.0, abs=1e-3)


def test_no_compression_fails(tmp_path):
    print("linear sweep, no 1 dB point")
    table = rows()
    for row in table:
        row[1] = amplitude(row[0], -1.7)
    write(tmp_path, table)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "never falls 1 dB" in result.stderr
    assert "p1db_dbm" not in figures


def test_missing_file_fails(tmp_path):
    print("no steps file")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not figures


@pytest.mark.parametrize("case", ["p1db_steps_failed_measure.txt", "p1db_steps_garbled.txt"])
def test_garbled_file_fails(tmp_path, case):
    print(f"steps file {case}")
    shutil.copy(CASES / case, tmp_path / p1db_post.STEPS_FILE)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert p1db_post.STEPS_FILE in result.stderr
    assert not figures
