#!/usr/bin/env python3
"""Switch core S-parameter figures"""

import os
import sys
from pathlib import Path

import numpy as np
import skrf

MODES = ("tx", "rx")
CODES = range(16)
PORTS = 3
CENTRE_HZ = 60e9
ISOLATION_BAND_HZ = (57e9, 66e9)
RETURN_LOSS_BAND_HZ = (58e9, 64e9)
CHOOSABLE_DB = 0.3
EDGE_TOLERANCE_HZ = 1e6

# Port numbers of the deck: 1 TX, 2 ANT, 3 RX
TX, ANT, RX = 0, 1, 2


class SweepError(Exception):
    pass


def sweep_name(mode, code):
    return f"sparam_{mode}_{code:04b}.txt"


def load_sweep(path):
    """Read one wrdata file of the nine S-parameters into a scikit-rf network."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path}: not a numeric table ({error})") from None
    columns = 1 + 2 * PORTS * PORTS
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise SweepError(
            f"{path}: expected at least 2 rows of {columns} columns, found {table.shape[0]} x {table.shape[1]}"
        )
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: contains a value that is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise SweepError(f"{path}: frequencies do not rise")
    if frequency[0] > ISOLATION_BAND_HZ[0] + EDGE_TOLERANCE_HZ or frequency[-1] < ISOLATION_BAND_HZ[1] - EDGE_TOLERANCE_HZ:
        raise SweepError(f"{path}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover 57 to 66 GHz")
    values = table[:, 1::2] + 1j * table[:, 2::2]
    s = values.reshape(-1, PORTS, PORTS)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def read_networks(folder):
    """Yield each code with its two networks, one a mode, as read from one run folder."""
    folder = Path(folder)
    for code in CODES:
        yield code, {mode: load_sweep(folder / sweep_name(mode, code)) for mode in MODES}


def loss_db(trace):
    return -20 * np.log10(np.abs(trace))


def at_centre(network, row, column):
    frequency = network.f
    trace = network.s[:, row, column]
    value = np.interp(CENTRE_HZ, frequency, trace.real) + 1j * np.interp(CENTRE_HZ, frequency, trace.imag)
    return float(loss_db(value))


def least_in_band(network, row, column, band):
    frequency = network.f
    inside = (frequency >= band[0] - EDGE_TOLERANCE_HZ) & (frequency <= band[1] + EDGE_TOLERANCE_HZ)
    return float(loss_db(network.s[inside, row, column]).min())


def code_figures(tx_mode, rx_mode):
    return {
        "tx_il_db": at_centre(tx_mode, ANT, TX),
        "rx_il_db": at_centre(rx_mode, RX, ANT),
        "isolation_db": least_in_band(tx_mode, RX, TX, ISOLATION_BAND_HZ),
        "ant_rl_tx_db": least_in_band(tx_mode, ANT, ANT, RETURN_LOSS_BAND_HZ),
        "ant_rl_rx_db": least_in_band(rx_mode, ANT, ANT, RETURN_LOSS_BAND_HZ),
    }


def worst_over_choosable(table):
    """Pick the best code by Tx loss, the codes within 0.3 dB of it, and the worst of each figure over them."""
    best = min(table, key=lambda code: table[code]["tx_il_db"])
    limit = table[best]["tx_il_db"] + CHOOSABLE_DB
    choosable = sorted(code for code in table if table[code]["tx_il_db"] <= limit)
    rows = [table[code] for code in choosable]
    worst = {
        "tx_il_db": max(row["tx_il_db"] for row in rows),
        "rx_il_db": max(row["rx_il_db"] for row in rows),
        "isolation_db": min(row["isolation_db"] for row in rows),
        "ant_rl_tx_db": min(row["ant_rl_tx_db"] for row in rows),
        "ant_rl_rx_db": min(row["ant_rl_rx_db"] for row in rows),
    }
    return best, choosable, worst


def excess_over_best(table, best):
    """Tx loss of each code above the best code's."""
    return {code: row["tx_il_db"] - table[best]["tx_il_db"] for code, row in table.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sparam_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    # Read every sweep and write its touchstone file
    table = {}
    try:
        for code, networks in read_networks(folder):
            for mode, network in networks.items():
                network.name = f"swcore_{mode}_code{code:02d}"
                network.write_touchstone(str(folder / network.name))
            table[code] = code_figures(networks["tx"], networks["rx"])
    except SweepError as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        return 1
    print(f"sparam_post: read {2 * len(table)} sweeps from {folder}")

    # Print the table of every code
    best, choosable, worst = worst_over_choosable(table)
    excess = excess_over_best(table, best)
    print("code  tx_il_dB  excess_dB  rx_il_dB  isolation_dB  ant_rl_tx_dB  ant_rl_rx_dB")
    for code, row in table.items():
        print(
            f"{code:4d}  {row['tx_il_db']:8.3f}  {excess[code]:9.3f}  {row['rx_il_db']:8.3f}  {row['isolation_db']:12.2f}"
            f"  {row['ant_rl_tx_db']:12.2f}  {row['ant_rl_rx_db']:12.2f}"
        )

    # Report the worst over the choosable codes
    print("choosable codes: " + " ".join(str(code) for code in choosable))
    print(f"best_code = {best}")
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
