#!/usr/bin/env python3
"""Trim circuitry current outside trim."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

# Highest Tx input power that the datasheet rates
RATED_TX_DBM = 12

# Registers after a search that kept code 14, with the gated clock stopped
AFTER_SEARCH = dict(
    start_seen=1, sync_first=1, sync_done=1, active=0, phase=0, trim_done=1,
    count_0=0, count_1=0, count_2=0, count_3=0, best_0=0, best_1=1, best_2=1, best_3=1,
    ph=0, take_armed=0, first_track=0)

# Logic windows in ns, one cmp period of four clk cycles each
# The run after trim_done starts from the operating point of the state above, the level that a whole
# search settles to some 250 ns after trim_done (standby logic, typ, plain ngspice, 2026-12-24).
BEFORE_RUN = dict(held=0, reset_ns=5, start_ns=100, from_ns=22.5, to_ns=62.5, stop_ns=62.5)
AFTER_RUN = dict(held=1, reset_ns=100, start_ns=100, from_ns=22.5, to_ns=62.5, stop_ns=62.5)


def total_ua(frontend_ua, logic_before_ua, logic_after_ua):
    return frontend_ua + max(logic_before_ua, logic_after_ua)


def main():
    try:
        folder, loads = spicerun.prepare()
        vdd = spicerun.supply_volts()

        # Run the front end idle under the rated tone
        # A limit above 1 ps saves nothing here, because the 12 dBm tone keeps the steps near 1 ps. The
        # window from 7 to 17 ns is one whole clock period, so the charge that a falling clock edge couples
        # into vdd_trim is returned by the rising one within it.
        print(f"standby: front end, trim idle, {RATED_TX_DBM} dBm at TX", flush=True)
        front = spicerun.run_deck(
            folder, "standby_frontend",
            spicerun.deck(f"Front end idle at {RATED_TX_DBM} dBm", loads, "frontend.sp",
                          dict(tone_dbm=RATED_TX_DBM, first_code=8, trim_on=0, stop_ns=17, window_ns=10, step_ps=1)),
            ["frontend_trim_ua"])

        # Run the logic idle after reset, clk running
        print("standby: logic on transistors before trim_start, clk running", flush=True)
        before = spicerun.run_deck(folder, "standby_logic_before",
                                   spicerun.deck("Trim logic before trim_start", loads, "logic_search.sp", BEFORE_RUN),
                                   ["logic_ua", "logic_done_v", "logic_en_v"])
        if before["logic_done_v"] > vdd / 2 or before["logic_en_v"] > vdd / 2:
            raise spicerun.RunError("the logic left reset with trim_done or trim_en high")

        # Run the logic from the state after a search, clk running
        print("standby: logic on transistors after trim_done, clk running", flush=True)
        netlist = os.path.join(spicerun.ROOT, "build", "logic", "trim_logic.sp")
        state = spicerun.register_state(netlist, "xlogic", AFTER_SEARCH, vdd)
        after = spicerun.run_deck(folder, "standby_logic_after",
                                  spicerun.deck("Trim logic after trim_done", loads, "logic_search.sp", AFTER_RUN, state),
                                  ["logic_ua", "logic_done_v", "logic_en_v"])
        if after["logic_done_v"] < vdd / 2 or after["logic_en_v"] > vdd / 2:
            raise spicerun.RunError("the logic did not hold trim_done high and trim_en low after the search")
    except spicerun.RunError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1

    print(f"frontend_trim_ua = {front['frontend_trim_ua']:.4f}")
    print(f"logic_before_ua = {before['logic_ua']:.4f}")
    print(f"logic_after_ua = {after['logic_ua']:.4f}")
    print(f"trim_off_ua = {total_ua(front['frontend_trim_ua'], before['logic_ua'], after['logic_ua']):.4f}")
    print(f"cpu_s = {front['cpu_s'] + before['cpu_s'] + after['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
