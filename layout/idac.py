# Current DAC

import klayout.db as db

from layout.primitives import (Canvas, Channel, Rows, gate_strap, link, mos, outline, pcell, run, stub, tap_ring,
                               tap_strip, via_at)

# steering switches and make-before-break gates, (name, w, l, (drain, source), gate)
LOGIC_NMOS = [
    ("XIP1", 0.3, 0.13, ("pos_b", "vss"), "pos"),
    ("XIN1", 0.3, 0.13, ("neg_b", "vss"), "neg"),
    ("XAP1", 0.3, 0.13, ("steer_pos", "ap_m"), "steer_shunt"),
    ("XAP2", 0.3, 0.13, ("steer_pos", "ap_m"), "neg"),
    ("XAP3", 0.3, 0.13, ("ap_m", "vss"), "pos_b"),
    ("XAN1", 0.3, 0.13, ("steer_neg", "an_m"), "steer_shunt"),
    ("XAN2", 0.3, 0.13, ("steer_neg", "an_m"), "pos"),
    ("XAN3", 0.3, 0.13, ("an_m", "vss"), "neg_b"),
    ("XAS1", 0.3, 0.13, ("steer_shunt", "as_m"), "pos"),
    ("XAS2", 0.3, 0.13, ("steer_shunt", "as_m"), "neg"),
    ("XAS3", 0.3, 0.13, ("as_m", "vss"), "steer_pos"),
    ("XAS4", 0.3, 0.13, ("as_m", "vss"), "steer_neg"),
    ("XSN1", 0.5, 0.3, ("outp", "nsw"), "steer_pos"),
    ("XSN2", 0.5, 0.3, ("outn", "nsw"), "steer_neg"),
    ("XSN3", 0.5, 0.3, ("shunt", "nsw"), "steer_shunt"),
    ("XSP1", 0.5, 0.3, ("psw", "outn"), "steer_pos"),
    ("XSP2", 0.5, 0.3, ("psw", "outp"), "steer_neg"),
    ("XSP3", 0.5, 0.3, ("psw", "shunt"), "steer_shunt"),
]
LOGIC_PMOS = [
    ("XIP2", 0.6, 0.13, ("pos_b", "vdd"), "pos"),
    ("XIN2", 0.6, 0.13, ("neg_b", "vdd"), "neg"),
    ("XAP4", 0.6, 0.13, ("steer_pos", "vdd"), "pos_b"),
    ("XAP5", 0.6, 0.13, ("ap_p", "vdd"), "steer_shunt"),
    ("XAP6", 0.6, 0.13, ("steer_pos", "ap_p"), "neg"),
    ("XAN4", 0.6, 0.13, ("steer_neg", "vdd"), "neg_b"),
    ("XAN5", 0.6, 0.13, ("an_p", "vdd"), "steer_shunt"),
    ("XAN6", 0.6, 0.13, ("steer_neg", "an_p"), "pos"),
    ("XAS5", 0.6, 0.13, ("as_p1", "vdd"), "pos"),
    ("XAS6", 0.6, 0.13, ("steer_shunt", "as_p1"), "neg"),
    ("XAS7", 0.6, 0.13, ("as_p2", "vdd"), "steer_pos"),
    ("XAS8", 0.6, 0.13, ("steer_shunt", "as_p2"), "steer_neg"),
]
LOWER_NETS = ["pos_b", "neg_b", "steer_pos", "ap_m", "steer_neg", "an_m", "steer_shunt", "as_m",
              "outp", "outn", "shunt", "nsw", "psw"]
GATE_NETS = ["pos", "neg", "pos_b", "neg_b", "steer_pos", "steer_neg", "steer_shunt"]
UPPER_NETS = ["pos_b", "neg_b", "steer_pos", "ap_p", "steer_neg", "an_p", "as_p1", "steer_shunt", "as_p2"]


# N mirror: reference stack A (XMN0) and unit stack B (XMN1), segment by segment, ABBAABBA in each row
SEGMENT_GAP = 1.6
TOP_ROW = ["A1", "B1", "B2", "A2", "A3", "B3", "B4", "A4"]
BOTTOM_ROW = ["A8", "B8", "B7", "A7", "A6", "B6", "B5", "A5"]
N_DRAIN = {"A": "nref_x", "B": "nunit_x"}


