# Clocked comparator

from layout.primitives import (RING, SPACING, Canvas, Channel, Rows, dummy, gate_strap, link, mos, new_layout, outline,
                               run, stub, tap_ring, unit, via_at)

GATE_GAP = 1.2
SD_GAP = 1.0
RING_GAP = 1.0
RING_MARGIN = 1.5
BLOCK_GAP = 1.5
RISERS = {"vss": -1.5, "vdd": -2.5}

# The left half carries inp, an, d2 and xp and the right half its mirror image, so the preamplifier's outputs
# reach the latch pair without crossing. Columns are the Metal3 lines that join a net's tracks in several channels.
# The clock's column runs on the axis, so that its tracks reach both halves alike, and the reset has one on
# each side of it.
COLUMNS = {"an": -4.0, "ap": 4.0, "xp": -3.79, "xm": 3.79, "xpb": -11.5, "xmb": 11.5, "clk": 0.0}
RESET_COLUMNS = (-0.8, 0.8)


# Preamplifier pair with its tail and bias diode, gates down to the inputs
def pair():
    return [
        unit("XMNT", 4, 4, 1, "vss", "tail", "bn"),
        dummy("XDA0", 16, 2, 1, "vss"),
        unit("XMIP", 16, 2, 1, "an", "tail", "inp"),
        unit("XMIN", 16, 2, 1, "tail", "ap", "inn"),
        dummy("XDA1", 16, 2, 1, "vss"),
        unit("XMNB1", 1, 4, 1, "vss", "bn", "bn"),
    ]


# Preamplifier loads, each side a diode beside its current source, and the bias mirror at the ends
def loads():
    return [
        unit("XMPB0", 2, 4, 1, "ib", "vdd", "ib"),
        dummy("XDL0", 1, 4, 1, "vdd"),
        unit("XMLSN", 3.2, 4, 1, "vdd", "an", "ib"),
        unit("XMLDN", 0.5, 4, 1, "an", "vdd", "an"),
        unit("XMLDP", 0.5, 4, 1, "vdd", "ap", "ap"),
        unit("XMLSP", 3.2, 4, 1, "ap", "vdd", "ib"),
        dummy("XDL1", 1, 4, 1, "vdd"),
        unit("XMPB1", 2, 4, 1, "vdd", "bn", "ib"),
    ]


# Latch input pair, gates down toward the preamplifier
def latch_inputs():
    return [
        dummy("XDB0", 4, 1, 1, "vss"),
        unit("XM2", 4, 1, 1, "d2", "st", "an"),
        unit("XM1", 4, 1, 1, "st", "d1", "ap"),
        dummy("XDB1", 4, 1, 1, "vss"),
    ]


# Cross-coupled NMOS and the clocked tail, gates up, away from the inputs. The tail is drawn as two fingers
# on st, and its reset switch as two halves around them, so that st and the clock meet both halves alike. The
# first inverters of the output buffers stand at the row ends, so that xm and xp see the same wiring.
def latch_nmos():
    return [
        unit("XMBN3", 0.3, 0.13, 1, "xpb", "vss", "xp"),
        dummy("XDC0", 1, 0.3, 1, "vss"),
        unit("XM4", 1, 0.3, 1, "xp", "d2", "xm"),
        unit("XMT2_0", 1, 0.13, 1, "vss", "st2", "rstb"),
        unit("XMT1", 2, 0.13, 2, "st2", "st", "clk"),
        unit("XMT2_1", 1, 0.13, 1, "st2", "vss", "rstb"),
        unit("XM3", 1, 0.3, 1, "d1", "xm", "xp"),
        dummy("XDC1", 1, 0.3, 1, "vss"),
        unit("XMBN1", 0.3, 0.13, 1, "vss", "xmb", "xm"),
    ]


# Cross-coupled PMOS and the precharge devices, gates down onto the clock tracks
def latch_pmos():
    return [
        unit("XMBP3", 0.6, 0.13, 1, "xpb", "vdd", "xp"),
        dummy("XDD0", 0.5, 0.13, 1, "vdd"),
        unit("XMR4", 0.5, 0.13, 1, "vdd", "d2", "clk"),
        unit("XMR6", 0.5, 0.13, 1, "vdd", "xp", "rstb"),
        unit("XMR2", 0.5, 0.13, 1, "vdd", "xp", "clk"),
        unit("XM6", 1, 0.3, 1, "xp", "vdd", "xm"),
        unit("XM5", 1, 0.3, 1, "vdd", "xm", "xp"),
        unit("XMR1", 0.5, 0.13, 1, "xm", "vdd", "clk"),
        unit("XMR5", 0.5, 0.13, 1, "xm", "vdd", "rstb"),
        unit("XMR3", 0.5, 0.13, 1, "d1", "vdd", "clk"),
        dummy("XDD1", 0.5, 0.13, 1, "vdd"),
        unit("XMBP1", 0.6, 0.13, 1, "vdd", "xmb", "xm"),
    ]


