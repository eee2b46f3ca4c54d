"""Drawing primitives for the core: kit PCells, vias, straight wires, taps and labels, in um."""

import os

import pya

DBU = 0.001

# GDS layer numbers of the kit
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = 1, 5, 6, 7, 14, 31
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}   # 6 is TopMetal1
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}           # VIA[n] joins METAL[n] and METAL[n + 1]
TEXT = 25

# GDS property (attribute number) on each device instance that names its schematic device
DEVICE = 1

# widths and spaces used by the primitives
WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64}
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21, 6: 1.64}
CUT = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
CUT_SPACE = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42}
PAD = {1: 0.3, 2: 0.38, 3: 0.38, 4: 0.38, 5: 0.38, 6: 1.64}   # meets each metal's least area

# finger geometry of the kit's nmos and pmos PCells: contact strips 0.16 wide, 0.07 in from the
# diffusion edge, and a pitch of L + 0.38 between gates
STRIP_IN = 0.07
STRIP = 0.16
GATE_GAP = 0.38
POLY_END = 0.18


def um(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Mos:
    """A placed MOS PCell: its fingers' strips (source, drain, source, ...) and gates, in cell um."""

    def __init__(self, kind, w, l, ng, x, y, device):
        self.kind, self.w, self.l, self.ng, self.x, self.y, self.device = kind, w, l, ng, x, y, device
        self.finger = w / ng
        pitch = l + GATE_GAP
        self.strips = [(x + k * pitch + STRIP_IN, x + k * pitch + STRIP_IN + STRIP) for k in range(ng + 1)]
        self.gates = [(x + k * pitch + STRIP_IN + STRIP + 0.11, x + k * pitch + STRIP_IN + STRIP + 0.11 + l)
                      for k in range(ng)]
        self.left, self.right = x, x + ng * pitch + 0.3
        self.bottom, self.top = y, y + self.finger

    def strip_centre(self, k):
        return (self.strips[k][0] + self.strips[k][1]) / 2

    def gate_centres(self):
        return [((a + b) / 2, self.y + self.finger / 2) for a, b in self.gates]


class Drawing:
    """One layout with the kit's PCell library."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = DBU
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("the kit's SG13_dev PCell library is not loaded (KLAYOUT_PATH)")
        self.variants = {}

    def cell(self, name):
        return self.layout.create_cell(name)

    def layer(self, number, datatype=0):
        return self.layout.layer(number, datatype)

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            values = {p.name: p.default for p in declaration.get_parameters()}
            values.update(parameters)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), values)
        return self.variants[key]

    def rect(self, cell, layer, x1, y1, x2, y2, datatype=0):
        cell.shapes(self.layer(layer, datatype)).insert(box(x1, y1, x2, y2))

    def metal(self, cell, level, x1, y1, x2, y2):
        self.rect(cell, METAL[level], x1, y1, x2, y2)

    # devices

    def mos(self, cell, kind, w, l, ng, x, y, device):
        """A MOS with its diffusion's lower left corner at (x, y), channel along x, named for the reader."""
        if round(w / ng / 0.01, 6) % 1:
            raise ValueError(f"{device}: finger width {w / ng} um is no multiple of 10 nm")
        index = self.pcell("nmos" if kind == "n" else "pmos", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        instance = cell.insert(pya.CellInstArray(index, pya.Trans(um(x), um(y))))
        instance.set_property(DEVICE, device)
        return Mos(kind, w, l, ng, x, y, device)

    def gate_bar(self, cell, mos, side="bottom"):
        """Poly across every finger beyond the diffusion, contacted, with Metal1 over it; returns its Metal1 box."""
        sign = -1 if side == "bottom" else 1
        edge = mos.bottom if side == "bottom" else mos.top
        left, right = mos.gates[0][0], mos.gates[-1][1]
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        self.rect(cell, GATPOLY, left, edge + sign * 0.16, right, edge + sign * 0.46)
        count = int((right - left - 0.3) / 0.34 + 1e-6) + 1
        start = (left + right) / 2 - ((count - 1) * 0.34 + 0.16) / 2
        for k in range(count):
            x = start + k * 0.34
            self.rect(cell, CONT, x, edge + sign * 0.23, x + 0.16, edge + sign * 0.39)
        metal = box(left, edge + sign * 0.18, right, edge + sign * 0.46)
        cell.shapes(self.layer(METAL[1])).insert(metal)
        return metal

    def tap(self, cell, kind, x, y, w=1.0, l=1.0):
        """A substrate (p) or well (n) tie with its lower left corner at (x, y), contacted on a grid.

        The kit's ntap1 PCell brings its own nBuLay, which leaves slivers where its well meets a
        row's well, so both ties are drawn here from Activ, Cont and Metal1 (and pSD for p)."""
        self.rect(cell, ACTIV, x, y, x + w, y + l)
        if kind == "p":
            self.rect(cell, PSD, x - 0.03, y - 0.03, x + w + 0.03, y + l + 0.03)
        columns, rows = int((w - 0.3) / 0.34 + 1e-6) + 1, int((l - 0.3) / 0.34 + 1e-6) + 1
        x0 = x + (w - (columns - 1) * 0.34 - 0.16) / 2
        y0 = y + (l - (rows - 1) * 0.34 - 0.16) / 2
        for i in range(columns):
            for j in range(rows):
                self.rect(cell, CONT, x0 + i * 0.34, y0 + j * 0.34, x0 + i * 0.34 + 0.16, y0 + j * 0.34 + 0.16)
        self.metal(cell, 1, x0 - 0.05, y0 - 0.05, x0 + (columns - 1) * 0.34 + 0.21, y0 + (rows - 1) * 0.34 + 0.21)

    def tie_line(self, cell, x1, x2, y, vias=(), kind="p"):
        """A substrate (p) or well (n) tie 0.6 um high from x1 to x2, centred under a track of its net at
        height y, with cuts up to Metal3 at each x in `vias`, where a strap of that net already ends on
        the track. A well tie needs the row's NWell drawn over it.

        Long rows need it for LU.a and LU.b, since their end ties are more than 20 um from the middle."""
        self.tap(cell, kind, x1, y - 0.3, x2 - x1, 0.6)
        for x in vias:
            self.via(cell, x, y, 1, 3, pads=[1])

    def cap(self, cell, w, l, x, y, device):
        """A cap_cmim with its MIM's lower left corner at (x, y): bottom plate Metal5, top plate TopMetal1."""
        index = self.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
        instance = cell.insert(pya.CellInstArray(index, pya.Trans(um(x), um(y))))
        instance.set_property(DEVICE, device)

    # wiring

    def via(self, cell, x, y, low, high, pads=None):
        """Cuts from metal `low` up to metal `high` centred at (x, y), with a least-area pad on each metal in
        `pads` (every metal from low to high unless given). A cut that lands on a wire needs no pad there."""
        for level in range(low, high):
            half = CUT[level] / 2
            self.rect(cell, VIA[level], x - half, y - half, x + half, y + half)
        for level in range(low, high + 1) if pads is None else pads:
            half = (0.62 if level == 5 and high == 6 else PAD[level]) / 2
            self.metal(cell, level, x - half, y - half, x + half, y + half)

    def hwire(self, cell, level, x1, x2, y, width=None):
        half = (width or WIDTH[level]) / 2
        self.metal(cell, level, x1, y - half, x2, y + half)

    def vwire(self, cell, level, x, y1, y2, width=None):
        half = (width or WIDTH[level]) / 2
        self.metal(cell, level, x - half, y1, x + half, y2)

    def column(self, cell, x, heights, width=None):
        """A Metal4 line at x joining the Metal3 tracks at `heights`, with a via on each."""
        self.vwire(cell, 4, x, min(heights) - 0.19, max(heights) + 0.19, width)
        for height in heights:
            self.via(cell, x, height, 3, 4, pads=[4])

    def label(self, cell, level, text, x, y):
        cell.shapes(self.layer(METAL[level], TEXT)).insert(pya.Text(text, um(x), um(y)))

    def to_origin(self, cell, ports):
        """Moves the cell's contents so its box starts at (0, 0); returns `ports` moved alike."""
        frame = cell.bbox()
        cell.transform(pya.Trans(-frame.left, -frame.bottom))
        dx, dy = frame.left * DBU, frame.bottom * DBU
        return {net: (round(x - dx, 3), round(y - dy, 3), level) for net, (x, y, level) in ports.items()}

    def place(self, parent, child, x, y):
        parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))

    def write(self, path):
        self.layout.write(path)


