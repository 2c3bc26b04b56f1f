"""ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Flip-flop of the logic netlist, whose slave latch holds net5 (the output's level) and net2, and
# whose master latch holds net4 (the same level) and net6
FLOP = "sg13g2_dfrbpq_1"

# Files that a body deck needs ahead of it
EXTRA = {
    "frontend.sp": ["spice/afe.sp", "spice/pohtrimswitch.sp"],
    "logic_search.sp": ["build/logic/trim_logic.sp"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    pass


def write_spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, name + ".osdi")
        if not os.path.exists(path):
            raise RunError(f"{path} is missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def parse_figures(text, wanted):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise RunError(f"figure {name} is not a number: '{value}'")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"figures {missing} were not printed")
    return found


def run_deck(folder, name, deck, wanted):
    """Run one deck in folder and return its figures, with the CPU seconds it took."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    print(f"{name}: running ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{name}: {cpu:.1f} CPU s, {time.time() - start:.1f} s", flush=True)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise RunError(f"{name}: ngspice reported '{line.strip()}'")
    figures = parse_figures(result.stdout, wanted)
    figures["cpu_s"] = cpu
    return figures


def header_and_netlist():
    paths = [os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")]
    for path in paths:
        if not path or not os.path.exists(path):
            raise RunError(f"SIGNOFF_HEADER or SIGNOFF_NETLIST is unset or missing ({path})")
    return f".include {paths[0]}\n.include {paths[1]}\n"


def supply_volts():
    value = os.environ.get("SIGNOFF_VDD")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise RunError(f"SIGNOFF_VDD is unset or not a number ({value})")


def prepare():
    """Run folder of a command bench, with its .spiceinit written, and the lines that load its models and cells."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunError("SIGNOFF_DIR is unset")
    write_spiceinit(folder)
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    if not os.path.exists(stdcells):
        raise RunError(f"{stdcells} is missing")
    return folder, header_and_netlist() + f".include {stdcells}\n"


def deck(title, loads, body, params=None, extra=None):
    """A deck that loads models and cells, sets params, adds extra lines, and includes a body deck of benches/."""
    body_path = os.path.join(ROOT, "benches", body)
    for path in [body_path] + [os.path.join(ROOT, name) for name in EXTRA.get(body, [])]:
        if not os.path.exists(path):
            raise RunError(f"{path} is missing")
    lines = [title, loads.rstrip("\n")]
    lines += [f".include {os.path.join(ROOT, name)}" for name in EXTRA.get(body, [])]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += list(extra or [])
    lines += [f".include {body_path}", ".end", ""]
    return "\n".join(lines)


def register_state(netlist, instance, state, vdd):
    """.ic lines that put every flip-flop of a logic netlist into state, a value for each output net."""
    if not os.path.exists(netlist):
        raise RunError(f"{netlist} is missing")
    flops = {}
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 2 and words[-1] == FLOP:
                flops[words[1]] = words[0].lower()
    if set(flops) != set(state):
        raise RunError(f"the flip-flops of {netlist} hold {sorted(flops)}, not {sorted(state)}")

    # Set both latches of each flip-flop, since either may be the transparent one at t = 0
    lines = []
    for net, name in flops.items():
        high, low = (vdd, 0) if state[net] else (0, vdd)
        node = f"{instance}.{name}"
        lines.append(f".ic v({node}.net5)={high:g} v({node}.net2)={low:g} v({node}.net4)={high:g} v({node}.net6)={low:g}")
    return lines
