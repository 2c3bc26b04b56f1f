import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import post_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import sparam_post  # noqa: E402

FREQUENCY = np.linspace(57e9, 66e9, 19)


def amplitude(loss_db):
    return 10 ** (-loss_db / 20)


def matrix(tx_ant=2.0, rx_ant=2.0, tx_rx=30.0, tx_port=20.0, ant_port=20.0, rx_port=20.0):
    """Reciprocal 3-port with the given losses in dB; reflections carry a phase so that sign slips show."""
    s = np.zeros((3, 3), dtype=complex)
    s[0, 0] = amplitude(tx_port) * np.exp(0.3j)
    s[1, 1] = amplitude(ant_port) * np.exp(-0.7j)
    s[2, 2] = amplitude(rx_port) * np.exp(1.1j)
    s[1, 0] = s[0, 1] = -1j * amplitude(tx_ant)
    s[2, 1] = s[1, 2] = -1j * amplitude(rx_ant)
    s[2, 0] = s[0, 2] = 0.5 * amplitude(tx_rx) * (1 + 1j) * np.sqrt(2)
    return s


def write_sweep(path, s_of_frequency):
    rows = []
    for frequency in FREQUENCY:
        s = s_of_frequency(frequency)
        row = [frequency]
        for value in s.reshape(-1):
            row += [value.real, value.imag]
        rows.append(row)
    np.savetxt(path, np.array(rows))


def write_set(folder, tx_of_code, rx_of_code):
    for code in range(16):
        write_sweep(folder / sparam_post.sweep_name("tx", code), lambda f, c=code: tx_of_code(c, f))
        write_sweep(folder / sparam_post.sweep_name("rx", code), lambda f, c=code: rx_of_code(c, f))


def excess_column(stdout):
    """Excess loss of each code as printed in the per-code table."""
    lines = stdout.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("code"))
    assert lines[header].split()[2] == "excess_dB"
    column = {}
    for line in lines[header + 1:header + 17]:
        fields = line.split()
        column[int(fields[0])] = float(fields[2])
    return column


def run_post(folder):
    return post_run.run_post("sparam_post.py", folder)


def flat_set(folder):
    write_set(
        folder,
        lambda code, f: matrix(tx_ant=1.5, rx_ant=2.2, tx_rx=25.0, ant_port=14.0),
        lambda code, f: matrix(tx_ant=28.0, rx_ant=2.2, tx_rx=25.0, ant_port=16.0),
    )


