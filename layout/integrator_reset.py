# Integrator reset switches

from layout.primitives import Canvas, Rows

# (name, w, l, (drain, source), gate)
NMOS = [
    ("XMI1", 0.5, 0.13, ("rstb", "vss"), "rst"),
    ("XMSI", 1.0, 1.0, ("inp", "inn"), "rst"),
    ("XMSN", 1.0, 1.0, ("outp", "outn"), "rst"),
    ("XMSCP", 0.3, 2.0, ("outp", "vcms"), "rst"),
    ("XMSCN", 0.3, 2.0, ("outn", "vcms"), "rst"),
]
PMOS = [
    ("XMI2", 1.0, 0.13, ("rstb", "vdd"), "rst"),
    ("XMSP", 1.0, 1.0, ("outp", "outn"), "rstb"),
]


def draw(layout):
    canvas = Canvas(layout, "integrator_reset")
    rows = Rows(canvas, 0.0, 0.0, NMOS, PMOS, ["rstb", "inp", "inn", "outp", "outn", "vcms"], ["rst", "rstb"],
                ["rstb", "outp", "outn"])
    rows.draw()

    # label the ports
    canvas.label("Metal1", rows.left + 0.25, rows.tie_bottom - 0.25, "vss", 0.3)
    canvas.label("Metal1", rows.left + 0.25, rows.tie_top + 0.25, "vdd", 0.3)
    for net in ("inp", "inn", "outp", "outn", "vcms"):
        canvas.label("Metal2", min(rows.lower.reach[net]), rows.lower.tracks[net], net, 0.28)
    canvas.label("Metal2", min(rows.gates.reach["rst"]), rows.gates.tracks["rst"], "rst", 0.28)
    return canvas
