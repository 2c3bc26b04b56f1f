import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))
import plot_sparam  # noqa: E402
import plot_common  # noqa: E402
from test_sparam_post import matrix, write_set  # noqa: E402

SCRIPT = ROOT / "benches" / "plot_sparam.py"


def test_table_reads_every_code(tmp_path):
    # Tx loss 1.5 dB plus 0.1 dB a code: the table must carry it per code, not a worst
    write_set(tmp_path, lambda code, f: matrix(tx_ant=1.5 + 0.1 * code), lambda code, f: matrix())
    table = plot_sparam.corner_table(tmp_path)
    assert sorted(table) == list(range(16))
    assert np.isclose(table[0]["tx_il_db"], 1.5, atol=1e-3)
    assert np.isclose(table[15]["tx_il_db"], 3.0, atol=1e-3)


def test_writes_png(tmp_path):
    write_set(tmp_path, lambda code, f: matrix(tx_ant=2.0 - 0.05 * code), lambda code, f: matrix())
    out = tmp_path / "out.png"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(out), "test run", f"typ={tmp_path}"], capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_folder_fails(tmp_path):
    out = tmp_path / "out.png"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(out), "test run", f"typ={tmp_path / 'absent'}"], capture_output=True, text=True
    )
    assert result.returncode == 1
    assert "missing run folder" in result.stderr
    assert not out.exists()


def test_garbled_pair_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "out.png"), "test run", "typ"], capture_output=True, text=True
    )
    assert result.returncode == 1
    assert "expected CORNER=FOLDER" in result.stderr


def test_limits_come_from_the_locked_table():
    assert plot_common.limit("tx_il", "max", KeyError) == 4.0
    assert plot_common.limit("ant_rl_tx", "min", KeyError) == 10
