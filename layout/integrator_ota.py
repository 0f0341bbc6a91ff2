# Integrator OTA

from layout.primitives import (RING, Canvas, Row, Unit, centroid, chain, dummy, interleave, mim, run, stub, unit, via,
                               via_at)
ROW_GAP = 3.0
BUS_PITCH = 1.5
BUS_WIDTH = 0.3
CAP_GAP = 8.0

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vocm", "vcms", "ib", "cmfb_out", "load_gate",
         "boostn_out", "boostn_gate", "boostp_out", "boostp_gate"]


# Input pair: 8 units of 2 x 10/1 per side on two rows in common centroid, a dummy finger at each end
PAIR_GRID = centroid({"A": 8, "B": 8}, 8)


def input_pair(row):
    side_a = [unit(f"XMP1_{row}_{index}", 20, 1, 2, "tail", "foldn", "inp") for index in range(4)]
    side_b = [unit(f"XMP2_{row}_{index}", 20, 1, 2, "tail", "foldp", "inn") for index in range(4)]
    middle = interleave(PAIR_GRID[row], side_a, side_b)
    return [dummy(f"XDP{row}_0", 10, 1, 1, "vdd")] + middle + [dummy(f"XDP{row}_1", 10, 1, 1, "vdd")]


# Folding sinks: 5 units of 5 x 2/2 per side, interdigitated, dummies at the ends
def sinks():
    side_a = [unit(f"XMNS1_{index}", 10, 2, 5, "vss", "foldn", "vfg") for index in range(5)]
    side_b = [unit(f"XMNS2_{index}", 10, 2, 5, "vss", "foldp", "vfg") for index in range(5)]
    middle = interleave("ABABABABAB", side_a, side_b)
    return [dummy("XDN1", 10, 2, 5, "vss")] + middle + [dummy("XDN2", 10, 2, 5, "vss")]


def nmos_bias():
    return [
        unit("XMNF2", 150, 1, 15, "vfref", "vfg", "vfg"),
        unit("XMNF1", 2, 2, 1, "vfref", "vss", "vfg"),
        unit("XMNM", 1, 2, 1, "vbpc", "vss", "vfg"),
        unit("XMNC1", 4, 1, 1, "outn", "foldn", "boostn_gate"),
        unit("XMNC2", 4, 1, 1, "outp", "foldp", "boostp_gate"),
        unit("XMBL1", 1, 2, 1, "boostn_out", "vss", "dbn"),
        unit("XMBD1", 1, 2, 1, "dbn", "vss", "dbn"),
        unit("XMBL2", 1, 2, 1, "boostp_out", "vss", "dbp"),
        unit("XMBD2", 1, 2, 1, "dbp", "vss", "dbp"),
        # CMFB pair in common centroid, each half 0.5/1
        unit("XMNA_0", 0.5, 1, 1, "cmref", "cmtail", "vcms"),
        unit("XMNR_0", 0.5, 1, 1, "cmfb_out", "cmtail", "vocm"),
        unit("XMNR_1", 0.5, 1, 1, "cmfb_out", "cmtail", "vocm"),
        unit("XMNA_1", 0.5, 1, 1, "cmref", "cmtail", "vcms"),
    ]


# CMFB tail: XMNT1 to XMNT4 as one chain of 2/2 segments, run ten times back and forth
def cmfb_tail():
    return [chain("XMNT", 2, 2, ["cmtail", "cmt1", "cmt2", "cmt3", "vss"], "vfg", passes=10)]


def pair_tail():
    return [unit("XMPT", 88, 2, 44, "vdd", "tail", "ib")]


def pmos_bias():
    return [
        unit("XMPB", 2, 2, 1, "ib", "vdd", "ib"),
        unit("XMPN", 2, 2, 1, "vfg", "vdd", "ib"),
        unit("XMPCB", 0.3, 6, 1, "vbpc", "vdd", "vbpc"),
        unit("XMBT1", 2, 2, 1, "btn", "vdd", "ib"),
        # boost pairs in common centroid, each half 2/1
        unit("XMBA1_0", 2, 1, 1, "boostn_out", "btn", "foldn"),
        unit("XMBR1_0", 2, 1, 1, "dbn", "btn", "vfref"),
        unit("XMBR1_1", 2, 1, 1, "dbn", "btn", "vfref"),
        unit("XMBA1_1", 2, 1, 1, "boostn_out", "btn", "foldn"),
        unit("XMBT2", 2, 2, 1, "btp", "vdd", "ib"),
        unit("XMBA2_0", 2, 1, 1, "boostp_out", "btp", "foldp"),
        unit("XMBR2_0", 2, 1, 1, "dbp", "btp", "vfref"),
        unit("XMBR2_1", 2, 1, 1, "dbp", "btp", "vfref"),
        unit("XMBA2_1", 2, 1, 1, "boostp_out", "btp", "foldp"),
        unit("XMPS1", 6, 2, 3, "topn", "vdd", "load_gate"),
        unit("XMPS2", 6, 2, 3, "topp", "vdd", "load_gate"),
        unit("XMPC1", 8, 1, 1, "outn", "topn", "vbpc"),
        unit("XMPC2", 8, 1, 1, "outp", "topp", "vbpc"),
        unit("XMPA", 1.5, 2, 1, "cmref", "vdd", "cmref"),
        unit("XMPXA", 0.75, 2, 1, "cmref", "vdd", "cmfb_out"),
        unit("XMPXR", 0.75, 2, 1, "cmfb_out", "vdd", "cmref"),
        unit("XMPR", 1.5, 2, 1, "cmfb_out", "vdd", "cmfb_out"),
    ]


