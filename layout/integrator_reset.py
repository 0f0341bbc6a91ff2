# Integrator reset switches

from layout.primitives import Canvas, Channel, gate_strap, link, mos, stub, tap_strip

SPACING = 1.2


def _row(canvas, kind, y, devices):
    placed = {}
    x = 0.0
    for name, w, l in devices:
        device = mos(canvas, kind, x, y, w, l)
        placed[name] = device
        x = device.active.right + SPACING
    return placed


def draw(layout):
    canvas = Canvas(layout, "integrator_reset")

    # nmos row, gates strapped on top
    nmos = _row(canvas, "nmos", 0.0, [
        ("XMI1", 0.5, 0.13),
        ("XMSI", 1.0, 1.0),
        ("XMSN", 1.0, 1.0),
        ("XMSCP", 0.3, 2.0),
        ("XMSCN", 0.3, 2.0),
    ])

    # pmos row, gates strapped below
    pmos_y = 3.7
    pmos = _row(canvas, "pmos", pmos_y, [
        ("XMI2", 1.0, 0.13),
        ("XMSP", 1.0, 1.0),
    ])

    lower = Channel(canvas, -0.9, ["rstb", "inp", "inn", "outp", "outn", "vcms"], step=-1)
    gates = Channel(canvas, 2.0, ["rst", "rstb"])
    upper = Channel(canvas, 5.5, ["rstb", "outp", "outn"])

    # nmos drains and sources, then gates
    nmos_nets = {
        "XMI1": ("rstb", "vss"),
        "XMSI": ("inp", "inn"),
        "XMSN": ("outp", "outn"),
        "XMSCP": ("outp", "vcms"),
        "XMSCN": ("outn", "vcms"),
    }
    tie_bottom = lower.span()[0] - 1.0
    for name, nets in nmos_nets.items():
        device = nmos[name]
        for strip, net in zip(device.strips, nets):
            x = strip.center().x
            if net == "vss":
                stub(canvas, "Metal1", x, strip.bottom, tie_bottom, 0.16)
            else:
                lower.drop(net, x, strip.bottom)
        pad = gate_strap(canvas, device, "top")
        gates.drop("rst", pad.center().x, pad.top)

    # pmos drains and sources, then gates
    pmos_nets = {
        "XMI2": (("rstb", "vdd"), "rst"),
        "XMSP": (("outp", "outn"), "rstb"),
    }
    tie_top = upper.span()[1] + 1.0
    for name, (nets, gate) in pmos_nets.items():
        device = pmos[name]
        for strip, net in zip(device.strips, nets):
            x = strip.center().x
            if net == "vdd":
                stub(canvas, "Metal1", x, strip.top, tie_top, 0.16)
            else:
                upper.drop(net, x, strip.top)
        pad = gate_strap(canvas, device, "bottom")
        gates.drop(gate, pad.center().x, pad.bottom)

    # join the channels beyond the rows
    right = max(d.active.right for d in list(nmos.values()) + list(pmos.values()))
    left = -1.5
    tie_right = right + 1.5
    x = tie_right + 1.0
    link(canvas, x, [(lower, "rstb"), (gates, "rstb"), (upper, "rstb")])
    link(canvas, x + 0.8, [(lower, "outp"), (upper, "outp")])
    link(canvas, x + 1.6, [(lower, "outn"), (upper, "outn")])
    for channel in (lower, gates, upper):
        channel.draw()

    # substrate tie under the nmos row and well tie over the pmos row
    tap_strip(canvas, left, tie_bottom - 0.5, tie_right, tie_bottom, "p")
    tap_strip(canvas, left, tie_bottom, left + 0.5, 1.2, "p")
    tap_strip(canvas, tie_right - 0.5, tie_bottom, tie_right, 1.2, "p")
    tap_strip(canvas, left, tie_top, tie_right, tie_top + 0.5, "n")
    tap_strip(canvas, left, pmos_y - 0.5, left + 0.5, tie_top, "n")
    tap_strip(canvas, tie_right - 0.5, pmos_y - 0.5, tie_right, tie_top, "n")
    canvas.rect("NWell", left - 0.31, pmos_y - 0.81, tie_right + 0.31, tie_top + 0.81)

    # ports
    canvas.label("Metal1", left + 0.25, tie_bottom - 0.25, "vss", 0.3)
    canvas.label("Metal1", left + 0.25, tie_top + 0.25, "vdd", 0.3)
    for net in ("inp", "inn", "outp", "outn", "vcms"):
        canvas.label("Metal2", min(lower.reach[net]), lower.tracks[net], net, 0.28)
    canvas.label("Metal2", min(gates.reach["rst"]), gates.tracks["rst"], "rst", 0.28)
    return canvas
