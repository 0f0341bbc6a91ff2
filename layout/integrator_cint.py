# Integrating capacitors

from layout.primitives import Canvas, mim, run, stub, via

UNIT = 64.55
GAP = 3.0
TAB = 4.0
BUS = 2.0
BUS_PITCH = 4.0

# A units are inp to outn, B units inn to outp, in a row whose two halves mirror
ORDER = "ABBABAAB"


def draw(layout):
    canvas = Canvas(layout, "integrator_cint")
    pitch = UNIT + 1.2 + GAP

    # place the units
    units = []
    for index, side in enumerate(ORDER):
        plate, bottom, top = mim(canvas, index * pitch, 0.0, UNIT, UNIT)
        units.append((side, plate, bottom, top))

    left = units[0][2].left
    right = units[-1][2].right
    plate_top = units[0][2].top
    plate_bottom = units[0][2].bottom

    # run the top plate buses above the row
    landing = plate_top + 1.0
    top_buses = {"A": landing + 3.0, "B": landing + 3.0 + BUS_PITCH}
    for side, y in top_buses.items():
        run(canvas, "Metal4", y, left, right, BUS)

    # run the bottom plate buses below the row
    bottom_buses = {"A": plate_bottom - 3.0, "B": plate_bottom - 3.0 - BUS_PITCH}
    for side, y in bottom_buses.items():
        run(canvas, "Metal4", y, left, right, BUS)

    for side, plate, bottom, top in units:
        x = (plate.left + plate.right) / 2

        # take the top plate out on TopMetal1 and down to Metal5 clear of the bottom plate
        canvas.rect("TopMetal1", x - TAB / 2, top.top - 1.0, x + TAB / 2, landing + 2.0)
        via(canvas, x - TAB / 2, landing, x + TAB / 2, landing + 2.0, "Metal5", "TopMetal1")
        stub(canvas, "Metal5", x, landing, top_buses[side] + BUS / 2, TAB)
        via(canvas, x - TAB / 2, top_buses[side] - BUS / 2, x + TAB / 2, top_buses[side] + BUS / 2,
            "Metal4", "Metal5")

        # run the bottom plate down to its bus
        stub(canvas, "Metal5", x, bottom.bottom + 1.0, bottom_buses[side] - BUS / 2, TAB)
        via(canvas, x - TAB / 2, bottom_buses[side] - BUS / 2, x + TAB / 2, bottom_buses[side] + BUS / 2,
            "Metal4", "Metal5")

    # label the ports
    canvas.label("Metal4", left + 1.0, top_buses["A"], "outn")
    canvas.label("Metal4", left + 1.0, top_buses["B"], "outp")
    canvas.label("Metal4", left + 1.0, bottom_buses["A"], "inp")
    canvas.label("Metal4", left + 1.0, bottom_buses["B"], "inn")
    return canvas
