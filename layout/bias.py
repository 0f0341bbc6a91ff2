# Bias distribution

from layout.primitives import (RING, Canvas, Channel, DoubleRow, Row, appearances, chain, dummy, guard_ring, outline,
                               resistor, row_width, stack, stub, unit)

ROW_GAP = 3.0
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3

PORTS = ["vdd", "vss", "iref", "ib_int", "ib_cm", "ib_cmp", "iref_p", "iref_n", "vocm"]

# Spine columns from left to right; nets not named here follow in alphabetical order
SPINE = ["vdd", "pb_s0", "pb_s1", "pb_x", "pn_x", "iref_n", "pb_d", "vocm", "iref_p", "np_x", "iref", "nb_x",
         "nn_x", "ns0", "ns1", "ns2", "ns3", "ns4", "ns5", "ni_x", "nc_x", "nk_x", "ib_int", "ib_cm", "ib_cmp",
         "vss"]

# Long stacks XMN0 (reference), XMN1 (P unit's reference) and XMN2 (local PMOS mirror), by label
STACKS = {"A": ("XMN0", "nb_x", "ns0", "mn0"), "B": ("XMN1", "np_x", "ns1", "mn1"), "C": ("XMN2", "nn_x", "ns2", "mn2")}
# Half stacks XMN3 to XMN5 for the block bias lines
SHORTS = {"A": ("XMN3", "ni_x", "ns3", "mn3"), "B": ("XMN4", "nc_x", "ns4", "mn4"), "C": ("XMN5", "nk_x", "ns5", "mn5")}


def node(stacks, label, index, segments):
    _, drain, source, prefix = stacks[label]
    if index == 0:
        return drain
    if index == segments:
        return source
    return f"{prefix}_{index}"


def segment_row(stacks, pattern, first, width, ng, segments):
    """Segments first and first + 1 of each stack in the order of a pattern such as ABCCBA, dummies at the ends.

    Each label's first appearance takes segment first, its second the next one.
    """
    seen = {}
    tag = f"XD{stacks['A'][0]}_{first}"
    units = [dummy(f"{tag}_0", width / ng, 10, 1, "vss")]
    for label in pattern:
        index = first + seen.get(label, 0)
        seen[label] = seen.get(label, 0) + 1
        name = f"{stacks[label][0]}_{index}"
        units.append(unit(name, width, 10, ng, node(stacks, label, index - 1, segments),
                          node(stacks, label, index, segments), "nb_x"))
    units.append(dummy(f"{tag}_1", width / ng, 10, 1, "vss"))
    return units


# Long stacks: 38/10 segments in four fingers, two segments of each stack in every row. The order turns by one
# place from row to row, so every stack takes the outer, middle and inner places.
def source_stacks():
    return segment_row(STACKS, "ABCCBA", 7, 38, 4, 8), segment_row(STACKS, "BCAACB", 5, 38, 4, 8)


def drain_stacks():
    return segment_row(STACKS, "CABBAC", 3, 38, 4, 8), segment_row(STACKS, "ABCCBA", 1, 38, 4, 8)


# Half stacks: 19/10 segments in two fingers, segment by segment ABC CBA twice
def short_stacks():
    return segment_row(SHORTS, "ABCCBA", 1, 19, 2, 4)[:-1] + segment_row(SHORTS, "ABCCBA", 3, 19, 2, 4)[1:]


# NMOS cascodes: each pair of 16/10 halves as one chain run twice, so the halves share the middle strip.
# The PMOS cascodes and vocm diodes follow in the same row, under the PMOS pair.
def cascodes():
    pairs = {"A": ("XMNC0", "iref", "mnc0_m", "nb_x"),
             "B": ("XMNC1", "iref_p", "mnc1_m", "np_x"),
             "C": ("XMNC2", "pb_d", "mnc2_m", "nn_x")}
    chains = [chain(name, 8, 10, [drain, middle, source], "iref", passes=2)
              for name, drain, middle, source in (pairs[label] for label in "BAC")]
    lines = [unit("XMNC3", 4, 5, 1, "ib_int", "ni_x", "iref"),
             unit("XMNC4", 4, 5, 1, "ib_cm", "nc_x", "iref"),
             unit("XMNC5", 4, 5, 1, "ib_cmp", "nk_x", "iref")]
    return ([dummy("XDC0", 8, 10, 1, "vss")] + lines[:1] + chains + lines[1:]
            + [dummy("XDC1", 8, 10, 1, "vss")] + wells())


# PMOS pair: XMP0 (A) and XMP1 (B) in 18/10 units of two fingers, ABBA in both rows, the upper one mirrored
def pmos_pair():
    sides = {"A": ("XMP0", "pb_s0", "pb_x"), "B": ("XMP1", "pb_s1", "pn_x")}
    count = {"A": 0, "B": 0}

    def row(pattern, tag):
        units = [dummy(f"XDP{tag}0", 9, 10, 1, "vdd")]
        for label in pattern:
            name, source, drain = sides[label]
            units.append(unit(f"{name}_{count[label]}", 18, 10, 2, source, drain, "pb_x"))
            count[label] += 1
        return units + [dummy(f"XDP{tag}1", 9, 10, 1, "vdd")]

    return row("ABBAABBAAB", "L"), row("BAABBAABBA", "U")


def in_well(item, well):
    item.own_well = well
    item.kind = "pmos"
    return item


