# StrongARM comparator
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Frame  # noqa: E402

# Rows bottom to top: each row faces a channel of Metal3 tracks, one track a net. A net of one side
# shares its track with its twin of the other, so that both rise alike; nets that cross the axis lie in
# mirrored order between vss shields, the two outputs lie either side of en, and the clock lies away from
# the latch nodes.
# A row below its channel rises on Metal2 and a row above it drops on Metal4, so the two never meet.
CHANNELS = {
    "a": ["clk", "clkb", "s1", "r2", "r1", "outb", "en", "out", ("xpb", "xnb"), "vss", "xp", "vss", "xn",
          "vss", ("dp", "dn"), "rbot", "tail", "bias", "ptail2", "ptail1"],
    "b": ["tail", ("qn", "qp"), ("pap", "pan"), ("dp", "dn"), "ptail2"],
    "c": ["bias", "rbot", ("pap", "pan"), "vss", "qn", "inp", "ptail1", "inn", "qp", "vss"],
}
# Ports, and the twin inner nets that the benches probe, which the matcher could otherwise exchange
LABELLED = ["inp", "inn", "clk", "en", "out", "outb", "xp", "xn", "pap", "pan", "qn", "qp", "dp", "dn"]
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
WIRE = 0.2           # risers and drops at the minimum width, so a gate riser fits between stripes
PAD = 0.76           # Metal2 and Metal3 landings long enough for the area rule
DEVICE_GAP = 0.6

# vss runs on a Metal4 spine beyond the rows at each side, through every substrate strip
SPINE_WIDTH = 0.3

# Other nets between channels rise straight over the rows on Metal5, which nothing else uses, from a
# place on the upper channel's track that clears the Metal4 drops; the two sides' nets at mirrored places.
# Those between the second and third channel pass beside the first-stage pair, not over it, where both
# would run over qn's stripes.
# Spines beyond the rows put 15 fF on dp and dn, lifts over the rows about half that.
# The tails rise at both sides, so that each couples to the two sides' nets alike.
LIFT_PAIRS = [("dp", "dn", 3.0), ("pap", "pan", 8.5), ("qn", "qp", 9.5), ("tail", "tail", 0.5),
              ("ptail2", "ptail2", 3.0), ("ptail1", "ptail1", 4.0)]
LIFT_SINGLES = [("bias", -17.0), ("rbot", -18.0)]
CENTRE_CLEAR = 2.5   # row 2 halves from its centre device
LIFT_CLEAR = 0.51    # Metal4 landing to a drop
LIFT_SPACE = 0.9     # between two Metal5 landings

# Devices as (kind, drain, gate, source, w, l), centre device then each half from the centre out
NMOS_CENTRE = ("nmos", "clkb", "clk", "vss", 1, 0.13)
NMOS_LEFT = [("nmos", "xp", "xn", "vss", 8, 1), ("nmos", "xp", "clkb", "vss", 1, 0.13),
             ("nmos", "dp", "clkb", "vss", 1, 0.13), ("nmos", "xpb", "xp", "vss", 0.5, 0.13),
             ("nmos", "outb", "xpb", "r1", 1, 0.13), ("nmos", "r1", "out", "r2", 1, 0.13),
             ("nmos", "r2", "en", "vss", 1, 0.13), ("nmos", "rbot", "en", "vss", 1, 0.13)]
NMOS_RIGHT = [("nmos", "xn", "xp", "vss", 8, 1), ("nmos", "xn", "clkb", "vss", 1, 0.13),
              ("nmos", "dn", "clkb", "vss", 1, 0.13), ("nmos", "xnb", "xn", "vss", 0.5, 0.13),
              ("nmos", "out", "xnb", "s1", 1, 0.13), ("nmos", "s1", "outb", "vss", 1, 0.13)]
