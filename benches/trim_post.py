#!/usr/bin/env python3
"""Tx loss of every code from the whole-circuit trim run."""

import math
import os
import sys

AVAILABLE_W = 1e-3
LOAD_OHM = 50.0
COLUMNS = ["time_ns", "ant_rms_v", "bank", "trim_done", "code", "started"]


class TrimError(Exception):
    pass


def loss_db(ant_rms_v):
    if not ant_rms_v > 0:
        raise TrimError(f"ANT amplitude {ant_rms_v} V is not positive")
    return 10 * math.log10(AVAILABLE_W / (ant_rms_v ** 2 / LOAD_OHM))


def read_windows(path):
    if not os.path.exists(path):
        raise TrimError(f"{path} is missing: the deck wrote no window table")
    windows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            # Columns past the sixth are for the plots and are not read here
            if len(fields) < len(COLUMNS):
                raise TrimError(f"{path}:{number}: expected at least {len(COLUMNS)} fields, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TrimError(f"{path}:{number}: not a number in '{line.strip()}'")
            row = dict(zip(COLUMNS, values))
            for key in ("bank", "trim_done", "code", "started"):
                row[key] = int(round(row[key]))
            windows.append(row)
    if not windows:
        raise TrimError(f"{path} holds no window")
    return windows


def evaluate(windows, mid_code=8):
    # Split the run into before, during and after the search
    before = [w for w in windows if not w["started"]]
    search = [w for w in windows if w["started"] and not w["trim_done"]]
    after = [w for w in windows if w["trim_done"]]
    if not before:
        raise TrimError("no window before trim_start")
    if not after:
        raise TrimError("trim_done never rose")

    # Take the last settled window of each code in the search
    search_loss = {}
    for window in search:
        search_loss[window["bank"]] = loss_db(window["ant_rms_v"])
    missing = sorted(set(range(16)) - set(search_loss))
    if missing:
        raise TrimError(f"codes {missing} were never applied during the search")

    # Check that the bank holds the reported code
    final = after[-1]
    if final["bank"] != final["code"]:
        raise TrimError(f"the bank holds code {final['bank']} but code[3:0] reads {final['code']}")
    if before[-1]["bank"] != mid_code:
        raise TrimError(f"the bank held code {before[-1]['bank']} before trim, not the fused {mid_code}")

    # Compare the found code with the best in the same state, detector on
    # The loss after trim_done is taken with the detector off, so it is reported apart.
    best_code = min(search_loss, key=search_loss.get)
    found_code = final["code"]
    return {
        "losses": search_loss,
        "best_code": best_code,
        "found_code": found_code,
        "il_best_db": search_loss[best_code],
        "il_found_db": search_loss[found_code],
        "il_gap_db": search_loss[found_code] - search_loss[best_code],
        "il_code0_excess_db": search_loss[0] - search_loss[best_code],
        "il_trimmed_db": loss_db(final["ant_rms_v"]),
        "il_mid_db": loss_db(before[-1]["ant_rms_v"]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = evaluate(read_windows(os.path.join(folder, "windows.txt")))
    except TrimError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    print("code  Tx loss (dB)")
    for code in range(16):
        mark = " best" if code == result["best_code"] else ""
        print(f"{code:4d}  {result['losses'][code]:.3f}{mark}")
    for code in range(16):
        print(f"il_code{code}_db = {result['losses'][code]:.4f}")
    for name in ("best_code", "found_code"):
        print(f"{name} = {result[name]}")
    for name in ("il_best_db", "il_found_db", "il_gap_db", "il_code0_excess_db", "il_trimmed_db", "il_mid_db"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
