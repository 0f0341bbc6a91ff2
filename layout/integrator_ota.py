# Integrator OTA

from layout.primitives import (Canvas, DoubleRow, Row, Unit, appearances, arrange, centroid, chain, dummy, interleave,
                               mim, row_width, run, stack, stub, unit, via, via_at)

ROW_GAP = 3.0
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3
LEAD = 2.0

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vocm", "vcms", "ib", "cmfb_out", "load_gate",
         "boostn_out", "boostn_gate", "boostp_out", "boostp_gate"]

# Spine columns from left to right: the n half's nets left of the shared ones, the p half's mirrored right
SPINE_LEFT = ["boostn_gate", "boostn_out", "dbn", "btn", "outn", "foldn", "inp"]
SPINE_MIDDLE = ["vdd", "vfg", "vfref", "tail", "ib", "vbpc", "vcms", "vocm", "cmref", "cmtail", "cmfb_out",
                "load_gate", "vss"]
SPINE_RIGHT = ["inn", "foldp", "outp", "btp", "dbp", "boostp_out", "boostp_gate"]

# The sense node is shielded by vss wherever it runs beside other wiring
GUARDS = {"vcms": "vss"}


# CMFB tail: XMNT1 to XMNT4 as two chains of 2/2 segments, each run five times back and forth
def cmfb_tail():
    nodes = ["cmtail", "cmt1", "cmt2", "cmt3", "vss"]
    return [chain("XMNT_0", 2, 2, nodes, "vfg", passes=5)], [chain("XMNT_1", 2, 2, nodes, "vfg", passes=5)]


# Sink bias, boost loads and the CMFB pair, whose halves (0.5/1 each) stand in common centroid under the
# spine between the sense capacitors. XMNF2's 15 fingers are split 7 and 8 to keep the pair on the spine.
def bias():
    return [
        unit("XMNF2_0", 70, 1, 7, "vfref", "vfg", "vfg"),
        unit("XMBL1", 1, 2, 1, "boostn_out", "vss", "dbn"),
        unit("XMBD1", 1, 2, 1, "dbn", "vss", "dbn"),
        unit("XMNF1", 2, 2, 1, "vfref", "vss", "vfg"),
        unit("XMNR_0", 0.5, 1, 1, "cmfb_out", "cmtail", "vocm"),
        unit("XMNA_0", 0.5, 1, 1, "cmref", "cmtail", "vcms"),
        unit("XMNA_1", 0.5, 1, 1, "cmref", "cmtail", "vcms"),
        unit("XMNR_1", 0.5, 1, 1, "cmfb_out", "cmtail", "vocm"),
        unit("XMNM", 1, 2, 1, "vbpc", "vss", "vfg"),
        unit("XMBD2", 1, 2, 1, "dbp", "vss", "dbp"),
        unit("XMBL2", 1, 2, 1, "boostp_out", "vss", "dbp"),
        unit("XMNF2_1", 80, 1, 8, "vfref", "vfg", "vfg"),
    ]


def pseudo_resistors():
    """Back-to-back pairs, each in its own well tied to the pair's middle node.

    The n side runs from outn to vcms and the p side back from vcms to outp, so both vcms ends meet in
    the middle of the row.
    """
    units = []
    for side, output in (("n", "outn"), ("p", "outp")):
        nodes = [output] + [f"pr{side}{index}" for index in range(1, 8)] + ["vcms"]
        side_units = []
        for pair in range(4):
            strips = nodes[2 * pair:2 * pair + 3]
            side_units.append(Unit(f"XMR{side.upper()}{2 * pair + 1}", 24, 0.5, 2,
                                   strips if side == "n" else strips[::-1], strips[1], own_well=strips[1]))
        units += side_units if side == "n" else side_units[::-1]
    return units


PSEUDO_ORDER = (["outn"] + [f"prn{index}" for index in range(1, 8)] + ["outp"]
                + [f"prp{index}" for index in range(1, 8)] + ["vcms"])


