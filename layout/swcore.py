# RF switch core
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Frame  # noqa: E402
from wiring import ITF, parameter_file, read_stack  # noqa: E402

# Finger count of M3 and of each M4 unit. Each finger's own gate resistance
# is small against the 7.2u rhigh gate resistor, so fewer, longer fingers cost
# nothing in switching and cut the device count that extraction writes.
FINGERS = 5
WIDTH = 90.0
FINGER = WIDTH / FINGERS
PITCH = 0.51
ACTIV = PITCH * FINGERS + 0.3

# TopMetal2 carries 16 mA/um, so 4 um takes 64 mA against 25 mA peak at 12 dBm
# and stays narrow to keep the wiring capacitance of the RF nodes low.
RF_WIDTH = 4.0
STRAP = 8.0
PLATE = 22.0
RING = 5.63
DECK = PLATE + 2 * RING + 1.0

CAP = dict(w="22u", l="22u", wfeed="20u")
RHIGH = dict(w="0.5u", l="7.2u")

def rhigh_ends(frame, x, y):
    # Cut from each Metal1 pad of an upright rhigh to a Metal2 landing
    frame.device("rhigh", x, y, **RHIGH)
    centre = x + 0.25
    frame.box("Metal1", x + 0.02, y + 7.35, x + 0.48, y + 8.0)
    frame.stack("Metal1", "Metal2", centre - 0.23, y + 7.55, centre + 0.23, y + 8.0)
    frame.box("Metal1", x + 0.02, y - 0.8, x + 0.48, y - 0.15)
    frame.stack("Metal1", "Metal2", centre - 0.23, y - 0.8, centre + 0.23, y - 0.35)
    return centre, y + 7.75, y - 0.58


def transistor(frame):
    # Fingers, gate bar and both combs in the PCell's own frame
    frame.device("nmos", 0, 0, w=f"{WIDTH:g}u", l="0.13u", ng=str(FINGERS))
    stripes = [0.07 + PITCH * k for k in range(FINGERS + 1)]
    for k, x in enumerate(stripes):
        if k % 2:
            frame.box("Metal1", x, FINGER, x + 0.16, FINGER + 1.2)
        else:
            frame.box("Metal1", x, -1.2, x + 0.16, 0)
    frame.box("GatPoly", -1.3, FINGER + 0.18, ACTIV - 0.34, FINGER + 0.88)
    frame.box("Cont", -1.03, FINGER + 0.45, -0.87, FINGER + 0.61)
    frame.box("Metal1", -2.2, FINGER + 0.23, -0.65, FINGER + 0.83)
    frame.stack("Metal1", "Metal2", -2.15, FINGER + 0.28, -1.65, FINGER + 0.78)

    # Drain comb up to TopMetal2, source comb up to TopMetal1
    frame.stack("Metal1", "TopMetal2", -1.5, FINGER + 1.2, ACTIV + 1.5, FINGER + 5.7)
    frame.stack("Metal1", "TopMetal1", -1.5, -5.7, ACTIV + 1.5, -1.2)