# Reset inverter, second buffer stage and the set-reset latch, (name, w, l, (drain, source), gate)
LOGIC_NMOS = [
    ("XMRIN", 0.5, 0.13, ("rstb", "vss"), "rst"),
    ("XMRN3", 0.9, 0.13, ("rn2", "vss"), "rstb"),
    ("XMRN2", 0.9, 0.13, ("rn1", "rn2"), "qi"),
    ("XMRN1", 0.9, 0.13, ("qbi", "rn1"), "rb"),
    ("XMBN4", 0.5, 0.13, ("rb", "vss"), "xpb"),
    ("XMBN2", 0.5, 0.13, ("vss", "sb"), "xmb"),
    ("XMSN1", 0.6, 0.13, ("qi", "sn1"), "sb"),
    ("XMSN2", 0.6, 0.13, ("sn1", "vss"), "qbi"),
    ("XMON", 0.5, 0.13, ("q", "vss"), "qbi"),
]
LOGIC_PMOS = [
    ("XMRIP", 1.0, 0.13, ("rstb", "vdd"), "rst"),
    ("XMRP3", 0.6, 0.13, ("qbi", "vdd"), "rstb"),
    ("XMRP2", 0.6, 0.13, ("qbi", "vdd"), "qi"),
    ("XMRP1", 0.6, 0.13, ("qbi", "vdd"), "rb"),
    ("XMBP4", 1.0, 0.13, ("rb", "vdd"), "xpb"),
    ("XMBP2", 1.0, 0.13, ("vdd", "sb"), "xmb"),
    ("XMSP1", 0.6, 0.13, ("qi", "vdd"), "sb"),
    ("XMSP2", 0.6, 0.13, ("qi", "vdd"), "qbi"),
    ("XMOP", 1.0, 0.13, ("q", "vdd"), "qbi"),
]
LOGIC_LOWER = ["rstb", "rn2", "rn1", "qbi", "rb", "sb", "qi", "sn1", "q"]
LOGIC_GATES = ["rst", "rstb", "qi", "rb", "xpb", "xmb", "sb", "qbi"]
LOGIC_UPPER = ["rstb", "qbi", "rb", "sb", "qi", "q"]


def place(canvas, kind, units, y, axis=None):
    """Place units left to right on one baseline, with the gap before units[axis] (or the row) centred on x = 0."""
    widths = [outline(canvas.layout, kind, w=item.w, l=item.l, ng=item.ng)[0].width() for item in units]
    if axis is None:
        x = -(sum(widths) + SPACING * (len(units) - 1)) / 2
    else:
        x = -(sum(widths[:axis]) + SPACING * axis) + SPACING / 2
    placed = []
    for item, width in zip(units, widths):
        placed.append((item, mos(canvas, kind, x, y, item.w, item.l, item.ng)))
        x += width + SPACING
    return placed


def wire(canvas, devices, sd, gates, side, sd_layer="Metal1"):
    """Drop each strip into sd and each gate into gates, which lie on the given side; a diode's gate joins its drain."""
    for item, device in devices:
        for strip, net in zip(device.strips, item.strips):
            end = strip.bottom if side == "top" else strip.top
            sd.drop(net, strip.center().x, end, layer=sd_layer)
        pad = gate_strap(canvas, device, side)
        if item.gate in item.strips and item.gate not in ("vss", "vdd"):
            # diode: a Metal1 jog from the drain strip's end to the gate contact
            strip = device.strips[item.strips.index(item.gate)]
            end = strip.top if side == "top" else strip.bottom
            x1, x2 = sorted((strip.left, pad.center().x))
            y1, y2 = (end - 0.2, pad.top) if side == "top" else (pad.bottom, end + 0.2)
            canvas.rect("Metal1", x1, y1, x2, y2)
        else:
            gates.drop(item.gate, pad.center().x, pad.top if side == "top" else pad.bottom)


def depth(nets, guards=None):
    """Distance from a channel's first track to its last."""
    guards = guards or {}
    count = sum(3 if isinstance(entry, str) and entry in guards else 1 for entry in nets)
    return (count - 1) * Channel.PITCH


def extent(devices):
    boxes = [device.active for _, device in devices]
    return (min(box.left for box in boxes), min(box.bottom for box in boxes), max(box.right for box in boxes),
            max(box.top for box in boxes))