# PMOS cascodes, bulk on source, then the four vocm diodes, each in its own well with its bulk on its source
def wells():
    return [in_well(unit("XMPC0", 100, 1, 10, "pb_x", "pb_d", "pb_d"), "pb_x"),
            in_well(unit("XMPC1", 100, 1, 10, "pn_x", "iref_n", "pb_d"), "pn_x"),
            in_well(unit("XMV1", 1, 10, 1, "vdd", "vm1", "vm1"), "vdd"),
            in_well(unit("XMV2", 1, 10, 1, "vm1", "vocm", "vocm"), "vm1"),
            in_well(unit("XMV3", 1, 10, 1, "vocm", "vm3", "vm3"), "vocm"),
            in_well(unit("XMV4", 1, 10, 1, "vm3", "vss", "vss"), "vm3")]


# Degeneration resistors, (name, bends, left head's net, right head's net). XRN0 to XRN2 are split into halves of ten
# segments in series and stand ABC CBA. XRP0 and XRP1 are split into halves of twenty and stand ABBA.
RESISTORS = [
    ("XRP0a", 19, "vdd", "rp0_m"), ("XRP1a", 19, "vdd", "rp1_m"),
    ("XRN3", 19, "ns3", "vss"),
    ("XRN0a", 9, "ns0", "rn0_m"), ("XRN1a", 9, "ns1", "rn1_m"), ("XRN2a", 9, "ns2", "rn2_m"),
    ("XRN2b", 9, "rn2_m", "vss"), ("XRN1b", 9, "rn1_m", "vss"), ("XRN0b", 9, "rn0_m", "vss"),
    ("XRN4", 19, "ns4", "vss"), ("XRN5", 19, "ns5", "vss"),
    ("XRP1b", 19, "rp1_m", "pb_s1"), ("XRP0b", 19, "rp0_m", "pb_s0"),
]
RESISTOR_SPACING = 1.5


class ResistorRow:
    """rppd PCells side by side in one orientation, both heads down into a channel, in a substrate guard ring."""

    def __init__(self, canvas, items, y, order):
        self.canvas = canvas
        self.items = items
        self.y = y
        self.order = order
        self.rail = "vss"
        self.bodies = [outline(canvas.layout, "rppd", w=0.5, l=48, b=bends)[0] for _, bends, _, _ in items]

    def nets(self):
        found = list(self.order)
        for _, _, lower, upper in self.items:
            found += [net for net in (lower, upper) if net not in found]
        return found + ([self.rail] if self.rail not in found else [])

    def depth(self):
        return RING + 1.0 + 1.0 + Channel.PITCH * (len(self.nets()) - 1) + 0.15

    def width(self):
        return sum(body.width() for body in self.bodies) + RESISTOR_SPACING * (len(self.bodies) - 1)

    def place(self):
        x = -self.width() / 2
        self.heads = []
        for (name, bends, lower, upper), body in zip(self.items, self.bodies):
            heads, box = resistor(self.canvas, x - body.left, self.y - body.bottom, 0.5, 48, bends)
            self.heads.append((heads, (lower, upper)))
            x += body.width() + RESISTOR_SPACING
        self.left = -self.width() / 2
        self.right = self.width() / 2
        self.top = self.y + max(body.height() for body in self.bodies)

    def wire(self):
        self.sd = Channel(self.canvas, self.y - 1.0, self.nets(), step=-1)
        for heads, nets in self.heads:
            for head, net in zip(heads, nets):
                self.sd.drop(net, head.center().x, head.bottom)
        guard_ring(self, self.sd.span()[0], self.top)

    def channels(self):
        return [self.sd]


# Levels from the bottom, each centred on the spine
LEVELS = [
    ("resistors", None, None),
    ("short_stacks", "nmos", short_stacks),
    ("source_stacks", "nmos", source_stacks),
    ("drain_stacks", "nmos", drain_stacks),
    ("cascodes", "nmos", cascodes),
    ("pmos_pair", "pmos", pmos_pair),
]


def level(canvas, kind, build):
    if build is None:
        return ResistorRow(canvas, RESISTORS, 0.0, [])
    units = build()
    if isinstance(units, tuple):
        return DoubleRow(canvas, kind, units[0], units[1], 0.0, [])
    return Row(canvas, kind, units, 0.0, [], x=-row_width(canvas.layout, kind, units) / 2)


def draw(layout):
    canvas = Canvas(layout, "bias")

    # levels from the bottom, each placed once the one below is wired
    rows = stack({name: level(canvas, kind, build) for name, kind, build in LEVELS}, ROW_GAP)

    # spine columns for ports and for nets found in more than one channel
    net_channels = appearances(rows)
    wanted = set(PORTS) | {net for net, channels in net_channels.items() if len(channels) > 1}
    columns = [net for net in SPINE if net in wanted] + sorted(wanted - set(SPINE))
    spine_x = {net: round((index - (len(columns) - 1) / 2) * SPINE_PITCH, 3) for index, net in enumerate(columns)}

    # tap every channel onto its nets' columns
    spine_ys = {net: [] for net in spine_x}
    for net in spine_x:
        for channel in net_channels.get(net, []):
            channel.tap(net, spine_x[net])
            spine_ys[net].append(channel.tracks[net])

    # draw the tracks and the columns
    for row in rows.values():
        for channel in row.channels():
            channel.draw()
    for net, ys in spine_ys.items():
        stub(canvas, "Metal3", spine_x[net], min(ys) - 0.3, max(ys) + 0.3, SPINE_WIDTH)

    # ports on the columns
    for net in PORTS:
        canvas.label("Metal3", spine_x[net], max(spine_ys[net]), net, 0.28)
    return canvas
