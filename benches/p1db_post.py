#!/usr/bin/env python3
"""Compression and device stress figures"""

import math
import os
import sys
from pathlib import Path

STEPS_FILE = "p1db_steps.txt"
DEVICES = ("m3", "m4", "bank")
COLUMNS = ("pin_dbm", "ant_amplitude_v",
           "m3_vds", "m3_vgd", "m4_vds", "m4_vgd", "bank_vds", "bank_vgd")
LEAST_STEPS = 4
STRESS_POWER_DBM = 6.0
RATING_V = 1.5
Z0 = 50.0


class StepsError(Exception):
    pass


def load_rows(path, columns, least, what):
    """Read rows of numbers that a deck wrote, one per line, named by columns.

    The first column must rise from row to row and the ANT amplitude must be positive."""
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise StepsError(f"{path}:{number}: expected {len(columns)} numbers, found {len(fields)} (a failed measure?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StepsError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise StepsError(f"{path}:{number}: value that is not finite")
        rows.append(dict(zip(columns, values)))
    if len(rows) < least:
        raise StepsError(f"{path}: {len(rows)} {what}, at least {least} needed")
    order = [row[columns[0]] for row in rows]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise StepsError(f"{path}: {columns[0]} does not rise")
    if any(row["ant_amplitude_v"] <= 0 for row in rows):
        raise StepsError(f"{path}: ANT amplitude not positive")
    return rows


def load_steps(path):
    """Read the power steps that the deck wrote, one row of eight numbers each."""
    return load_rows(path, COLUMNS, LEAST_STEPS, "steps")


def gain_db(row):
    available_w = 1e-3 * 10 ** (row["pin_dbm"] / 10)
    output_w = row["ant_amplitude_v"] ** 2 / (2 * Z0)
    return 10 * math.log10(output_w / available_w)


def crossing(powers, values, level):
    """Input power where values first rise through level, interpolated linearly, or None."""
    for index in range(1, len(values)):
        if values[index] >= level > values[index - 1]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return powers[index - 1] + share * (powers[index] - powers[index - 1])
    return None


def at_power(powers, values, power):
    for index in range(1, len(powers)):
        if powers[index - 1] <= power <= powers[index]:
            share = (power - powers[index - 1]) / (powers[index] - powers[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise StepsError(f"{power} dBm lies outside the sweep {powers[0]} to {powers[-1]} dBm")


def figures(rows):
    powers = [row["pin_dbm"] for row in rows]
    gains = [gain_db(row) for row in rows]
    compression = [gains[0] - gain for gain in gains]
    p1db = crossing(powers, compression, 1.0)
    if p1db is None:
        raise StepsError(f"gain never falls 1 dB below its small-signal value up to {powers[-1]} dBm")
    result = {"p1db_compression_dbm": p1db, "small_signal_gain_db": gains[0]}
    for device in DEVICES:
        for kind in ("vds", "vgd"):
            trace = [row[f"{device}_{kind}"] for row in rows]
            result[f"{device}_{kind}_peak_v"] = at_power(powers, trace, STRESS_POWER_DBM)
    worst = [max(row[name] for name in COLUMNS[2:]) for row in rows]
    if worst[0] > RATING_V:
        raise StepsError(f"a device exceeds {RATING_V} V already at {powers[0]} dBm")
    limit = crossing(powers, worst, RATING_V)
    result["stress_limit_dbm"] = powers[-1] if limit is None else limit

    # Rate the compression point no higher than the power the devices stand
    result["p1db_dbm"] = min(p1db, result["stress_limit_dbm"])
    return result, gains


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("p1db_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Read the steps
    try:
        rows = load_steps(Path(folder) / STEPS_FILE)
        result, gains = figures(rows)
    except StepsError as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        return 1

    # Print the sweep and the figures
    print("pin_dBm  gain_dB  worst_device_V")
    for row, gain in zip(rows, gains):
        print(f"{row['pin_dbm']:7.1f}  {gain:7.3f}  {max(row[name] for name in COLUMNS[2:]):6.3f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