def _stack_node(stack, index):
    if index == 0:
        return N_DRAIN[stack]
    if index == 8:
        return "vss"
    return f"{stack}_m{index}"


def _stack_tracks(nodes):
    """Even and odd nodes of each stack on their own tracks."""
    tracks = []
    for stack in "AB":
        for parity in (0, 1):
            tracks.append([_stack_node(stack, k) for k in nodes if k % 2 == parity])
    return tracks


def _tied_dummy(canvas, kind, x, y, w, l, side, rail_y):
    """A single finger with its gate and both strips taken to the ring on one side."""
    device = mos(canvas, kind, x, y, w, l)
    pad = gate_strap(canvas, device, side)
    canvas.rect("Metal1", device.strips[0].left, pad.bottom, device.strips[-1].right, pad.top)
    for strip in device.strips:
        end = strip.top if side == "top" else strip.bottom
        stub(canvas, "Metal1", strip.center().x, end, rail_y, 0.16)
    return device


def n_mirror(canvas, x, y):
    """Both N stacks and their cascodes inside a substrate guard ring; (x, y) is the ring's lower left."""
    segment, _ = outline(canvas.layout, "nmos", w=19, l=10, ng=2)
    dummy, _ = outline(canvas.layout, "nmos", w=9.5, l=10, ng=1)
    cascode, _ = outline(canvas.layout, "nmos", w=4, l=5, ng=1)
    pitch = segment.width() + SEGMENT_GAP
    ring = 0.6

    # place the bottom row, gates up
    bottom_channel_y = y + ring + 1.0 + 3 * Channel.PITCH
    bottom_row_y = bottom_channel_y + 0.9
    cascode_width = cascode.width()
    dummy_width = dummy.width() + SEGMENT_GAP
    segments_x = x + ring + 1.5 + 2 * (cascode_width + SEGMENT_GAP) + 1.0 + dummy_width
    segments = {}
    for index, name in enumerate(BOTTOM_ROW):
        segments[name] = mos(canvas, "nmos", segments_x + index * pitch, bottom_row_y, 19, 10, 2)
    gate_channel = Channel(canvas, bottom_row_y + segment.height() + 1.1, ["nref_x", "iref_n"])

    # place the top row, gates down, with the cascodes left of it
    top_row_y = gate_channel.span()[1] + 1.1
    for index, name in enumerate(TOP_ROW):
        segments[name] = mos(canvas, "nmos", segments_x + index * pitch, top_row_y, 19, 10, 2)
    cascode_unit = mos(canvas, "nmos", x + ring + 1.5, top_row_y, 4, 5)
    cascode_ref = mos(canvas, "nmos", x + ring + 1.5 + cascode_width + SEGMENT_GAP, top_row_y, 4, 5)

    top_channel = Channel(canvas, top_row_y + segment.height() + 0.9, _stack_tracks(range(0, 5)) + ["nsw", "iref_n"])
    bottom_channel = Channel(canvas, bottom_channel_y, _stack_tracks(range(4, 8)), step=-1)
    ring_bottom = y + ring
    ring_top = top_channel.span()[1] + 1.0

    # wire the segments, outer strips to node k-1 and the middle strip to node k
    for name, device in segments.items():
        stack, k = name[0], int(name[1])
        upper = name in TOP_ROW
        channel = top_channel if upper else bottom_channel
        for strip, node in zip(device.strips, (k - 1, k, k - 1)):
            net = _stack_node(stack, node)
            if net == "vss":
                stub(canvas, "Metal1", strip.center().x, strip.bottom, ring_bottom, 0.16)
            elif upper:
                channel.drop(net, strip.center().x, strip.top)
            else:
                channel.drop(net, strip.center().x, strip.bottom)
        pad = gate_strap(canvas, device, "bottom" if upper else "top")
        gate_channel.drop("nref_x", pad.center().x, pad.bottom if upper else pad.top)

    # put a dummy finger tied to vss at each end of both rows
    right = segments_x + 8 * pitch - SEGMENT_GAP
    for dummy_x in (segments_x - dummy_width, right + SEGMENT_GAP):
        _tied_dummy(canvas, "nmos", dummy_x, top_row_y, 9.5, 10, "top", ring_top + ring / 2)
        _tied_dummy(canvas, "nmos", dummy_x, bottom_row_y, 9.5, 10, "bottom", ring_bottom - ring / 2)

    # wire the cascodes
    for device, (drain, source) in ((cascode_ref, ("iref_n", "nref_x")), (cascode_unit, ("nsw", "nunit_x"))):
        top_channel.drop(drain, device.strips[0].center().x, device.strips[0].top)
        top_channel.drop(source, device.strips[1].center().x, device.strips[1].top)
        pad = gate_strap(canvas, device, "bottom")
        gate_channel.drop("iref_n", pad.center().x, pad.bottom)

    # join the rows and the channels
    links_x = right + dummy_width
    link(canvas, links_x + 1.0, [(top_channel, "A_m4"), (bottom_channel, "A_m4")])
    link(canvas, links_x + 1.8, [(top_channel, "B_m4"), (bottom_channel, "B_m4")])
    link(canvas, segments_x - 0.8, [(top_channel, "nref_x"), (gate_channel, "nref_x")])
    link(canvas, x + ring + 0.6, [(top_channel, "iref_n"), (gate_channel, "iref_n")])
    for channel in (gate_channel, bottom_channel):
        channel.draw()

    # close the guard ring
    outer = (x, y, links_x + 3.0, ring_top + ring)
    tap_ring(canvas, *outer, "p", ring)
    return {"box": outer, "top": top_channel, "gates": gate_channel}