class Unit:
    """One PCell of a row: a schematic device's share, with its drain, gate and source nets.

    finger and l override the row's own in a MixedRow."""

    def __init__(self, device, drain, gate, source, ng=2, finger=None, l=None):
        self.device, self.drain, self.gate, self.source, self.ng = device, drain, gate, source, ng
        self.finger, self.l = finger, l


class Straps:
    """Straps from a row's strips to its tracks, with a record of the Metal2 they take.

    `wires` holds (x, low, high, net, half width) for every Metal2 strap and pad, so that a row can be
    placed clear of the straps of a row that shares its channel."""

    def straps(self, net):
        """x of every strip strapped to `net`."""
        found = []
        for unit, mos in zip(self.units, self.mos):
            for k in range(mos.ng + 1):
                if (self.dummy if unit is None else (unit.source if k % 2 == 0 else unit.drain)) == net:
                    found.append(mos.strip_centre(k))
        return found

    def strap(self, x, y, net, from_level=1):
        """A via from the strip (or Metal2) at (x, y) and a Metal2 strap to the net's track."""
        if from_level == 1:
            self.drawing.via(self.cell, x, y, 1, 2, pads=[1])
        track = self.tracks[net]
        low, high = min(track, y) - 0.15, max(track, y) + 0.15
        self.drawing.vwire(self.cell, 2, x, low, high)
        self.drawing.via(self.cell, x, track, 2, 3, pads=[])
        self.wires.append((x, low, high, net, WIDTH[2] / 2))

    def pad(self, x, y, net):
        """A Metal2 pad of a via from Metal1 at (x, y)."""
        self.drawing.via(self.cell, x, y, 1, 2, pads=[2])
        self.wires.append((x, y - PAD[2] / 2, y + PAD[2] / 2, net, PAD[2] / 2))


