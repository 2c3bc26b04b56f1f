#!/usr/bin/env python3
# Trim logic netlist to SPICE

import argparse
import json
import os
import re
import sys

PORTS = (
    ["clk", "reset", "trim_start", "mode"]
    + [f"fuse_code{i}" for i in range(4)]
    + ["cmp"]
    + [f"bank_code{i}" for i in range(4)]
    + ["trim_done"]
    + [f"code{i}" for i in range(4)]
    + ["trim_en", "ph", "take", "vdd", "vss"]
)
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_cell_pins(spice_path):
    """Return {cell: [pin, ...]} from the .subckt lines of a SPICE library."""
    if not os.path.isfile(spice_path):
        raise NetlistError(f"cell library not found: {spice_path}")
    pins = {}
    with open(spice_path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt lines in {spice_path}")
    return pins


def load_module(json_path, top):
    if not os.path.isfile(json_path):
        raise NetlistError(f"netlist not found: {json_path}")
    try:
        with open(json_path) as handle:
            design = json.load(handle)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{json_path} is not Yosys JSON: {error}") from None
    try:
        return design["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"{json_path} has no module {top}") from None


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def name_bits(module):
    """Name every bit: port pins first, then public wires, then n<bit>."""
    names = {}

    # Name port bits as flat pins
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}")
            pin = port if len(bits) == 1 else f"{port}{index}"
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {pin} share one net")
            names[bit] = pin

    # Name remaining bits from public wires
    for wire, info in module.get("netnames", {}).items():
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = wire if len(bits) == 1 else f"{wire}_{index}"
                names[bit] = spice_name(label)
    return names


def convert(module, cell_pins, top="trim_logic"):
    names = name_bits(module)
    missing = [p for p in PORTS if p not in ("vdd", "vss") and p not in names.values()]
    if missing:
        raise NetlistError("netlist lacks ports: " + " ".join(missing))

    def net(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if bit in ("x", "z"):
            raise NetlistError(f"undriven constant {bit} in the netlist")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {top} " + " ".join(PORTS)]
    counts = {}
    floating = 0

    # Place every cell with the library's pin order
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} ({cell_name}) is not in the cell library")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if cell.get("port_directions", {}).get(pin) == "output":
                    floating += 1
                    nodes.append(f"open{floating}")
                    continue
                raise NetlistError(f"input {pin} of {kind} ({cell_name}) is not connected")
            nodes.append(net(bits[0]))
        if cell.get("hide_name"):
            counts[kind] = counts.get(kind, 0) + 1
            instance = f"X{kind.replace('sg13g2_', '')}_{counts[kind]}"
        else:
            instance = "X" + spice_name(cell_name)
        lines.append(f"{instance} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the synthesised trim logic as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="the kit's standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="trim_fsm")
    parser.add_argument("--name", default="trim_logic")
    args = parser.parse_args(argv)

    try:
        print(f"logic_spice: reading {args.netlist}")
        module = load_module(args.netlist, args.top)
        cell_pins = read_cell_pins(args.cells)
        lines = convert(module, cell_pins, args.name)
    except NetlistError as error:
        print(f"logic_spice: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write("* Trim logic on kit cells\n\n")
        handle.write("\n".join(lines) + "\n")
    print(f"logic_spice: wrote {len(lines) - 2} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
