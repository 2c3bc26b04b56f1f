# Envelope detector
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Frame  # noqa: E402

# Routing channel above the device row, one Metal3 track a net
TRACKS = ["vdd", "en", "enb", "reftop", "vb", "vbs", "vss", "dd", "vsup", "vf", "det"]
ROW_TOP = 12.0       # every device hangs from here, so that its gate sits under the channel
CHANNEL = ROW_TOP + 2.0
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
CHANNEL_TOP = CHANNEL + TRACK_PITCH * len(TRACKS)
RISE = 0.26          # Metal2 riser width
FINGER_PITCH = {0.13: 0.51, 0.5: 0.88}

# Substrate and well ties below the row
PTAP_Y = -2.0
NTAP_Y = -2.2

# Detector device, drawn above the channel under the coupling capacitor's plate stack. Its
# slot in the nmos row is kept empty, so that the row's risers stay in line with the parts above.
DETECTOR = ("mdet", "nmos", 1, 0.13, 1, "gdet", "dd", "vss")

# Devices left to right as (name, kind, w, l, fingers, gate, drain, source)
NMOS = [
    DETECTOR,
    ("mref", "nmos", 4, 0.13, 1, "vb", "vb", "vss"),
    ("moff", "nmos", 0.5, 0.13, 1, "enb", "vb", "vss"),
    ("mrefs", "nmos", 4, 0.13, 1, "vbs", "vbs", "vss"),
    ("moffs", "nmos", 0.5, 0.13, 1, "enb", "vbs", "vss"),
    ("menn", "nmos", 0.5, 0.13, 1, "en", "enb", "vss"),
    ("mdoff", "nmos", 1, 0.13, 1, "enb", "det", "vss"),
    ("msnk", "nmos", 20, 0.13, 2, "vbs", "det", "vss"),
    ("mfol", "nmos", 96, 0.13, 8, "vf", "vdd", "det"),
]
PMOS = [
    ("menp", "pmos", 0.5, 0.13, 1, "en", "enb", "vdd"),
    ("mpen", "pmos", 2, 0.13, 1, "enb", "reftop", "vdd"),
    ("mph", "pmos", 4, 0.13, 1, "enb", "vsup", "vdd"),
    ("mpd", "pmos", 2, 0.5, 1, "dd", "dd", "vsup"),
    ("mpm", "pmos", 8, 0.5, 1, "dd", "vf", "vsup"),
]
# Resistors right of the row as (kind, l, top net, bottom net)
RESISTORS = [("rppd", 70, "reftop", "vb"), ("rppd", 70, "reftop", "vbs"), ("rppd", 43, "vf", "vss")]
RESISTOR_PITCH = 2.5


