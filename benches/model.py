#!/usr/bin/env python3
"""Real-number model against the transistors: Tx loss at 60 GHz of every bank code."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
from sparam_post import ANT, TX, SweepError, at_centre, read_networks  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = [ROOT / "model" / "pohtrimswitch_model_pkg.sv", ROOT / "model" / "pohtrimswitch_model.sv"]
SWEEP = ROOT / "benches" / "model_sweep.sv"
CORNER_FILE = "pohtrimswitch_corner.sv"
Z0 = 50.0
UNITS = 15

# Detector transfer terms: a constant and the tone's power to the first, second and third
DETECTOR_TERMS = 4

# The track-and-hold's designed step, 4 to 7 mV, which the model takes as it is
HOLD_STEP_V = 0.006

# Block-run frequencies: the loss is compared at 60 GHz, and 66 GHz gives each element's slope
FREQUENCIES_HZ = (57e9, 60e9, 63e9, 66e9)
CENTRE, SLOPE = 1, 3

# Switch core ports in the order of the block deck, and each DC block's plus and minus plate
CORE_NODES = ("tx", "ant", "rx", "antn", "txn", "brn", "rxn", "l5n")
CORE_SERIES = {"DC_TX": ("txn", "tx"), "DC_ANT": ("antn", "ant"), "DC_RX": ("rxn", "rx"), "DC_BR": ("brn", "antn")}
CORE_SHUNTS = {"M3": "txn", "M4": "rxn", "RET": "l5n", "NODE_TX": "tx", "NODE_ANT": "ant", "NODE_RX": "rx",
               "NODE_BRN": "brn", "NODE_ANTN": "antn"}
PART_COLUMNS = ("bank", "detector", "inductor_a", "inductor_b", "dc_pp", "dc_pm", "dc_mp", "dc_mm")

# Lumped inductor values of the front end, which its instances take by name
INDUCTOR = re.compile(r"^\.param\s+l([345])_lumped\s*=\s*([0-9.]+)p\s*$", re.MULTILINE)
INDUCTOR_INSTANCE = r"^XL{number}\s+\S+\s+\S+\s+\S+\s+ind_q15\s+l=\{{l{number}_lumped\}}(\s|$)"

# Wiring estimates of the drawn core, which the front end places at its tx and rx pins
WIRING = ROOT / "build" / "gds" / "swcore_wiring.sp"
WIRING_NAMES = ("wire_tx_l", "wire_tx_r", "wire_rx_l", "wire_rx_r")
PARAMETER_LINE = re.compile(r"^\.param((?:\s+\w+\s*=\s*[^\s=]+)+)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s=]+)")


class ModelError(Exception):
    pass


def y_from_s(s):
    """Admittance matrix of an S-matrix between equal Z0 ports."""
    unit = np.eye(s.shape[0])
    return (unit - s) @ np.linalg.inv(unit + s) / Z0


def fit_branch(impedance, frequencies=FREQUENCIES_HZ):
    """Series R, L and C of an element from its impedance: R and X at 60 GHz, X at 66 GHz.

    Returns (r, l, c), c = 0 for an elastance of zero."""
    w1, w2 = (2 * np.pi * frequencies[index] for index in (CENTRE, SLOPE))
    x1, x2 = impedance[CENTRE].imag, impedance[SLOPE].imag
    # X = w L - S / w at both frequencies
    inductance, elastance = np.linalg.solve(np.array([[w1, -1 / w1], [w2, -1 / w2]]), np.array([x1, x2]))
    capacitance = 0.0 if elastance == 0 else 1 / elastance
    return float(impedance[CENTRE].real), float(inductance), float(capacitance)


def branch_impedance(branch, frequency):
    r, l, c = branch
    w = 2 * np.pi * frequency
    return r + 1j * (w * l - (0.0 if c == 0 else 1 / (w * c)))


def read_numbers(path):
    """A file of rows of numbers as a 2-D array."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: not a numeric table ({error})") from None


def load_table(path, columns):
    """A wrdata file of complex columns over FREQUENCIES_HZ, as an array of frequency by column."""
    table = read_numbers(path)
    if table.shape != (len(FREQUENCIES_HZ), 1 + 2 * columns):
        raise ModelError(f"{path}: expected {len(FREQUENCIES_HZ)} rows of {1 + 2 * columns} columns, "
                         f"found {table.shape[0]} x {table.shape[1]}")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: contains a value that is not finite")
    if not np.allclose(table[:, 0], FREQUENCIES_HZ, rtol=1e-6):
        raise ModelError(f"{path}: frequencies {table[:, 0]} are not the block-run frequencies")
    return table[:, 1::2] + 1j * table[:, 2::2]


