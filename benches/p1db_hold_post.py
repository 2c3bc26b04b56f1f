#!/usr/bin/env python3
"""Switch device voltages at one input power held for a long time: the level, and whether it has settled"""

import math
import os
import sys
from pathlib import Path

from p1db_post import RATING_V, StepsError, load_rows

HOLD_FILE = "p1db_hold.txt"
COLUMNS = ("held_ns", "ant_amplitude_v",
           "m3_vds", "m3_vgd", "m4_vds", "m4_vgd", "bank_vds", "bank_vgd")
PEAKS = COLUMNS[2:]
LEAST_WINDOWS = 2

# Largest change of any device peak between the last two windows that still counts as settled
SETTLED_PEAK_V = 0.005


def load_windows(path):
    """Read the windows that the deck wrote, one row of eight numbers each, in time order."""
    return load_rows(path, COLUMNS, LEAST_WINDOWS, "windows")


def worst(row):
    return max(row[name] for name in PEAKS)


def figures(rows):
    first, before, last = rows[0], rows[-2], rows[-1]
    drift = max(abs(last[name] - before[name]) for name in PEAKS)
    if drift > SETTLED_PEAK_V:
        raise StepsError(f"not settled: a device peak moved {drift:.4f} V between the last two windows, "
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
    except StepsError as error:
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
