#!/usr/bin/env python3
"""Plot Tx loss and ANT return loss against the bank code, one curve a corner.

Usage: plot_sparam.py OUT.png RUN_LABEL CORNER=FOLDER [CORNER=FOLDER ...]

Each FOLDER is a run folder of the sparam bench that holds the 32 wrdata
sweeps. RUN_LABEL names the run in the figure's footer, so that the plot
names the run that made it. The figures come from the same functions as the
sparam bench's post script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_common  # noqa: E402
from sparam_post import SweepError, code_figures, read_networks, worst_over_choosable  # noqa: E402






def corner_table(folder):
    """Figures of every code in one run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SweepError(f"{folder}: missing run folder")
    return {code: code_figures(networks["tx"], networks["rx"]) for code, networks in read_networks(folder)}




def plot(out, label, tables):
    tx_il_max = plot_common.limit("tx_il", "max", SweepError)
    ant_rl_tx_min = plot_common.limit("ant_rl_tx", "min", SweepError)
    figure, (loss_axis, rl_axis) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=90)
    for corner, table in tables:
        codes = sorted(table)
        best, choosable, _ = worst_over_choosable(table)
        loss = [table[code]["tx_il_db"] for code in codes]
        rl = [table[code]["ant_rl_tx_db"] for code in codes]
        (line,) = loss_axis.plot(codes, loss, marker=".", label=f"{corner} (best {best})")
        loss_axis.plot(choosable, [table[code]["tx_il_db"] for code in choosable], "o", color=line.get_color(), fillstyle="none")
        rl_axis.plot(codes, rl, marker=".", color=line.get_color(), label=corner)
    rl_axis.axhline(ant_rl_tx_min, color="grey", linestyle="--", linewidth=0.8)
    loss_axis.set_xlabel("bank code")
    loss_axis.set_ylabel("Tx loss at 60 GHz (dB)")
    loss_axis.set_title(f"TX to ANT loss (limit {tx_il_max:g} dB); circles: choosable", fontsize=9)
    rl_axis.set_xlabel("bank code")
    rl_axis.set_ylabel("least ANT return loss, 58-64 GHz (dB)")
    rl_axis.set_title(f"ANT return loss in Tx mode (dashed: limit {ant_rl_tx_min:g} dB)", fontsize=9)
    loss_axis.legend(fontsize=7)
    for axis in (loss_axis, rl_axis):
        axis.grid(True, linewidth=0.4)
        axis.set_xticks(range(0, 16, 3))
    plot_common.save(plt, figure, out, "plot_sparam.py", label)


def main(arguments):
    if len(arguments) < 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    out, label = arguments[0], arguments[1]
    try:
        pairs = plot_common.parse_pairs(arguments[2:], SweepError)
        tables = [(corner, corner_table(folder)) for corner, folder in pairs]
    except SweepError as error:
        print(f"plot_sparam: {error}", file=sys.stderr)
        return 1
    plot(out, label, tables)
    print(f"plot_sparam: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
