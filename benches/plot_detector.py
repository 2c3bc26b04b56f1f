#!/usr/bin/env python3
"""Detector transfer plot"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common  # noqa: E402

USAGE = "usage: plot_detector.py OUT.png RUN_LABEL CORNER=FOLDER [CORNER=FOLDER ...]"
TRANSFER_FILE = "detector_transfer.txt"
COLUMNS = ("pin_dbm", "det_v", "ant_rms_v")
LEAST_STEPS = 3
LOAD_OHM = 50.0


class TransferError(Exception):
    pass




def load_transfer(path):
    path = Path(path)
    if not path.is_file():
        raise TransferError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != len(COLUMNS):
            raise TransferError(f"{path}:{number}: expected {len(COLUMNS)} numbers, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TransferError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise TransferError(f"{path}:{number}: value that is not finite")
        rows.append(dict(zip(COLUMNS, values)))
    if len(rows) < LEAST_STEPS:
        raise TransferError(f"{path}: {len(rows)} steps, at least {LEAST_STEPS} needed")
    powers = [row["pin_dbm"] for row in rows]
    if any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise TransferError(f"{path}: input powers do not rise")
    if any(row["ant_rms_v"] <= 0 for row in rows):
        raise TransferError(f"{path}: ANT amplitude not positive")
    return rows


def slopes_mv_db(powers, levels):
    """Slope at every inner step, from its two neighbours, as the detector bench takes it."""
    return [
        (levels[index + 1] - levels[index - 1]) * 1000 / (powers[index + 1] - powers[index - 1])
        for index in range(1, len(powers) - 1)
    ]


def corner_curve(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise TransferError(f"{folder}: missing run folder")
    rows = load_transfer(folder / TRANSFER_FILE)
    powers = [row["pin_dbm"] for row in rows]
    levels = [row["det_v"] for row in rows]
    slopes = slopes_mv_db(powers, levels)

    # The sweep is centred on the detector bench's power
    centre = len(rows) // 2
    return {
        "pin_dbm": powers,
        "det_mv": [level * 1000 for level in levels],
        "ant_dbm": [10 * math.log10(row["ant_rms_v"] ** 2 / LOAD_OHM / 1e-3) for row in rows],
        "slope_pin_dbm": powers[1:-1],
        "slope_mv_db": slopes,
        "centre_dbm": powers[centre],
        "centre_mv": levels[centre] * 1000,
        "centre_slope_mv_db": slopes[centre - 1],
        "steps": len(rows),
    }




def plot(out, label, curves):
    slope_min = plot_common.limit("detector_slope", "min", TransferError)
    figure, (level_axis, slope_axis) = plt.subplots(1, 2, figsize=(10.0, 3.9), dpi=90)

    # Level and slope of each corner, the centre point marked
    for corner, curve in curves:
        (line,) = level_axis.plot(curve["pin_dbm"], curve["det_mv"], marker=".",
                                  label=f"{corner} ({curve['centre_mv']:.0f} mV, "
                                        f"{curve['centre_slope_mv_db']:.1f} mV/dB at {curve['centre_dbm']:g} dBm)")
        slope_axis.plot(curve["slope_pin_dbm"], curve["slope_mv_db"], marker=".", color=line.get_color())
        slope_axis.plot(curve["centre_dbm"], curve["centre_slope_mv_db"], "o", color=line.get_color(),
                        fillstyle="none")
    slope_axis.axhline(slope_min, color="grey", linestyle="--", linewidth=0.8)
    slope_axis.set_ylim(bottom=0)

    level_axis.set_xlabel("available power at TX (dBm)")
    level_axis.set_ylabel("detector output (mV)")
    level_axis.set_title("Detector level in Tx mode, worst choosable code", fontsize=9)
    slope_axis.set_xlabel("available power at TX (dBm)")
    slope_axis.set_ylabel("slope over 2 dB (mV/dB)")
    slope_axis.set_title(f"Detector slope, circles at the centre (dashed: limit {slope_min:g} mV/dB at 0 dBm)", fontsize=9)
    level_axis.legend(fontsize=7, loc="upper left")
    for axis in (level_axis, slope_axis):
        axis.grid(True, linewidth=0.4)
    plot_common.save(plt, figure, out, "plot_detector.py", label)


def main(arguments):
    if len(arguments) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    out, label = arguments[0], arguments[1]

    # Read every corner before drawing
    curves = []
    try:
        for corner, folder in plot_common.parse_pairs(arguments[2:], TransferError):
            curve = corner_curve(folder)
            curves.append((corner, curve))
            print(f"plot_detector: read {Path(folder) / TRANSFER_FILE}: {curve['steps']} steps, "
                  f"{curve['centre_mv']:.1f} mV and {curve['centre_slope_mv_db']:.2f} mV/dB "
                  f"at {curve['centre_dbm']:g} dBm")
        plot(out, label, curves)
    except TransferError as error:
        print(f"plot_detector: {error}", file=sys.stderr)
        return 1
    print(f"plot_detector: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
