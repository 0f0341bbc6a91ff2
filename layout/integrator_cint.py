# Integrating capacitors

from layout.primitives import Canvas, mim, run, stub, via

UNIT = 64.55
GAP = 2.0
BUS = 2.0
TOP_BUS = 4.0
# distance of each bus from the middle of its row
BUS_OFFSET = 16.0
SIDE = 2.2

# A units are inp to outn, B units inn to outp, two rows in common centroid
ORDER = ["BAAB", "ABBA"]

def draw(layout):
    canvas = Canvas(layout, "integrator_cint")
    pitch = UNIT + 1.2 + GAP

    # place the units
    units = []
    for row, order in enumerate(ORDER):
        for column, side in enumerate(order):
            plate, bottom, top = mim(canvas, column * pitch, row * pitch, UNIT, UNIT)
            units.append((row, side, bottom, top))

    left = min(bottom.left for _, _, bottom, _ in units)
    right = max(bottom.right for _, _, bottom, _ in units)
    middles = {row: row * pitch + UNIT / 2 for row in range(len(ORDER))}

    # Each row's bottom plate buses run on Metal4 under it and its top plate buses on TopMetal2 over it. The two
    # rows swap the buses' places, so that A and B see the same wiring.
    def offset(row, side):
        sign = -1 if side == "A" else 1
        return sign * BUS_OFFSET if row == 0 else -sign * BUS_OFFSET

    join_x = {"A": left - SIDE, "B": right + SIDE}
    bus_ys = {(row, side): middles[row] + offset(row, side) for row in middles for side in "AB"}

    # run the buses from each side's join line across its units
    for (row, side), y in bus_ys.items():
        xs = [bottom.center().x for unit_row, unit_side, bottom, _ in units if (unit_row, unit_side) == (row, side)]
        start = join_x[side]
        end = max(xs) + 2.0 if side == "A" else min(xs) - 2.0
        run(canvas, "Metal4", y, start, end, BUS)
        run(canvas, "TopMetal2", y, start, end, TOP_BUS)

    # drop each unit onto its buses
    for row, side, bottom, top in units:
        x = bottom.center().x
        y = bus_ys[(row, side)]
        via(canvas, x - 4.0, y - BUS / 2, x + 4.0, y + BUS / 2, "Metal4", "Metal5")
        via(canvas, x - 6.0, y - TOP_BUS / 2, x + 6.0, y + TOP_BUS / 2, "TopMetal1", "TopMetal2")

    # join the rows at the sides
    for side, x in join_x.items():
        ys = [y for (row, bus_side), y in bus_ys.items() if bus_side == side]
        stub(canvas, "Metal4", x, min(ys) - BUS / 2, max(ys) + BUS / 2, BUS)
        stub(canvas, "TopMetal2", x, min(ys) - TOP_BUS / 2, max(ys) + TOP_BUS / 2, TOP_BUS)

    # label the ports
    middle = (min(bus_ys.values()) + max(bus_ys.values())) / 2
    canvas.label("Metal4", join_x["A"], middle, "inp")
    canvas.label("Metal4", join_x["B"], middle, "inn")
    canvas.label("TopMetal2", join_x["A"], middle, "outn", 1.0)
    canvas.label("TopMetal2", join_x["B"], middle, "outp", 1.0)
    return canvas
