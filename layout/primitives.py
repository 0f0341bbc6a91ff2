# Layout primitives

import os
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KIT_PYTHON)
sys.path.insert(0, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut layer between each metal and the next, with size, space and the
# enclosure that both metals keep around it
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5),
}
TOPVIA1_TOP_ENCLOSURE = 0.42

CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
METAL1_CONT_ENCLOSURE = 0.05


class Canvas:
    """One top cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.ports = []

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def wire(self, layer, points, width):
        """Path with square ends extended by half the width, so bends close."""
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.cell.shapes(self.layer(layer)).insert(path)
        return path

    def ring(self, layer, x1, y1, x2, y2, width):
        """Closed rectangular ring whose outer edge is the given box."""
        self.rect(layer, x1, y1, x2, y1 + width)
        self.rect(layer, x1, y2 - width, x2, y2)
        self.rect(layer, x1, y1, x1 + width, y2)
        self.rect(layer, x2 - width, y1, x2, y2)

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def label(self, layer, x, y, text, size=0.4):
        """Port: a pin shape and its text on the metal's pin purpose."""
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, 2)
        half = size / 2
        self.cell.shapes(pin).insert(db.DBox(x - half, y - half, x + half, y + half))
        self.cell.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.ports.append(text)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path, _only_cell_options(self.cell))


def _only_cell_options(cell):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_cells = False
    options.clear_cells()
    options.add_cell(cell.cell_index())
    return options


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# Cuts