# Folding sinks: 5 units of 5 x 2/2 per side, ABBAABBAAB folded over two rows, and the NMOS cascodes as
# 2/1 halves in a cross quad, with a dummy finger at each row end
def sinks_and_cascodes():
    side_a = [unit(f"XMNS1_{index}", 10, 2, 5, "vss", "foldn", "vfg") for index in range(5)]
    side_b = [unit(f"XMNS2_{index}", 10, 2, 5, "vss", "foldp", "vfg") for index in range(5)]
    order = "ABBAABBAAB"
    sinks = interleave(order, side_a, side_b)
    quad = centroid({"a": 2, "b": 2}, 2)
    cascodes = {"a": [unit(f"XMNC1_{index}", 2, 1, 1, "outn", "foldn", "boostn_gate") for index in range(2)],
                "b": [unit(f"XMNC2_{index}", 2, 1, 1, "outp", "foldp", "boostp_gate") for index in range(2)]}
    count = iter(range(4))
    cascodes["D"] = lambda: dummy(f"XDN{next(count)}", 2, 2, 1, "vss")
    lower = arrange("D", cascodes) + sinks[:5] + arrange(quad[0] + ["D"], cascodes)
    upper = arrange("D", cascodes) + sinks[5:][::-1] + arrange(quad[1] + ["D"], cascodes)
    return lower, upper


# Input pair: 8 units of 2 x 10/1 per side, ABBA, dummy fingers at the ends
def input_pair():
    side_a = [unit(f"XMP1_{index}", 20, 1, 2, "tail", "foldn", "inp") for index in range(8)]
    side_b = [unit(f"XMP2_{index}", 20, 1, 2, "tail", "foldp", "inn") for index in range(8)]
    middle = interleave("ABBAABBAABBAABBA", side_a, side_b)
    return [dummy("XDP1", 10, 1, 1, "vdd")] + middle + [dummy("XDP2", 10, 1, 1, "vdd")]


# Boost amplifiers over the input pair, each pair in common centroid with 2/1 halves
def boost():
    return [
        unit("XMBT1", 2, 2, 1, "btn", "vdd", "ib"),
        unit("XMBA1_0", 2, 1, 1, "boostn_out", "btn", "foldn"),
        unit("XMBR1_0", 2, 1, 1, "dbn", "btn", "vfref"),
        unit("XMBR1_1", 2, 1, 1, "dbn", "btn", "vfref"),
        unit("XMBA1_1", 2, 1, 1, "boostn_out", "btn", "foldn"),
        unit("XMBA2_0", 2, 1, 1, "boostp_out", "btp", "foldp"),
        unit("XMBR2_0", 2, 1, 1, "dbp", "btp", "vfref"),
        unit("XMBR2_1", 2, 1, 1, "dbp", "btp", "vfref"),
        unit("XMBA2_1", 2, 1, 1, "boostp_out", "btp", "foldp"),
        unit("XMBT2", 2, 2, 1, "btp", "vdd", "ib"),
    ]


# Pair tail: 44 fingers of 2/2 in two halves
def pair_tail():
    return [unit("XMPT_0", 44, 2, 22, "vdd", "tail", "ib")], [unit("XMPT_1", 44, 2, 22, "vdd", "tail", "ib")]