def switch_unit(frame, resistors, gate_pin, paired):
    # Shunt device, its bypass and ground strap, right of a trunk on x = 0
    drain_left = RF_WIDTH / 2 + 1.0
    x0 = FINGER + drain_left + 5.7
    y0 = PLATE / 2 - ACTIV / 2
    transistor(frame.sub(x0, y0, rotation=1))
    frame.box("TopMetal2", 0, y0 - 1.5, drain_left + 1.0, y0 + ACTIV + 1.5)

    # Source bypass and its ground strap
    tie = x0 + 6.7
    cap = tie + 0.78 + 1.0 + RING
    frame.device("rfcmim", cap, 0, **CAP)
    frame.box("TopMetal1", x0 + 1.2, max(y0 - 1.5, 1.0), cap - 3.6, min(y0 + ACTIV + 1.5, 21.0))
    strap = cap + PLATE + 3.6
    frame.stack("Metal1", "Metal5", strap, -20.0, strap + STRAP, PLATE + RING - 2.0)

    # Substrate ties beside the source comb
    for k in range(int(ACTIV // 2) + 2):
        frame.device("ptap1", tie, y0 - 1.5 + 2.0 * k)
    frame.box("Metal1", tie + 0.14, y0 - 1.41, cap - RING + 0.5, y0 - 1.5 + 2.0 * (int(ACTIV // 2) + 1) + 0.69)

    # Drops to the resistor row
    drain_x = drain_left + 0.5
    gate_x = x0 - FINGER - 0.53
    source_x = x0 + 1.7
    resistor_y = -15.0
    landing = resistor_y + 7.75
    if "drain" in resistors:
        frame.box("Metal2", drain_x - 0.4, landing - 0.25, drain_x + 0.4, y0 - 1.5)
    frame.box("Metal2", gate_x - 0.25, landing - 0.25, gate_x + 0.25, y0 - 1.65)
    frame.box("Metal2", source_x - 0.4, min(landing, -3.0) - 0.25, source_x + 0.4, y0 - 1.5)

    # Gate resistor, its end taken to Metal4
    _, _, low = rhigh_ends(frame, gate_x - 0.25, resistor_y)
    frame.stack("Metal2", "Metal4", gate_x - 0.25, low - 0.22, gate_x + 0.25, low + 0.22)
    frame.box("Metal4", gate_x - 0.25, -21.0 if gate_pin else -19.4, gate_x + 0.25, low + 0.22)

    # Bias resistors and their join on Metal3
    bias = []
    if "drain" in resistors:
        bias.append(drain_x)
    if "source" in resistors:
        bias.append(source_x)
    for x in bias:
        _, _, low = rhigh_ends(frame, x - 0.25, resistor_y)
        frame.box("Metal2", x - 0.25, -17.2, x + 0.25, low + 0.22)
        frame.cut("Via2", x - 0.25, -17.2, x + 0.25, -16.6)
    frame.box("Metal3", 0 if paired else min(bias) - 0.3, -17.4, max(bias) + 0.3, -16.4)
    return dict(cap=cap, strap=strap, gate_x=gate_x, source_x=source_x, bias=bias, y0=y0)


def plus_feed_up(frame, band):
    # TopVia2 from a plate's TopMetal1 feed to a TopMetal2 pad across band
    frame.box("TopMetal2", -5.6, band[0], -1.55, band[1])
    frame.cut("TopVia2", -5.6, band[0], -1.55, band[1])


def minus_feed_up(frame, band, top="TopMetal2"):
    # Metal5 feed through TopMetal1 to TopMetal2, clear of the plate
    frame.box("TopMetal1", 23.4, 1.0, 27.6, 21.0)
    frame.cut("TopVia1", 23.4, 1.0, 27.6, 21.0)
    if top == "TopMetal2":
        frame.box("TopMetal2", 23.4, band[0], 27.6, band[1])
        frame.cut("TopVia2", 23.4, band[0], 27.6, band[1])


def block(frame, x, y):
    # DC block turned so its plate feed points down and its Metal5 feed up
    frame.device("rfcmim", x + PLATE / 2, y, rotation=1, **CAP)
    return frame.sub(x + PLATE / 2, y, rotation=1)


def port_column(top, x, band, inner, outer, tap):
    # DC block on the upper deck, its trunk down to the drain tap and its feed up to the port
    # The inner pin sits on the tap, so that no trunk runs between the pin and the shunt device.
    half = RF_WIDTH / 2
    ceiling = DECK + PLATE + RING + 1.0
    plate = block(top, x, DECK)
    plus_feed_up(plate, band)
    minus_feed_up(plate, band)
    top.box("TopMetal2", x - half, tap[0], x + half, DECK - 1.55)
    top.box("TopMetal2", x - half, DECK + 27.6, x + half, ceiling)
    top.label("TopMetal2", inner, x, (tap[0] + tap[1]) / 2)
    top.label("TopMetal2", outer, x, ceiling - 0.5)
    return DECK - 3.575 - (tap[0] + tap[1]) / 2


def main(path):
    drawing = Drawing("swcore")
    top = Frame(drawing)
    half = RF_WIDTH / 2
    band = (PLATE / 2 - half, PLATE / 2 + half)
    bottom = -21.0
    upper = DECK
    ceiling = upper + PLATE + RING + 1.0

    # ANT column: CANT over CBR, antn between them
    ant_x = RING + PLATE / 2 + 1.0
    branch = block(top, ant_x, 0)
    antenna = block(top, ant_x, DECK)
    plus_feed_up(branch, band)
    top.label("TopMetal2", "brn", ant_x, -3.575)
    minus_feed_up(branch, band, top="TopMetal1")
    top.box("TopMetal1", ant_x - 10.0, 23.4, ant_x + 10.0, DECK - 4.6)
    top.label("TopMetal1", "antn", ant_x - 8.0, 26.5)
    minus_feed_up(antenna, band)
    top.box("TopMetal2", ant_x - half, DECK + 27.6, ant_x + half, ceiling)
    top.label("TopMetal2", "ant", ant_x, ceiling - 0.5)

    # TX column: CTX over the txn trunk, M3 to its right
    tx_x = ant_x + PLATE + 2 * RING + 1.0
    m3 = switch_unit(top.sub(tx_x, 0), ("drain", "source"), True, False)
    tap = (m3["y0"] - 1.5, m3["y0"] + ACTIV + 1.5)
    tx_trunk = port_column(top, tx_x, band, "txn", "tx", tap)
    top.label("Metal2", "g3i", tx_x + m3["gate_x"], -5.0)
    top.label("Metal2", "s3", tx_x + m3["source_x"], -5.0)
    top.label("Metal4", "g3", tx_x + m3["gate_x"], bottom + 0.5)
    top.box("Metal4", tx_x + m3["source_x"] - 0.25, bottom, tx_x + m3["source_x"] + 0.25, -16.6)
    top.cut("Via3", tx_x + m3["source_x"] - 0.25, -17.2, tx_x + m3["source_x"] + 0.25, -16.6)
    top.label("Metal4", "b3", tx_x + m3["source_x"], bottom + 0.5)

    # RX column: M4 as two units mirrored about the rxn trunk
    rx_x = tx_x + 2 * (m3["strap"]) + STRAP
    rx_trunk = port_column(top, rx_x, band, "rxn", "rx", tap)
    right = top.sub(rx_x, 0)
    left = top.sub(rx_x, 0, rotation=2, mirror=True)
    m4b = switch_unit(right, ("source",), True, True)
    m4a = switch_unit(left, ("drain",), False, True)
    left.label("Metal2", "g4a", m4a["gate_x"], -5.0)
    right.label("Metal2", "g4b", m4b["gate_x"], -5.0)
    right.label("Metal2", "s4", m4b["source_x"], -5.0)

    # Shared source, gate join and bias pin of the pair
    for side in (left, right):
        side.box("Metal3", 0, -3.0, m4b["source_x"] + 0.4, -2.0)
        side.cut("Via2", m4b["source_x"] - 0.4, -3.0, m4b["source_x"] + 0.4, -2.0)
        side.box("Metal3", 0, -19.4, m4b["gate_x"] + 0.25, -18.6)
        side.cut("Via3", m4b["gate_x"] - 0.25, -19.4, m4b["gate_x"] + 0.25, -18.6)
    right.box("Metal4", m4b["source_x"] - 0.25, bottom, m4b["source_x"] + 0.25, -16.6)
    right.cut("Via3", m4b["source_x"] - 0.25, -17.2, m4b["source_x"] + 0.25, -16.6)
    top.label("Metal4", "g4", rx_x + m4b["gate_x"], bottom + 0.5)
    top.label("Metal4", "b4", rx_x + m4b["source_x"], bottom + 0.5)

    # L5 return beside the right strap
    ret_x = m4b["strap"] + STRAP - 2.0 + PLATE + RING - 0.03
    right.device("rfcmim", ret_x, PLATE, rotation=2, **CAP)
    retframe = right.sub(ret_x, PLATE, rotation=2)
    retframe.box("TopMetal2", -5.6, 16.0, -1.55, 21.0)
    retframe.cut("TopVia2", -5.6, 16.0, -1.55, 21.0)
    top.label("TopMetal2", "l5n", rx_x + ret_x + 3.575, 3.5)

    # Ground rail along the gap between the two rows, clear of the RF feeds
    rail = (PLATE + RING - 2.0, DECK - RING + 2.0)
    edges = [ant_x + 11.0, tx_x - 11.0, tx_x + 11.0, rx_x - 11.0, rx_x + 11.0, rx_x + ret_x + RING]
    for x1, x2 in zip(edges[::2], edges[1::2]):
        top.box("Metal1", x1, rail[0], x2, rail[1])
    top.label("Metal1", "vss", tx_x + m3["strap"] + STRAP / 2, bottom + 0.5)
    top.box("Metal1", tx_x + m3["strap"], bottom, tx_x + m3["strap"] + STRAP, -20.0)

    drawing.write(path)

    # Write the wiring estimates beside the GDS
    segments = [
        ("tx", "TopMetal2", tx_trunk, RF_WIDTH, "txn trunk from the M3 drain tap to the CTX feed"),
        ("rx", "TopMetal2", rx_trunk, RF_WIDTH, "rxn trunk from the M4 drain taps to the CRX feed"),
    ]
    short = [
        ("txn", None, "pin on the M3 drain tap"),
        ("rxn", None, "pin on the M4 drain taps"),
        ("brn", None, "pin on the CBR plate feed"),
        ("l5n", None, "pin on the CRET plate feed"),
        ("antn", DECK - 3.575 - 25.5, "TopMetal1 join of CBR and CANT, 20 um wide, pin on it"),
        ("tx", ceiling - DECK - 27.6, "CTX feed to the tx pin"),
        ("ant", ceiling - DECK - 27.6, "CANT feed to the ant pin"),
        ("rx", ceiling - DECK - 27.6, "CRX feed to the rx pin"),
    ]
    stack = read_stack(open(os.path.expandvars(ITF)).read())
    wiring = path[:-len(".gds")] + "_wiring.sp"
    with open(wiring, "w") as out:
        out.write(parameter_file("Wiring estimates of swcore", stack, segments, short))
    print(f"layout: wrote {wiring}")


if __name__ == "__main__":
    main(sys.argv[1])