class Row(Straps):
    """Units side by side along x, every channel along x, on a common finger width and length.

    Strip k of a unit is its source for even k and its drain for odd k, so a unit with an even number
    of fingers has sources at both ends. Drains go up to Metal3 tracks above the row and sources down
    to tracks below it, each strip by a Metal2 strap from a via on the strip. The first gate net of the
    row is contacted on a bar below the diffusion and a second one above it; each bar is Metal1 along
    the row and leaves at the row's left end. Dummies sit at both ends with every terminal on `dummy`,
    and the row ends in a body tie on each side.
    """

    def __init__(self, drawing, cell, kind, finger, l, x, y, units, dummy, body, dummies=1, space=0.3,
                 track_pitch=0.6):
        self.drawing, self.cell, self.kind, self.finger, self.l = drawing, cell, kind, finger, l
        self.dummy, self.body = dummy, body
        self.wires = []
        self.units = [None] * dummies + list(units) + [None] * dummies
        gates = []
        for unit in units:
            if unit.gate not in gates:
                gates.append(unit.gate)
        if len(gates) > 2:
            raise ValueError("a row takes at most two gate nets")
        self.gate_nets = gates
        self.mos = []
        position = x + 2.0
        for index, unit in enumerate(self.units):
            ng = unit.ng if unit else 1
            device = unit.device if unit else "dummy"
            mos = drawing.mos(cell, kind, finger * ng, l, ng, position, y, device)
            self.mos.append(mos)
            # the gap after the last left dummy leaves room for the gate bars' exit
            position = mos.right + (1.2 if index == dummies - 1 else space)
        self.left, self.right = x, position - space + 2.0
        self.bottom, self.top = y, y + finger

        # nets and their tracks, drains above, sources and the first gate below
        above, below = [], []
        for unit in units:
            if unit.drain not in above:
                above.append(unit.drain)
        for unit in units:
            if unit.source not in below:
                below.append(unit.source)
        if gates and gates[0] not in below:
            below.append(gates[0])
        if len(gates) > 1 and gates[1] not in above:
            above.append(gates[1])
        for net in (dummy, body):
            if net not in below:
                below.append(net)
        self.tracks = {}
        for k, net in enumerate(above):
            self.tracks.setdefault(net, self.top + 0.9 + k * track_pitch)
        for k, net in enumerate(below):
            self.tracks.setdefault(net, self.bottom - 0.9 - k * track_pitch)
        for net, level in self.tracks.items():
            drawing.hwire(cell, 3, self.left, self.right, level, 0.3)

        middle = y + finger / 2
        for unit, mos in zip(self.units, self.mos):
            for k in range(mos.ng + 1):
                net = dummy if unit is None else (unit.source if k % 2 == 0 else unit.drain)
                self.strap(mos.strip_centre(k), middle, net)
        for unit, mos in zip(self.units, self.mos):
            if unit is None:
                self.tie_dummy(mos)
            else:
                drawing.gate_bar(cell, mos, "bottom" if unit.gate == gates[0] else "top")
        reals = [mos for unit, mos in zip(self.units, self.mos) if unit]
        exit = reals[0].left - 0.6
        for net, side in zip(gates, ("bottom", "top")):
            low, high = (y - 0.46, y - 0.18) if side == "bottom" else (y + finger + 0.18, y + finger + 0.46)
            drawing.metal(cell, 1, exit - 0.15, low, reals[-1].right, high)
            self.pad(exit, (low + high) / 2, net)
            self.strap(exit, (low + high) / 2, net, from_level=2)
        for side in (self.left + 0.5, self.right - 1.5):
            self.tie(side)
        if kind == "p":
            # one well under the whole row, so the wells of the units and ties leave no notch
            drawing.rect(cell, NWELL, self.left + 0.2, y - 0.31, self.right - 0.2, y + finger + 0.31)

    def tie_dummy(self, mos):
        """A dummy's gate on its own bar, joined to its source strip in Metal1."""
        bar = self.drawing.gate_bar(self.cell, mos, "bottom")
        strip = mos.strips[0]
        self.drawing.metal(self.cell, 1, strip[0], mos.bottom - 0.46, bar.right * DBU, mos.bottom - 0.18)
        self.drawing.metal(self.cell, 1, strip[0], mos.bottom - 0.46, strip[1], mos.bottom + 0.2)

    def tie(self, x):
        """A body tie 1 um wide beside the row, strapped to the body net's track."""
        self.drawing.tap(self.cell, "p" if self.kind == "n" else "n", x, self.bottom)
        self.pad(x + 0.5, self.bottom + 0.5, self.body)
        self.strap(x + 0.5, self.bottom + 0.5, self.body, from_level=2)


