#!/usr/bin/env python3
# Trim logic bench around the model, and reset test

import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "logic")
RTL = [os.path.join(ROOT, "rtl", "trim_fsm.sv")]
GATE = [os.path.join(BUILD, "trim_fsm_syn.v")]
MODEL = [os.path.join(ROOT, "model", name) for name in
         ("pohtrimswitch_model_pkg.sv", "pohtrimswitch_typ.sv", "pohtrimswitch_model.sv")]
BENCH = os.path.join(ROOT, "tests", "logic", "trim_fsm_tb.sv")
RESET = os.path.join(ROOT, "tests", "logic", "trim_fsm_reset_tb.sv")


class SimulationError(Exception):
    pass


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    folder = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    return [os.path.join(folder, "sg13g2_udp.v"), os.path.join(folder, "sg13g2_stdcell.v")]


def run_icarus(name, top, sources, defines=(), parameters=None):
    """Compile and run one bench, and return what it printed."""
    for path in sources:
        if not os.path.isfile(path):
            raise SimulationError(f"{name}: missing source {path}")
    os.makedirs(BUILD, exist_ok=True)
    image = os.path.join(BUILD, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    command += [f"-D{d}" for d in defines]
    command += [f"-P{top}.{k}={v}" for k, v in (parameters or {}).items()]
    try:
        compiled = subprocess.run(command + list(sources), capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"{name}: {error}") from error
    if compiled.returncode != 0:
        errors = [l for l in compiled.stderr.splitlines() if "sorry: ifnone" not in l]
        raise SimulationError(f"{name}: iverilog failed:\n" + "\n".join(errors[-20:]))
    try:
        ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"{name}: {error}") from error
    if ran.returncode != 0:
        raise SimulationError(f"{name}: vvp failed:\n{ran.stderr[-2000:]}")
    return ran.stdout


def figure(text, name):
    """Return the integer printed as 'name = N', which must appear exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"'{name} = N' printed {len(found)} times, expected once")
    return int(found[0])


def run_verilator(parameters=None):
    """Build the bench with Verilator on the RTL and return what it printed."""
    sources = RTL + MODEL + [BENCH] + cell_models()
    for path in sources:
        if not os.path.isfile(path):
            raise SimulationError(f"verilator: missing source {path}")
    folder = os.path.join(BUILD, "verilator")
    os.makedirs(folder, exist_ok=True)

    # Inline the model's functions only where needed and compile without optimisation
    # Eager inlining of the model's nested complex arithmetic writes over 100 MB of C++, which takes
    # gcc most of an hour. The bench runs a few microseconds, so the unoptimised build costs nothing.
    command = ["verilator", "--binary", "--timing", "-j", "1", "--Mdir", folder,
               "-fno-inline-funcs-eager", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-SPECIFYIGN",
               "--top-module", "trim_fsm_tb"]
    command += [f"-G{k}={v}" for k, v in (parameters or {}).items()]
    try:
        built = subprocess.run(command + sources, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"verilator: {error}") from error
    if built.returncode != 0:
        raise SimulationError("verilator failed:\n" + built.stderr[-2000:])
    ran = subprocess.run([os.path.join(folder, "Vtrim_fsm_tb")], capture_output=True, text=True)
    if ran.returncode != 0:
        raise SimulationError(f"Verilator bench failed:\n{ran.stderr[-2000:]}")
    return ran.stdout


def run_bench(gate_level=False, parameters=None):
    design = GATE if gate_level else RTL
    name = "bench_gate" if gate_level else "bench_rtl"
    return run_icarus(name, "trim_fsm_tb", design + MODEL + [BENCH] + cell_models(), parameters=parameters)


def run_reset(gate_level=False):
    design = GATE if gate_level else RTL
    name = "reset_gate" if gate_level else "reset_rtl"
    defines = ["GATE_LEVEL"] if gate_level else []
    return run_icarus(name, "trim_fsm_reset_tb", design + [RESET] + cell_models(), defines)


def child_cpu_seconds():
    """User and system seconds of every simulator and compiler that this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the trim logic bench (Verilator and Icarus, RTL and gate level) and the reset test.")
    parser.parse_args(argv)
    failures = powerup = unknowns = 0
    printed = ""

    try:
        # Run the bench on every simulator and level
        print("logic_sim: bench, Verilator, RTL", flush=True)
        text = run_verilator()
        failures += figure(text, "failures")
        printed += text
        for gate_level in (False, True):
            level = "gate level" if gate_level else "RTL"
            print(f"logic_sim: bench, Icarus, {level}", flush=True)
            text = run_bench(gate_level)
            failures += figure(text, "failures")
            printed += text

            # Reset and power up
            print(f"logic_sim: reset test, Icarus, {level}", flush=True)
            text = run_reset(gate_level)
            unknowns += figure(text, "reset_unknowns")
            powerup += figure(text, "powerup_failures")
            printed += text
    except SimulationError as error:
        print(f"logic_sim: error: {error}", file=sys.stderr)
        return 1

    for line in printed.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"failures = {failures + powerup}")
    print(f"powerup_failures = {powerup}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
