# Binary trim bank
import sys

from kit import Drawing, Frame

SIDE = 1.79          # unit capacitor side, um
PITCH = 5.0          # unit pitch along the row
# Common-centroid order about the ANT feed, bit 0 at the centre
ORDER = ["dummy", 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3, "dummy"]

# Column geometry, relative to the nmos origin
BIAS_X = 1.81        # bias rhigh body left edge, beside its own drain
BIAS_MID = BIAS_X + 0.25
GATE_X = 2.9         # gate rhigh body left edge, 2 um clear of the drain strap
GATE_MID = GATE_X + 0.25
RISER_X = 4.56       # k riser, midway between this bias body and the next unit's
BIAS_Y = 1.65        # bias rhigh body bottom
GATE_Y = 10.07       # gate rhigh body bottom, so its top pad meets the gate contact row
GATE_PAD_Y = 17.5
DRAIN = (0.56, 0.90)
DRAIN_M2_Y = 15.9    # drain Metal2 starts here, beside only the top of the gate body
SPINE = (2.49, 2.79)
STACK_Y = 18.4
CAP_X = 1.2
CAP_Y = 19.4
BUS_MARGIN = 0.7     # beyond the MIM, so the bus covers every bottom plate rim alike
END_MARGIN = 0.6     # beyond the end plates, as far as the inner units see

# Substrate strap and control lines below the row
STRAP = (-2.1, -1.12)
LINE_TOP = -7.0      # far enough below the bias bodies that no foreign line couples to them
LINE_PITCH = 0.9
LINE_WIDTH = 0.4
LINES = ["k0", "k1", "k2", "k3", "n0", "n1", "n2", "n3"]

def line_y(name):
    return LINE_TOP - LINES.index(name) * LINE_PITCH


def unit(frame, x0, bit, name=None):
    dummy = bit == "dummy"

    # Devices
    frame.device("nmos", x0, 0.0, w="17u", l="0.13u", ng=1)
    if not dummy:
        frame.device("rhigh", x0 + BIAS_X, BIAS_Y, w="0.5u", l="7.2u")
        frame.device("rhigh", x0 + GATE_X, GATE_Y, w="0.5u", l="7.2u")
    cap_left = x0 + CAP_X - SIDE / 2
    cap = frame.device("cmim", cap_left, CAP_Y, w=f"{SIDE}u", l=f"{SIDE}u")

    # Source to the substrate strap
    frame.box("Metal1", x0 - 0.2, STRAP[0], x0 + 0.23, 17.0)

    # Drain strap, in Metal2 only near the top to keep it away from the gate body
    frame.box("Metal1", x0 + DRAIN[0], 0.0, x0 + DRAIN[1], 17.0)
    frame.box("Metal2", x0 + DRAIN[0], DRAIN_M2_Y, x0 + DRAIN[1], STACK_Y + 0.2)
    centre = x0 + sum(DRAIN) / 2
    for row in range(2):
        frame.cut_at("Via1", centre, DRAIN_M2_Y + 0.3 + 0.6 * row)
    frame.via(centre, STACK_Y, "Metal2", "Metal5")
    plate = SIDE / 2 + 0.6
    frame.box("Metal5", x0 + CAP_X - plate, STACK_Y - 0.31, x0 + CAP_X + plate, CAP_Y)

    # Gate contact
    gate = x0 + 0.405
    frame.box("GatPoly", x0 + 0.34, 17.0, x0 + 0.47, GATE_PAD_Y)
    frame.device("via_stack", gate, GATE_PAD_Y, b_layer="GatPoly", t_layer="Metal1",
                   vn_columns=1, vn_rows=1)

    if dummy:
        # Gate, drain and both plates on vss, so LVS drops the whole unit
        frame.box("Metal1", x0 + SPINE[0], STRAP[0], x0 + SPINE[1], GATE_Y + 7.61)
        frame.box("Metal1", gate - 0.13, GATE_Y + 7.35, x0 + SPINE[1], GATE_Y + 7.61)
        frame.box("Metal1", x0 + DRAIN[0], BIAS_Y + 7.35, x0 + SPINE[1], BIAS_Y + 7.61)
        frame.via(x0 + CAP_X, STACK_Y + 0.1, "Metal5", "TopMetal1")
        square = max(1.64, SIDE - 0.53) / 2
        frame.box("TopMetal1", x0 + CAP_X - square, STACK_Y + 0.1 - 0.82,
                    x0 + CAP_X + square, CAP_Y + SIDE / 2 + square)
        # The kit's top plate outgrows the MIM at the larger sides
        plate_box = frame.extent(cap, "TopMetal1")
        return min(plate_box.left, x0 + CAP_X - square), max(plate_box.right, x0 + CAP_X + square)

    # One implant block over both resistors, because their offset corners leave a notch
    for layer in ("pSD", "nSD", "EXTBlock"):
        frame.box(layer, x0 + BIAS_X - 0.2, BIAS_Y - 0.61, x0 + GATE_X + 0.7, GATE_Y + 7.81)

    # Gate to the gate resistor top pad, drain to the bias resistor top pad
    frame.box("Metal1", gate - 0.13, GATE_Y + 7.35, x0 + GATE_X + 0.48, GATE_Y + 7.61)
    frame.box("Metal1", x0 + DRAIN[0], BIAS_Y + 7.35, x0 + BIAS_X + 0.48, BIAS_Y + 7.61)

    # Inner nets named as in the schematic, for probes on the extracted bank
    frame.label("Metal2", f"{name}/u", centre, DRAIN_M2_Y + 1.0)
    frame.label("Metal1", f"{name}/gi", x0 + 1.2, GATE_Y + 7.48)

    # Gate resistor foot along Metal2 to a riser clear of the bias bodies
    k_line = line_y(f"k{bit}")
    foot = GATE_Y - 0.28
    frame.via(x0 + GATE_MID, foot, "Metal1", "Metal2")
    frame.box("Metal2", x0 + GATE_MID, foot - 0.15, x0 + RISER_X, foot + 0.15)
    frame.via(x0 + RISER_X, foot, "Metal2", "Metal3")
    frame.box("Metal3", x0 + RISER_X - 0.15, k_line, x0 + RISER_X + 0.15, foot)
    frame.via(x0 + RISER_X, k_line, "Metal3", "Metal4")

    # Bias resistor foot straight down to its n line
    n_line = line_y(f"n{bit}")
    frame.via(x0 + BIAS_MID, BIAS_Y - 0.28, "Metal1", "Metal2")
    frame.box("Metal2", x0 + BIAS_MID - 0.15, n_line, x0 + BIAS_MID + 0.15, BIAS_Y - 0.28)
    frame.via(x0 + BIAS_MID, n_line, "Metal2", "Metal4")


