#!/usr/bin/env python3
"""Compression and device stress plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common  # noqa: E402
from p1db_post import DEVICES, RATING_V, STEPS_FILE, StepsError, figures, load_steps  # noqa: E402

USAGE = "usage: plot_p1db.py OUT.png RUN_LABEL CORNER=FOLDER [CORNER=FOLDER ...]"
DEVICE_NAMES = {"m3": "M3", "m4": "M4", "bank": "bank switch"}
DEVICE_STYLES = {"m3": "-", "m4": ":", "bank": "--"}




def corner_curves(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise StepsError(f"{folder}: missing run folder")
    rows = load_steps(folder / STEPS_FILE)
    result, gains = figures(rows)
    powers = [row["pin_dbm"] for row in rows]

    # Peak of each device over its two terminal pairs
    peaks = {device: [max(row[f"{device}_vds"], row[f"{device}_vgd"]) for row in rows] for device in DEVICES}

    # The post script reports the last power when no device reaches the rating
    reached = max(peaks[device][-1] for device in DEVICES) >= RATING_V
    return {
        "pin_dbm": powers,
        "gain_db": gains,
        "pout_dbm": [power + gain for power, gain in zip(powers, gains)],
        "peak_v": peaks,
        "p1db_compression_dbm": result["p1db_compression_dbm"],
        "stress_limit_dbm": result["stress_limit_dbm"] if reached else None,
        "p1db_dbm": result["p1db_dbm"],
        "steps": len(rows),
    }




def plot(out, label, curves):
    p1db_min = plot_common.limit("p1db", "min", StepsError)
    stress_min = plot_common.limit("offstate_stress", "min", StepsError)
    figure, (gain_axis, stress_axis) = plt.subplots(1, 2, figsize=(10.0, 3.9), dpi=90)

    # Gain with the compression point of each corner
    colours = []
    for corner, curve in curves:
        (line,) = gain_axis.plot(curve["pin_dbm"], curve["gain_db"], marker=".",
                                 label=f"{corner} (P1dB {curve['p1db_compression_dbm']:.1f} dBm)")
        colours.append(line.get_color())
        compressed = curve["gain_db"][0] - 1.0
        gain_axis.plot(curve["p1db_compression_dbm"], compressed, "o", color=line.get_color(), fillstyle="none")
    gain_axis.axvline(p1db_min, color="grey", linestyle="--", linewidth=0.8)
    gain_axis.set_xlabel("available power at TX (dBm)")
    gain_axis.set_ylabel("TX to ANT gain at 60 GHz (dB)")
    gain_axis.set_title(f"Compression (dashed: P1dB limit {p1db_min:g} dBm); circles: 1 dB down", fontsize=9)
    gain_axis.legend(fontsize=7, loc="lower left")

    # Device peaks with the rating and the power where it is first reached
    for (corner, curve), colour in zip(curves, colours):
        for device in DEVICES:
            stress_axis.plot(curve["pin_dbm"], curve["peak_v"][device], DEVICE_STYLES[device], color=colour,
                             linewidth=1.0)
        if curve["stress_limit_dbm"] is None:
            stress_axis.plot([], [], "o", color=colour, fillstyle="none",
                             label=f"{corner} (above {curve['pin_dbm'][-1]:g} dBm)")
        else:
            stress_axis.plot(curve["stress_limit_dbm"], RATING_V, "o", color=colour, fillstyle="none",
                             label=f"{corner} ({curve['stress_limit_dbm']:.1f} dBm)")
    for device in DEVICES:
        stress_axis.plot([], [], DEVICE_STYLES[device], color="black", linewidth=1.0, label=DEVICE_NAMES[device])
    stress_axis.axhline(RATING_V, color="grey", linestyle="--", linewidth=0.8)
    stress_axis.set_ylim(0, 2 * RATING_V)
    stress_axis.axvline(stress_min, color="grey", linestyle="-.", linewidth=0.8)
    stress_axis.set_xlabel("available power at TX (dBm)")
    stress_axis.set_ylabel("peak voltage between two terminals (V)")
    stress_axis.set_title(f"Switch devices (dashed: {RATING_V:g} V rating, dash-dot: limit {stress_min:g} dBm)",
                          fontsize=9)
    stress_axis.legend(fontsize=7, loc="upper left", ncol=2)

    for axis in (gain_axis, stress_axis):
        axis.grid(True, linewidth=0.4)
    plot_common.save(plt, figure, out, "plot_p1db.py", label)


def main(arguments):
    if len(arguments) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    out, label = arguments[0], arguments[1]

    # Read every corner before drawing
    curves = []
    try:
        for corner, folder in plot_common.parse_pairs(arguments[2:], StepsError):
            curve = corner_curves(folder)
            curves.append((corner, curve))
            stress = curve["stress_limit_dbm"]
            reached = "not reached" if stress is None else f"reached at {stress:.2f} dBm"
            print(f"plot_p1db: read {Path(folder) / STEPS_FILE}: {curve['steps']} steps, "
                  f"P1dB {curve['p1db_compression_dbm']:.2f} dBm, {RATING_V:g} V {reached}")
        plot(out, label, curves)
    except StepsError as error:
        print(f"plot_p1db: {error}", file=sys.stderr)
        return 1
    print(f"plot_p1db: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
