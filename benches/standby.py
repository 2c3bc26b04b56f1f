#!/usr/bin/env python3
"""Trim circuitry current outside trim."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frontend_run  # noqa: E402
import logic_run  # noqa: E402
import spicerun  # noqa: E402


def total_ua(frontend_ua, logic_before_ua, logic_after_ua):
    return frontend_ua + max(logic_before_ua, logic_after_ua)


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    try:
        if not folder:
            raise spicerun.RunError("SIGNOFF_DIR is unset")
        spicerun.write_spiceinit(folder)
        header = spicerun.header_and_netlist()

        # Run the front end idle under a 6 dBm tone
        print("standby: front end, trim idle, 12 dBm at TX", flush=True)
        front = spicerun.run_deck(folder, "standby_frontend",
                                  frontend_run.deck(root, stdcells, header, dbm=12, bank=8,
                                                    trim_en=False, stop_ns=12, window_ns=6),
                                  ["frontend_trim_ua"])

        # Run the logic with clk running, before and after a search
        print("standby: logic on transistors, clk running", flush=True)
        logic = spicerun.run_deck(folder, "standby_logic", logic_run.deck(root, stdcells, header),
                                  ["logic_before_ua", "logic_after_ua", "logic_done_v", "logic_en_v"])
        vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
        if logic["logic_done_v"] < vdd / 2 or logic["logic_en_v"] > vdd / 2:
            raise spicerun.RunError("the search on transistors did not end with trim_done high and trim_en low")
    except (spicerun.RunError, FileNotFoundError) as error:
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