PMOS_CENTRE = ("pmos", "tail", "clkb", "vdd", 16, 0.13)
PMOS_LEFT = [("pmos", "xp", "xn", "dp", 4, 0.5), ("pmos", "xpb", "xp", "vdd", 1, 0.13),
             ("pmos", "outb", "xpb", "vdd", 1, 0.13), ("pmos", "outb", "out", "vdd", 1, 0.13),
             ("pmos", "outb", "en", "vdd", 1, 0.13), ("pmos", "bias", "bias", "vdd", 2, 1),
             ("pmos", "bias", "en", "vdd", 0.5, 0.13), ("pmos", "ptail1", "bias", "vdd", 16, 1)]
PMOS_RIGHT = [("pmos", "xn", "xp", "dn", 4, 0.5), ("pmos", "xnb", "xn", "vdd", 1, 0.13),
              ("pmos", "out", "xnb", "vdd", 1, 0.13), ("pmos", "out", "outb", "vdd", 1, 0.13),
              ("pmos", "clkb", "clk", "vdd", 2, 0.13), ("pmos", "ptail2", "bias", "vdd", 8, 1)]

# Pairs in one Activ each, as stripe nets left to right and finger gates
LATCH_PAIR = (["dp", "tail", "dn"], ["pap", "pan"], 4)
STAGE2_PAIR = (["ptail2", "pap", "ptail2", "pan", "ptail2"], ["qn", "qn", "qp", "qp"], 10)
# First stage AABBBBAA in common centroid, both drains on two stripes, and a dummy at each end
STAGE1_PAIR = (["ptail1", "ptail1", "qn", "ptail1", "qp", "ptail1", "qp", "ptail1", "qn", "ptail1",
                "ptail1"], ["dummy", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "dummy"], 20)

# Resistor segments: first-stage loads interleaved A B B A between end dummies, second-stage loads
# mirrored, the reference folded
RL1_L = 24.0         # two segments make each 48 um load
RL2_L = 48.0         # two segments make each 96 um load
RREF_L = 41.67       # six segments make the 250 um reference


