# Switch and bank gate drivers
import sys

import klayout.db as db

from kit import Drawing, Frame

PITCH = 3.0          # inverter column pitch
WELL_GAP = 3.0       # between the vdd and vmid nwells, above NW.b1
RAIL_VSS = (-1.6, -1.0)
RAIL_SUPPLY = (9.0, 10.0)
PMOS_Y = 4.0         # pMOS Activ bottom in every column
GATE_Y = 2.6         # gate and drain contact row between the devices
WELL_Y = 3.0
TRACK_TOP = -2.6
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
WIRE = 0.3

# Inverters of each row as (name, input, output, wp, wn). The k drivers sit side by
# side at the pitch of the n drivers, so every bit's c_b and k wires come out equal.
VDD_ROW = [("xmode_b", "mode", "gmode_b", 1, 0.5), ("xg3", "mode", "g3", 1, 0.5),
           ("xg4", "gmode_b", "g4", 1, 0.5)]
VDD_ROW += [(f"xc{_bit}_b", f"c{_bit}", f"c{_bit}_b", 1, 0.5) for _bit in range(4)]
VDD_ROW += [(f"xk{_bit}", f"c{_bit}_b", f"k{_bit}", 4, 2) for _bit in range(4)]
VMID_ROW = [("xb3", "g3", "b3", 1, 0.5), ("xb4", "g4", "b4", 1, 0.5)]
VMID_ROW += [(f"xn{_bit}", f"k{_bit}", f"n{_bit}", 1, 0.5) for _bit in range(4)]

# Nets that run between columns on Metal3
TRACKS = ["mode", "gmode_b", "g3", "g4", "c0_b", "c1_b", "c2_b", "c3_b", "k0", "k1", "k2", "k3"]
BOTTOM = TRACK_TOP - len(TRACKS) * TRACK_PITCH - 0.4

# Divider and its capacitor
RESISTOR_X = 3.0
RBOT_Y = 13.0
RTOP_Y = 15.0
VMID_Y = 11.2
CAP = (60.0, -12.0)
CAP_SIDE = 20.0

def track_y(net):
    return TRACK_TOP - TRACKS.index(net) * TRACK_PITCH


def inverter(frame, x0, wp, wn, pins):
    # Devices, sources out to the rails
    frame.device("nmos", x0, 0.0, w=f"{wn}u", l="0.13u", ng=1)
    frame.device("pmos", x0, PMOS_Y, w=f"{wp}u", l="0.13u", ng=1)
    frame.box("Metal1", x0 + 0.07, RAIL_VSS[0], x0 + 0.23, 0.0)
    frame.box("Metal1", x0 + 0.07, PMOS_Y + wp, x0 + 0.23, RAIL_SUPPLY[1])

    # Gate poly joined across the gap and contacted to its left
    frame.box("GatPoly", x0 + 0.34, wn, x0 + 0.47, PMOS_Y)
    frame.box("GatPoly", x0 - 0.8, GATE_Y - 0.2, x0 + 0.47, GATE_Y + 0.2)
    frame.device("via_stack", x0 - 0.5, GATE_Y, b_layer="GatPoly", t_layer="Metal1",
                   vn_columns=1, vn_rows=1)
    frame.via(x0 - 0.5, GATE_Y, "Metal1", "Metal2")

    # Drains joined, with a landing for the output
    frame.box("Metal1", x0 + 0.58, 0.0, x0 + 0.74, PMOS_Y + wp)
    frame.via(x0 + 0.78, GATE_Y, "Metal1", "Metal2")

    # Substrate and well ties beside the column
    frame.device("ptap1", x0 + 1.3, RAIL_VSS[0] - 0.09)
    frame.device("ntap1", x0 + 1.3, RAIL_SUPPLY[0], w="1u", l="1u")

    # Input and output down to their tracks, or to the bottom edge as ports
    for net, x in zip(pins, (x0 - 0.5, x0 + 0.78)):
        end = track_y(net) if net in TRACKS else BOTTOM
        frame.box("Metal2", x - WIRE / 2, end, x + WIRE / 2, GATE_Y)
        if net in TRACKS:
            frame.via(x, end, "Metal2", "Metal3")
        else:
            frame.label("Metal2", net, x, BOTTOM + 0.2)


def row(frame, x0, cells, supply):
    spans = {}
    for index, (name, source, sink, wp, wn) in enumerate(cells):
        x = x0 + index * PITCH
        inverter(frame, x, wp, wn, (source, sink))
        for net, pin in ((source, x - 0.5), (sink, x + 0.78)):
            spans.setdefault(net, []).append(pin)
    # The deck grows nBuLay 1 um inside a wide nwell, so the well reaches 1 um past the last tie's own
    left, right = x0 - 1.2, x0 + (len(cells) - 1) * PITCH + 3.6
    frame.box("NWell", left, WELL_Y, right, RAIL_SUPPLY[1] + 0.3)
    frame.box("Metal1", left, RAIL_SUPPLY[0], right, RAIL_SUPPLY[1])
    frame.label("Metal1", supply, left + 0.4, sum(RAIL_SUPPLY) / 2)
    return left, right, spans