class Block:
    """Rows and channels inside one tie ring; the ring is drawn once every column is known."""

    def __init__(self, canvas, kind, bottom):
        self.canvas = canvas
        self.kind = kind
        self.rail = "vss" if kind == "p" else "vdd"
        self.bottom = bottom
        self.cursor = bottom + RING + RING_GAP + Channel.TRACK / 2
        self.channels = []
        self.xs = []

    def channel(self, nets, step, guards=None):
        """A channel whose lowest track is at the cursor; step -1 lists the nets from the top down."""
        height = depth(nets, guards)
        first = self.cursor if step == 1 else self.cursor + height
        channel = Channel(self.canvas, first, nets, step=step, guards=guards)
        self.channels.append(channel)
        self.cursor += height
        return channel

    def row(self, units, gap, axis=None):
        devices = place(self.canvas, "nmos" if self.kind == "p" else "pmos", units, self.cursor + gap, axis)
        left, _, right, top = extent(devices)
        self.xs += [left, right]
        self.cursor = top
        return devices

    def close(self):
        """Draw a ring centred on x = 0 around everything placed, and tie the rail's tracks and guards to both sides.

        The rail's tracks then cross every column of both halves alike.
        """
        canvas = self.canvas
        xs = self.xs + [x for channel in self.channels for xs in channel.reach.values() for x in xs]
        half = max(abs(x) for x in xs) + RING_MARGIN + RING
        top = self.cursor + Channel.TRACK / 2 + RING_GAP + RING
        self.box = (-half, self.bottom, half, top)
        self.rail_y = next(channel.tracks[self.rail] for channel in self.channels if self.rail in channel.tracks)
        for x in (-half + RING / 2, half - RING / 2):
            for channel in self.channels:
                if self.rail in channel.tracks:
                    via_at(canvas, x, channel.tracks[self.rail], "Metal1", "Metal2")
                    channel.reach[self.rail].append(x)
                for y, guard, _ in channel.guards:
                    if guard == self.rail:
                        via_at(canvas, x, y, "Metal1", "Metal2")
                        channel.guard_reach[guard].append(x)
        tap_ring(canvas, *self.box, self.kind, RING)
        for channel in self.channels:
            channel.draw()
        return self.box


def logic_origin(y):
    """Left end of the logic rows that keeps their own links right of the columns that reach them."""
    trial = Rows(Canvas(new_layout(), "trial"), 0.0, y, LOGIC_NMOS, LOGIC_PMOS, LOGIC_LOWER, LOGIC_GATES, LOGIC_UPPER)
    return max(COLUMNS.values()) + 0.7 - 1.0 - trial.right