def test_known_answer(tmp_path):
    print("matched attenuators: Tx 1.5 dB, Rx 2.2 dB, isolation 25 dB, ANT return loss 14 and 16 dB")
    flat_set(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tx_il_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["rx_il_db"] == pytest.approx(2.2, abs=1e-6)
    assert figures["isolation_db"] == pytest.approx(25.0, abs=1e-6)
    assert figures["ant_rl_tx_db"] == pytest.approx(14.0, abs=1e-6)
    assert figures["ant_rl_rx_db"] == pytest.approx(16.0, abs=1e-6)
    assert figures["best_code"] == 0
    print("touchstone files are written and read back")
    written = sorted(tmp_path.glob("*.s3p"))
    assert len(written) == 32
    import skrf
    network = skrf.Network(str(written[0]))
    assert network.nports == 3


def test_band_edges(tmp_path):
    print("Tx loss falls 0.1 dB per GHz; worst return loss sits just inside 58 GHz, a deeper dip at 57 GHz is ignored")

    def tx(code, f):
        ant_port = 12.0 if abs(f - 58e9) < 1e6 else 20.0
        if abs(f - 57e9) < 1e6:
            ant_port = 3.0
        return matrix(tx_ant=1.0 + 0.1 * (f - 60e9) / 1e9, ant_port=ant_port)

    write_set(tmp_path, tx, lambda code, f: matrix(tx_ant=30.0))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tx_il_db"] == pytest.approx(1.0, abs=1e-3)
    assert figures["ant_rl_tx_db"] == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("descending", [False, True])
def test_best_code_and_worst_over_choosable(tmp_path, descending):
    print(f"loss bowl with its minimum at code 6, codes in {'descending' if descending else 'ascending'} order of return loss")
    losses = {code: 2.0 + 0.045 * abs(code - 6) for code in range(16)}

    def rl(code):
        return 12.0 + 0.3 * (15 - code if descending else code)

    write_set(
        tmp_path,
        lambda code, f: matrix(tx_ant=losses[code], tx_rx=20.0 + code, ant_port=rl(code)),
        lambda code, f: matrix(tx_ant=30.0, rx_ant=3.0 - 0.1 * code if descending else 1.5 + 0.1 * code,
                               ant_port=rl(code) + 1),
    )
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    choosable = [code for code in range(16) if losses[code] <= losses[6] + 0.3 + 1e-9]
    assert choosable == list(range(0, 13))
    assert figures["best_code"] == 6
    assert figures["tx_il_db"] == pytest.approx(2.27, abs=1e-6)
    assert figures["isolation_db"] == pytest.approx(20.0, abs=1e-6)
    worst_rl = min(rl(code) for code in choosable)
    assert figures["ant_rl_tx_db"] == pytest.approx(worst_rl, abs=1e-6)
    assert figures["ant_rl_rx_db"] == pytest.approx(worst_rl + 1, abs=1e-6)
    expected_rx = 3.0 if descending else 1.5 + 0.1 * 12
    assert figures["rx_il_db"] == pytest.approx(expected_rx, abs=1e-6)


def test_excess_over_best_printed(tmp_path):
    print("loss bowl with its minimum at code 10, excess of code 0 is 0.6 dB and of code 15 is 0.25 dB")
    losses = {code: 1.7 + (0.06 if code < 10 else 0.05) * abs(code - 10) for code in range(16)}
    write_set(
        tmp_path,
        lambda code, f: matrix(tx_ant=losses[code]),
        lambda code, f: matrix(tx_ant=30.0),
    )
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["best_code"] == 10
    excess = excess_column(result.stdout)
    assert excess[10] == pytest.approx(0.0, abs=1e-3)
    assert excess[0] == pytest.approx(0.6, abs=1e-3)
    assert excess[15] == pytest.approx(0.25, abs=1e-3)
    assert excess[9] == pytest.approx(0.06, abs=1e-3)
    assert min(excess.values()) >= 0


def test_excess_direct_both_orders():
    print("excess on a small table, best code first and last")
    low = dict(tx_il_db=1.25)
    high = dict(tx_il_db=1.75)
    for table, best in (({0: low, 1: high}, 0), ({0: high, 1: low}, 1)):
        assert sparam_post.worst_over_choosable({code: dict(row, rx_il_db=2.0, isolation_db=25.0, ant_rl_tx_db=12.0,
                                                             ant_rl_rx_db=12.0) for code, row in table.items()})[0] == best
        excess = sparam_post.excess_over_best(table, best)
        assert excess[best] == 0.0
        assert excess[1 - best] == pytest.approx(0.5, abs=1e-12)


def test_worst_picking_direct():
    print("worst picking on a small table, both orders")
    low = dict(tx_il_db=1.0, rx_il_db=2.0, isolation_db=30.0, ant_rl_tx_db=15.0, ant_rl_rx_db=11.0)
    high = dict(tx_il_db=1.2, rx_il_db=1.8, isolation_db=25.0, ant_rl_tx_db=12.0, ant_rl_rx_db=14.0)
    for table in ({0: low, 1: high}, {0: high, 1: low}):
        best, choosable, worst = sparam_post.worst_over_choosable(table)
        assert table[best] is low
        assert choosable == [0, 1]
        assert worst == dict(tx_il_db=1.2, rx_il_db=2.0, isolation_db=25.0, ant_rl_tx_db=12.0, ant_rl_rx_db=11.0)


def test_missing_file_fails(tmp_path):
    print("one sweep deleted")
    flat_set(tmp_path)
    (tmp_path / sparam_post.sweep_name("rx", 9)).unlink()
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "sparam_rx_1001.txt: missing" in result.stderr
    assert not figures


@pytest.mark.parametrize("case", ["sparam_garbled.txt", "sparam_short_row.txt", "sparam_narrow_sweep.txt"])
def test_garbled_file_fails(tmp_path, case):
    print(f"one sweep replaced by {case}")
    flat_set(tmp_path)
    shutil.copy(CASES / case, tmp_path / sparam_post.sweep_name("tx", 3))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "sparam_tx_0011.txt" in result.stderr
    assert not figures


def test_missing_folder_variable():
    print("SIGNOFF_DIR unset")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sparam_post.py")],
        capture_output=True, text=True, env=environment, cwd=ROOT,
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