def resistor(frame, y):
    # Laid along x, body from RESISTOR_X rightward
    frame.device("rhigh", RESISTOR_X, y, rotation=3, w="0.5u", l="72u")
    trans = db.DTrans(3, False, db.DVector(RESISTOR_X, y))
    pads = [db.DBox(0.02, -0.41, 0.48, -0.15), db.DBox(0.02, 72.15, 0.48, 72.41)]
    return [trans * pad for pad in pads]


def main(path):
    drawing = Drawing("gatedrv")
    frame = Frame(drawing)

    # Inverter rows, the vmid row on its own nwell right of the vdd row
    vdd_left, vdd_right, spans = row(frame, 0.0, VDD_ROW, "vdd")
    vmid_x = vdd_right + WELL_GAP + 1.2
    vmid_left, vmid_right, more = row(frame, vmid_x, VMID_ROW, "vmid")
    for net, pins in more.items():
        spans.setdefault(net, []).extend(pins)
    print(f"gatedrv: {len(VDD_ROW)} inverters on vdd, {len(VMID_ROW)} on vmid, pitch {PITCH} um")

    # Tracks between the columns
    for net in TRACKS:
        y = track_y(net)
        low, high = min(spans[net]), max(spans[net])
        frame.box("Metal3", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)
        if net in ("mode", "g3", "g4", "k0", "k1", "k2", "k3"):
            frame.label("Metal3", net, low, y)

    # Substrate rail under both rows, out to the capacitor's bottom plate
    rail_left, rail_right = -3.5, CAP[0] - 1.2
    frame.box("Metal1", rail_left, RAIL_VSS[0], rail_right, RAIL_VSS[1])
    frame.label("Metal1", "vss", rail_left + 0.4, sum(RAIL_VSS) / 2)
    rail_mid = sum(RAIL_VSS) / 2
    frame.via(rail_right - 0.4, rail_mid, "Metal1", "Metal5")
    frame.box("Metal5", rail_right - 0.71, rail_mid - 0.31, CAP[0], rail_mid + 0.31)

    # Mid-rail capacitor
    frame.device("cmim", CAP[0], CAP[1], w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    plate_x = CAP[0] + CAP_SIDE / 2
    frame.via(plate_x, VMID_Y, "Metal2", "TopMetal1")
    frame.box("TopMetal1", plate_x - 0.82, CAP[1] + CAP_SIDE - 1.0, plate_x + 0.82, VMID_Y)

    # Divider, each resistor's left end at x = RESISTOR_X
    bottom = resistor(frame, RBOT_Y)
    top = resistor(frame, RTOP_Y)

    # Lower resistor's left end to vss at the left edge
    left_pad = bottom[0]
    y = left_pad.center().y
    frame.box("Metal1", -3.2, left_pad.bottom, left_pad.right, left_pad.top)
    frame.via(-3.0, y, "Metal1", "Metal2")
    frame.box("Metal2", -3.0 - WIRE / 2, rail_mid, -3.0 + WIRE / 2, y)
    frame.via(-3.0, rail_mid, "Metal1", "Metal2")

    # Upper resistor's left end down to the vdd rail
    left_pad = top[0]
    y = left_pad.center().y
    x = RESISTOR_X - 1.0
    frame.box("Metal1", x - 0.2, left_pad.bottom, left_pad.right, left_pad.top)
    frame.via(x, y, "Metal1", "Metal2")
    frame.box("Metal2", x - WIRE / 2, sum(RAIL_SUPPLY) / 2, x + WIRE / 2, y)
    frame.via(x, sum(RAIL_SUPPLY) / 2, "Metal1", "Metal2")

    # Right ends joined and taken to vmid along Metal2
    x = bottom[1].right + 0.6
    for pad in (bottom[1], top[1]):
        frame.box("Metal1", pad.left, pad.bottom, x + 0.2, pad.top)
    frame.box("Metal1", x - 0.2, VMID_Y, x + 0.2, top[1].top)
    frame.via(x, VMID_Y, "Metal1", "Metal2")
    frame.box("Metal2", vmid_right - 1.0, VMID_Y - WIRE / 2, x, VMID_Y + WIRE / 2)
    frame.box("Metal1", vmid_right - 1.2, RAIL_SUPPLY[1], vmid_right - 0.8, VMID_Y)
    frame.via(vmid_right - 1.0, VMID_Y, "Metal1", "Metal2")

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
