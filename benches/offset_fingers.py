# Comparator offset onto the input fingers
import re
import sys

PMOS = "sg13_lv_pmos"
GATE = "inp"


class FingerError(Exception):
    pass


def subcircuit(text, name):
    """Device lines of one .subckt, continuation lines joined."""
    lines, state = [], "before"
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if state != "before":
                raise FingerError(f"subcircuit {name} is defined twice")
            state = "inside"
        elif state == "inside" and words[0].lower() == ".ends":
            state = "after"
        elif state == "inside" and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif state == "inside":
            lines.append(line)
    if state == "before":
        raise FingerError(f"subcircuit {name} not found")
    if state == "inside":
        raise FingerError(f"subcircuit {name} has no .ends")
    return lines


def input_devices(lines):
    """(instance, fingers) of every pMOS whose gate is on the input."""
    found = []
    for line in lines:
        words = line.split(";")[0].split()
        if len(words) < 6 or words[5] != PMOS or not words[0].upper().startswith("X"):
            continue
        if words[2] != GATE:
            continue
        fingers = 1
        for word in words[6:]:
            match = re.fullmatch(r"ng=(\S+)", word)
            if match:
                try:
                    fingers = int(match.group(1))
                except ValueError:
                    raise FingerError(f"{words[0]} has ng={match.group(1)}, not a whole number")
                if fingers < 1:
                    raise FingerError(f"{words[0]} has ng={fingers}")
        found.append((words[0].lower(), fingers))
    return found


def alter_lines(netlist, schematic, cell, path):
    simulated = input_devices(subcircuit(netlist, cell))
    drawn = input_devices(subcircuit(schematic, cell))
    count, expected = sum(f for _, f in simulated), sum(f for _, f in drawn)
    if not simulated or count != expected:
        raise FingerError(f"{count} fingers on {GATE} in the simulated {cell}, {expected} in its schematic")
    lines = ["*ng_script"]
    lines += [f"alter @n.{path}.{name}.n{PMOS}[delvto] = $&shift" for name, _ in simulated]
    return lines, count


def main():
    if len(sys.argv) != 6:
        sys.exit("usage: offset_fingers.py NETLIST SCHEMATIC CELL PATH OUTPUT")
    netlist, schematic, cell, path, output = sys.argv[1:]
    try:
        with open(netlist) as handle:
            netlist_text = handle.read()
        with open(schematic) as handle:
            schematic_text = handle.read()
        lines, count = alter_lines(netlist_text, schematic_text, cell, path)
    except (OSError, FingerError) as error:
        sys.exit(f"offset_fingers: {error}")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"offset_fingers: {len(lines) - 1} devices, {count} fingers on {GATE} in {path}")


if __name__ == "__main__":
    main()