# PMOS loads: the cascodes' 4/1 halves (a, b) around the sources' single 2/2 fingers (A, B), in
# a b A B B D A A B b a, so that all four groups share the centre finger as their centroid
def loads():
    groups = {"A": [unit(f"XMPS1_{index}", 2, 2, 1, "topn", "vdd", "load_gate") for index in range(3)],
              "B": [unit(f"XMPS2_{index}", 2, 2, 1, "topp", "vdd", "load_gate") for index in range(3)],
              "a": [unit(f"XMPC1_{index}", 4, 1, 1, "outn", "topn", "vbpc") for index in range(2)],
              "b": [unit(f"XMPC2_{index}", 4, 1, 1, "outp", "topp", "vbpc") for index in range(2)]}
    count = iter(range(3))
    groups["D"] = lambda: dummy(f"XDL{next(count)}", 2, 2, 1, "vdd")
    return ([unit("XMPB", 2, 2, 1, "ib", "vdd", "ib"),
             unit("XMPN", 2, 2, 1, "vfg", "vdd", "ib"),
             unit("XMPCB", 0.3, 6, 1, "vbpc", "vdd", "vbpc")]
            + arrange("DabABBDAABbaD", groups)
            + [unit("XMPA", 1.5, 2, 1, "cmref", "vdd", "cmref"),
               unit("XMPXA", 0.75, 2, 1, "cmref", "vdd", "cmfb_out"),
               unit("XMPXR", 0.75, 2, 1, "cmfb_out", "vdd", "cmref"),
               unit("XMPR", 1.5, 2, 1, "cmfb_out", "vdd", "cmfb_out")])


# Levels from the bottom, each centred on the spine. Source and drain tracks named here come first, in this
# order, so that a quiet track runs between the two fold nodes and vcms runs outermost.
LEVELS = [
    ("cmfb_tail", "nmos", cmfb_tail, []),
    ("bias", "nmos", bias, []),
    ("pseudo_resistors", "pmos", pseudo_resistors, PSEUDO_ORDER),
    ("sinks", "nmos", sinks_and_cascodes, ["foldn", "vss", "foldp"]),
    ("input_pair", "pmos", input_pair, ["foldn", "tail", "foldp"]),
    ("boost", "pmos", boost, []),
    ("pair_tail", "pmos", pair_tail, []),
    ("loads", "pmos", loads, []),
]

# Capacitors over the rows beside the spine, (name, side, size, top plate net, bottom plate net, levels below)
CAPACITORS = [
    ("XCSN", -1, 18.26, "outn", "vcms", ("bias", "pseudo_resistors")),
    ("XCSP", 1, 18.26, "outp", "vcms", ("bias", "pseudo_resistors")),
    ("XCBN", -1, 8.16, "boostn_out", "vss", ("boost", "pair_tail")),
    ("XCBP", 1, 8.16, "boostp_out", "vss", ("boost", "pair_tail")),
]


def level(canvas, kind, build, order):
    units = build()
    if isinstance(units, tuple):
        return DoubleRow(canvas, kind, units[0], units[1], 0.0, order, GUARDS)
    return Row(canvas, kind, units, 0.0, order, GUARDS, x=-row_width(canvas.layout, kind, units) / 2)


def capacitor(canvas, side, size, middle, edge, spine_x, shield_x):
    """A MIM whose plate edge nearest the spine is at edge, with both leads out toward the spine on Metal4.

    Returns the Metal4 runs' heights, top plate first, and the shield's if one is drawn.
    """
    x = edge - size if side < 0 else edge
    _, bottom, top = mim(canvas, x, middle - size / 2, size, size)
    inner = bottom.right if side < 0 else bottom.left
    out = -side
    top_y = middle + size / 4
    bottom_y = middle - size / 4

    # top plate out on TopMetal1, down to Metal4 clear of the bottom plate
    plate = top.right if side < 0 else top.left
    canvas.rect("TopMetal1", plate - out, top_y - LEAD / 2, inner + out * 5.0, top_y + LEAD / 2)
    via(canvas, inner + out * 3.0, top_y - LEAD / 2, inner + out * 5.0, top_y + LEAD / 2, "Metal4", "TopMetal1")
    run(canvas, "Metal4", top_y, inner + out * 4.0, spine_x[0], 0.6)

    # bottom plate out on Metal5, down to Metal4
    canvas.rect("Metal5", inner - out, bottom_y - LEAD / 2, inner + out * 3.0, bottom_y + LEAD / 2)
    via(canvas, inner + out * 1.0, bottom_y - LEAD / 2, inner + out * 3.0, bottom_y + LEAD / 2, "Metal4", "Metal5")
    run(canvas, "Metal4", bottom_y, inner + out * 2.0, spine_x[1], 0.6)
    if shield_x is None:
        return top_y, bottom_y, None

    # a vss plane on Metal4 under the bottom plate keeps the rows' wiring off the sense node
    canvas.rect("Metal4", bottom.left - 0.5, bottom.bottom - 0.5, bottom.right + 0.5, bottom.top + 0.5)
    shield_y = bottom.bottom + 0.5
    run(canvas, "Metal4", shield_y, inner, shield_x, 0.6)
    return top_y, bottom_y, shield_y


