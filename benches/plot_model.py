#!/usr/bin/env python3
"""Plot the model's Tx loss against the transistors' for every bank code, one curve a corner.

Usage: plot_model.py OUT.png RUN_LABEL CORNER=FOLDER [CORNER=FOLDER ...]

Each FOLDER is a run folder of the model bench that holds model_table.txt.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common  # noqa: E402

TABLE = "model_table.txt"


class TableError(Exception):
    pass


def load_table(folder):
    """Transistor and model Tx loss of codes 0 to 15 from one run folder."""
    path = Path(folder) / TABLE
    if not path.is_file():
        raise TableError(f"{path}: missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path}: not a numeric table ({error})") from None
    if table.shape[0] != 16 or table.shape[1] < 3 or list(table[:, 0]) != list(range(16)):
        raise TableError(f"{path}: expected codes 0 to 15 with transistor and model loss")
    return table[:, 1], table[:, 2]


def worst_error(transistors, model):
    """Largest magnitude of model minus transistors, and its code."""
    difference = np.abs(np.asarray(model) - np.asarray(transistors))
    code = int(np.argmax(difference))
    return float(difference[code]), code




def plot(out, label, tables):
    limit = plot_common.limit("model_agreement", "max", TableError)
    figure, (loss_axis, error_axis) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=90)
    codes = range(16)
    for corner, (transistors, model) in tables:
        error, _ = worst_error(transistors, model)
        (line,) = loss_axis.plot(codes, transistors, "o", fillstyle="none", label=f"{corner} (worst {error:.3f} dB)")
        loss_axis.plot(codes, model, "-", color=line.get_color())
        error_axis.plot(codes, np.asarray(model) - np.asarray(transistors), marker=".", color=line.get_color())
    for bound in (limit, -limit):
        error_axis.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    loss_axis.set_xlabel("bank code")
    loss_axis.set_ylabel("Tx loss at 60 GHz (dB)")
    loss_axis.set_title("circles: transistors, lines: model", fontsize=9)
    loss_axis.legend(fontsize=7)
    error_axis.set_xlabel("bank code")
    error_axis.set_ylabel("model minus transistors (dB)")
    error_axis.set_title(f"dashed: limit {limit:g} dB", fontsize=9)
    error_axis.set_ylim(-1.2 * limit, 1.2 * limit)
    for axis in (loss_axis, error_axis):
        axis.grid(True, linewidth=0.4)
        axis.set_xticks(range(0, 16, 3))
    plot_common.save(plt, figure, out, "plot_model.py", label)


def main(arguments):
    if len(arguments) < 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    out, label = arguments[0], arguments[1]
    try:
        pairs = plot_common.parse_pairs(arguments[2:], TableError)
        tables = [(corner, load_table(folder)) for corner, folder in pairs]
        for corner, (transistors, model) in tables:
            error, code = worst_error(transistors, model)
            print(f"plot_model: {corner}: worst difference {error:.4f} dB at code {code}")
    except TableError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    plot(out, label, tables)
    print(f"plot_model: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
