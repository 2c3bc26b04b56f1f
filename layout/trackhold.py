# Track-and-hold
import sys

from kit import Drawing, Frame

PITCH = 0.51         # source and drain stripe pitch of the kit's MOS at l=0.13u
GAP = 2.0            # between device blocks
TAP_GAP = 0.8        # tap to device Activ
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
TRACKS = ["vss", "pre", "take", "takeb", "clk", "nr1", "sn", "sp", "in", "hold", "vdd"]
CAP_SIDE = 25.0
CAP_GAP = 3.0        # between the two MIM edges
STEP_SIDE = 1.9

# Devices left to right: name, kind, drain, gate, source, width, fingers
LOGIC = [
    ("xmtkn", "nmos", "takeb", "take", "vss", 0.5, 1),
    ("xmtkp", "pmos", "takeb", "take", "vdd", 1.0, 1),
    ("xmnr1n", "nmos", "sn", "clk", "vss", 6.0, 1),
    ("xmnr2n", "nmos", "sn", "takeb", "vss", 6.0, 1),
    ("xmnr2p", "pmos", "nr1", "takeb", "vdd", 12.0, 2),
    ("xmnr1p", "pmos", "sn", "clk", "nr1", 12.0, 2),
    ("xmspn", "nmos", "sp", "sn", "vss", 3.0, 1),
    ("xmspp", "pmos", "sp", "sn", "vdd", 6.0, 1),
]
# Input dummies on the twin's side, then the switch. The hold dummies, listed from the
# outer end like the input dummies, are drawn as their mirror image about the switch centre.
# Every dummy has the switch's finger width and half its finger count, so that it takes up
# the half of the channel charge that leaves on its side.
INPUT_DUMMIES = [
    ("xmdip", "pmos", "in", "sn", "in", 4.0, 1),
    ("xmdin", "nmos", "in", "sp", "in", 8.0, 1),
]
SWITCH = [
    ("xmswn", "nmos", "in", "sn", "hold", 16.0, 2),
    ("xmswp", "pmos", "in", "sp", "hold", 8.0, 2),
]
HOLD_DUMMIES = [
    ("xmdmp", "pmos", "hold", "sn", "hold", 4.0, 1),
    ("xmdmn", "nmos", "hold", "sp", "hold", 8.0, 1),
]
PRESET = [("xmpre", "nmos", "hold", "pre", "vss", 1.0, 1)]

# Channel above the tallest finger, capacitors above the channel
DEVICES = LOGIC + INPUT_DUMMIES + SWITCH + HOLD_DUMMIES + PRESET
ROW_HEIGHT = max(width / fingers for *_, width, fingers in DEVICES)
TRACK_Y = ROW_HEIGHT + 1.0
CAP_Y = TRACK_Y + 9.0


def track_y(net):
    return TRACK_Y + TRACKS.index(net) * TRACK_PITCH


def riser(frame, x, y, net):
    # Metal1 pad, Via1, Metal2 up to the net's track and Via2 onto it
    frame.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    frame.cut_at("Via1", x, y)
    top = track_y(net)
    frame.box("Metal2", x - 0.105, y - 0.145, x + 0.105, top + 0.145)
    frame.cut_at("Via2", x, top)


def transistor(frame, x0, kind, drain, gate, source, width, fingers):
    finger = width / fingers
    tap_width = 1.0 if kind == "pmos" else 0.78

    # Body tap on the left, tied to its rail. A well over 3 um each way gets a generated
    # nBuLay, so the well tap runs the full finger height to merge its own nBuLay with it
    # and leave no neck narrower than 1 um.
    tap_y = max(finger, 0.78) - 0.78
    if kind == "pmos":
        frame.device("ntap1", x0, 0.0, w="1u", l=f"{max(finger, 0.78):g}u")
        riser(frame, x0 + 0.5, tap_y + 0.39, "vdd")
    else:
        frame.device("ptap1", x0, tap_y)
        riser(frame, x0 + 0.39, tap_y + 0.39, "vss")

    # Device
    active = x0 + tap_width + TAP_GAP
    frame.device(kind, active, 0.0, w=f"{width:g}u", l="0.13u", ng=fingers)
    active_right = active + fingers * PITCH + 0.3

    # Drain and source stripes, alternating
    for stripe in range(fingers + 1):
        net = drain if stripe % 2 == 0 else source
        riser(frame, active + 0.15 + stripe * PITCH, finger - 0.25, net)

    # Gate strap in poly above the Activ, contacted on every finger
    first = active + 0.405
    last = first + (fingers - 1) * PITCH
    frame.box("GatPoly", first - 0.065, finger + 0.18, last + 0.065, finger + 0.48)
    for index in range(fingers):
        frame.device("via_stack", first + index * PITCH, finger + 0.33, b_layer="GatPoly",
                       t_layer="Metal1", vn_columns=1, vn_rows=1)
    gate_x = active + 0.15 + (fingers + 1) * PITCH
    frame.box("Metal1", first - 0.13, finger + 0.25, gate_x, finger + 0.41)
    riser(frame, gate_x, finger + 0.33, gate)

    # One well over the pMOS and its tap
    if kind == "pmos":
        frame.box("NWell", x0 - 0.31, -0.31, active_right + 0.31, finger + 0.6)
    return gate_x + 0.15


