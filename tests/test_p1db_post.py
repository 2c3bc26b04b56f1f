import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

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


def write(folder, table, earlier=None):
    for name, rows_out in ((p1db_post.STEPS_FILE, table), (p1db_post.SETTLE_FILE, earlier or table)):
        lines = [" ".join(f"{value:.9g}" for value in row) for row in rows_out]
        (folder / name).write_text("\n".join(lines) + "\n")


def moved(table, power, column, change):
    """A copy of the table with one value at one power changed."""
    copy = [list(row) for row in table]
    for row in copy:
        if row[0] == power:
            row[column] += change
    return copy


def gain_moved(table, power, change_db):
    copy = [list(row) for row in table]
    for row in copy:
        if row[0] == power:
            row[1] *= 10 ** (change_db / 20)
    return copy


def run_post(folder, *arguments, steady=False):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    flags = ["--steady"] if steady else []
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "p1db_post.py"), *flags, *arguments],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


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


def assert_fails(result, figures, text):
    assert result.returncode != 0
    assert text in result.stderr
    assert not figures


def test_settle_drift_known(tmp_path):
    print("earlier windows 0.004 dB lower in gain at 12 dBm and 3 mV lower on the bank at 8 dBm")
    table = rows()
    earlier = gain_moved(moved(table, 8, 6, -0.003), 12, -0.004)
    write(tmp_path, table, earlier)
    result, figures = run_post(tmp_path, steady=True)
    assert result.returncode == 0, result.stderr
    assert figures["settle_gain_drift_db"] == pytest.approx(0.004, abs=2e-4)
    assert figures["settle_peak_drift_v"] == pytest.approx(0.003, abs=2e-4)
    assert figures["stress_limit_dbm"] == pytest.approx(11.0, abs=1e-3)


@pytest.mark.parametrize("change_db", [0.02, -0.02])
def test_gain_still_moving_fails(tmp_path, change_db):
    print(f"gain {change_db:+} dB apart between the two windows at 14 dBm")
    table = rows()
    write(tmp_path, table, gain_moved(table, 14, change_db))
    result, figures = run_post(tmp_path, steady=True)
    assert_fails(result, figures, "not a steady state")


@pytest.mark.parametrize("which, change", [("earlier", 0.01), ("earlier", -0.01), ("last", 0.01), ("last", -0.01)])
def test_peak_still_moving_fails(tmp_path, which, change):
    print(f"M3 gate-drain peak {change:+} V in the {which} window at 10 dBm")
    table = rows()
    if which == "earlier":
        write(tmp_path, table, moved(table, 10, 3, change))
    else:
        write(tmp_path, moved(table, 10, 3, change), table)
    result, figures = run_post(tmp_path, steady=True)
    assert_fails(result, figures, "not a steady state")


def test_larger_of_two_drifts(tmp_path):
    print("4 mV on M4 at 6 dBm and 2 mV on M3 at 12 dBm, in both orders")
    table = rows()
    for first, second in (((6, 4, 0.004), (12, 2, 0.002)), ((6, 4, 0.002), (12, 2, 0.004))):
        earlier = moved(moved(table, *first), *second)
        write(tmp_path, table, earlier)
        result, figures = run_post(tmp_path, steady=True)
        assert result.returncode == 0, result.stderr
        assert figures["settle_peak_drift_v"] == pytest.approx(0.004, abs=2e-4)


def test_settle_file_missing_fails(tmp_path):
    print("steps file without the earlier windows")
    write(tmp_path, rows())
    (tmp_path / p1db_post.SETTLE_FILE).unlink()
    result, figures = run_post(tmp_path, steady=True)
    assert_fails(result, figures, p1db_post.SETTLE_FILE)


def test_settle_file_failed_measure_fails(tmp_path):
    print("a failed measure in the earlier windows")
    write(tmp_path, rows())
    lines = (tmp_path / p1db_post.SETTLE_FILE).read_text().splitlines()
    lines[5] = "6 failed measure"
    (tmp_path / p1db_post.SETTLE_FILE).write_text("\n".join(lines) + "\n")
    result, figures = run_post(tmp_path, steady=True)
    assert_fails(result, figures, p1db_post.SETTLE_FILE)


def test_settle_powers_differ_fails(tmp_path):
    print("earlier windows one power short")
    table = rows()
    write(tmp_path, table, table[:-1])
    result, figures = run_post(tmp_path, steady=True)
    assert_fails(result, figures, "same input powers")


def test_forty_cycle_bench_needs_no_settle_file(tmp_path):
    print("steps file alone, without --steady")
    write(tmp_path, rows())
    (tmp_path / p1db_post.SETTLE_FILE).unlink()
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "settle_gain_drift_db" not in figures
    assert figures["stress_limit_dbm"] == pytest.approx(11.0, abs=1e-3)


def test_unknown_argument_fails(tmp_path):
    print("an argument the script does not know")
    write(tmp_path, rows())
    result, figures = run_post(tmp_path, "--steadyy")
    assert result.returncode != 0
    assert not figures
