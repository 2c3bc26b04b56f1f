# Wiring estimates of drawn RF segments
import math
import re

MU0 = 4e-7 * math.pi
FREQUENCY = 60e9
ITF = "$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
CONDUCTOR = re.compile(r"^CONDUCTOR\s+(\S+)\s*\{([^}]*)\}", re.MULTILINE)


class WiringError(Exception):
    pass


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight rectangular bar (Grover), all sizes in m."""
    if min(length, width, thickness) <= 0:
        raise WiringError(f"bar of {length} by {width} by {thickness} m")
    perimeter = width + thickness
    return MU0 / (2 * math.pi) * length * (
        math.log(2 * length / perimeter) + 0.5 + 0.2235 * perimeter / length)


def skin_depth(resistivity, frequency=FREQUENCY):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def bar_resistance(length, width, thickness, resistivity, frequency=FREQUENCY):
    """Series resistance in ohm with the current in a skin of one depth round the section."""
    depth = skin_depth(resistivity, frequency)
    core = max(width - 2 * depth, 0.0) * max(thickness - 2 * depth, 0.0)
    return resistivity * length / (width * thickness - core)


def read_stack(text):
    """Thickness in m and resistivity in ohm m of each conductor of an ITF layer stack."""
    stack = {}
    for name, fields in CONDUCTOR.findall(text):
        values = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", fields))
        if "THICKNESS" not in values or "RPSQ" not in values:
            raise WiringError(f"conductor {name} has no THICKNESS or RPSQ")
        thickness = float(values["THICKNESS"]) * 1e-6
        stack[name] = (thickness, float(values["RPSQ"]) * thickness)
    if not stack:
        raise WiringError("layer stack has no CONDUCTOR line")
    return stack


def estimate(stack, metal, length_um, width_um):
    """Series inductance in H and resistance in ohm of one segment."""
    if metal not in stack:
        raise WiringError(f"metal {metal} is not in the layer stack")
    thickness, resistivity = stack[metal]
    length, width = length_um * 1e-6, width_um * 1e-6
    return (bar_inductance(length, width, thickness),
            bar_resistance(length, width, thickness, resistivity))


def parameter_file(title, stack, segments, short):
    """SPICE .param lines wire_PIN_l and wire_PIN_r, one pair a pin, each segment's geometry beside it.

    segments: (pin, metal, length_um, width_um, what) of every segment that gets an estimate.
    short: (pin, length_um or None, what) of segments left out because they are short or absent.
    """
    lines = [f"* {title}", "* Written by layout/swcore.py beside the GDS; series L and R at 60 GHz of each RF segment",
             "* (Grover's bar inductance, skin resistance from the kit's layer stack)", ""]
    totals = {}
    for pin, metal, length, width, what in segments:
        inductance, resistance = estimate(stack, metal, length, width)
        lines.append(f"* {pin}: {what}, {metal}, {length:.2f} um by {width:.2f} um, "
                     f"{inductance * 1e12:.2f} pH, {resistance * 1e3:.1f} mohm")
        total = totals.setdefault(pin, [0.0, 0.0])
        total[0] += inductance
        total[1] += resistance
    for pin, length, what in short:
        extent = "no trunk" if length is None else f"{length:.2f} um, short"
        lines.append(f"* {pin}: {what}, {extent}, no estimate")
    lines.append("")
    for pin, (inductance, resistance) in totals.items():
        lines.append(f".param wire_{pin}_l={inductance:.4e} wire_{pin}_r={resistance:.4e}")
    return "\n".join(lines) + "\n"