def main(path):
    drawing = Drawing("trimbank")
    frame = Frame(drawing)

    # Units, lettered from the left within each bit as in the schematic
    count, dummies = {}, []
    for place, bit in enumerate(ORDER):
        name = None
        if bit != "dummy":
            count[bit] = count.get(bit, 0) + 1
            name = f"xu{bit}" + ("abcdefgh"[count[bit] - 1] if bit else "")
        extent = unit(frame, place * PITCH, bit, name)
        if extent:
            dummies.append(extent)
    print(f"trimbank: {len(ORDER)} units at {PITCH} um pitch, capacitor side {SIDE} um")

    # Substrate strap under the row
    left, right = -1.0, (len(ORDER) - 1) * PITCH + 3.2
    frame.device("ptap1", left, STRAP[0] + 0.1, w=f"{right - left:.2f}u", l="0.78u")
    frame.box("Metal1", left, STRAP[0], right, STRAP[1])
    frame.label("Metal1", "vss", left + 0.5, sum(STRAP) / 2)

    # Control lines
    for name in LINES:
        y = line_y(name)
        frame.box("Metal4", left, y - LINE_WIDTH / 2, right, y + LINE_WIDTH / 2)
        frame.label("Metal4", name, left + 0.5, y)

    # ANT bus over the top plates, fed at the centre
    plate = SIDE / 2 + 0.6
    first = max(PITCH + CAP_X - plate - END_MARGIN, dummies[0][1] + 1.7)
    last = min((len(ORDER) - 2) * PITCH + CAP_X + plate + END_MARGIN, dummies[-1][0] - 1.7)
    bus_low, bus_high = CAP_Y - BUS_MARGIN, CAP_Y + SIDE + BUS_MARGIN
    frame.box("TopMetal1", first, bus_low, last, bus_high)
    feed = (len(ORDER) // 2) * PITCH + CAP_X
    frame.box("TopMetal1", feed - 2.0, bus_low, feed + 2.0, bus_high + 3.0)
    frame.label("TopMetal1", "antn", feed, bus_high + 2.0)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