# P mirror: reference fingers A (XMP0) and unit fingers B (XMP1), each device ten single-finger parts in two rows
# that mirror each other. The dummy fingers D at the row ends are tied to vdd, so that no finger of the pair stands
# at a row's edge.
P_ROWS = ["D" + "ABBAABBAAB" + "D", "D" + "BAABBAABBA" + "D"]
P_NETS = {"A": ("pref_s", "pref_x", "pref_x"), "B": ("punit_s", "punit_x", "pref_x"), "D": ("vdd", "vdd", "vdd")}
P_TRACKS = ["pref_s", "punit_s", "pref_x", "punit_x", "vdd"]
# rppd halves in series, common centroid from the bottom up, (name, lower head, upper head)
RESISTORS = [("R0b", "pref_s", "r0mid"), ("R1b", "punit_s", "r1mid"), ("R1a", "vdd", "r1mid"),
             ("R0a", "r0mid", "vdd")]
RESISTOR_PITCH = 8.0
# vertical lines between the pair and the resistors, from the left
SPINE = ["vdd", "pref_s", "punit_s", "r0mid", "r1mid"]


def _cascode(canvas, x, y, drain, source, channel):
    """PMOS cascode in its own well, bulk on source; (x, y) is its ring's lower left."""
    ring = 0.6
    device = mos(canvas, "pmos", x + ring + 1.0, y + ring + 1.2, 100, 1, 5)
    for index, strip in enumerate(device.strips):
        channel.drop(source if index % 2 == 0 else drain, strip.center().x, strip.top, layer="Metal3")
    pad = gate_strap(canvas, device, "bottom")
    channel.drop("iref_p", device.gates[0].center().x, pad.center().y, layer="Metal3")
    outer = (x, y, device.active.right + 1.0 + ring, device.active.top + 1.0 + ring)
    tap_ring(canvas, *outer, "n", ring)
    channel.drop(source, outer[0] + ring / 2, outer[3] - ring / 2, layer="Metal3")
    return outer


def _resistor_across(canvas, x, y, place=True):
    """A degeneration half turned to lie across the block, heads at its left end; (x, y) is its body's lower left.

    Returns the two heads, lower first, and the body's box, without drawing anything unless place is set.
    """
    body, heads = outline(canvas.layout, "rppd", w=0.5, l=48, b=9)
    turned = body.transformed(db.DCplxTrans(1.0, 270, False, 0, 0))
    trans = db.DCplxTrans(1.0, 270, False, x - turned.left, y - turned.bottom)
    if place:
        cell = pcell(canvas.layout, "rppd", w="0.5u", l="48u", b="9")
        canvas.place(cell, trans.disp.x, trans.disp.y, rotation=270)
    placed = sorted((head.transformed(trans) for head in heads), key=lambda box: box.center().y)
    return placed, body.transformed(trans)