def load_core(path):
    """Admittance matrices of the switch core over FREQUENCIES_HZ from its 8-port S-parameters."""
    s = load_table(path, 64).reshape(len(FREQUENCIES_HZ), 8, 8)
    return np.array([y_from_s(matrix) for matrix in s])


def load_parts(path):
    """Currents of the bank, detector and inductor sources, each driven with 1 V AC."""
    values = load_table(path, len(PART_COLUMNS))
    return {name: values[:, index] for index, name in enumerate(PART_COLUMNS)}


def dc_block(parts):
    """A DC block alone over FREQUENCIES_HZ: its admittance matrix, plus plate first.

    One copy is driven at its plus plate and one at its minus plate, the other plate shorted, and a
    source's current is minus the current into the block."""
    y = np.empty((len(FREQUENCIES_HZ), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 1, 0] = -parts["dc_pp"], -parts["dc_pm"]
    y[:, 0, 1], y[:, 1, 1] = -parts["dc_mp"], -parts["dc_mm"]
    return y


def tee(y):
    """The T of a two-port: plus arm, shunt at the middle and minus arm, from its impedance matrix."""
    z = np.linalg.inv(y)
    return {"DC_PLUS_ARM": z[:, 0, 0] - z[:, 0, 1], "DC_SUBSTRATE": z[:, 0, 1], "DC_MINUS_ARM": z[:, 1, 1] - z[:, 1, 0]}


def characterise(core_y, parts, mode):
    """Model values of one block run, keyed as in the corner package."""
    values = {}
    node = {name: index for index, name in enumerate(CORE_NODES)}
    block = dc_block(parts)

    # DC blocks as the T of one alone, checked against each block's transfer in the core
    for name, impedance in tee(block).items():
        values[name] = fit_branch(impedance)
    alone = -1 / block[:, 0, 1]
    mismatch = max(float(np.max(np.abs(-1 / core_y[:, node[plus], node[minus]] - alone) / np.abs(alone)))
                   for plus, minus in CORE_SERIES.values())

    # Shunts from each node's row sum, less the plates of the DC blocks on that node
    plate = {"plus": block[:, 0, :].sum(axis=1), "minus": block[:, 1, :].sum(axis=1)}
    for name, where in CORE_SHUNTS.items():
        admittance = core_y[:, node[where], :].sum(axis=1)
        for plus, minus in CORE_SERIES.values():
            if where == plus:
                admittance = admittance - plate["plus"]
            if where == minus:
                admittance = admittance - plate["minus"]
        values[f"{mode}_{name}"] = fit_branch(1 / admittance)

    # Couplings that the model leaves out, as the largest share of a node's own admittance
    kept = {(node[a], node[b]) for a, b in CORE_SERIES.values()}
    kept |= {(b, a) for a, b in kept}
    centre = core_y[CENTRE]
    neglected = max(abs(centre[row, column]) / abs(centre[row, row])
                    for row in range(8) for column in range(8) if row != column and (row, column) not in kept)

    # Bank with all units on or all off, and the detector input
    bank = fit_branch(-UNITS / parts["bank"])
    detector = fit_branch(-1 / parts["detector"])

    # Inductor of 100 pH driven at one end, the other shorted: series Q at 60 GHz and both end capacitances
    series = 1 / parts["inductor_b"][CENTRE]
    ends = -(parts["inductor_a"][CENTRE] + parts["inductor_b"][CENTRE])
    w = 2 * np.pi * FREQUENCIES_HZ[CENTRE]
    inductor = {"q": float(series.imag / series.real), "cpar": float(2 * ends.imag / w), "l": float(series.imag / w)}
    return values, bank, detector, inductor, {"dc_mismatch": mismatch, "neglected": float(neglected)}


def fit_detector(path):
    """Detector output against antn amplitude as a power series in a^2 to a^6, by least squares over the levels."""
    table = read_numbers(path)
    if table.shape[1] != 2 or table.shape[0] < DETECTOR_TERMS + 1 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: expected at least {DETECTOR_TERMS + 1} rows of amplitude and level")
    amplitude, level = table[:, 0], table[:, 1]
    if np.any(np.diff(amplitude) <= 0) or np.any(np.diff(level) <= 0):
        raise ModelError(f"{path}: amplitude and level must both rise")
    basis = np.column_stack([amplitude ** (2 * power) for power in range(DETECTOR_TERMS)])
    coefficients, *_ = np.linalg.lstsq(basis, level, rcond=None)
    worst = float(np.max(np.abs(basis @ coefficients - level)))
    return tuple(float(value) for value in coefficients), worst, (float(amplitude[0]), float(amplitude[-1]))


def inductances(afe_text):
    """Design values of L3, L4 and L5 in henry, as the front end's netlist sets them."""
    lines = INDUCTOR.findall(afe_text)
    found = {f"L{number}": float(value) * 1e-12 for number, value in lines}
    if sorted(found) != ["L3", "L4", "L5"] or len(lines) != 3:
        raise ModelError(f"front end netlist: found inductor values {sorted(number for number, _ in lines)}, "
                         "expected L3, L4 and L5 once each")

    # Refuse an instance that does not take its named value
    for number in "345":
        if not re.search(INDUCTOR_INSTANCE.format(number=number), afe_text, re.MULTILINE):
            raise ModelError(f"front end netlist: XL{number} does not take l={{l{number}_lumped}}")
    return found


def wiring(path=WIRING):
    """Series L in henry and R in ohm of the tx and rx trunks, from the layout's wiring estimates."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing, run make layout")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = PARAMETER_LINE.match(line)
        if not match:
            raise ModelError(f"{path}: unparsed line '{line}'")
        for name, value in PARAMETER.findall(match.group(1)):
            name = name.lower()
            if name not in WIRING_NAMES:
                raise ModelError(f"{path}: the model has no element for {name}")
            if name in found:
                raise ModelError(f"{path}: {name} is set twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ModelError(f"{path}: {name} is not a number in '{line}'") from None
            if not np.isfinite(found[name]) or found[name] < 0:
                raise ModelError(f"{path}: {name} = {value} is not a finite value of zero or more")
    missing = [name for name in WIRING_NAMES if name not in found]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return found


def corner_package(values, inductor, design, wires, detector, detector_range, hold_step, label):
    """The corner package that the model imports."""
    lines = ["// pohtrimswitch model values at one corner",
             f"// Generated by benches/model.py from its block runs ({label}), copied into model/ by make model-typ for typ.",
             "// Do not edit.",
             "", "package pohtrimswitch_corner;", "",
             "    // Series R (ohm), L (H) and C (F) of each element at 60 GHz, C = 0 for none"]
    for name, (r, l, c) in values.items():
        lines.append(f"    localparam real {name}_R = {r:.6g}, {name}_L = {l:.6g}, {name}_C = {c:.6g};")
    lines += ["", "    // Inductors"]
    for name in ("L3", "L4", "L5"):
        lines.append(f"    localparam real {name} = {design[name]:.6g};")
    lines.append(f"    localparam real IND_Q = {inductor['q']:.6g}, IND_CPAR = {inductor['cpar']:.6g};")
    lines += ["", "    // Wiring of the tx and rx trunks, series L (H) and R (ohm) at each port pin"]
    for pin in ("tx", "rx"):
        lines.append(f"    localparam real WIRE_{pin.upper()}_L = {wires[f'wire_{pin}_l']:.6g}, "
                     f"WIRE_{pin.upper()}_R = {wires[f'wire_{pin}_r']:.6g};")
    lines += ["", "    // Detector, V against antn amplitude in V, and the designed hold step"]
    lines.append("    localparam real " + ", ".join(f"DET_K{power} = {value:.6g}" for power, value in enumerate(detector)) + ";")
    lines.append(f"    localparam real DET_AMPLITUDE_MIN = {detector_range[0]:.6g}, DET_AMPLITUDE_MAX = {detector_range[1]:.6g};")
    lines.append(f"    localparam real HOLD_STEP = {hold_step:.6g};")
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


def whole_deck(title, loads, name, params=None):
    """A bench deck of benches/ run whole, behind the models and cells."""
    path = ROOT / "benches" / name
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    body = path.read_text().split("\n", 1)[1]
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    lines = [title, loads.rstrip("\n")]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def run_model(folder, corner_path):
    """Compile the model with the corner's values and return each code's figures."""
    image = Path(folder) / "model_sweep.vvp"
    sources = [str(MODEL[0]), str(corner_path), str(MODEL[1]), str(SWEEP)]
    for path in sources:
        if not Path(path).is_file():
            raise ModelError(f"{path}: missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_sweep", "-o", str(image)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError("iverilog failed:\n" + compiled.stderr[-2000:])
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if ran.returncode != 0:
        raise ModelError("vvp failed:\n" + ran.stderr[-2000:])
    return parse_sweep(ran.stdout)


SWEEP_LINE = re.compile(r"^code (\d+)((?: \w+ \S+)+)$")


def parse_sweep(text):
    """Figures of every code as the sweep bench prints them, 'code N name value ...'."""
    table = {}
    for line in text.splitlines():
        match = SWEEP_LINE.match(line.strip())
        if not match:
            continue
        fields = match.group(2).split()
        try:
            table[int(match.group(1))] = {fields[i]: float(fields[i + 1]) for i in range(0, len(fields), 2)}
        except ValueError:
            raise ModelError(f"model sweep: unparsed line '{line}'") from None
    if sorted(table) != list(range(16)):
        raise ModelError(f"model sweep printed codes {sorted(table)}, expected 0 to 15")
    return table


def transistor_losses(folder):
    """Tx loss at 60 GHz of every code from the sparam sweeps in folder."""
    try:
        return {code: at_centre(networks["tx"], ANT, TX) for code, networks in read_networks(folder)}
    except SweepError as error:
        raise ModelError(str(error)) from None


def worst_difference(model, transistors):
    """Largest magnitude of model minus transistor loss over the codes, with its code."""
    if sorted(model) != sorted(transistors) or not model:
        raise ModelError("model and transistor tables hold different codes")
    code = max(model, key=lambda k: abs(model[k] - transistors[k]))
    return abs(model[code] - transistors[code]), code


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    start = time.time()
    try:
        folder, loads = spicerun.prepare()
        folder = Path(folder)

        # Read the front end's inductors and the core's wiring before the runs
        design = inductances((ROOT / "spice" / "afe.sp").read_text())
        wires = wiring()
        print(f"model: wiring of tx {1e12 * wires['wire_tx_l']:.2f} pH and {wires['wire_tx_r']:.4f} ohm, "
              f"of rx {1e12 * wires['wire_rx_l']:.2f} pH and {wires['wire_rx_r']:.4f} ohm")

        # Characterise the blocks
        print(f"model: block runs at {corner}", flush=True)
        blocks = spicerun.run_deck(str(folder), "model_blocks",
                                   spicerun.deck("Block runs for the model", loads, "model_blocks.sp"), [])
        values = {}
        for mode in ("TX", "RX"):
            found, bank, detector, inductor, checks = characterise(
                load_core(folder / f"model_blocks_{mode.lower()}.txt"),
                load_parts(folder / f"model_parts_{mode.lower()}.txt"), mode)
            values.update(found)
            values["UNIT_OFF" if mode == "TX" else "UNIT_ON"] = bank
            values["DET_OFF" if mode == "TX" else "DET_ON"] = detector
            print(f"model: {mode} mode, largest coupling left out {100 * checks['neglected']:.3f}% of a node's admittance, "
                  f"DC blocks in the core within {100 * checks['dc_mismatch']:.3f}% of one alone")
        print(f"model: inductor Q {inductor['q']:.2f}, substrate capacitance {1e15 * inductor['cpar']:.2f} fF")

        print("model: detector transfer", flush=True)
        levels = spicerun.run_deck(str(folder), "model_detector",
                                   spicerun.deck("Detector transfer for the model", loads, "model_detector.sp"), [])
        detector_fit, fit_error, fit_range = fit_detector(folder / "model_detector.txt")
        print(f"model: detector fit within {1e3 * fit_error:.3f} mV")

        # Write the corner package and run the model
        corner_path = folder / CORNER_FILE
        corner_path.write_text(corner_package(values, inductor, design, wires, detector_fit, fit_range, HOLD_STEP_V,
                                              f"signoff sim model, {corner}, {time.strftime('%Y-%m-%d', time.gmtime())}"))
        print(f"model: wrote {corner_path}", flush=True)
        model = run_model(folder, corner_path)

        # Sweep the transistors
        print("model: transistor S-parameter sweep of the 16 codes", flush=True)
        sweep = spicerun.run_deck(str(folder), "model_sparam",
                                  whole_deck("Front end S-parameters for the model", loads, "sparam.sp"), [])
        transistors = transistor_losses(folder)
    except (ModelError, spicerun.RunError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Compare every code
    model_loss = {code: row["tx_il_db"] for code, row in model.items()}
    error, worst_code = worst_difference(model_loss, transistors)
    lines = ["# code transistor_tx_il_db model_tx_il_db difference_db model_det_v"]
    print("code  transistors_dB  model_dB  difference_dB  model_det_V")
    for code in range(16):
        difference = model_loss[code] - transistors[code]
        print(f"{code:4d}  {transistors[code]:14.3f}  {model_loss[code]:8.3f}  {difference:13.3f}  {model[code]['det_v']:11.4f}")
        lines.append(f"{code} {transistors[code]:.5f} {model_loss[code]:.5f} {difference:.5f} {model[code]['det_v']:.6f}")
    (folder / "model_table.txt").write_text("\n".join(lines) + "\n")

    print(f"worst_code = {worst_code}")
    print(f"transistor_best_code = {min(transistors, key=transistors.get)}")
    print(f"model_best_code = {min(model_loss, key=model_loss.get)}")
    print(f"il_error_db = {error:.4f}")
    print(f"cpu_s = {blocks['cpu_s'] + levels['cpu_s'] + sweep['cpu_s']:.1f}")
    print(f"model: done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