class Sacomp:
    def __init__(self):
        self.frame = Frame(Drawing("sacomp"))
        self.pins = []

    def pin(self, frame, net, channel, x, y, mode, m1=True):
        # Via1 up from Metal1, and for a drop on to Metal4 through a Metal3 landing
        if m1:
            # A gate landing is wider than a stripe's, for the Metal1 area rule
            half = 0.15 if m1 == "gate" else 0.105
            frame.box("Metal1", x - half, y - 0.195, x + half, y + 0.195)
        frame.cut("Via1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        frame.box("Metal2", x - WIRE / 2, y - PAD / 2, x + WIRE / 2, y + PAD / 2)
        if mode == "drop":
            frame.cut("Via2", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
            frame.box("Metal3", x - WIRE / 2, y - PAD / 2, x + WIRE / 2, y + PAD / 2)
            frame.cut("Via3", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        point = frame.point(x, y)
        self.pins.append((net, channel, point.x, point.y, mode))

    def gate_strap(self, frame, kind_l, xs, width, y_side):
        # Poly strap beyond the Activ, a contact on each finger and a Metal1 bar over them
        half = kind_l / 2
        if y_side > 0:
            poly, contact, bar = (width + 0.18, width + 0.48), width + 0.33, (width + 0.25, width + 0.41)
        else:
            poly, contact, bar = (-0.48, -0.18), -0.33, (-0.41, -0.25)
        frame.box("GatPoly", xs[0] - half, poly[0], xs[-1] + half, poly[1])
        for x in xs:
            frame.device("via_stack", x, contact, b_layer="GatPoly", t_layer="Metal1",
                         vn_columns=1, vn_rows=1)
        return bar

    def single(self, frame, x0, device, channel, mode, supply, strip_y, line):
        # Activ top on the row's common line, so that every pin sits next to the channel
        kind, drain, gate, source, w, l = device
        pitch = l + 0.38
        gate_x = x0 + 0.15
        x0 += pitch
        y0 = line - w
        frame.device(kind, x0, y0, w=f"{w:g}u", l=f"{l:g}u", ng=1)

        # Source on the left, drain on the right, supply stripes straight to the tie strip
        for net, x in ((source, x0 + 0.15), (drain, x0 + 0.15 + pitch)):
            if net == supply:
                frame.box("Metal1", x - 0.08, strip_y, x + 0.08, y0)
            else:
                self.pin(frame, net, channel, x, line - 0.3, mode)

        # Gate taken out beyond the source, so that its riser keeps away from the drain's
        centre = x0 + 0.34 + l / 2
        bar = self.gate_strap(frame, l, [centre], line, 1)
        frame.box("Metal1", gate_x - 0.105, bar[0], centre + 0.13, bar[1])
        self.pin(frame, gate, channel, gate_x, line + 0.33, mode)
        return x0 + 0.15 + pitch + 0.1

    def half(self, frame, x, devices, channel, mode, supply, strip_y, line):
        for device in devices:
            x = self.single(frame, x, device, channel, mode, supply, strip_y, line) + DEVICE_GAP + 0.15
        return x

    def device_row(self, frame, centre, left, right, channel, mode, supply, clear=0.0):
        # Centre device on the axis, each half outward, the left half mirrored
        strip = (-2.0, -1.22) if supply == "vss" else (-2.2, -1.2)
        line = max(device[4] for device in [centre] + left + right)
        l = centre[5]
        x0 = -(l + 0.38 + 0.3) / 2
        start = self.single(frame, x0, centre, channel, mode, supply, sum(strip) / 2, line)
        start += DEVICE_GAP + 0.15 + clear
        right_end = self.half(frame, start, right, channel, mode, supply, sum(strip) / 2, line)
        left_end = self.half(frame.sub(0, 0, 2, True), start, left, channel, mode, supply,
                             sum(strip) / 2, line)
        return -left_end, right_end, strip

    def pair(self, frame, stripes, fingers, width, channel, mode, well, gate_pins, tap_y):
        l = 0.5
        pitch = l + 0.38
        count = len(fingers)
        x0 = -(count * pitch + 0.3) / 2
        right = x0 + count * pitch + 0.3
        frame.device("pmos", x0, 0.0, w=f"{width * count:g}u", l=f"{l:g}u", ng=count)

        def stripe_x(k):
            return x0 + 0.15 + k * pitch

        def finger_x(k):
            return x0 + 0.34 + l / 2 + k * pitch

        # Every stripe to its track
        for k, net in enumerate(stripes):
            self.pin(frame, net, channel, stripe_x(k), width - 0.3, mode)

        # Gate runs strapped above, runs of one net joined by a second Metal1 bar higher up
        runs = []
        for k, net in enumerate(fingers):
            if runs and runs[-1][0] == net:
                runs[-1][1].append(k)
            else:
                runs.append((net, [k]))
        upper = width + 1.0
        for net, ks in runs:
            if net == "dummy":
                # Dummy gate tied below to its outer stripe, which is the source
                k = ks[0]
                outer = stripe_x(0) if k == 0 else stripe_x(count)
                bar = self.gate_strap(frame, l, [finger_x(k)], width, -1)
                frame.box("Metal1", outer - 0.08, bar[0], outer + 0.08, 0.0)
                frame.box("Metal1", min(outer - 0.08, finger_x(k) - 0.13), bar[0],
                          max(outer + 0.08, finger_x(k) + 0.13), bar[1])
                continue
            xs = [finger_x(k) for k in ks]
            bar = self.gate_strap(frame, l, xs, width, 1)
            frame.box("Metal1", xs[0] - 0.13, bar[0], xs[-1] + 0.13, bar[1])
            if sum(1 for run in runs if run[0] == net) > 1:
                link = xs[0] if ks[0] < count / 2 else xs[-1]
                frame.box("Metal1", link - 0.08, bar[0], link + 0.08, upper + 0.08)
        for net, k, level in gate_pins:
            y = upper if level == "upper" else width + 0.33
            if level == "upper":
                frame.box("Metal1", finger_x(k) - 0.13, upper - 0.08, finger_x(k) + 0.13, upper + 0.08)
            self.pin(frame, net, channel, finger_x(k), y, mode, m1="gate")
        if any(level == "upper" for _, _, level in gate_pins):
            xs = [finger_x(k) for _, k, level in gate_pins if level == "upper"]
            frame.box("Metal1", min(xs) - 0.13, upper - 0.08, max(xs) + 0.13, upper + 0.08)

        # Well ties of the pair's own well at both ends
        for tap_x in (x0 - 2.2, right + 1.2):
            frame.device("ntap1", tap_x, tap_y, w="1u", l="1u")
            self.pin(frame, well, channel, tap_x + 0.5, tap_y + 0.5, mode)
        frame.box("NWell", x0 - 3.2, -1.1, right + 3.2, width + 0.6)
        return x0 - 3.2, right + 3.2

    def track(self, net, channel, y, spine_x, lift_x, lift_channels, spans):
        # One net's Metal3 track over its pins, with its risers, drops, lifts and spines
        top = self.frame
        xs = [x for n, c, x, _, _ in self.pins if n == net and c == channel]
        xs += spine_x.get(net, [])
        if net in lift_x and channel in lift_channels[net]:
            xs += lift_x[net]
        if not xs:
            raise RuntimeError(f"sacomp: no pin of {net} in channel {channel}")
        top.box("Metal3", min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)
        for n, c, x, y_pin, mode in self.pins:
            if n != net or c != channel:
                continue
            metal, via = ("Metal2", "Via2") if mode == "rise" else ("Metal4", "Via3")
            top.box(metal, x - WIRE / 2, min(y_pin, y) - 0.16, x + WIRE / 2, max(y_pin, y) + 0.16)
            top.cut(via, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        if net in lift_x and channel in lift_channels[net]:
            for x in lift_x[net]:
                spans.setdefault((net, x, "lift"), []).append(y)
        for x in spine_x.get(net, []):
            top.cut("Via3", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
            spans.setdefault((net, x), []).append(y)
        if net in LABELLED:
            top.label("Metal3", net, min(xs), y)
        return min(xs) - 0.2, max(xs) + 0.2

    def resistor(self, frame, centre, w, l, bottom, channel):
        frame.device("rppd", centre - w / 2, 0.0, w=f"{w:g}u", l=f"{l:g}u")
        if bottom:
            self.pin(frame, bottom, channel, centre, -0.28, "drop", m1=False)

    def interleaved(self, frame, centres, w, l, nets, channel):
        # A B B A: each resistor's two segments joined at the top, A on Metal3 over B's Metal2
        a_left, b_left, b_right, a_right = centres
        for x, net in zip(centres, nets):
            self.resistor(frame, x, w, l, net, channel)
        top = l + 0.28
        for x in (a_left, a_right):
            frame.via(x, top, "Metal1", "Metal3")
        frame.box("Metal3", a_left - 0.2, top - 0.15, a_right + 0.2, top + 0.15)
        for x in (b_left, b_right):
            frame.via(x, top, "Metal1", "Metal2")
        frame.box("Metal2", b_left - 0.2, top - 0.15, b_right + 0.2, top + 0.15)

    def paired(self, frame, centres, w, l, nets, channel):
        # Two segments side by side joined at the top, for a load that is mirrored rather than interleaved
        for x, net in zip(centres, nets):
            self.resistor(frame, x, w, l, net, channel)
        frame.box("Metal1", centres[0] - w / 2 + 0.02, l + 0.13, centres[1] + w / 2 - 0.02, l + 0.43)

    def dummy_resistor(self, frame, centre, w, l, side, channel):
        # Both ends on vss through a Metal1 strap on the outer side
        self.resistor(frame, centre, w, l, "vss", channel)
        x = centre + side * (w / 2 + 0.55)
        frame.box("Metal1", x - 0.15, -0.43, x + 0.15, l + 0.43)
        for y in (-0.43, l + 0.13):
            frame.box("Metal1", min(x, centre), y, max(x, centre), y + 0.3)


def place_lifts(pins):
    # Nearest places to each wanted x that clear every drop in the channels that the net joins
    channels = {}
    for net, channel, *_ in pins:
        channels.setdefault(net, set()).add(channel)
    drops = {}
    for net, channel, x, _, mode in pins:
        if mode == "drop":
            drops.setdefault(channel, []).append(x)
    taken = []

    def free(x, net):
        if any(abs(x - other) < LIFT_SPACE for other in taken):
            return False
        return all(abs(x - drop) >= LIFT_CLEAR for channel in channels[net]
                   for drop in drops.get(channel, []))

    lifts = {}
    for left, right, want in LIFT_PAIRS:
        offset = want
        while not (free(-offset, left) and free(offset, right)):
            offset += 0.005
        taken += [-offset, offset]
        lifts.setdefault(left, []).append(round(-offset, 3))
        lifts.setdefault(right, []).append(round(offset, 3))
    for net, want in LIFT_SINGLES:
        for step in range(8000):
            x = want + (step // 2) * 0.005 * (1 if step % 2 else -1)
            if free(x, net):
                break
        else:
            raise RuntimeError(f"sacomp: no place for the lift of {net}")
        taken.append(x)
        lifts[net] = [round(x, 3)]
    return lifts, channels


def main(path):
    block = Sacomp()
    top = block.frame

    # Row 1: nMOS over its substrate strip
    n_left, n_right, n_strip = block.device_row(top, NMOS_CENTRE, NMOS_LEFT, NMOS_RIGHT, "a", "rise", "vss")
    channel_a = 10.0

    # Row 2: pMOS on vdd, turned over to face the same channel
    y2 = channel_a + TRACK_PITCH * len(CHANNELS["a"]) + 1.0 + 16.71
    row2 = top.sub(0, y2, 0, True)
    # The tail switch's gate and drain drop on one side of the axis, so the halves stand clear of them
    p_left, p_right, p_strip = block.device_row(row2, PMOS_CENTRE, PMOS_LEFT, PMOS_RIGHT, "a", "drop", "vdd",
                                                clear=CENTRE_CLEAR)
    well_top = y2 + 3.2
    row2.box("NWell", p_left - 1.0, -3.2, p_right + 1.0, 16.6)

    # Row 3: latch input pair in the tail well
    strip_b = (well_top + 1.2, well_top + 1.98)
    y3 = strip_b[1] + 1.2 + 1.1
    row3 = top.sub(0, y3)
    stripes, fingers, width = LATCH_PAIR
    block.pair(row3, stripes, fingers, width, "b", "rise", "tail",
               [("pap", 0, "run"), ("pan", 1, "run")], 1.5)
    channel_b = y3 + width + 1.5

    # Row 4: second-stage pair, turned over
    stripes, fingers, width = STAGE2_PAIR
    y4 = channel_b + TRACK_PITCH * len(CHANNELS["b"]) + 1.0 + width + 0.71
    row4 = top.sub(0, y4, 0, True)
    block.pair(row4, stripes, fingers, width, "b", "drop", "ptail2",
               [("qn", 0, "run"), ("qp", 3, "run")], width / 2 - 0.5)

    # Row 5: first-stage pair in common centroid
    strip_c = (y4 + 1.1 + 1.2, y4 + 1.1 + 1.98)
    y5 = strip_c[1] + 1.2 + 1.1
    row5 = top.sub(0, y5)
    stripes, fingers, width = STAGE1_PAIR
    block.pair(row5, stripes, fingers, width, "c", "rise", "ptail1",
               [("inp", 1, "upper"), ("inp", 8, "upper"), ("inn", 4, "run"), ("inn", 5, "run")],
               width / 2 - 0.5)
    channel_c = y5 + width + 1.8

    # Row 6: load and reference resistors, bottom ends dropping into the channel
    y6 = channel_c + TRACK_PITCH * len(CHANNELS["c"]) + 1.0
    row6 = top.sub(0, y6)
    block.dummy_resistor(row6, -5.0, 1, RL1_L, -1, "c")
    block.dummy_resistor(row6, 5.0, 1, RL1_L, 1, "c")
    block.interleaved(row6, [-3.0, -1.0, 1.0, 3.0], 1, RL1_L, ["qn", "vss", "qp", "vss"], "c")
    block.paired(row6, [-10.0, -8.0], 1, RL2_L, ["vss", "pap"], "c")
    block.paired(row6, [8.0, 10.0], 1, RL2_L, ["pan", "vss"], "c")
    ref = [-13.5 - 1.5 * j for j in range(6)]
    for j, x in enumerate(ref):
        block.resistor(row6, x, 0.5, RREF_L, {0: "bias", 5: "rbot"}.get(j), "c")
    for j in range(5):
        y = (RREF_L + 0.13) if j % 2 == 0 else -0.43
        row6.box("Metal1", ref[j + 1] - 0.23, y, ref[j] + 0.23, y + 0.3)

    # Spines beyond every row
    edge = max(-n_left, n_right, -p_left, p_right, 22.0) + 1.5
    spine_x = {"vss": [-edge, edge]}
    lift_x, lift_channels = place_lifts(block.pins)

    # Substrate strips, out to both vss spines
    for low, high in (n_strip, strip_b, strip_c):
        left, right = -edge - 0.4, edge + 0.4
        top.device("ptap1", left, low, w=f"{right - left:.2f}u", l="0.78u")
        top.box("Metal1", left, low, right, high)
        for x in spine_x["vss"]:
            top.via(x, (low + high) / 2, "Metal1", "Metal4")
    top.label("Metal1", "vss", -edge + 1.0, sum(n_strip) / 2)

    # Well tie strip of row 2 on vdd
    row2.device("ntap1", p_left, p_strip[0], w=f"{p_right - p_left:.2f}u", l="1u")
    row2.label("Metal1", "vdd", p_left + 0.5, sum(p_strip) / 2)

    # Channels: tracks, risers and drops
    bases = {"a": channel_a, "b": channel_b, "c": channel_c}
    spans = {}
    for channel, rows in CHANNELS.items():
        for index, row in enumerate(rows):
            y = bases[channel] + TRACK_PITCH * (index + 0.5)
            extents = []
            for net in row if isinstance(row, tuple) else (row,):
                extents.append(block.track(net, channel, y, spine_x, lift_x, lift_channels, spans))
            if len(extents) == 2 and extents[0][1] + 0.3 > extents[1][0]:
                raise RuntimeError(f"sacomp: the two halves of track {row} meet")
    flat = {c: {n for row in rows for n in (row if isinstance(row, tuple) else (row,))}
            for c, rows in CHANNELS.items()}
    stray = {(n, c) for n, c, *_ in block.pins if n not in flat[c]}
    if stray:
        raise RuntimeError(f"sacomp: pins without a track: {sorted(stray)}")

    # Spines over the tracks they join
    for (net, x, *lift), ys in spans.items():
        low, high = min(ys), max(ys)
        if lift:
            for y in (low, high):
                top.via(x, y, "Metal3", "Metal5")
            top.box("Metal5", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
            continue
        if net == "vss":
            low = min(low, sum(n_strip) / 2)
        top.box("Metal4", x - SPINE_WIDTH / 2, low - 0.2, x + SPINE_WIDTH / 2, high + 0.2)

    devices = len(NMOS_LEFT) + len(NMOS_RIGHT) + len(PMOS_LEFT) + len(PMOS_RIGHT) + 2
    fingers = devices + sum(len(pair[1]) for pair in (LATCH_PAIR, STAGE2_PAIR, STAGE1_PAIR))
    print(f"sacomp: {fingers} MOS fingers in six rows, {len(block.pins)} pins, "
          f"vss spines at +-{edge:.2f} um")
    top.drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