def pseudo_resistors():
    """Back-to-back pairs, each in its own well tied to the pair's middle node."""
    units = []
    for side, output in (("p", "outp"), ("n", "outn")):
        nodes = [output] + [f"pr{side}{index}" for index in range(1, 8)] + ["vcms"]
        for pair in range(4):
            left, middle, right = nodes[2 * pair], nodes[2 * pair + 1], nodes[2 * pair + 2]
            units.append(Unit(f"XMR{side.upper()}{2 * pair + 1}", 8, 0.5, 2, [left, middle, right], middle,
                              own_well=middle))
    return units


# Source and drain tracks named here come first, in this order, so that a quiet
# track runs between the two fold nodes.
ROWS = [
    ("sinks", "nmos", sinks, ["foldn", "vss", "foldp"]),
    ("nmos_bias", "nmos", nmos_bias, []),
    ("cmfb_tail", "nmos", cmfb_tail, []),
    ("input_pair_lower", "pmos", lambda: input_pair(0), ["foldn", "tail", "foldp"]),
    ("input_pair_upper", "pmos", lambda: input_pair(1), ["foldn", "tail", "foldp"]),
    ("pair_tail", "pmos", pair_tail, []),
    ("pmos_bias", "pmos", pmos_bias, []),
    ("pseudo_resistors", "pmos", pseudo_resistors, []),
]

# A MIM's first net is its top plate
CAPACITORS = [
    ("XCBN", 8.16, "boostn_out", "vss"),
    ("XCBP", 8.16, "boostp_out", "vss"),
    ("XCSP", 18.26, "outp", "vcms"),
    ("XCSN", 18.26, "outn", "vcms"),
]


def draw(layout):
    canvas = Canvas(layout, "integrator_ota")

    # rows from the bottom, each placed once the one below is wired
    rows = []
    y = 0.0
    for _, kind, build, order in ROWS:
        units = build()
        row = Row(canvas, kind, units, 0.0, order)
        # channel depth below the devices sets the row's height
        sd_count = len({net for item in units for net in item.strips} | {row.rail})
        row.y = y + RING + 1.0 + 1.0 + 0.7 * (sd_count - 1) + 0.15
        row.place()
        row.wire()
        rows.append(row)
        y = row.ring[3] + ROW_GAP

    # vertical bus on Metal3 right of the rings, one line per shared net or port
    appearances = {}
    for row in rows:
        for channel in row.channels():
            for net, xs in channel.reach.items():
                if xs:
                    appearances.setdefault(net, []).append(channel)
    bus_nets = [net for net in PORTS if net in appearances]
    bus_nets += [net for net, found in appearances.items() if len(found) > 1 and net not in bus_nets]
    bus_left = max(row.ring[2] for row in rows) + 2.0
    bus_x = {net: bus_left + index * BUS_PITCH for index, net in enumerate(bus_nets)}
    bus_ys = {net: [] for net in bus_nets}
    for net in bus_nets:
        for channel in appearances[net]:
            channel.tap(net, bus_x[net])
            bus_ys[net].append(channel.tracks[net])

    # capacitors right of the bus, top plate out to the left on TopMetal1
    cap_left = bus_left + len(bus_nets) * BUS_PITCH + 8.0
    cap_y = rows[0].ring[1] + 4.0
    for name, size, top_net, bottom_net in CAPACITORS:
        _, bottom, top = mim(canvas, cap_left, cap_y, size, size)
        middle = (top.bottom + top.top) / 2
        canvas.rect("TopMetal1", bottom.left - 5.0, middle - 1.0, top.left + 1.0, middle + 1.0)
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
        cap_y = top.top + CAP_GAP

    # draw the tracks and the bus lines
    for row in rows:
        for channel in row.channels():
            channel.draw()
    for net in bus_nets:
        ys = bus_ys[net]
        stub(canvas, "Metal3", bus_x[net], min(ys) - 0.3, max(ys) + 0.3, BUS_WIDTH)

    # ports on the bus lines
    for net in PORTS:
        canvas.label("Metal3", bus_x[net], max(bus_ys[net]), net, 0.28)
    return canvas