def draw(layout):
    canvas = Canvas(layout, "integrator_ota")

    # levels from the bottom, each placed once the one below is wired
    rows = stack({name: level(canvas, kind, build, order) for name, kind, build, order in LEVELS}, ROW_GAP)

    # spine columns for ports, capacitor nets and nets found in more than one channel
    net_channels = appearances(rows)
    wanted = set(PORTS) | {net for cap in CAPACITORS for net in cap[3:5]}
    wanted |= {net for net, channels in net_channels.items() if len(channels) > 1}
    known = SPINE_LEFT + SPINE_MIDDLE + SPINE_RIGHT
    middle = SPINE_MIDDLE + sorted(wanted - set(known))
    columns = []
    for net in SPINE_LEFT + middle + SPINE_RIGHT:
        if net in wanted:
            columns += [(GUARDS[net], True), (net, False), (GUARDS[net], True)] if net in GUARDS else [(net, False)]
    spine_x = {}
    guard_x = []
    for index, (net, guard) in enumerate(columns):
        x = round((index - (len(columns) - 1) / 2) * SPINE_PITCH, 3)
        if guard:
            guard_x.append(x)
        else:
            spine_x[net] = x
    spine_edge = max(spine_x.values()) + 2.0

    # tap every channel onto its nets' columns
    spine_ys = {net: [] for net in spine_x}
    for net in spine_x:
        for channel in net_channels.get(net, []):
            channel.tap(net, spine_x[net])
            if net in channel.tracks:
                spine_ys[net].append(channel.tracks[net])
            spine_ys[net] += [y for y, guard, _ in channel.guards if guard == net]

    # capacitors over the rows on both sides of the spine
    for name, side, size, top_net, bottom_net, below in CAPACITORS:
        low = min(rows[level_name].ring[1] for level_name in below)
        high = max(rows[level_name].ring[3] for level_name in below)
        shield = spine_x["vss"] if bottom_net in GUARDS else None
        top_y, bottom_y, shield_y = capacitor(canvas, side, size, (low + high) / 2, side * (spine_edge + 6.0),
                                              (spine_x[top_net], spine_x[bottom_net]), shield)
        for net, y in ((top_net, top_y), (bottom_net, bottom_y), ("vss", shield_y)):
            if y is not None:
                via_at(canvas, spine_x[net], y, "Metal3", "Metal4")
                spine_ys[net].append(y)

    # guard columns beside vcms, tied to every vss track they cross
    low, high = min(spine_ys["vcms"]) - 1.0, max(spine_ys["vcms"]) + 1.0
    for x in guard_x:
        ys = []
        for row in rows.values():
            for channel in row.channels():
                found = [channel.tracks["vss"]] if "vss" in channel.tracks else []
                found += [y for y, guard, _ in channel.guards if guard == "vss"]
                if any(low <= y <= high for y in found):
                    channel.tap("vss", x)
                    ys += found
        stub(canvas, "Metal3", x, min(ys + [low]) - 0.3, max(ys + [high]) + 0.3, SPINE_WIDTH)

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