def p_mirror(canvas, x, y):
    """Cascodes, P pair and its degeneration, left to right; (x, y) is the lower left of the left cascode's ring."""
    ring = 0.6
    part, _ = outline(canvas.layout, "pmos", w=9, l=10, ng=1)
    pitch = part.width() + 2.4

    # stack the two rows, each with its channel above it
    row_ys = [y + ring + 1.4]
    channels = [Channel(canvas, row_ys[0] + part.height() + 0.9, P_TRACKS)]
    row_ys.append(channels[0].span()[1] + 1.4)
    channels.append(Channel(canvas, row_ys[1] + part.height() + 0.9, P_TRACKS + ["iref_p", "psw"]))
    upper = channels[1]

    # place the cascodes side by side, each in its own well
    left = _cascode(canvas, x, y, "iref_p", "pref_x", upper)
    right = _cascode(canvas, left[2] + 2.8, y, "psw", "punit_x", upper)
    main_x = right[2] + 2.8

    # place the interleaved parts with well ties between them
    for order, row_y, channel in zip(P_ROWS, row_ys, channels):
        for index, side in enumerate(order):
            part_x = main_x + ring + 1.5 + index * pitch
            device = mos(canvas, "pmos", part_x, row_y, 9, 10, 1)
            source, drain, gate = P_NETS[side]
            for strip, net in zip(device.strips, (source, drain)):
                channel.drop(net, strip.center().x, strip.top)
            pad = gate_strap(canvas, device, "bottom")
            channel.drop(gate, device.gates[0].center().x, pad.center().y, layer="Metal3")
            if index:
                tie_x = part_x - 1.2
                tap_strip(canvas, tie_x - 0.25, row_y, tie_x + 0.25, row_y + part.height(), "n")
                channel.drop("vdd", tie_x, row_y + part.height())
    main_right = part_x + part.width() + 1.5 + ring
    main_top = upper.span()[1] + 1.0 + ring
    tap_ring(canvas, main_x, y, main_right, main_top, "n", ring)
    upper.drop("vdd", main_x + ring + 0.5, main_top - ring)

    # join the rows' gate and drain tracks right of the pair
    link(canvas, main_right + 0.8, [(channels[0], "pref_x"), (upper, "pref_x")])
    link(canvas, main_right + 1.6, [(channels[0], "punit_x"), (upper, "punit_x")])

    # Place the degeneration halves right of the pair, with the spine between. A head's via leaves a Metal2 pad on
    # its spine line, which must miss the tracks that run on past that line, so the stack is slid up until it does.
    guard_x = main_right + 3.0
    spine = {net: guard_x + ring + 0.9 + index * 0.8 for index, net in enumerate(SPINE)}
    resistor_x = spine[SPINE[-1]] + 1.5
    tracked = ["vdd", "pref_s", "punit_s"]
    passing = {net: [channel.tracks[other] for channel in channels for other in tracked[tracked.index(net) + 1:]]
               for net in tracked}
    start = y + ring + 1.0
    offsets = [head.center().y for head in _resistor_across(canvas, 0.0, 0.0, place=False)[0]]
    for attempt in range(100):
        heads = [(start + index * RESISTOR_PITCH + offset, net) for index, (_, *nets) in enumerate(RESISTORS)
                 for offset, net in zip(offsets, nets)]
        if all(abs(head - track) > 0.8 for head, net in heads for track in passing.get(net, [])):
            break
        start += 0.2
    else:
        raise RuntimeError("no place for the degeneration resistors clear of the tracks")
    reach = {net: [] for net in SPINE}
    for index, (name, lower, higher) in enumerate(RESISTORS):
        heads, body = _resistor_across(canvas, resistor_x, start + index * RESISTOR_PITCH)
        for head, net in zip(heads, (lower, higher)):
            head_y = head.center().y
            run(canvas, "Metal1", head_y, spine[net], head.right, 0.3)
            via_at(canvas, spine[net], head_y, "Metal1", "Metal3")
            reach[net].append(head_y)

    # run the spine to the rows' tracks
    for net in tracked:
        for channel in channels:
            channel.tap(net, spine[net])
            reach[net].append(channel.tracks[net])
    for net, ys in reach.items():
        stub(canvas, "Metal3", spine[net], min(ys) - 0.145, max(ys) + 0.145, 0.3)
    channels[0].draw()

    guard = (guard_x, y, body.right + 1.2, max(main_top, body.top + 1.2))
    tap_ring(canvas, *guard, "p", ring)
    return {"box": (x, y, guard[2], guard[3]), "top": upper, "guard": guard, "psw_x": right[2] + 1.4}


