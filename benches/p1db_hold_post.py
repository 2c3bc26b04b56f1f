#!/usr/bin/env python3
"""Switch device voltages at one input power held for a long time: the level, and whether it has settled"""

import math
import os
import sys
from pathlib import Path

from p1db_post import RATING_V

HOLD_FILE = "p1db_hold.txt"
COLUMNS = ("held_ns", "ant_amplitude_v",
           "m3_vds", "m3_vgd", "m4_vds", "m4_vgd", "bank_vds", "bank_vgd")
PEAKS = COLUMNS[2:]
LEAST_WINDOWS = 2

# Largest change of any device peak between the last two windows that still counts as settled
SETTLED_PEAK_V = 0.005


class HoldError(Exception):
    pass


def load_windows(path):
    """Read the windows that the deck wrote, one row of eight numbers each, in time order."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise HoldError(f"{path}:{number}: expected {len(COLUMNS)} numbers, found {len(fields)} (a failed measure?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise HoldError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise HoldError(f"{path}:{number}: value that is not finite")
        rows.append(dict(zip(COLUMNS, values)))
    if len(rows) < LEAST_WINDOWS:
        raise HoldError(f"{path}: {len(rows)} windows, at least {LEAST_WINDOWS} needed")
    times = [row["held_ns"] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise HoldError(f"{path}: window times do not rise")
    if any(row["ant_amplitude_v"] <= 0 for row in rows):
        raise HoldError(f"{path}: ANT amplitude not positive")
    return rows


def worst(row):
    return max(row[name] for name in PEAKS)


def figures(rows):
    first, before, last = rows[0], rows[-2], rows[-1]
    drift = max(abs(last[name] - before[name]) for name in PEAKS)
    if drift > SETTLED_PEAK_V:
        raise HoldError(f"not settled: a device peak moved {drift:.4f} V between the last two windows, "
                        f"against {SETTLED_PEAK_V} V")
    return {
        "hold_first_worst_v": worst(first),
        "hold_worst_v": worst(last),
        "hold_rise_v": worst(last) - worst(first),
        "hold_last_drift_v": drift,
        "hold_gain_change_db": 20 * math.log10(last["ant_amplitude_v"] / first["ant_amplitude_v"]),
        "hold_margin_v": RATING_V - worst(last),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("p1db_hold_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        rows = load_windows(Path(folder) / HOLD_FILE)
        result = figures(rows)
    except HoldError as error:
        print(f"p1db_hold_post: {error}", file=sys.stderr)
        return 1

    # Print the windows and the figures
    print("held_ns  ant_amplitude_V  worst_device_V")
    for row in rows:
        print(f"{row['held_ns']:7.1f}  {row['ant_amplitude_v']:15.4f}  {worst(row):14.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
