# Input common-mode loop core

from layout.primitives import (Canvas, DoubleRow, Row, Unit, appearances, arrange, centroid, chain, dummy, mim,
                               row_width, run, stack, stub, unit, via, via_at)

ROW_GAP = 3.0
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3
LEAD = 2.0
MILLER = 72.5

PORTS = ["vdd", "vss", "inp", "inn", "vcm", "ib", "amp", "gate"]

# Spine columns from left to right; nets not named here follow in the middle
SPINE = ["vdd", "ib", "ib2", "nb5", "vbpc", "inp", "src_p", "snk_p", "vbn", "gate", "amp", "mid", "n1", "y",
         "tail_a", "vcm", "tail_b", "vrz", "rep", "n5d", "vbnc", "snk_n", "src_n", "inn", "vss"]

# Segment width of each output sink chain
SINK_WIDTH = {"XMNO_P": 7.2, "XMNO_N": 7.2}


def halves(name, width, length, segments, drain, source, gate):
    """A chain split into two abutted halves joined at a middle node."""
    middle = f"{name.lower()}_mid"
    inner = [None] * (segments // 2 - 1)
    return [chain(f"{name}_0", width, length, [drain] + inner + [middle], gate),
            chain(f"{name}_1", width, length, [middle] + inner + [source], gate)]


def quad(groups):
    """Lower and upper rows of a two-by-two common centroid, dummies at both row ends."""
    grid = centroid({"a": 2, "b": 2}, 2, ring=True)
    units = arrange(grid[1] + grid[2], groups)
    return units[:len(grid[1])], units[len(grid[1]):]


# Output sinks: XMNO_P (a) and XMNO_N (b), each two halves of 7 x 7.2/10 in a cross quad
def sinks():
    count = iter(range(4))
    groups = {"a": halves("XMNO_P", SINK_WIDTH["XMNO_P"], 10, 14, "snk_p", "vss", "vbn"),
              "b": halves("XMNO_N", SINK_WIDTH["XMNO_N"], 10, 14, "snk_n", "vss", "vbn"),
              "D": lambda: dummy(f"XDNO{next(count)}", 7.2, 10, 1, "vss")}
    return quad(groups)


# Output sources: XMPO_P (a) and XMPO_N (b), each two halves of 4 x 16/8 in a cross quad
def sources():
    count = iter(range(4))
    groups = {"a": halves("XMPO_P", 16, 8, 8, "src_p", "vdd", "gate"),
              "b": halves("XMPO_N", 16, 8, 8, "src_n", "vdd", "gate"),
              "D": lambda: dummy(f"XDPO{next(count)}", 16, 8, 1, "vdd")}
    return quad(groups)


# Sink bias diode chain, output cascodes and the zero resistor's bias replica
def sink_bias():
    return [
        unit("XMNC_P", 4, 1, 1, "inp", "snk_p", "vbnc"),
        unit("XMNR1", 0.4, 10, 1, "rep", "vss", "rep"),
        chain("XMNB1", 3.6, 10, ["vbn"] + [None] * 13 + ["vss"], "vbn"),
        unit("XMNR2", 1, 10, 1, "vrz", "rep", "vrz"),
        unit("XMNC_N", 4, 1, 1, "inn", "snk_n", "vbnc"),
    ]


# First-stage load, second-stage sink and the 50 nA mirror
def second_stage():
    return [
        unit("XMNB5", 2, 8, 1, "nb5", "vss", "nb5"),
        unit("XMN3", 1.2, 2, 1, "y", "vss", "y"),
        unit("XMN5", 5.2, 10, 13, "n5d", "vss", "n1"),
        unit("XMN4", 1.2, 2, 1, "n1", "vss", "y"),
        unit("XMNC5", 8, 1, 1, "amp", "n5d", "vbnc"),
        unit("XMNB6", 2, 8, 1, "ib2", "vss", "nb5"),
    ]


# Zero resistor and the cascode bias diodes
def zero_resistor():
    return [
        chain("XMNB2", 0.3, 10, ["vbnc"] + [None] * 5 + ["vss"], "vbnc"),
        chain("XMNRZ", 0.5, 10, ["n1"] + [None] * 6 + ["mid"], "vrz"),
        chain("XMNB3", 0.3, 10, ["vbpc"] + [None] * 5 + ["vss"], "vbnc"),
    ]


# Input pairs as 4/2 halves, each pair in a well on its tail: A1 A2 | B1 B2 B2 B1 | A2 A1, so that all four
# devices share one centroid, with a dummy at each end
def input_pairs():
    def half(name, drain, gate, tail):
        return Unit(name, 4, 2, 1, [drain, tail], gate, well=tail)

    def spare(name):
        return Unit(name, 4, 2, 1, ["tail_a", "tail_a"], "tail_a", well="tail_a")

    a1 = [half(f"XMA1_{index}", "n1", "inp", "tail_a") for index in range(2)]
    a2 = [half(f"XMA2_{index}", "y", "vcm", "tail_a") for index in range(2)]
    b1 = [half(f"XMB1_{index}", "n1", "inn", "tail_b") for index in range(2)]
    b2 = [half(f"XMB2_{index}", "y", "vcm", "tail_b") for index in range(2)]
    return ([spare("XDA0"), a1[0], a2[0]] + [b1[0], b2[0], b2[1], b1[1]] + [a2[1], a1[1], spare("XDA1")])


# PMOS bias, tails, second stage and output cascodes
def pmos_bias():
    return [
        unit("XMPC_P", 8, 1, 1, "inp", "src_p", "vbpc"),
        unit("XMPB1", 1, 8, 1, "vbn", "vdd", "ib"),
        unit("XMPB2", 1.4, 8, 1, "vbnc", "vdd", "ib"),
        chain("XMPB3", 0.5, 10, ["vbpc", None, "vdd"], "vbpc"),
        unit("XMPTA", 3, 8, 1, "tail_a", "vdd", "ib"),
        unit("XMPB0", 4, 8, 1, "ib", "vdd", "ib"),
        unit("XMPTB", 3, 8, 1, "tail_b", "vdd", "ib"),
        unit("XMP6", 16, 8, 1, "amp", "vdd", "ib2"),
        unit("XMPB6", 2.8, 8, 1, "ib2", "vdd", "ib2"),
        unit("XMPB4", 1, 8, 1, "vrz", "vdd", "ib2"),
        unit("XMPB5", 2, 8, 1, "nb5", "vdd", "ib"),
        unit("XMPC_N", 8, 1, 1, "inn", "src_n", "vbpc"),
    ]


# Levels from the bottom, (name, kind, units, dummy rows along the array's edges as finger width and length)
LEVELS = [
    ("sinks", "nmos", sinks, (2, 10)),
    ("sink_bias", "nmos", sink_bias, None),
    ("second_stage", "nmos", second_stage, None),
    ("zero_resistor", "nmos", zero_resistor, None),
    ("input_pairs", "pmos", input_pairs, None),
    ("pmos_bias", "pmos", pmos_bias, None),
    ("sources", "pmos", sources, (2, 8)),
]

# Miller plates over the middle levels, one each side of the spine, (name, side, top plate net, bottom plate net)
CAPACITORS = [
    ("XCC1", -1, "mid", "amp"),
    ("XCC2", 1, "mid", "amp"),
]
CAPACITOR_LEVELS = ("second_stage", "pmos_bias")


def level(canvas, kind, build, border):
    units = build()
    if isinstance(units, tuple):
        return DoubleRow(canvas, kind, units[0], units[1], 0.0, [], border=border, ties=kind == "pmos")
    return Row(canvas, kind, units, 0.0, [], x=-row_width(canvas.layout, kind, units) / 2)


def capacitor(canvas, side, middle, edge, spine_x, offset):
    """A Miller plate whose edge nearest the spine is at edge, both leads out toward the spine on Metal4.

    Returns the heights of the Metal4 runs, top plate first.
    """
    x = edge - MILLER if side < 0 else edge
    _, bottom, top = mim(canvas, x, middle - MILLER / 2, MILLER, MILLER)
    inner = bottom.right if side < 0 else bottom.left
    out = -side
    top_y = middle + MILLER / 4 + offset
    bottom_y = middle - MILLER / 4 + offset

    # top plate out on TopMetal1, down to Metal4 clear of the bottom plate
    plate = top.right if side < 0 else top.left
    canvas.rect("TopMetal1", plate - out, top_y - LEAD / 2, inner + out * 5.0, top_y + LEAD / 2)
    via(canvas, inner + out * 3.0, top_y - LEAD / 2, inner + out * 5.0, top_y + LEAD / 2, "Metal4", "TopMetal1")
    run(canvas, "Metal4", top_y, inner + out * 4.0, spine_x[0], 0.6)

    # bottom plate out on Metal5, down to Metal4
    canvas.rect("Metal5", inner - out, bottom_y - LEAD / 2, inner + out * 3.0, bottom_y + LEAD / 2)
    via(canvas, inner + out * 1.0, bottom_y - LEAD / 2, inner + out * 3.0, bottom_y + LEAD / 2, "Metal4", "Metal5")
    run(canvas, "Metal4", bottom_y, inner + out * 2.0, spine_x[1], 0.6)
    return top_y, bottom_y


def draw(layout):
    canvas = Canvas(layout, "cmloop_core")

    # levels from the bottom, each placed once the one below is wired
    rows = stack({name: level(canvas, kind, build, border) for name, kind, build, border in LEVELS}, ROW_GAP)

    # spine columns for ports, capacitor nets and nets found in more than one channel
    net_channels = appearances(rows)
    wanted = set(PORTS) | {net for cap in CAPACITORS for net in cap[2:4]}
    wanted |= {net for net, channels in net_channels.items() if len(channels) > 1}
    middle = SPINE.index("gate")
    order = SPINE[:middle] + sorted(wanted - set(SPINE)) + SPINE[middle:]
    columns = [net for net in order if net in wanted]
    spine_x = {net: round((index - (len(columns) - 1) / 2) * SPINE_PITCH, 3) for index, net in enumerate(columns)}
    spine_edge = max(spine_x.values()) + 2.0

    # tap every channel onto its nets' columns
    spine_ys = {net: [] for net in spine_x}
    for net in spine_x:
        for channel in net_channels.get(net, []):
            channel.tap(net, spine_x[net])
            spine_ys[net].append(channel.tracks[net])

    # Miller plates over the middle levels, the right one's leads shifted so that no Metal4 run crosses another
    low = min(rows[name].ring[1] for name in CAPACITOR_LEVELS)
    high = max(rows[name].ring[3] for name in CAPACITOR_LEVELS)
    for index, (name, side, top_net, bottom_net) in enumerate(CAPACITORS):
        ys = capacitor(canvas, side, (low + high) / 2, side * (spine_edge + 6.0),
                       (spine_x[top_net], spine_x[bottom_net]), 3.0 * index)
        for net, y in zip((top_net, bottom_net), ys):
            via_at(canvas, spine_x[net], y, "Metal3", "Metal4")
            spine_ys[net].append(y)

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
