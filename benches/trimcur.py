#!/usr/bin/env python3
"""Trim-mode supply current of the whole macro."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402


# Logic run in ns: trim_start 15 ns after reset, a window over the slots of codes 3 to 14, and a
# stop 10 ns after trim_done rises
SEARCH_RUN = dict(held=0, reset_ns=5, start_ns=20, from_ns=102.5, to_ns=342.5, stop_ns=372.5)


def total_ma(frontend_trim_ua, frontend_switch_ua, logic_search_ua):
    return (frontend_trim_ua + frontend_switch_ua + logic_search_ua) / 1000


def main():
    try:
        folder, loads = spicerun.prepare()

        # Run the front end over three code slots with the tone
        print("trimcur: front end in trim, codes 7 to 9, 0 dBm at TX", flush=True)
        front = spicerun.run_deck(
            folder, "trimcur_frontend",
            spicerun.deck("Front end in trim, three code slots", loads, "frontend.sp",
                          dict(tone_dbm=0, first_code=7, trim_on=1, stop_ns=62.5, window_ns=60, step_ps=2)),
            ["frontend_trim_ua", "frontend_switch_ua"])

        # Run the logic over a whole search without the tone
        print("trimcur: logic on transistors over a search", flush=True)
        logic = spicerun.run_deck(folder, "trimcur_logic",
                                  spicerun.deck("Trim logic on transistors", loads, "logic_search.sp", SEARCH_RUN),
                                  ["logic_ua", "logic_done_v"])
        if logic["logic_done_v"] < spicerun.supply_volts() / 2:
            raise spicerun.RunError("the search on transistors did not raise trim_done")
    except spicerun.RunError as error:
        print(f"trimcur: {error}", file=sys.stderr)
        return 1

    print(f"frontend_trim_ua = {front['frontend_trim_ua']:.3f}")
    print(f"frontend_switch_ua = {front['frontend_switch_ua']:.3f}")
    print(f"logic_search_ua = {logic['logic_ua']:.3f}")
    print(f"supply_ma = {total_ma(front['frontend_trim_ua'], front['frontend_switch_ua'], logic['logic_ua']):.4f}")
    print(f"cpu_s = {front['cpu_s'] + logic['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