def row(frame, x, devices):
    spans = {}
    for name, *params in devices:
        left = x
        x = transistor(frame, x, *params) + GAP
        spans[name] = (left, x - GAP)
    return x, spans


def tab_stack(frame, x, net, top):
    # Plate tab down to the channel, stacked onto the net's track
    frame.via(x, track_y(net), "Metal3", top)


def main(path):
    drawing = Drawing("trackhold")
    frame = Frame(drawing)

    # Devices in one row
    x, _ = row(frame, 0.0, LOGIC)
    core_left = x
    x, _ = row(frame, x, INPUT_DUMMIES)
    x, spans = row(frame, x, SWITCH)
    centre = (spans["xmswn"][0] + spans["xmswp"][1]) / 2
    row(frame.sub(2 * centre, 0.0, rotation=2, mirror=True), core_left, HOLD_DUMMIES)
    x = 2 * centre - core_left + GAP
    x, _ = row(frame, x, PRESET)
    count = len(DEVICES)
    fingers = sum(params[-1] for params in DEVICES)
    print(f"trackhold: {count} devices, {fingers} fingers in one row, switch centre at "
          f"{centre:.2f} um")

    # Hold capacitor and its twin, side by side about the switch centre
    live_left = centre - CAP_GAP / 2 - CAP_SIDE
    hold_left = centre + CAP_GAP / 2
    side = f"{CAP_SIDE:g}u"
    frame.device("cmim", live_left, CAP_Y, w=side, l=side)
    frame.device("cmim", hold_left, CAP_Y, w=side, l=side)

    # Bottom plates to vss, top plates to in and hold, at mirrored places
    plate_bottom = CAP_Y - 0.6
    for left, net, vss_x, top_x in ((live_left, "in", live_left + 18.0, live_left + 3.0),
                                    (hold_left, "hold", hold_left + 7.0, hold_left + 22.0)):
        frame.box("Metal5", vss_x - 0.5, track_y("vss") - 0.31, vss_x + 0.5, plate_bottom)
        tab_stack(frame, vss_x, "vss", "Metal5")
        frame.box("TopMetal1", top_x - 0.82, track_y(net) - 0.82, top_x + 0.82, CAP_Y + 2.0)
        tab_stack(frame, top_x, net, "TopMetal1")

    # Step capacitor beyond the hold capacitor, bottom plate on hold and top plate on sp
    step_left = hold_left + CAP_SIDE + 4.0
    step_x = step_left + STEP_SIDE / 2
    frame.device("cmim", step_left, CAP_Y, w=f"{STEP_SIDE:g}u", l=f"{STEP_SIDE:g}u")
    frame.box("TopMetal1", step_x - 0.82, track_y("sp") - 0.82, step_x + 0.82,
                CAP_Y + STEP_SIDE / 2 + 0.82)
    tab_stack(frame, step_x, "sp", "TopMetal1")
    tab_x = step_left - 0.6 + 0.31
    frame.box("Metal5", tab_x - 0.31, track_y("hold") - 0.31, tab_x + 0.31, plate_bottom)
    tab_stack(frame, tab_x, "hold", "Metal5")

    # Channel tracks across the block, ports labelled at the left end
    right = max(x, step_left + STEP_SIDE + 1.0)
    for net in TRACKS:
        y = track_y(net)
        frame.box("Metal3", -1.0, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        if net in ("in", "hold", "take", "clk", "pre", "vdd", "vss"):
            frame.label("Metal3", net, -0.5, y)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