# supply lines, Metal4 risers left of the blocks
RISERS = {"vss": -3.0, "vdd": -4.2}


def draw(layout):
    canvas = Canvas(layout, "idac")
    reach = {net: [] for net in RISERS}

    def to_riser(net, channel):
        channel.extend(net, RISERS[net])
        via_at(canvas, RISERS[net], channel.tracks[net], "Metal2", "Metal4")
        reach[net].append(channel.tracks[net])

    def ring_to_riser(net, x, y):
        via_at(canvas, x, y, "Metal1", "Metal2")
        run(canvas, "Metal2", y, x, RISERS[net], 0.4)
        via_at(canvas, RISERS[net], y, "Metal2", "Metal4")
        reach[net].append(y)

    # Place the steering logic at the lower left. Its ties meet the risers at their lower ends, where the ports
    # are labelled, so its switching current shares no metal with the mirrors' supply. A supply pin of its own is
    # not possible for vss, which the substrate joins anyway.
    rows = Rows(canvas, 1.5, 12.0, LOGIC_NMOS, LOGIC_PMOS, LOWER_NETS, GATE_NETS, UPPER_NETS)
    ring_to_riser("vss", rows.left + 0.25, rows.tie_bottom - 0.25)
    ring_to_riser("vdd", rows.left + 0.25, rows.tie_top + 0.25)

    # place the N mirror right of it
    n_block = n_mirror(canvas, rows.outer_right + 2.0, 0.0)
    x1, y1, x2, y2 = n_block["box"]
    ring_to_riser("vss", x1 + 0.3, y2 - 0.3)
    link(canvas, rows.outer_right + 0.6, [(rows.lower, "nsw"), (n_block["top"], "nsw")])
    n_block["top"].draw()

    # place the P mirror over both, its cascodes over the logic
    p_block = p_mirror(canvas, 0.0, max(y2, rows.tie_top + 0.81) + 3.5)
    to_riser("vdd", p_block["top"])
    link(canvas, p_block["psw_x"], [(rows.lower, "psw"), (p_block["top"], "psw")])
    p_block["top"].draw()
    rows.draw()

    # tie the resistors' guard ring to the N mirror's ring below it
    guard = p_block["guard"]
    if not x1 < guard[0] + 1.0 < x2:
        raise RuntimeError("the resistors' guard ring is not over the N mirror")
    stub(canvas, "Metal1", guard[0] + 1.0, y2 - 0.3, guard[1] + 0.3, 0.5)

    # run the risers
    for net, ys in reach.items():
        stub(canvas, "Metal4", RISERS[net], min(ys) - 0.3, max(ys) + 0.3, 0.6)

    # label the ports
    canvas.label("Metal4", RISERS["vdd"], min(reach["vdd"]), "vdd", 0.5)
    canvas.label("Metal4", RISERS["vss"], min(reach["vss"]), "vss", 0.5)
    for net in ("outp", "outn", "shunt"):
        canvas.label("Metal2", min(rows.lower.reach[net]), rows.lower.tracks[net], net, 0.28)
    for net in ("pos", "neg"):
        canvas.label("Metal2", min(rows.gates.reach[net]), rows.gates.tracks[net], net, 0.28)
    top = n_block["top"]
    canvas.label("Metal2", min(top.reach["iref_n"]), top.tracks["iref_n"], "iref_n", 0.28)
    top = p_block["top"]
    canvas.label("Metal2", min(top.reach["iref_p"]), top.tracks["iref_p"], "iref_p", 0.28)
    return canvas