def draw(layout):
    canvas = Canvas(layout, "comparator")

    # preamplifier pair
    pair_block = Block(canvas, "p", 0.0)
    inputs = pair_block.channel([["inp", "inn"], "vss", "bn"], -1)
    pair_devices = pair_block.row(pair(), GATE_GAP, axis=3)
    pair_block.cursor += SD_GAP
    outputs = pair_block.channel([["an", "ap"], "vss", "tail", "bn"], 1)
    wire(canvas, pair_devices, outputs, inputs, "bottom")

    # preamplifier loads
    load_block = Block(canvas, "n", pair_block.cursor + Channel.TRACK / 2 + RING_GAP + RING + BLOCK_GAP)
    load_sd = load_block.channel([["an", "ap"], "ib", "bn", "vdd"], -1)
    load_devices = load_block.row(loads(), SD_GAP)
    load_block.cursor += GATE_GAP
    load_gates = load_block.channel(["ib", "vdd"], 1)
    wire(canvas, load_devices, load_sd, load_gates, "top")

    # latch NMOS: inputs below, shared drain channel, cross-coupled pair and tail above
    nmos_block = Block(canvas, "p", load_block.cursor + Channel.TRACK / 2 + RING_GAP + RING + BLOCK_GAP)
    latch_gates = nmos_block.channel([["an", "ap"], "vss"], -1)
    input_devices = nmos_block.row(latch_inputs(), GATE_GAP)
    nmos_block.cursor += SD_GAP
    latch_sd = nmos_block.channel([["d2", "d1"], "st", "vss", "st2", ["xp", "xm"], ["xpb", "xmb"]], 1)
    upper_devices = nmos_block.row(latch_nmos(), SD_GAP)
    nmos_block.cursor += GATE_GAP
    # Each latch node's gate track lies between two rail tracks, and the two channels take xm and xp nearest
    # their rows in turn, so both nodes see the same wiring.
    nmos_clock = nmos_block.channel(["xm", "xp", "clk", "rstb", "vss"], 1, dict.fromkeys(("xm", "xp", "clk"), "vss"))
    # The input pair drops on Metal3 so that its lines cannot meet the upper row's Metal1 drops in the shared channel
    wire(canvas, input_devices, latch_sd, latch_gates, "bottom", sd_layer="Metal3")
    wire(canvas, upper_devices, latch_sd, nmos_clock, "top")

    # latch PMOS and precharge, the clock tracks between it and the NMOS half
    pmos_block = Block(canvas, "n", nmos_block.cursor + Channel.TRACK / 2 + RING_GAP + RING + BLOCK_GAP)
    pmos_clock = pmos_block.channel(["xp", "xm", "clk", "rstb", "vdd"], -1, dict.fromkeys(("xm", "xp", "clk"), "vdd"))
    pmos_devices = pmos_block.row(latch_pmos(), GATE_GAP)
    pmos_block.cursor += SD_GAP
    pmos_sd = pmos_block.channel([["xp", "xm"], ["d2", "d1"], ["xpb", "xmb"], "vdd"], 1)
    wire(canvas, pmos_devices, pmos_sd, pmos_clock, "bottom")

    # logic rows over the latch
    lower_depth = depth(LOGIC_LOWER)
    logic_y = pmos_block.cursor + Channel.TRACK / 2 + RING_GAP + RING + BLOCK_GAP + 0.6 + 1.0 + lower_depth + 0.15 + 0.9
    rows = Rows(canvas, logic_origin(logic_y), logic_y, LOGIC_NMOS, LOGIC_PMOS, LOGIC_LOWER, LOGIC_GATES,
                LOGIC_UPPER)

    # columns between the blocks
    link(canvas, COLUMNS["an"], [(outputs, "an"), (load_sd, "an"), (latch_gates, "an")])
    link(canvas, COLUMNS["ap"], [(outputs, "ap"), (load_sd, "ap"), (latch_gates, "ap")])
    # d1 and d2 rise straight from the input pair's drains, whose vias they share
    for net in ("d1", "d2"):
        strip = next(device.strips[item.strips.index(net)] for item, device in input_devices if net in item.strips)
        link(canvas, strip.center().x, [(latch_sd, net), (pmos_sd, net)])
    for net in ("xm", "xp"):
        link(canvas, COLUMNS[net], [(latch_sd, net), (nmos_clock, net), (pmos_clock, net), (pmos_sd, net)])
    for net in ("xmb", "xpb"):
        link(canvas, COLUMNS[net], [(latch_sd, net), (pmos_sd, net), (rows.gates, net)])
    link(canvas, COLUMNS["clk"], [(nmos_clock, "clk"), (pmos_clock, "clk")])
    for x in RESET_COLUMNS:
        link(canvas, x, [(nmos_clock, "rstb"), (pmos_clock, "rstb"), (rows.lower, "rstb")])
    load_left = extent(load_devices)[0]
    link(canvas, load_left - 1.0, [(load_sd, "ib"), (load_gates, "ib")])
    bias_x = extent(pair_devices)[2] + 1.0
    link(canvas, bias_x, [(inputs, "bn"), (outputs, "bn"), (load_sd, "bn")])

    # rings, then the tracks
    boxes = [block.close() for block in (pair_block, load_block, nmos_block, pmos_block)]
    rows.draw()

    # supply risers left of everything, each ring and tie joined to its riser on Metal2
    left = min(min(box[0] for box in boxes), rows.left) - 1.0
    risers = {net: left + offset for net, offset in RISERS.items()}
    reach = {net: [] for net in risers}

    def to_riser(net, x, y):
        via_at(canvas, x, y, "Metal1", "Metal2")
        run(canvas, "Metal2", y, x, risers[net], 0.4)
        via_at(canvas, risers[net], y, "Metal2", "Metal3")
        reach[net].append(y)

    for box, block in zip(boxes, (pair_block, load_block, nmos_block, pmos_block)):
        to_riser(block.rail, box[0] + RING / 2, block.rail_y)
    to_riser("vss", rows.left + 0.25, rows.tie_bottom - 0.25)
    to_riser("vdd", rows.left + 0.25, rows.tie_top + 0.25)
    for net, ys in reach.items():
        stub(canvas, "Metal3", risers[net], min(ys) - 0.3, max(ys) + 0.3, 0.6)

    # label the ports
    canvas.label("Metal3", risers["vss"], min(reach["vss"]), "vss", 0.5)
    canvas.label("Metal3", risers["vdd"], min(reach["vdd"]), "vdd", 0.5)
    for net in ("inp", "inn"):
        canvas.label("Metal2", inputs.reach[net][0], inputs.tracks[net], net, 0.28)
    canvas.label("Metal2", min(load_sd.reach["ib"]), load_sd.tracks["ib"], "ib", 0.28)
    canvas.label("Metal3", COLUMNS["clk"], pmos_clock.tracks["clk"], "clk", 0.28)
    canvas.label("Metal2", min(rows.gates.reach["rst"]), rows.gates.tracks["rst"], "rst", 0.28)
    canvas.label("Metal2", max(rows.lower.reach["q"]), rows.lower.tracks["q"], "q", 0.28)
    return canvas
