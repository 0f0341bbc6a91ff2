# Current DAC

from layout.primitives import (Canvas, Channel, Rows, gate_strap, link, mos, outline, resistor, run, stub, tap_ring,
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


# N mirror: reference stack A (XMN0) and unit stack B (XMN1), segment by segment
SEGMENT_GAP = 1.6
TOP_ROW = ["A1", "B1", "A2", "B2", "A3", "B3", "A4", "B4"]
BOTTOM_ROW = ["B8", "A8", "B7", "A7", "B6", "A6", "B5", "A5"]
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


def n_mirror(canvas, x, y):
    """Both N stacks and their cascodes inside a substrate guard ring; (x, y) is the ring's lower left."""
    segment, _ = outline(canvas.layout, "nmos", w=19, l=10, ng=2)
    cascode, _ = outline(canvas.layout, "nmos", w=4, l=5, ng=1)
    pitch = segment.width() + SEGMENT_GAP
    ring = 0.6

    # place the bottom row, gates up
    bottom_channel_y = y + ring + 1.0 + 3 * Channel.PITCH
    bottom_row_y = bottom_channel_y + 0.9
    cascode_width = cascode.width()
    segments_x = x + ring + 1.5 + 2 * (cascode_width + SEGMENT_GAP) + 1.0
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

    # wire the cascodes
    for device, (drain, source) in ((cascode_ref, ("iref_n", "nref_x")), (cascode_unit, ("nsw", "nunit_x"))):
        top_channel.drop(drain, device.strips[0].center().x, device.strips[0].top)
        top_channel.drop(source, device.strips[1].center().x, device.strips[1].top)
        pad = gate_strap(canvas, device, "bottom")
        gate_channel.drop("iref_n", pad.center().x, pad.bottom)

    # join the rows and the channels
    right = segments_x + 8 * pitch - SEGMENT_GAP
    link(canvas, right + 1.0, [(top_channel, "A_m4"), (bottom_channel, "A_m4")])
    link(canvas, right + 1.8, [(top_channel, "B_m4"), (bottom_channel, "B_m4")])
    link(canvas, segments_x - 0.8, [(top_channel, "nref_x"), (gate_channel, "nref_x")])
    link(canvas, x + ring + 0.6, [(top_channel, "iref_n"), (gate_channel, "iref_n")])
    for channel in (gate_channel, bottom_channel):
        channel.draw()

    # close the guard ring
    ring_top = top_channel.span()[1] + 1.0
    outer = (x, y, right + 3.0, ring_top + ring)
    tap_ring(canvas, *outer, "p", ring)
    return {"box": outer, "top": top_channel, "gates": gate_channel}


# P mirror: reference fingers A (XMP0) and unit fingers B (XMP1), each device ten single-finger parts.
# The dummy fingers D at the ends are tied to vdd, so that no finger of the pair stands at the row's edge.
P_ORDER = "D" + "ABBA" * 5 + "D"
P_NETS = {"A": ("pref_s", "pref_x", "pref_x"), "B": ("punit_s", "punit_x", "pref_x"), "D": ("vdd", "vdd", "vdd")}
P_TRACKS = ["pref_s", "punit_s", "pref_x", "punit_x", "iref_p", "psw", "r0mid", "r1mid", "vdd"]
# rppd halves in series, common centroid, (name, first head, second head)
RESISTORS = [("R0a", "vdd", "r0mid"), ("R1a", "vdd", "r1mid"), ("R1b", "r1mid", "punit_s"),
             ("R0b", "r0mid", "pref_s")]


def _cascode(canvas, x, y, drain, source, channel):
    """PMOS cascode in its own well, bulk on source; (x, y) is its ring's lower left."""
    ring = 0.6
    device = mos(canvas, "pmos", x + ring + 1.0, y + ring + 1.2, 100, 1, 10)
    for index, strip in enumerate(device.strips):
        channel.drop(source if index % 2 == 0 else drain, strip.center().x, strip.top, layer="Metal3")
    pad = gate_strap(canvas, device, "bottom")
    channel.drop("iref_p", device.gates[0].center().x, pad.center().y, layer="Metal3")
    outer = (x, y, device.active.right + 1.0 + ring, device.active.top + 1.0 + ring)
    tap_ring(canvas, *outer, "n", ring)
    channel.drop(source, outer[0] + ring / 2, outer[3] - ring / 2, layer="Metal3")
    return outer


def p_mirror(canvas, x, y):
    """P pair with its degeneration and cascodes; (x, y) is the lower left of the left cascode's ring."""
    ring = 0.6
    part, _ = outline(canvas.layout, "pmos", w=9, l=10, ng=1)
    cascode, _ = outline(canvas.layout, "pmos", w=100, l=1, ng=10)
    pitch = part.width() + 2.4
    main_x = x + 2 * (ring + 1.0) + cascode.width() + 2.8
    row_y = y + ring + 1.4
    top_channel = Channel(canvas, row_y + part.height() + 0.9, P_TRACKS)

    # place the interleaved parts with well ties between them
    gate_xs = []
    for index, side in enumerate(P_ORDER):
        part_x = main_x + ring + 1.5 + index * pitch
        device = mos(canvas, "pmos", part_x, row_y, 9, 10, 1)
        source, drain, gate = P_NETS[side]
        for strip, net in zip(device.strips, (source, drain)):
            top_channel.drop(net, strip.center().x, strip.top)
        pad = gate_strap(canvas, device, "bottom")
        gate_x = device.gates[0].center().x
        top_channel.drop(gate, gate_x, pad.center().y, layer="Metal3")
        gate_xs.append(gate_x)
        if index:
            tie_x = part_x - 1.2
            tap_strip(canvas, tie_x - 0.25, row_y, tie_x + 0.25, row_y + part.height(), "n")
            top_channel.drop("vdd", tie_x, row_y + part.height())
    main_right = part_x + part.width() + 1.5 + ring
    main_top = top_channel.span()[1] + 1.0 + ring
    tap_ring(canvas, main_x, y, main_right, main_top, "n", ring)
    top_channel.drop("vdd", main_x + ring + 0.5, main_top - ring)

    # place the cascodes, each in its own well
    left = _cascode(canvas, x, y - 1.0, "iref_p", "pref_x", top_channel)
    right = _cascode(canvas, main_right + 2.8, y - 1.0, "psw", "punit_x", top_channel)

    # place the degeneration halves over the pair, heads down and clear of the gate lines
    resistor_y = main_top + 3.0
    body, heads = outline(canvas.layout, "rppd", w=0.5, l=48, b=9)
    step = body.width() + 2.0
    offsets = [index * step + head.center().x for index in range(4) for head in heads]
    start = (main_x + main_right) / 2 - 2 * step
    for attempt in range(100):
        if all(abs(start + offset - gate) > 1.0 for offset in offsets for gate in gate_xs):
            break
        start += 0.5
    else:
        raise RuntimeError("no place for the degeneration resistors clear of the gate lines")
    for index, (name, first, second) in enumerate(RESISTORS):
        boxes, body = resistor(canvas, start + index * step, resistor_y + 0.8, 0.5, 48, 9)
        for box, net in zip(boxes, (first, second)):
            top_channel.drop(net, box.center().x, box.center().y, layer="Metal3")
    guard = (start - 1.8, resistor_y - 1.0, body.right + 1.6, body.top + 1.6)
    tap_ring(canvas, *guard, "p", ring)

    return {"box": (x, y - 1.0, right[2], guard[3]), "top": top_channel, "guard": guard}


# supply and switch lines, Metal4 risers left of the blocks
RISERS = {"vss": -3.0, "vdd": -4.2, "nsw": -5.4, "psw": -6.4}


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

    # place the steering logic at the bottom
    rows = Rows(canvas, 1.5, 12.0, LOGIC_NMOS, LOGIC_PMOS, LOWER_NETS, GATE_NETS, UPPER_NETS)
    to_riser("nsw", rows.lower)
    to_riser("psw", rows.lower)
    ring_to_riser("vss", rows.left + 0.25, rows.tie_bottom - 0.25)
    ring_to_riser("vdd", rows.left + 0.25, rows.tie_top + 0.25)
    rows.draw()

    # place the N mirror above it
    n_block = n_mirror(canvas, 0.0, rows.tie_top + 3.0)
    to_riser("nsw", n_block["top"])
    x1, y1, x2, y2 = n_block["box"]
    ring_to_riser("vss", x1 + 0.3, y1 + 0.3)
    n_block["top"].draw()

    # place the P mirror on top
    p_block = p_mirror(canvas, 0.0, y2 + 3.5)
    to_riser("psw", p_block["top"])
    to_riser("vdd", p_block["top"])
    guard = p_block["guard"]
    ring_to_riser("vss", guard[0] + 0.3, guard[1] + 0.3)
    p_block["top"].draw()

    # run the risers
    for net, ys in reach.items():
        stub(canvas, "Metal4", RISERS[net], min(ys) - 0.3, max(ys) + 0.3, 0.6)

    # label the ports
    canvas.label("Metal4", RISERS["vdd"], max(reach["vdd"]), "vdd", 0.5)
    canvas.label("Metal4", RISERS["vss"], max(reach["vss"]), "vss", 0.5)
    for net in ("outp", "outn", "shunt"):
        canvas.label("Metal2", min(rows.lower.reach[net]), rows.lower.tracks[net], net, 0.28)
    for net in ("pos", "neg"):
        canvas.label("Metal2", min(rows.gates.reach[net]), rows.gates.tracks[net], net, 0.28)
    top = n_block["top"]
    canvas.label("Metal2", min(top.reach["iref_n"]), top.tracks["iref_n"], "iref_n", 0.28)
    top = p_block["top"]
    canvas.label("Metal2", max(top.reach["iref_p"]), top.tracks["iref_p"], "iref_p", 0.28)
    return canvas
