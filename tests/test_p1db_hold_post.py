import sys
from pathlib import Path

import pytest

import post_run

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import p1db_hold_post  # noqa: E402

TIMES = [15, 30, 45, 60, 75, 90, 105, 120]


def windows(m3_vgd=(1.40, 1.41, 1.415, 1.418, 1.42, 1.421, 1.4215, 1.422), bank_vgd=1.35, amplitude=0.98):
    """Rows of held time, ANT amplitude and the six device peaks, M3's gate-drain peak rising."""
    return [[t, amplitude, 1.38, vgd, 0.065, 1.35, 0.067, bank_vgd] for t, vgd in zip(TIMES, m3_vgd)]


def write(folder, table):
    lines = [" ".join(f"{value:.9g}" for value in row) for row in table]
    (folder / p1db_hold_post.HOLD_FILE).write_text("\n".join(lines) + "\n")


def run_post(folder):
    return post_run.run_post("p1db_hold_post.py", folder)


def assert_fails(result, figures, text):
    assert result.returncode != 0
    assert text in result.stderr
    assert not figures


def test_known_rise(tmp_path):
    print("M3 gate-drain peak from 1.400 to 1.422 V, the last two windows 0.5 mV apart")
    write(tmp_path, windows())
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_first_worst_v"] == pytest.approx(1.400, abs=1e-4)
    assert figures["hold_worst_v"] == pytest.approx(1.422, abs=1e-4)
    assert figures["hold_rise_v"] == pytest.approx(0.022, abs=1e-4)
    assert figures["hold_last_drift_v"] == pytest.approx(0.0005, abs=1e-4)
    assert figures["hold_margin_v"] == pytest.approx(0.078, abs=1e-4)


def test_gain_change_sign(tmp_path):
    print("ANT amplitude falling by 1 percent over the hold gives a negative change of 0.087 dB")
    table = windows()
    table[-1][1] = 0.98 * 0.99
    write(tmp_path, table)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_gain_change_db"] == pytest.approx(-0.0873, abs=1e-3)


@pytest.mark.parametrize("m3_end, bank, worst", [(1.422, 1.45, 1.45), (1.422, 1.30, 1.422)])
def test_worst_device_either_way(tmp_path, m3_end, bank, worst):
    print(f"bank gate-drain peak {bank} V against M3's {m3_end} V")
    write(tmp_path, windows(bank_vgd=bank))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_worst_v"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("change", [0.006, -0.006])
def test_still_moving_fails(tmp_path, change):
    print(f"M3 gate-drain peak {change:+} V between the last two windows")
    table = windows()
    table[-1][3] = table[-2][3] + change
    write(tmp_path, table)
    result, figures = run_post(tmp_path)
    assert_fails(result, figures, "not settled")


def test_missing_file_fails(tmp_path):
    print("no windows file")
    result, figures = run_post(tmp_path)
    assert_fails(result, figures, p1db_hold_post.HOLD_FILE)


@pytest.mark.parametrize("line, text", [("105 failed measure", "expected 8 numbers"),
                                        ("105 0.98 1.38 x 0.065 1.35 0.067 1.35", "not a number"),
                                        ("10 0.98 1.38 1.42 0.065 1.35 0.067 1.35", "held_ns does not rise")])
def test_garbled_file_fails(tmp_path, line, text):
    print(f"one window replaced by '{line}'")
    write(tmp_path, windows())
    lines = (tmp_path / p1db_hold_post.HOLD_FILE).read_text().splitlines()
    lines[6] = line
    (tmp_path / p1db_hold_post.HOLD_FILE).write_text("\n".join(lines) + "\n")
    result, figures = run_post(tmp_path)
    assert_fails(result, figures, text)


def test_one_window_fails(tmp_path):
    print("a single window cannot show a steady state")
    write(tmp_path, windows()[:1])
    result, figures = run_post(tmp_path)
    assert_fails(result, figures, "at least 2")
