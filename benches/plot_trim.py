#!/usr/bin/env python3
"""Whole-circuit trim run plot"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common  # noqa: E402
from trim_post import COLUMNS, LOAD_OHM, TrimError, evaluate  # noqa: E402

USAGE = "usage: plot_trim.py OUT.png RUN_LABEL FOLDER"
WINDOWS_FILE = "windows.txt"
LEVEL_COLUMNS = ("det_v", "hold_v")
FLAGS = ("bank", "trim_done", "code", "started")

# The deck takes the levels at the rising clock edge 1.5 ns after each window ends
EDGE_AFTER_WINDOW_NS = 1.5




def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: missing")
    names = list(COLUMNS) + list(LEVEL_COLUMNS)
    windows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != len(names):
            raise TrimError(f"{path}:{number}: expected {len(names)} fields, got {len(fields)} "
                            "(a window table without the detector and held levels?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TrimError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"{path}:{number}: value that is not finite")
        window = dict(zip(names, values))
        for key in FLAGS:
            window[key] = int(round(window[key]))
        windows.append(window)
    if not windows:
        raise TrimError(f"{path} holds no window")
    return windows


def comparisons(windows):
    """The window before each strobe: the first of the two cycles that every code is held in the search."""
    search = [window for window in windows if window["started"] and not window["trim_done"]]
    found = []
    for code in range(16):
        held = [window for window in search if window["bank"] == code]
        if len(held) < 2:
            raise TrimError(f"code {code} was held for {len(held)} cycles in the search, not two")
        found.append(held[-2])
    return found


def ant_dbm(window):
    return 10 * math.log10(window["ant_rms_v"] ** 2 / LOAD_OHM / 1e-3)


def trace(windows):
    result = evaluate(windows)
    strobes = comparisons(windows)
    starts = [window["time_ns"] for window in windows if window["started"]]
    dones = [window["time_ns"] for window in windows if window["trim_done"]]
    return {
        "time_ns": [window["time_ns"] for window in windows],
        "edge_ns": [window["time_ns"] + EDGE_AFTER_WINDOW_NS for window in windows],
        "ant_dbm": [ant_dbm(window) for window in windows],
        "bank": [window["bank"] for window in windows],
        "det_mv": [window["det_v"] * 1000 for window in windows],
        "hold_mv": [window["hold_v"] * 1000 for window in windows],
        "strobe_ns": [window["time_ns"] + EDGE_AFTER_WINDOW_NS for window in strobes],
        "strobe_code": [window["bank"] for window in strobes],
        "strobe_det_mv": [window["det_v"] * 1000 for window in strobes],
        "strobe_hold_mv": [window["hold_v"] * 1000 for window in strobes],
        "margin_mv": [(window["det_v"] - window["hold_v"]) * 1000 for window in strobes],
        "start_ns": starts[0],
        "done_ns": dones[0],
        "best_code": result["best_code"],
        "found_code": result["found_code"],
        "il_gap_db": result["il_gap_db"],
        "windows": len(windows),
    }


def plot(out, label, curve):
    gap_max = plot_common.limit("trim_typ", "max", TrimError)
    figure, (ant_axis, level_axis, margin_axis, code_axis) = plt.subplots(
        4, 1, figsize=(10.0, 8.6), dpi=90, sharex=True, gridspec_kw={"height_ratios": (1, 1.3, 0.8, 0.8)})

    # ANT level each cycle
    ant_axis.plot(curve["time_ns"], curve["ant_dbm"], marker=".", color="tab:blue")
    ant_axis.set_ylabel("ANT power (dBm)")
    ant_axis.set_title(f"0 dBm at TX: found code {curve['found_code']}, best code {curve['best_code']}, "
                       f"gap {curve['il_gap_db']:.3f} dB (limit {gap_max:g} dB)", fontsize=9)

    # Live and held levels, strobes marked
    level_axis.plot(curve["edge_ns"], curve["det_mv"], marker=".", color="tab:orange", label="live (det)")
    level_axis.step(curve["edge_ns"], curve["hold_mv"], where="pre", marker=".", color="tab:green",
                    label="held (hold)")
    level_axis.plot(curve["strobe_ns"], curve["strobe_det_mv"], "o", color="tab:red", fillstyle="none",
                    label="strobe")
    level_axis.set_ylabel("level at clock edge (mV)")
    level_axis.legend(fontsize=7, loc="lower right", ncol=3)

    # Zoom on the search, because the start-up levels lie hundreds of mV lower
    searched = curve["strobe_det_mv"][1:] + curve["strobe_hold_mv"][1:]
    span = max(searched) - min(searched)
    level_axis.set_ylim(min(searched) - 0.3 * span, max(searched) + 0.3 * span)

    # Comparator input at each strobe
    margin_axis.bar(curve["strobe_ns"][1:], curve["margin_mv"][1:], width=6, color="tab:red")
    margin_axis.axhline(0, color="black", linewidth=0.6)
    margin_axis.set_ylabel("live - held (mV)")
    margin_axis.text(0.01, 0.05, "code 0 is always taken and is left out", transform=margin_axis.transAxes,
                     fontsize=7)

    # Bank code
    code_axis.step(curve["time_ns"], curve["bank"], where="pre", color="tab:purple")
    code_axis.set_ylabel("bank code")
    code_axis.set_yticks(range(0, 16, 3))
    code_axis.set_xlabel("time (ns), windows end 8.5 ns after each rising clock edge")

    for axis in (ant_axis, level_axis, margin_axis, code_axis):
        axis.grid(True, linewidth=0.4)
        axis.axvline(curve["start_ns"], color="grey", linestyle="--", linewidth=0.8)
        axis.axvline(curve["done_ns"], color="grey", linestyle="-.", linewidth=0.8)
    code_axis.text(curve["start_ns"], 15, " trim_start seen", fontsize=7, va="top")
    code_axis.text(curve["done_ns"], 15, " trim_done", fontsize=7, va="top")
    plot_common.save(plt, figure, out, "plot_trim.py", label, bottom=0.03)


def main(arguments):
    if len(arguments) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    out, label, folder = arguments
    path = Path(folder) / WINDOWS_FILE
    try:
        if not Path(folder).is_dir():
            raise TrimError(f"{folder}: missing run folder")
        curve = trace(read_levels(path))
        print(f"plot_trim: read {path}: {curve['windows']} windows, 16 strobes, found code {curve['found_code']}, "
              f"best code {curve['best_code']}")
        for code, margin in zip(curve["strobe_code"], curve["margin_mv"]):
            print(f"plot_trim: code {code:2d} live minus held {margin:+.2f} mV")
        plot(out, label, curve)
    except TrimError as error:
        print(f"plot_trim: {error}", file=sys.stderr)
        return 1
    print(f"plot_trim: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