class Envdet:
    def __init__(self):
        self.drawing = Drawing("envdet")
        self.frame = Frame(self.drawing)
        self.taps = {name: [] for name in TRACKS}

    def via1(self, x, y, pad=0.21, height=0.39):
        # Metal1 patch with end caps along the stripe, Metal2 landing above
        self.frame.box("Metal1", x - pad / 2, y - height / 2, x + pad / 2, y + height / 2)
        self.frame.box("Metal2", x - RISE / 2, y - 0.15, x + RISE / 2, y + 0.15)
        self.frame.cut_at("Via1", x, y)

    def rise(self, net, x, y):
        # Metal2 from a pin on either side of the channel to its track
        track = track_y(net)
        self.frame.box("Metal2", x - RISE / 2, min(y, track) - 0.15, x + RISE / 2,
                       max(y, track) + 0.15)
        self.taps[net].append(x)

    def drop(self, net, x, y):
        # Metal2 from a pin above the channel down to its track
        track = track_y(net)
        self.frame.box("Metal2", x - RISE / 2, track - 0.15, x + RISE / 2, y + 0.15)
        self.taps[net].append(x)

    def transistor(self, x0, kind, w, l, fingers, gate, drain, source, row_top=ROW_TOP,
                   tie=None):
        pitch = FINGER_PITCH[l]
        activ = pitch * fingers + 0.3
        finger = w / fingers
        bottom = row_top - finger
        self.frame.device(kind, x0, bottom, w=f"{w:g}u", l=f"{l:g}u", ng=fingers)
        stripes = [x0 + 0.15 + pitch * k for k in range(fingers + 1)]
        drains, sources = stripes[1::2], stripes[0::2]
        supply = source in ("vss", "vdd")

        # Gate bar above the fingers, contact on the left
        top = row_top + 0.18
        self.frame.box("GatPoly", x0 - 1.3, top, x0 + activ - 0.34, top + 0.7)
        self.frame.box("Cont", x0 - 1.03, top + 0.27, x0 - 0.87, top + 0.43)
        self.frame.box("Metal1", x0 - 1.25, top + 0.05, x0 - 0.65, top + 0.65)
        self.via1(x0 - 0.95, top + 0.35, pad=0.6, height=0.6)
        if gate in TRACKS:
            self.rise(gate, x0 - 0.95, top + 0.35)

        # Drain stripes joined on Metal2 across the middle
        middle = bottom + finger / 2
        for x in drains:
            self.via1(x, middle)
        if len(drains) > 1:
            self.frame.box("Metal2", drains[0] - RISE / 2, middle - 0.15, drains[-1] + RISE / 2,
                           middle + 0.15)
        self.rise(drain, drains[-1], middle)

        # Sources down to the tie strip, or to a comb below the fingers
        if supply:
            if tie is None:
                tie = PTAP_Y + 0.78 if kind == "nmos" else NTAP_Y + 1.0
            for x in sources:
                self.frame.box("Metal1", x - 0.08, tie - 0.1, x + 0.08, bottom)
        elif fingers == 1:
            self.via1(sources[0], middle)
            self.rise(source, sources[0], middle)
        else:
            side = x0 + activ + 0.6
            for x in sources:
                self.frame.box("Metal1", x - 0.08, bottom - 0.5, x + 0.08, bottom)
            self.frame.box("Metal1", sources[0] - 0.08, bottom - 0.9, side + 0.3, bottom - 0.5)
            self.via1(side, bottom - 0.7, pad=0.4, height=0.4)
            self.rise(source, side, bottom - 0.7)
            activ += 1.0
        return x0 + activ

    def resistor(self, x, y, kind, length, top_net, bottom_net):
        # A top net off the channel is left at its Via1 for the caller to wire
        self.frame.device(kind, x, y, w="0.5u", l=f"{length:g}u")
        centre = x + 0.25
        self.via1(centre, y - 0.28, pad=0.46, height=0.26)
        self.drop(bottom_net, centre, y - 0.28)

        # Top end sideways, clear of the bottom pad's drop
        high = y + length + 0.28
        self.via1(centre, high, pad=0.46, height=0.26)
        if top_net not in TRACKS:
            return centre, high
        side = centre + 0.95
        self.frame.box("Metal2", centre - RISE / 2, high - 0.15, side + RISE / 2, high + 0.15)
        self.frame.box("Metal2", side - RISE / 2, track_y(top_net) - 0.15, side + RISE / 2,
                       high + 0.15)
        self.taps[top_net].append(side)

    def capacitor(self, x, y, side, top_net, bottom_net):
        self.frame.device("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")

        # Bottom plate down through a stack to its drop
        bottom = x + side + 0.2
        self.frame.box("Metal5", bottom - 0.4, y - 2.0, bottom + 0.4, y - 0.5)
        self.frame.via(bottom, y - 1.6, "Metal2", "Metal5")
        if bottom_net in TRACKS:
            self.drop(bottom_net, bottom, y - 1.6)
        if top_net is None:
            return bottom, y - 1.6

        # Top plate out past the bottom plate, then TopVia1 and a stack
        top = x + 1.2
        self.frame.box("TopMetal1", top - 0.82, y - 3.62, top + 0.82, y + 1.0)
        self.frame.box("Metal5", top - 0.82, y - 3.62, top + 0.82, y - 1.98)
        self.frame.via(top, y - 2.8, "Metal2", "TopMetal1")
        self.drop(top_net, top, y - 2.8)

    def tracks(self):
        for index, net in enumerate(TRACKS):
            if not self.taps[net]:
                continue
            y = track_y(net)
            left, right = min(self.taps[net]) - 0.3, max(self.taps[net]) + 0.3
            self.frame.box("Metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            for x in self.taps[net]:
                self.frame.cut_at("Via2", x, y)


def track_y(net):
    return CHANNEL + TRACK_PITCH * (TRACKS.index(net) + 0.5)


def main(path):
    block = Envdet()
    frame = block.frame

    # Coupling capacitor at the antn edge, its top plate on a stub to the edge
    above = CHANNEL_TOP + 4.3
    stack_x, stack_y = block.capacitor(0.0, above, 2.1, None, "gdet")
    frame.box("TopMetal1", -3.0, above + 0.23, 1.87, above + 1.87)
    frame.label("TopMetal1", "antn", -2.2, above + 1.05)

    # Gate bias resistor beside it, then the reference and mirror capacitors. The resistor's
    # foot and the reference capacitor's top-plate drop are placed in line with the vb risers
    # of mref and moff, so that each pair joins as one straight wire.
    bias_x, bias_y = block.resistor(5.26, CHANNEL_TOP + 1.2, "rhigh", 3, "gdet", "vb")
    block.capacitor(9.13, above, 10.0, "vb", "vss")
    block.capacitor(23.0, above, 4.0, "dd", "vdd")

    # Join the bias resistor to the coupling capacitor's stack
    frame.box("Metal2", stack_x - RISE / 2, stack_y - 0.15, stack_x + RISE / 2, bias_y + 0.15)
    frame.box("Metal2", stack_x - RISE / 2, bias_y - 0.15, bias_x + RISE / 2, bias_y + 0.15)

    # nmos row over its substrate strap, with the detector's slot left empty
    start = 1.85
    x = start
    for device in NMOS:
        _, kind, w, l, fingers, gate, drain, source = device
        if device is DETECTOR:
            detector_x = x + 1.4
            x = detector_x + FINGER_PITCH[l] * fingers + 0.3 + 1.0
            continue
        x = block.transistor(x + 1.4, kind, w, l, fingers, gate, drain, source) + 1.0
    nmos_end = x
    frame.device("ptap1", start - 1.5, PTAP_Y, w=f"{nmos_end - start + 1.5:.2f}u", l="0.78u")
    frame.box("Metal1", start - 1.5, PTAP_Y - 0.1, nmos_end, PTAP_Y + 0.88)
    block.via1(start - 1.0, PTAP_Y + 0.39, pad=0.4, height=0.4)
    block.rise("vss", start - 1.0, PTAP_Y + 0.39)
    frame.label("Metal1", "vss", start - 1.0, PTAP_Y + 0.2)

    # Detector under the stack, its gate contact on the stack and its own substrate tie below
    _, kind, w, l, fingers, gate, drain, source = DETECTOR
    detector_top = stack_y - 0.53
    tap_y = detector_top - w / fingers - 0.8 - 0.78
    block.transistor(detector_x, kind, w, l, fingers, gate, drain, source,
                     row_top=detector_top, tie=tap_y + 0.78)
    frame.device("ptap1", detector_x - 0.45, tap_y, w="1.2u", l="0.78u")
    frame.box("Metal1", detector_x - 0.45, tap_y - 0.1, detector_x + 0.75, tap_y + 0.88)
    block.via1(detector_x - 0.15, tap_y + 0.39, pad=0.4, height=0.4)
    block.rise("vss", detector_x - 0.15, tap_y + 0.39)

    # pmos row in one well over its tap strip
    start = nmos_end + 3.0
    x = start
    for _, kind, w, l, fingers, gate, drain, source in PMOS:
        x = block.transistor(x + 1.4, kind, w, l, fingers, gate, drain, source) + 1.0
    pmos_end = x
    frame.device("ntap1", start - 1.2, NTAP_Y, w=f"{pmos_end - start + 1.2:.2f}u", l="1u")
    block.via1(start - 0.6, NTAP_Y + 0.5, pad=0.4, height=0.4)
    block.rise("vdd", start - 0.6, NTAP_Y + 0.5)
    frame.label("Metal1", "vdd", start - 0.6, NTAP_Y + 0.3)
    frame.box("NWell", start - 1.7, NTAP_Y - 0.5, pmos_end + 0.5, ROW_TOP + 0.6)

    # Reference and load resistors
    x = pmos_end + 3.0
    for kind, length, top_net, bottom_net in RESISTORS:
        block.resistor(x, CHANNEL_TOP + 1.2, kind, length, top_net, bottom_net)
        x += RESISTOR_PITCH

    # Tracks and their taps
    block.tracks()
    frame.label("Metal3", "en", min(block.taps["en"]), track_y("en"))
    frame.label("Metal3", "det", max(block.taps["det"]), track_y("det"))
    fingers = sum(device[4] for device in NMOS + PMOS)
    print(f"envdet: {len(NMOS)} nmos, {len(PMOS)} pmos, {fingers} fingers, "
          f"{len(TRACKS)} tracks, row to x = {pmos_end:.2f} um")
    block.drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
