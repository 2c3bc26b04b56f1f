#!/usr/bin/env python3
"""Trim circuitry current outside trim."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

# Highest Tx input power that the datasheet rates
RATED_TX_DBM = 12


def total_ua(frontend_ua, logic_before_ua, logic_after_ua):
    return frontend_ua + max(logic_before_ua, logic_after_ua)


def main():
    try:
        folder, loads = spicerun.prepare()

        # Run the front end idle under the rated tone
        print(f"standby: front end, trim idle, {RATED_TX_DBM} dBm at TX", flush=True)
        front = spicerun.run_deck(
            folder, "standby_frontend",
            spicerun.deck(f"Front end idle at {RATED_TX_DBM} dBm", loads, "frontend.sp",
                          dict(tone_dbm=RATED_TX_DBM, first_code=8, trim_on=0, stop_ns=12, window_ns=6)),
            ["frontend_trim_ua"])

        # Run the logic with clk running, before and after a search
        print("standby: logic on transistors, clk running", flush=True)
        logic = spicerun.run_deck(folder, "standby_logic",
                                  spicerun.deck("Trim logic on transistors", loads, "logic_search.sp"),
                                  ["logic_before_ua", "logic_after_ua", "logic_done_v", "logic_en_v"])
        vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
        if logic["logic_done_v"] < vdd / 2 or logic["logic_en_v"] > vdd / 2:
            raise spicerun.RunError("the search on transistors did not end with trim_done high and trim_en low")
    except spicerun.RunError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1

    print(f"frontend_trim_ua = {front['frontend_trim_ua']:.4f}")
    print(f"logic_before_ua = {logic['logic_before_ua']:.4f}")
    print(f"logic_after_ua = {logic['logic_after_ua']:.4f}")
    print(f"trim_off_ua = {total_ua(front['frontend_trim_ua'], logic['logic_before_ua'], logic['logic_after_ua']):.4f}")
    print(f"cpu_s = {front['cpu_s'] + logic['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