class MixedRow(Straps):
    """Units of their own finger width, length and gate net side by side on one baseline, every channel
    along x.

    Each unit's gate is contacted on a bar below its diffusion, and the bar runs out to the unit's left,
    where a Metal2 strap takes it to its net's track, so units stand `space` apart. A None in `units` is
    a dummy the size of its nearest unit, with every terminal on `dummy`. Tracks are Metal3 lines along
    the row: nets listed in `above` and `below` in that order outward, then drains above and every other
    net below, unless `tracks` gives the heights. A body tie stands at each end named in `ties`, and a
    PMOS row sits in one NWell.
    """

    def __init__(self, drawing, cell, kind, x, y, units, body, dummy=None, finger=2.0, l=0.13, space=0.8,
                 above=(), below=(), tracks=None, track_pitch=0.6, ties=(True, True)):
        self.drawing, self.cell, self.kind, self.body = drawing, cell, kind, body
        self.dummy = body if dummy is None else dummy
        self.wires = []
        self.units = list(units)
        reals = [unit for unit in self.units if unit]
        if not reals:
            raise ValueError("a row needs at least one unit")

        # sizes, a dummy taking its nearest unit's
        sizes = []
        for index, unit in enumerate(self.units):
            if unit is None:
                nearest = min((abs(k - index), k) for k, other in enumerate(self.units) if other)[1]
                unit, ng = self.units[nearest], 1
            else:
                ng = unit.ng
            sizes.append((unit.finger or finger, unit.l or l, ng))

        self.mos = []
        margin = 2.5
        position = x + (margin if ties[0] else 0.8)
        for unit, (width, length, ng) in zip(self.units, sizes):
            device = unit.device if unit else "dummy"
            mos = drawing.mos(cell, kind, width * ng, length, ng, position, y, device)
            self.mos.append(mos)
            position = mos.right + space
        self.left, self.right = x, position - space + (margin if ties[1] else 0.8)
        self.bottom, self.top = y, y + max(size[0] for size in sizes)

        # tracks
        nets = set(above) | set(below) | {self.body}
        for unit in reals:
            nets |= {unit.drain, unit.gate, unit.source}
        if len(reals) < len(self.units):
            nets.add(self.dummy)
        if tracks is None:
            upper, lower = list(above), list(below)
            for unit in reals:
                if unit.drain not in upper + lower:
                    upper.append(unit.drain)
            for net in [n for unit in reals for n in (unit.source, unit.gate)] + [self.dummy, self.body]:
                if net in nets and net not in upper + lower:
                    lower.append(net)
            tracks = {net: self.top + 0.9 + k * track_pitch for k, net in enumerate(upper)}
            tracks.update({net: y - 0.9 - k * track_pitch for k, net in enumerate(lower)})
        missing = nets - set(tracks)
        if missing:
            raise ValueError(f"no track for {sorted(missing)}")
        self.tracks = {net: tracks[net] for net in nets}
        for height in self.tracks.values():
            drawing.hwire(cell, 3, self.left, self.right, height, 0.3)

        # strips and gates
        for unit, mos in zip(self.units, self.mos):
            middle = y + mos.finger / 2
            for k in range(mos.ng + 1):
                net = self.dummy if unit is None else (unit.source if k % 2 == 0 else unit.drain)
                self.strap(mos.strip_centre(k), middle, net)
            bar = drawing.gate_bar(cell, mos, "bottom")
            if unit is None:
                strip = mos.strips[0]
                drawing.metal(cell, 1, strip[0], y - 0.46, bar.right * DBU, y - 0.18)
                drawing.metal(cell, 1, strip[0], y - 0.46, strip[1], y + 0.2)
            else:
                exit = mos.left - 0.4
                drawing.metal(cell, 1, exit - 0.15, y - 0.46, bar.left * DBU, y - 0.18)
                drawing.via(cell, exit, y - 0.32, 1, 2, pads=[])
                self.strap(exit, y - 0.32, unit.gate, from_level=2)

        # body ties and well
        for side, wanted in zip((self.left + 0.5, self.right - 1.5), ties):
            if wanted:
                drawing.tap(cell, "p" if kind == "n" else "n", side, y)
                self.pad(side + 0.5, y + 0.5, self.body)
                self.strap(side + 0.5, y + 0.5, self.body, from_level=2)
        if kind == "p":
            drawing.rect(cell, NWELL, self.left + 0.2, y - 0.31, self.right - 0.2,
                         y + max(self.top - y, 1.0) + 0.31)


def write_block(draw, name):
    """Draws one block alone into build/layout/NAME.gds and prints its size and ports."""
    drawing = Drawing()
    cell, ports = draw(drawing)
    folder = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "layout")
    os.makedirs(folder, exist_ok=True)
    drawing.write(os.path.join(folder, f"{name}.gds"))
    box = cell.dbbox()
    print(f"{name} {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
    for net, (x, y, level) in sorted(ports.items()):
        print(f"{net:7s} {x:8.3f} {y:8.3f} Metal{level}")
