# Integrator OTA

from layout.primitives import (Canvas, Row, Unit, arrange, centroid, chain, dummy, interleave, mim, run, stub, unit, via,
                               via_at)
ROW_GAP = 3.0
BUS_PITCH = 1.5
BUS_WIDTH = 0.3
CAP_GAP = 8.0
SENSE = 18.26

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vocm", "vcms", "ib", "cmfb_out", "load_gate",
         "boostn_out", "boostn_gate", "boostp_out", "boostp_gate"]


# Input pair: 8 units of 2 x 10/1 per side on two rows in common centroid, a dummy finger at each end
PAIR_GRID = centroid({"A": 8, "B": 8}, 8)


def input_pair(row):
    side_a = [unit(f"XMP1_{row}_{index}", 20, 1, 2, "tail", "foldn", "inp") for index in range(4)]
    side_b = [unit(f"XMP2_{row}_{index}", 20, 1, 2, "tail", "foldp", "inn") for index in range(4)]
    middle = interleave(PAIR_GRID[row], side_a, side_b)
    return [dummy(f"XDP{row}_0", 10, 1, 1, "vdd")] + middle + [dummy(f"XDP{row}_1", 10, 1, 1, "vdd")]


# Folding sinks: 5 units of 5 x 2/2 per side in ABBAABBAAB, then the NMOS cascodes as 2/1 halves in ABBA,
# single dummy fingers at the ends and between the groups
def sinks_and_cascodes():
    side_a = [unit(f"XMNS1_{index}", 10, 2, 5, "vss", "foldn", "vfg") for index in range(5)]
    side_b = [unit(f"XMNS2_{index}", 10, 2, 5, "vss", "foldp", "vfg") for index in range(5)]
    cascode_a = [unit(f"XMNC1_{index}", 2, 1, 1, "outn", "foldn", "boostn_gate") for index in range(2)]
    cascode_b = [unit(f"XMNC2_{index}", 2, 1, 1, "outp", "foldp", "boostp_gate") for index in range(2)]
    sink_dummy = lambda index: dummy(f"XDN{index}", 2, 2, 1, "vss")
    return ([sink_dummy(1)] + interleave("ABBAABBAAB", side_a, side_b) + [sink_dummy(2)]
            + interleave("ABBA", cascode_a, cascode_b) + [sink_dummy(3)])


def nmos_bias():
    return [
        unit("XMNF2", 150, 1, 15, "vfref", "vfg", "vfg"),
        unit("XMNF1", 2, 2, 1, "vfref", "vss", "vfg"),
        unit("XMNM", 1, 2, 1, "vbpc", "vss", "vfg"),
        unit("XMBL1", 1, 2, 1, "boostn_out", "vss", "dbn"),
        unit("XMBD1", 1, 2, 1, "dbn", "vss", "dbn"),
        unit("XMBL2", 1, 2, 1, "boostp_out", "vss", "dbp"),
        unit("XMBD2", 1, 2, 1, "dbp", "vss", "dbp"),
    ]


# CMFB pair in common centroid, each half 0.5/1, beside the sense capacitors
def cmfb_pair():
    return [
        unit("XMNR_0", 0.5, 1, 1, "cmfb_out", "cmtail", "vocm"),
        unit("XMNA_0", 0.5, 1, 1, "cmref", "cmtail", "vcms"),
        unit("XMNA_1", 0.5, 1, 1, "cmref", "cmtail", "vcms"),
        unit("XMNR_1", 0.5, 1, 1, "cmfb_out", "cmtail", "vocm"),
    ]


# CMFB tail: XMNT1 to XMNT4 as one chain of 2/2 segments, run ten times back and forth
def cmfb_tail():
    return [chain("XMNT", 2, 2, ["cmtail", "cmt1", "cmt2", "cmt3", "vss"], "vfg", passes=10)]


def pair_tail():
    return [unit("XMPT", 88, 2, 44, "vdd", "tail", "ib")]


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