def _cut_array(canvas, cut, x1, y1, x2, y2, size, space):
    """Fill a box with as many cuts as fit, centred."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    start_x = _snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
    start_y = _snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = round(start_x + i * pitch, 3)
            y = round(start_y + j * pitch, 3)
            canvas.rect(cut, x, y, x + size, y + size)


def _snap(value, grid=0.005):
    return round(value / grid) * grid


def via(canvas, x1, y1, x2, y2, bottom, top):
    """Via stack from metal bottom to metal top, with every metal between drawn over the box.

    The box is the metal area; the cuts fill it minus their enclosure. A box too small for one
    cut is grown around its centre.
    """
    first = METALS.index(bottom)
    last = METALS.index(top)
    for index in range(first, last):
        metal = METALS[index]
        cut, size, space, enclosure = CUTS[metal]
        upper_enclosure = TOPVIA1_TOP_ENCLOSURE if metal == "Metal5" else enclosure
        margin = max(enclosure, upper_enclosure)
        bx1, by1, bx2, by2 = _grow_to(x1, y1, x2, y2, size + 2 * margin)
        canvas.rect(metal, bx1, by1, bx2, by2)
        canvas.rect(METALS[index + 1], bx1, by1, bx2, by2)
        # a metal that only carries the stack gets at least its minimum area
        if index + 1 < last:
            canvas.rect(METALS[index + 1], *_grow_to(bx1, by1, bx2, by2, 0.4))
        _cut_array(canvas, cut, bx1 + margin, by1 + margin, bx2 - margin, by2 - margin, size, space)


def _grow_to(x1, y1, x2, y2, minimum):
    if x2 - x1 < minimum:
        middle = (x1 + x2) / 2
        x1, x2 = middle - minimum / 2, middle + minimum / 2
    if y2 - y1 < minimum:
        middle = (y1 + y2) / 2
        y1, y2 = middle - minimum / 2, middle + minimum / 2
    return _snap(x1), _snap(y1), _snap(x2), _snap(y2)


def contacts(canvas, x1, y1, x2, y2, base):
    """Contacts from Activ or GatPoly to Metal1 over a box of the base layer."""
    bx1, by1, bx2, by2 = _grow_to(x1, y1, x2, y2, CONT_SIZE + 2 * CONT_ENCLOSURE)
    canvas.rect(base, bx1, by1, bx2, by2)
    inner = (bx1 + CONT_ENCLOSURE, by1 + CONT_ENCLOSURE, bx2 - CONT_ENCLOSURE, by2 - CONT_ENCLOSURE)
    _cut_array(canvas, "Cont", *inner, CONT_SIZE, CONT_SPACE)
    mx1, my1, mx2, my2 = _grow_to(*inner, CONT_SIZE + 2 * METAL1_CONT_ENCLOSURE)
    canvas.rect("Metal1", min(mx1, inner[0] - METAL1_CONT_ENCLOSURE), min(my1, inner[1] - METAL1_CONT_ENCLOSURE),
                max(mx2, inner[2] + METAL1_CONT_ENCLOSURE), max(my2, inner[3] + METAL1_CONT_ENCLOSURE))
    return bx1, by1, bx2, by2


# Taps and rings

def tap_ring(canvas, x1, y1, x2, y2, kind, width=0.5):
    """Substrate (kind "p") or well (kind "n") tie ring whose outer Activ edge is the box.

    A p ring gets pSD over it. An n ring gets NWell around it, which the caller merges with the
    well of the devices inside.
    """
    canvas.ring("Activ", x1, y1, x2, y2, width)
    canvas.ring("Metal1", x1, y1, x2, y2, width)
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                               (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)):
        _cut_array(canvas, "Cont", bx1 + CONT_ENCLOSURE, by1 + CONT_ENCLOSURE,
                   bx2 - CONT_ENCLOSURE, by2 - CONT_ENCLOSURE, CONT_SIZE, CONT_SPACE)
    if kind == "p":
        canvas.ring("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, width + 0.2)
    else:
        canvas.rect("NWell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)


def tap_strip(canvas, x1, y1, x2, y2, kind):
    """Straight substrate or well tie with its contacts and Metal1."""
    canvas.rect("Activ", x1, y1, x2, y2)
    canvas.rect("Metal1", x1, y1, x2, y2)
    _cut_array(canvas, "Cont", x1 + CONT_ENCLOSURE, y1 + CONT_ENCLOSURE, x2 - CONT_ENCLOSURE, y2 - CONT_ENCLOSURE,
               CONT_SIZE, CONT_SPACE)
    if kind == "p":
        canvas.rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    else:
        canvas.rect("NWell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)


# Devices

class Device:
    """A placed PCell and its terminals in the parent's um.

    strips are the source/drain Metal1 columns from left to right, gates the poly fingers,
    each a DBox; active is the device's diffusion.
    """

    def __init__(self, canvas, pcell, trans, kind):
        self.canvas = canvas
        self.pcell = pcell
        self.kind = kind
        layout = canvas.layout
        metal = _boxes(pcell, layout.layer(*LAYERS["Metal1"]), trans)
        poly = _boxes(pcell, layout.layer(*LAYERS["GatPoly"]), trans)
        active = _boxes(pcell, layout.layer(*LAYERS["Activ"]), trans)
        self.active = max(active, key=lambda box: box.area())
        self.bbox = pcell.dbbox().transformed(trans)
        self.strips = sorted({(b.left, b.bottom, b.right, b.top): b for b in metal}.values(), key=lambda b: b.left)
        self.gates = sorted({(b.left, b.bottom, b.right, b.top): b for b in poly}.values(), key=lambda b: b.left)


def _boxes(cell, layer, trans):
    found = []
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(trans * shapes.dtrans()))
        shapes.next()
    return found


_pcells = {}


def pcell(layout, kind, **params):
    """One variant of a kit PCell, made once per parameter set."""
    key = (kind, tuple(sorted(params.items())))
    if key not in _pcells or _pcells[key][0] is not layout:
        _pcells[key] = (layout, layout.create_cell(kind, "SG13_dev", params))
    return _pcells[key][1]


def mos(canvas, kind, x, y, w, l, ng=1):
    """Place an nmos or pmos PCell with its diffusion's lower left corner at (x, y)."""
    cell = pcell(canvas.layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    trans = canvas.place(cell, x, y)
    return Device(canvas, cell, trans, kind)


def gate_strap(canvas, device, side, height=0.3):
    """Join the gate fingers with a poly bar beyond the diffusion and contact it.

    side is "top" or "bottom". Returns the Metal1 box over the contacts.
    """
    gates = device.gates
    left = gates[0].left
    right = gates[-1].right
    if side == "top":
        y1 = device.active.top + 0.18
        y2 = y1 + height
    else:
        y2 = device.active.bottom - 0.18
        y1 = y2 - height
    canvas.rect("GatPoly", left, y1, right, y2)
    middle = (left + right) / 2
    width = max(right - left, 0.3)
    bx1, by1, bx2, by2 = contacts(canvas, middle - width / 2, y1, middle + width / 2, y2, "GatPoly")
    return db.DBox(bx1 + CONT_ENCLOSURE - METAL1_CONT_ENCLOSURE, by1 + CONT_ENCLOSURE - METAL1_CONT_ENCLOSURE,
                   bx2 - CONT_ENCLOSURE + METAL1_CONT_ENCLOSURE, by2 - CONT_ENCLOSURE + METAL1_CONT_ENCLOSURE)


def outline(layout, kind, **params):
    """Diffusion (or, for rppd, body) box and Metal1 boxes of a PCell placed at the origin."""
    cell = pcell(layout, kind, **{key: value if isinstance(value, str) else f"{value:g}u" if key in ("w", "l")
                                  else str(value) for key, value in params.items()})
    identity = db.DCplxTrans()
    active = _boxes(cell, layout.layer(*LAYERS["Activ"]), identity)
    body = max(active, key=lambda box: box.area()) if active else cell.dbbox()
    metal = sorted(_boxes(cell, layout.layer(*LAYERS["Metal1"]), identity), key=lambda box: box.left)
    return body, metal


def resistor(canvas, x, y, w, l, bends):
    """Place an rppd PCell; returns the PCell's two Metal1 contact heads, left first."""
    cell = pcell(canvas.layout, "rppd", w=f"{w:g}u", l=f"{l:g}u", b=str(bends))
    trans = canvas.place(cell, x, y)
    heads = sorted(_boxes(cell, canvas.layout.layer(*LAYERS["Metal1"]), trans), key=lambda b: b.left)
    return heads, cell.dbbox().transformed(trans)


def mim(canvas, x, y, w, l):
    """Place a cmim PCell with its MIM's lower left corner at (x, y); returns MIM, Metal5 and TopMetal1 boxes."""
    cell = pcell(canvas.layout, "cmim", w=f"{w:g}u", l=f"{l:g}u")
    trans = canvas.place(cell, x, y)
    layout = canvas.layout
    plate = _boxes(cell, layout.layer(*LAYERS["MIM"]), trans)[0]
    bottom = _boxes(cell, layout.layer(*LAYERS["Metal5"]), trans)[0]
    top = _boxes(cell, layout.layer(*LAYERS["TopMetal1"]), trans)[0]
    return plate, bottom, top


# Routing helpers

def stub(canvas, layer, x, y_from, y_to, width):
    """Vertical line on one layer."""
    return canvas.rect(layer, x - width / 2, min(y_from, y_to), x + width / 2, max(y_from, y_to))


def run(canvas, layer, y, x_from, x_to, width):
    """Horizontal line on one layer."""
    return canvas.rect(layer, min(x_from, x_to), y - width / 2, max(x_from, x_to), y + width / 2)


def via_at(canvas, x, y, bottom, top, size=0.0):
    """Via stack centred on a point, one cut per level unless size asks for more."""
    half = size / 2
    via(canvas, x - half, y - half, x + half, y + half, bottom, top)


class Channel:
    """Horizontal Metal2 tracks that device terminals drop onto.

    nets lists the tracks from the first one outward (step 1 upward, -1 downward); an entry that is
    a list puts several nets on one track, for nets whose spans do not overlap.
    """

    TRACK = 0.3
    PITCH = 0.7

    def __init__(self, canvas, y, nets, step=1, guards=None):
        self.canvas = canvas
        self.tracks = {}
        self.guards = []
        guards = guards or {}
        index = 0
        for entry in nets:
            # a guarded net gets a track of its guard net on each side
            guarded = isinstance(entry, str) and entry in guards
            if guarded:
                self.guards.append((y + step * index * self.PITCH, guards[entry], entry))
                index += 1
            for net in ([entry] if isinstance(entry, str) else entry):
                self.tracks[net] = y + step * index * self.PITCH
            index += 1
            if guarded:
                self.guards.append((y + step * index * self.PITCH, guards[entry], entry))
                index += 1
        self.reach = {net: [] for net in self.tracks}
        self.guard_reach = {guard: [] for _, guard, _ in self.guards}

    def drop(self, net, x, y_from, width=0.16, layer="Metal1"):
        """Line from a Metal1 terminal at (x, y_from) to the net's track, and a via onto it.

        On Metal3 the line crosses Metal1 rings and other tracks without touching them.
        """
        y = self.tracks[net]
        if layer == "Metal1":
            stub(self.canvas, "Metal1", x, y_from, y, width)
            via_at(self.canvas, x, y, "Metal1", "Metal2")
        else:
            via_at(self.canvas, x, y_from, "Metal1", layer)
            stub(self.canvas, layer, x, y_from, y, 0.3)
            via_at(self.canvas, x, y, "Metal2", layer)
        self.reach[net].append(x)

    def tap(self, net, x, layer="Metal3"):
        """Via from the net's track, and from every guard track tied to the net, up to a vertical line at x."""
        if net in self.tracks:
            via_at(self.canvas, x, self.tracks[net], "Metal2", layer)
            self.reach[net].append(x)
        for y, guard, _ in self.guards:
            if guard == net:
                via_at(self.canvas, x, y, "Metal2", layer)
                self.guard_reach[guard].append(x)

    def nets(self):
        """Nets that reach this channel, guard nets included."""
        found = [net for net, xs in self.reach.items() if xs]
        found += [guard for _, guard, net in self.guards if self.reach[net] and guard not in found]
        return found

    def extend(self, net, x):
        """Carry the net's track on to x."""
        self.reach[net].append(x)

    def draw(self):
        for net, xs in self.reach.items():
            if xs:
                # keep a lone track above the minimum Metal2 area
                x1 = min(xs) - 0.145
                x2 = max(max(xs) + 0.145, x1 + 0.6)
                run(self.canvas, "Metal2", self.tracks[net], x1, x2, self.TRACK)

        # guard tracks run past both ends of their net's track
        for y, guard, net in self.guards:
            xs = self.reach[net] + self.guard_reach[guard]
            if self.reach[net]:
                run(self.canvas, "Metal2", y, min(xs) - self.PITCH, max(xs) + self.PITCH, self.TRACK)

    def span(self):
        ys = list(self.tracks.values()) + [y for y, _, _ in self.guards]
        return min(ys) - self.TRACK / 2, max(ys) + self.TRACK / 2


def link(canvas, x, channels_and_nets, layer="Metal3", width=0.3):
    """Vertical line joining one net's tracks in several channels."""
    ys = []
    for channel, net in channels_and_nets:
        channel.tap(net, x, layer)
        ys.append(channel.tracks[net])
    stub(canvas, layer, x, min(ys) - 0.145, max(ys) + 0.145, width)


class Rows:
    """Two rows of small devices with their ties: nmos below with gates up, pmos above with gates down.

    Each device is (name, w, l, (first strip net, second strip net), gate net). Source or drain
    nets "vss" and "vdd" go straight to the substrate tie below or the well tie above. The nmos
    terminals drop into the channel under the nmos row, the gates into the channel between the
    rows and the pmos terminals into the channel over the pmos row. Nets found in more than one
    channel are joined by Metal3 lines right of the rows.
    """

    SPACING = 1.2

    def __init__(self, canvas, x, y, nmos_devices, pmos_devices, lower_nets, gate_nets, upper_nets):
        self.canvas = canvas
        self.devices = {}
        nmos_row = self._row("nmos", x, y, nmos_devices)
        nmos_top = max(device.active.top for device in nmos_row)
        self.lower = Channel(canvas, y - 0.9, lower_nets, step=-1)
        self.gates = Channel(canvas, nmos_top + 1.1, gate_nets)
        pmos_y = self.gates.span()[1] + 1.1
        # pmos gates drop past the nmos gates' tracks, so keep their columns apart
        nmos_gates = [device.gates[0].center().x for device in nmos_row]
        pmos_row = self._row("pmos", x, pmos_y, pmos_devices, nmos_gates)
        pmos_top = max(device.active.top for device in pmos_row)
        self.upper = Channel(canvas, pmos_top + 0.9, upper_nets)

        # drop the terminals into the channels
        self.tie_bottom = self.lower.span()[0] - 1.0
        self.tie_top = self.upper.span()[1] + 1.0
        self._drop(nmos_row, nmos_devices, "vss", self.tie_bottom, self.lower, "top")
        self._drop(pmos_row, pmos_devices, "vdd", self.tie_top, self.upper, "bottom")

        # join channels right of the rows
        right = max(device.active.right for device in nmos_row + pmos_row)
        self.left = x - 1.5
        self.right = right + 1.5
        link_x = self.right + 1.0
        linked = set()
        for net in list(self.lower.tracks) + list(self.gates.tracks) + list(self.upper.tracks):
            channels = [channel for channel in (self.lower, self.gates, self.upper) if net in channel.tracks]
            if len(channels) > 1 and net not in linked:
                link(canvas, link_x, [(channel, net) for channel in channels])
                linked.add(net)
                link_x += 0.8
        self.outer_right = link_x

        # draw the ties
        tap_strip(canvas, self.left, self.tie_bottom - 0.5, self.right, self.tie_bottom, "p")
        tap_strip(canvas, self.left, self.tie_bottom, self.left + 0.5, nmos_top + 0.2, "p")
        tap_strip(canvas, self.right - 0.5, self.tie_bottom, self.right, nmos_top + 0.2, "p")
        tap_strip(canvas, self.left, self.tie_top, self.right, self.tie_top + 0.5, "n")
        tap_strip(canvas, self.left, pmos_y - 0.5, self.left + 0.5, self.tie_top, "n")
        tap_strip(canvas, self.right - 0.5, pmos_y - 0.5, self.right, self.tie_top, "n")
        canvas.rect("NWell", self.left - 0.31, pmos_y - 0.81, self.right + 0.31, self.tie_top + 0.81)

    def _drop(self, row, devices, rail, tie, channel, gate_side):
        """Take each strip to the rail's tie or into the row's channel, and each gate into the gate channel."""
        for device, (name, w, l, nets, gate) in zip(row, devices):
            for strip, net in zip(device.strips, nets):
                # the strip end away from the gates faces the row's channel and tie
                end = strip.bottom if gate_side == "top" else strip.top
                if net == rail:
                    stub(self.canvas, "Metal1", strip.center().x, end, tie, 0.16)
                else:
                    channel.drop(net, strip.center().x, end)
            pad = gate_strap(self.canvas, device, gate_side)
            self.gates.drop(gate, pad.center().x, pad.top if gate_side == "top" else pad.bottom)

    def _row(self, kind, x, y, devices, avoid=()):
        """Place a row left to right, keeping each gate clear of the x positions in avoid."""
        placed = []
        for name, w, l, nets, gate in devices:
            # the gate's centre sits 0.34 um plus half its length from the diffusion's left edge
            while any(abs(x + 0.34 + l / 2 - other) < 0.7 for other in avoid):
                x += 0.1
            device = mos(self.canvas, kind, x, y, w, l)
            self.devices[name] = device
            placed.append(device)
            x = device.active.right + self.SPACING
        return placed

    def draw(self):
        for channel in (self.lower, self.gates, self.upper):
            channel.draw()

# Matched units

SPACING = 1.0
TIE = 0.5
WELL_GAP = 3.0
RING = 0.5
RING_MARGIN = 1.5


class Unit:
    """One PCell: its strips' nets from left to right and its gate net."""

    def __init__(self, name, w, l, ng, strips, gate, own_well=None, well=None, kind=None):
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.ng = ng
        self.strips = strips
        self.gate = gate
        self.own_well = own_well
        self.well = well


def unit(name, w, l, ng, even, odd, gate):
    """Fingers whose strips alternate between two nets, starting with even."""
    return Unit(name, w, l, ng, [even if index % 2 == 0 else odd for index in range(ng + 1)], gate)


def dummy(name, w, l, ng, rail):
    return unit(name, w, l, ng, rail, rail, rail)


def interleave(pattern, a, b):
    """Units in the order of a pattern of A and B, each side's units taken in turn."""
    taken = {"A": iter(a), "B": iter(b)}
    return [next(taken[side]) for side in pattern]


def chain(name, width, length, nodes, gate, passes=1):
    """Segments of width/length in series on one gate, abutted so that neighbours share their diffusion.

    nodes are the segment ends from first to last, and an inner node given as None is left on its own
    strip. With passes above one the chain runs back and forth over the nodes, so each segment appears
    passes times in parallel and the turning strips are shared.
    """
    strips = list(nodes)
    for index in range(1, passes):
        strips += list(reversed(nodes))[1:] if index % 2 else list(nodes)[1:]
    fingers = len(strips) - 1
    return Unit(name, width * fingers, length, fingers, strips, gate)


def centroid(counts, columns, filler="D", ring=False):
    """Grid of group labels, bottom row first, in which every group has its centroid at the grid's centre.

    counts maps each label to its number of units, in the order of preference for the outer places.
    Cells that no group fills take the filler label. Every cell and its reflection through the centre get
    the same label, so a group with an odd count needs the centre cell of a grid with an odd number of
    cells. With ring, a border of filler cells surrounds the grid.
    """
    total = sum(counts.values())
    rows = -(-total // columns)
    size = rows * columns
    remaining = dict(counts)
    if size > total:
        remaining[filler] = remaining.get(filler, 0) + size - total
    odd = [label for label, count in remaining.items() if count % 2]
    if len(odd) != size % 2:
        raise ValueError(f"no common centroid for {counts} on {columns} columns")
    grid = [[None] * columns for _ in range(rows)]
    if odd:
        grid[rows // 2][columns // 2] = odd[0]
        remaining[odd[0]] -= 1
    pairs = {label: count // 2 for label, count in remaining.items()}
    wanted = dict(pairs)

    # spare cells take the outer pairs, then the groups follow in turn by their share still open
    order = [filler] * pairs.pop(filler, 0) if filler not in counts else []
    while any(pairs.values()):
        label = max((label for label in pairs if pairs[label]), key=lambda label: pairs[label] / wanted[label])
        pairs[label] -= 1
        order.append(label)
    cells = [(row, column) for row in range(rows) for column in range(columns)][:size // 2]
    for (row, column), label in zip(cells, order):
        grid[row][column] = label
        grid[rows - 1 - row][columns - 1 - column] = label

    if ring:
        border = [filler] * (columns + 2)
        grid = [border] + [[filler] + line + [filler] for line in grid] + [list(border)]
    return grid


def arrange(pattern, groups):
    """Units in the order of a pattern of labels, each group's units taken in turn.

    groups maps a label to a list of units or to a function that makes a fresh unit on each call.
    """
    taken = {label: iter(units) for label, units in groups.items() if not callable(units)}
    return [groups[label]() if callable(groups[label]) else next(taken[label]) for label in pattern]


def guard_ring(row, low, high):
    """Tie ring around a row's devices and channels from low to high, joined to the row's rail and its guards."""
    row.ring = (row.left - RING_MARGIN - RING, low - 1.0 - RING, row.right + RING_MARGIN + RING, high + 1.0 + RING)
    x1, y1, x2, y2 = row.ring
    tap_ring(row.canvas, x1, y1, x2, y2, "n" if row.rail == "vdd" else "p", RING)
    via_at(row.canvas, x1 + RING / 2, row.sd.tracks[row.rail], "Metal1", "Metal2")
    row.sd.reach[row.rail].append(x1 + RING / 2)

    # guard tracks on the ring's own net end on the ring
    for channel in row.channels():
        for y, guard, _ in channel.guards:
            if guard == row.rail:
                via_at(row.canvas, x1 + RING / 2, y, "Metal1", "Metal2")
                channel.guard_reach[guard].append(x1 + RING / 2)


def _gate_on_well(item):
    """A unit in its own well whose gate is its second strip takes the gate there, not to the gate channel."""
    return bool(item.own_well) and item.gate == item.strips[1]


class Row:
    """A row of devices with its source and drain channel below and its gate channel above, in a guard ring."""

    def __init__(self, canvas, kind, units, y, order, guards=None, x=0.0):
        self.canvas = canvas
        self.x = x
        self.order = order
        self.guards = guards
        self.kind = kind
        self.units = units
        self.y = y
        self.rail = "vss" if kind == "nmos" or any(u.own_well or u.well for u in units) else "vdd"
        self.devices = []
        self.taps = []

    def place(self):
        x = self.x
        wells = []
        for index, item in enumerate(self.units):
            if item.own_well or (item.well and (index == 0 or self.units[index - 1].well != item.well)):
                # well tie first, its well merged with the device's
                tap_strip(self.canvas, x, self.y, x + 0.5, self.y + item.w / item.ng, "n")
                self.taps.append((x + 0.25, item.own_well or item.well))
                if item.well:
                    wells.append([x, None])
                x += 1.0
            device = mos(self.canvas, item.kind or self.kind, x, self.y, item.w, item.l, item.ng)
            self.devices.append((item, device))
            if item.well:
                wells[-1][1] = device.active.right
            x = device.active.right + _gap(item, self.units[index + 1] if index + 1 < len(self.units) else None)

        # one well over each run of units that share a well net
        top = max(d.active.top for _, d in self.devices)
        for x1, x2 in wells:
            self.canvas.rect("NWell", x1 - 0.31, self.y - 0.31, x2 + 0.31, top + 0.31)
        self.left = min(d.active.left for _, d in self.devices) - (1.0 if self.taps else 0.0)
        self.right = max(d.active.right for _, d in self.devices)
        self.top = max(d.active.top for _, d in self.devices)

    def wire(self):
        sd_nets = list(self.order) + ([self.rail] if self.rail not in self.order else [])
        gate_nets = []
        for item, _ in self.devices:
            for net in item.strips:
                if net is not None and net not in sd_nets:
                    sd_nets.append(net)
            if not _gate_on_well(item) and item.gate not in gate_nets:
                gate_nets.append(item.gate)
        self.sd = Channel(self.canvas, self.y - 1.0, sd_nets, step=-1, guards=self.guards)
        self.gate = Channel(self.canvas, self.top + 1.2, gate_nets, guards=self.guards)

        for item, device in self.devices:
            for strip, net in zip(device.strips, item.strips):
                if net is not None:
                    self.sd.drop(net, strip.center().x, strip.bottom)
                else:
                    inner_strip(self.canvas, strip, -1)
            pad = gate_strap(self.canvas, device, "top")
            if _gate_on_well(item):
                # gate to the middle strip, which is also the well's node
                middle = device.strips[1]
                stub(self.canvas, "Metal1", middle.center().x, middle.top, pad.bottom + 0.05, 0.16)
                # a single finger's second strip lies beyond the pad, so widen the pad out to it
                if middle.right > pad.right:
                    self.canvas.rect("Metal1", pad.left, pad.bottom, middle.right, pad.top)
            else:
                self.gate.drop(item.gate, pad.center().x, pad.top)
        for x, net in self.taps:
            self.sd.drop(net, x, self.y)

        # guard ring around devices and channels
        low = self.sd.span()[0] if self.sd.tracks else self.y
        high = self.gate.span()[1] if gate_nets else self.top + 1.0
        guard_ring(self, low, high)

    def channels(self):
        return [self.sd, self.gate]

    def depth(self):
        """Height from the ring's bottom edge to the devices, set by the source and drain tracks."""
        nets = {net for item in self.units for net in item.strips if net is not None} | {self.rail}
        guarded = len(nets & set(self.guards or {}))
        return RING + 1.0 + 1.0 + Channel.PITCH * (len(nets) + 2 * guarded - 1) + 0.15


def row_width(layout, kind, units):
    """Length of a row of units as Row places them, from the first diffusion or tie to the last diffusion."""
    total = 0.0
    for index, item in enumerate(units):
        body, _ = outline(layout, kind, w=item.w, l=item.l, ng=item.ng)
        starts_well = item.well and (index == 0 or units[index - 1].well != item.well)
        total += (1.0 if item.own_well or starts_well else 0.0) + body.width()
        if index < len(units) - 1:
            total += _gap(item, units[index + 1])
    return total


def _gap(item, following):
    """Space after a unit: a well's width of it where the unit or the next one has its own well or another net's."""
    if item.own_well or (following is not None and following.own_well):
        return WELL_GAP
    if following is not None and (item.well or following.well) and item.well != following.well:
        return WELL_GAP
    return SPACING


METAL1_AREA = 0.1


def inner_strip(canvas, strip, direction):
    """Grow the Metal1 of a strip that nothing joins to the minimum area, upward (1) or downward (-1)."""
    height = METAL1_AREA / strip.width()
    if strip.height() >= height:
        return
    if direction > 0:
        canvas.rect("Metal1", strip.left, strip.bottom, strip.right, strip.bottom + height)
    else:
        canvas.rect("Metal1", strip.left, strip.top - height, strip.right, strip.top)


class DoubleRow:
    """Two rows of devices that share one source and drain channel between them, in one guard ring.

    The lower row's gates go to a channel below it and the upper row's to a channel above it. Both rows
    are centred on x, and the upper one is shifted sideways until none of its strips stands over a strip
    of the lower one, because both drop onto the shared tracks on Metal1.
    """

    CLEARANCE = 0.5
    BORDER_GAP = 1.0
    STRAP = 0.5

    def __init__(self, canvas, kind, lower, upper, y, order, guards=None, x=0.0, border=None, ties=False):
        self.canvas = canvas
        self.kind = kind
        self.lower = lower
        self.upper = upper
        self.units = lower + upper
        self.y = y
        self.order = order
        self.guards = guards
        self.centre = x
        self.border = border
        # with ties, a well or substrate tie stands between neighbouring units, for wide units in a large well
        self.gap = 2 * SPACING + TIE if ties else SPACING
        self.tied = ties
        self.ties = {"bottom": [], "top": []}
        self.rail = "vss" if kind == "nmos" else "vdd"

    def _gate_nets(self, units):
        nets = []
        for item in units:
            if item.gate not in nets:
                nets.append(item.gate)
        return nets

    def _sd_nets(self):
        nets = list(self.order) + ([self.rail] if self.rail not in self.order else [])
        for item in self.units:
            nets += [net for net in item.strips if net is not None and net not in nets]
        return nets

    def _tracks(self, nets):
        guarded = len(set(nets) & set(self.guards or {}))
        return len(nets) + 2 * guarded

    def depth(self):
        """Height from the ring's bottom edge to the lower devices."""
        edge = self.border[0] + self.STRAP + self.BORDER_GAP if self.border else 0.0
        return RING + 1.0 + edge + 0.15 + Channel.PITCH * (self._tracks(self._gate_nets(self.lower)) - 1) + 1.2

    def _place_row(self, units, x, y, side):
        devices = []
        for index, item in enumerate(units):
            if index and self.tied:
                tie_x = x - SPACING - TIE
                height = min(item.w / item.ng, units[index - 1].w / units[index - 1].ng)
                tap_strip(self.canvas, tie_x, y, tie_x + TIE, y + height, "n" if self.kind == "pmos" else "p")
                self.ties[side].append((tie_x + TIE / 2, y, y + height))
            device = mos(self.canvas, self.kind, x, y, item.w, item.l, item.ng)
            devices.append((item, device))
            x = device.active.right + self.gap
        return devices

    def _outline(self, units):
        """Width of a row of units, and the centres of its strips and ties from the row's start."""
        layout = self.canvas.layout
        offsets = []
        x = 0.0
        width = 0.0
        for index, item in enumerate(units):
            if index and self.tied:
                offsets.append(x - SPACING - TIE / 2)
            body, metal = outline(layout, self.kind, w=item.w, l=item.l, ng=item.ng)
            offsets += [x + box.center().x - body.left for box in metal]
            x += body.width() + self.gap
            width += body.width() + (self.gap if index < len(units) - 1 else 0.0)
        return width, offsets

    def place(self):
        lower_x = self.centre - self._outline(self.lower)[0] / 2
        self.lower_devices = self._place_row(self.lower, lower_x, self.y, "bottom")
        lower_top = max(d.active.top for _, d in self.lower_devices)
        self.sd_y = lower_top + 1.0
        upper_y = self.sd_y + Channel.PITCH * (self._tracks(self._sd_nets()) - 1) + 1.0

        # shift the upper row until its strips and ties clear the lower row's
        taken = [strip.center().x for _, device in self.lower_devices for strip in device.strips]
        taken += [x for x, _, _ in self.ties["bottom"]]
        upper_width, offsets = self._outline(self.upper)
        upper_x = self.centre - upper_width / 2
        shift = 0.0
        while any(abs(upper_x + shift + offset - x) < self.CLEARANCE for offset in offsets for x in taken):
            shift = round(shift + 0.05, 3)
        self.upper_devices = self._place_row(self.upper, upper_x + shift, upper_y, "top")

        devices = [d for _, d in self.lower_devices + self.upper_devices]
        self.left = min(d.active.left for d in devices)
        self.right = max(d.active.right for d in devices)
        self.top = max(d.active.top for d in devices)
        self.edges = []
        if self.border:
            self._place_border()

    def _place_border(self):
        """A dummy row of narrow fingers of the given width and length along the bottom and top edges of the array."""
        width, length = self.border
        layout = self.canvas.layout
        pitch = (outline(layout, self.kind, w=2 * width, l=length, ng=2)[0].width()
                 - outline(layout, self.kind, w=width, l=length, ng=1)[0].width())
        fingers = max(1, round((self.right - self.left) / pitch))
        body, _ = outline(layout, self.kind, w=fingers * width, l=length, ng=fingers)
        x = self.centre - body.width() / 2
        lower_tracks = self._tracks(self._gate_nets(self.lower))
        upper_tracks = self._tracks(self._gate_nets(self.upper))
        lower_bottom = min(d.active.bottom for _, d in self.lower_devices)
        below = lower_bottom - 1.2 - Channel.PITCH * (lower_tracks - 1) - 0.15 - self.BORDER_GAP - width
        above = self.top + 1.2 + Channel.PITCH * (upper_tracks - 1) + 0.15 + self.BORDER_GAP
        for y, side in ((below, "bottom"), (above, "top")):
            device = mos(self.canvas, self.kind, x, y, fingers * width, length, fingers)
            self.edges.append((device, side))
        self.left = min(self.left, x)
        self.right = max(self.right, x + body.width())

    def wire(self):
        self.sd = Channel(self.canvas, self.sd_y, self._sd_nets(), guards=self.guards)
        lower_bottom = min(d.active.bottom for _, d in self.lower_devices)
        self.lower_gate = Channel(self.canvas, lower_bottom - 1.2, self._gate_nets(self.lower), step=-1,
                                  guards=self.guards)
        self.upper_gate = Channel(self.canvas, self.top + 1.2, self._gate_nets(self.upper), guards=self.guards)

        # lower strips drop up, upper strips down, gates outward
        for devices, gates, side in ((self.lower_devices, self.lower_gate, "bottom"),
                                     (self.upper_devices, self.upper_gate, "top")):
            for item, device in devices:
                for strip, net in zip(device.strips, item.strips):
                    if net is not None:
                        self.sd.drop(net, strip.center().x, strip.top if side == "bottom" else strip.bottom)
                    else:
                        inner_strip(self.canvas, strip, 1 if side == "bottom" else -1)
                pad = gate_strap(self.canvas, device, side)
                gates.drop(item.gate, pad.center().x, pad.bottom if side == "bottom" else pad.top)
            for x, bottom, top in self.ties[side]:
                self.sd.drop(self.rail, x, top if side == "bottom" else bottom)

        # guard ring around devices and channels, with the edge dummies tied to it
        low, high = self.lower_gate.span()[0], self.upper_gate.span()[1]
        pads = [(device, side, gate_strap(self.canvas, device, side)) for device, side in self.edges]
        for device, side, pad in pads:
            low = min(low, pad.bottom)
            high = max(high, pad.top)
        guard_ring(self, low, high)
        for device, side, pad in pads:
            rail_y = self.ring[1] + RING / 2 if side == "bottom" else self.ring[3] - RING / 2
            tie_dummy(self.canvas, device, side, pad, rail_y)

    def channels(self):
        return [self.sd, self.lower_gate, self.upper_gate]


def tie_dummy(canvas, device, side, pad, rail_y):
    """Join a dummy's strips to its gate strap and run them all to a rail on the strap's side."""
    canvas.rect("Metal1", device.strips[0].left, pad.bottom, device.strips[-1].right, pad.top)
    for strip in device.strips:
        end = strip.top if side == "top" else strip.bottom
        stub(canvas, "Metal1", strip.center().x, end, rail_y, 0.16)


def stack(rows, gap):
    """Place and wire rows from the bottom up, each a gap above the ring of the one below; returns the rows."""
    y = 0.0
    for row in rows.values():
        row.y = y + row.depth()
        row.place()
        row.wire()
        y = row.ring[3] + gap
    return rows


def appearances(rows):
    """Every net of the rows' channels, with the channels it appears in."""
    found = {}
    for row in rows.values():
        for channel in row.channels():
            for net in channel.nets():
                found.setdefault(net, []).append(channel)
    return found

