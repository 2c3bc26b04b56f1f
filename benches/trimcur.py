#!/usr/bin/env python3
"""Trim-mode supply current of the whole macro."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frontend_run  # noqa: E402
import logic_run  # noqa: E402
import spicerun  # noqa: E402


def total_ma(frontend_trim_ua, frontend_switch_ua, logic_search_ua):
    return (frontend_trim_ua + frontend_switch_ua + logic_search_ua) / 1000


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

        # Run the front end over three code slots with the tone
        print("trimcur: front end in trim, codes 7 to 9, 0 dBm at TX", flush=True)
        front = spicerun.run_deck(folder, "trimcur_frontend",
                                  frontend_run.deck(root, stdcells, header, dbm=0, bank=7,
                                                    trim_en=True, stop_ns=62.5, window_ns=60, slots=True),
                                  ["frontend_trim_ua", "frontend_switch_ua"])

        # Run the logic over a whole search without the tone
        print("trimcur: logic on transistors over a search", flush=True)
        logic = spicerun.run_deck(folder, "trimcur_logic", logic_run.deck(root, stdcells, header),
                                  ["logic_search_ua", "logic_done_v"])
        vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
        if logic["logic_done_v"] < vdd / 2:
            raise spicerun.RunError("the search on transistors did not raise trim_done")
    except (spicerun.RunError, FileNotFoundError) as error:
        print(f"trimcur: {error}", file=sys.stderr)
        return 1

    print(f"frontend_trim_ua = {front['frontend_trim_ua']:.3f}")
    print(f"frontend_switch_ua = {front['frontend_switch_ua']:.3f}")
    print(f"logic_search_ua = {logic['logic_search_ua']:.3f}")
    print(f"supply_ma = {total_ma(front['frontend_trim_ua'], front['frontend_switch_ua'], logic['logic_search_ua']):.4f}")
    print(f"cpu_s = {front['cpu_s'] + logic['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