# PMOS loads: the cascodes' 4/1 halves (a, b) around the sources' single 2/2 fingers (A, B), in
# a b A B B D A A B b a, so that all four groups share the centre finger as their centroid
def loads():
    sources = {"A": [unit(f"XMPS1_{index}", 2, 2, 1, "topn", "vdd", "load_gate") for index in range(3)],
               "B": [unit(f"XMPS2_{index}", 2, 2, 1, "topp", "vdd", "load_gate") for index in range(3)],
               "a": [unit(f"XMPC1_{index}", 4, 1, 1, "outn", "topn", "vbpc") for index in range(2)],
               "b": [unit(f"XMPC2_{index}", 4, 1, 1, "outp", "topp", "vbpc") for index in range(2)]}
    count = iter(range(3))
    sources["D"] = lambda: dummy(f"XDL{next(count)}", 2, 2, 1, "vdd")
    return arrange("DabABBDAABbaD", sources) + [
        unit("XMPB", 2, 2, 1, "ib", "vdd", "ib"),
        unit("XMPN", 2, 2, 1, "vfg", "vdd", "ib"),
        unit("XMPCB", 0.3, 6, 1, "vbpc", "vdd", "vbpc"),
        unit("XMPA", 1.5, 2, 1, "cmref", "vdd", "cmref"),
        unit("XMPXA", 0.75, 2, 1, "cmref", "vdd", "cmfb_out"),
        unit("XMPXR", 0.75, 2, 1, "cmfb_out", "vdd", "cmref"),
        unit("XMPR", 1.5, 2, 1, "cmfb_out", "vdd", "cmfb_out"),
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
            side_units.append(Unit(f"XMR{side.upper()}{2 * pair + 1}", 8, 0.5, 2,
                                   strips if side == "n" else strips[::-1], strips[1], own_well=strips[1]))
        units += side_units if side == "n" else side_units[::-1]
    return units


PSEUDO_ORDER = (["outn"] + [f"prn{index}" for index in range(1, 8)] + ["outp"]
                + [f"prp{index}" for index in range(1, 8)] + ["vcms"])

# The sense node is shielded by vss wherever it runs beside other wiring
GUARDS = {"vcms": "vss"}

# Source and drain tracks named here come first, in this order, so that a quiet
# track runs between the two fold nodes and vcms runs outermost.
ROWS = [
    ("nmos_bias", "nmos", nmos_bias, []),
    ("cmfb_tail", "nmos", cmfb_tail, []),
    ("sinks", "nmos", sinks_and_cascodes, ["foldn", "vss", "foldp"]),
    ("input_pair_lower", "pmos", lambda: input_pair(0), ["foldn", "tail", "foldp"]),
    ("input_pair_upper", "pmos", lambda: input_pair(1), ["foldn", "tail", "foldp"]),
    ("boost", "pmos", boost, ["foldn", "vdd", "foldp"]),
    ("pair_tail", "pmos", pair_tail, []),
    ("loads", "pmos", loads, []),
    ("pseudo_resistors", "pmos", pseudo_resistors, PSEUDO_ORDER),
]

# A MIM's first net is its top plate
CAPACITORS = [
    ("XCSN", 18.26, "outn", "vcms"),
    ("XCSP", 18.26, "outp", "vcms"),
    ("XCBP", 8.16, "boostp_out", "vss"),
    ("XCBN", 8.16, "boostn_out", "vss"),
]


def draw(layout):
    canvas = Canvas(layout, "integrator_ota")

    # rows from the bottom, each placed once the one below is wired
    rows = []
    y = 0.0
    for _, kind, build, order in ROWS:
        row = Row(canvas, kind, build(), 0.0, order, GUARDS)
        row.y = y + row.depth()
        row.place()
        row.wire()
        rows.append(row)
        y = row.ring[3] + ROW_GAP

    # CMFB pair right of the bus, level with the sense capacitors
    appearances = {}
    for row in rows:
        for channel in row.channels():
            for net in channel.nets():
                appearances.setdefault(net, []).append(channel)
    bus_nets = list(PORTS)
    bus_nets += [net for net, found in appearances.items() if len(found) > 1 and net not in bus_nets]
    bus_nets += [net for net in ("cmref", "cmtail") if net not in bus_nets]
    columns = []
    for net in bus_nets:
        columns += [(GUARDS[net], True), (net, False), (GUARDS[net], True)] if net in GUARDS else [(net, False)]
    bus_left = max(row.ring[2] for row in rows) + 2.0
    bus_right = bus_left + (len(columns) - 1) * BUS_PITCH
    top = rows[-1].ring[3]
    pair = Row(canvas, "nmos", cmfb_pair(), 0.0, [], GUARDS, x=bus_right + 6.0)
    pair.y = top - 1.5 * SENSE - CAP_GAP + 1.2 + pair.depth()
    pair.place()
    pair.wire()

    # vertical bus on Metal3 right of the rings, one line per shared net or port, vcms between two vss guards
    bus_x = {}
    guard_x = []
    for index, (net, guard) in enumerate(columns):
        x = bus_left + index * BUS_PITCH
        if guard:
            guard_x.append(x)
        else:
            bus_x[net] = x
    bus_ys = {net: [] for net in bus_nets}
    for net in bus_nets:
        for channel in appearances.get(net, []):
            channel.tap(net, bus_x[net])
            if net in channel.tracks:
                bus_ys[net].append(channel.tracks[net])
            bus_ys[net] += [y for y, guard, _ in channel.guards if guard == net]

    # the CMFB pair's tracks cross the bus on Metal4, clear of the other rows' tracks
    for channel in pair.channels():
        for net in channel.nets():
            if net in channel.tracks:
                y = channel.tracks[net]
                x = pair.ring[0] - 1.0
                via_at(canvas, x, y, "Metal2", "Metal4")
                channel.extend(net, x)
                run(canvas, "Metal4", y, bus_x[net], x, 0.3)
                via_at(canvas, bus_x[net], y, "Metal3", "Metal4")
                bus_ys[net].append(y)

    # capacitors right of the CMFB pair from the top down, top plate out to the left on TopMetal1
    cap_left = pair.ring[2] + 8.0
    cap_y = top
    for name, size, top_net, bottom_net in CAPACITORS:
        cap_y -= size
        _, bottom, top_plate = mim(canvas, cap_left, cap_y, size, size)
        middle = (top_plate.bottom + top_plate.top) / 2
        canvas.rect("TopMetal1", bottom.left - 5.0, middle - 1.0, top_plate.left + 1.0, middle + 1.0)
        via(canvas, bottom.left - 5.0, middle - 1.0, bottom.left - 3.0, middle + 1.0, "Metal4", "TopMetal1")
        run(canvas, "Metal4", middle, bus_x[top_net], bottom.left - 4.0, 0.6)
        via_at(canvas, bus_x[top_net], middle, "Metal3", "Metal4")
        bus_ys[top_net].append(middle)

        # bottom plate down on Metal5, then out to the left on Metal4
        low = bottom.bottom - 3.0
        stub(canvas, "Metal5", (bottom.left + bottom.right) / 2, bottom.bottom + 1.0, low - 1.0, 2.0)
        centre = (bottom.left + bottom.right) / 2
        via(canvas, centre - 1.0, low - 1.0, centre + 1.0, low + 1.0, "Metal4", "Metal5")
        run(canvas, "Metal4", low, bus_x[bottom_net], centre, 0.6)
        via_at(canvas, bus_x[bottom_net], low, "Metal3", "Metal4")
        bus_ys[bottom_net].append(low)
        cap_y -= CAP_GAP

    # guard lines beside vcms, tied to every vss track they cross
    low, high = min(bus_ys["vcms"]) - 1.0, max(bus_ys["vcms"]) + 1.0
    for x in guard_x:
        ys = []
        for row in rows:
            for channel in row.channels():
                found = [channel.tracks["vss"]] if "vss" in channel.tracks else []
                found += [y for y, guard, _ in channel.guards if guard == "vss"]
                if any(low <= y <= high for y in found):
                    channel.tap("vss", x)
                    ys += found
        stub(canvas, "Metal3", x, min(ys + [low]) - 0.3, max(ys + [high]) + 0.3, BUS_WIDTH)

    # draw the tracks and the bus lines
    for row in rows + [pair]:
        for channel in row.channels():
            channel.draw()
    for net in bus_nets:
        ys = bus_ys[net]
        stub(canvas, "Metal3", bus_x[net], min(ys) - 0.3, max(ys) + 0.3, BUS_WIDTH)

    # ports on the bus lines
    for net in PORTS:
        canvas.label("Metal3", bus_x[net], max(bus_ys[net]), net, 0.28)
    return canvas
