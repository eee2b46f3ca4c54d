"""Sampling network of th_core: the five bootstrapped switches, S4's transmission gate, Ch and S2."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, MixedRow, Unit, um  # noqa: E402

# boost tile: the boost cap's bottom plate, with the switch's small devices under it. The input
# switches' caps are 28 um wide, S3's and S4's 20 um.
TILE = 21.2
TILE_PITCH = 22.0
INPUT_CAP = 28.0
INPUT_PITCH = INPUT_CAP + 2.0
PMOS_Y, NMOS_Y, BAND_Y = 2.55, 10.0, 19.2
TAB_X, TAB_Y = 13.0, -0.91

# tile columns (x in the tile) and the band's tracks below its rows, outward
# tail keeps away from phib, whose fall would kick it and the gate below vss at turn-on
COLUMN = {"p1": 15.6, "vss": 16.3, "gate": 17.0, "control": 17.7, "tail": 18.4, "vdd": 19.1,
          "phib": 19.8, "vin": 20.5}
PMOS_TRACKS = {"top": 5.45, "gate": 6.05, "vdd": 6.65, "tail": 1.65, "control": 1.05, "phib": -0.15}
BOTTOM_X = 5.0
BAND_BELOW = [BAND_Y - 0.9 - k * 0.6 for k in range(5)]
BAND_ABOVE = [BAND_Y + 2.0 + 0.9 + k * 0.6 for k in range(2)]

# the main switches: A and B interleaved with equal first and second moments about the middle dummy
PATTERN = "ABBAABBdAABBAAB"

# hold caps: 2 x 4 units, A over B in ABBA / BAAB
UNIT = 12.86
PLATE = UNIT + 1.2
CAP_PITCH = PLATE + 0.8
CHANNEL = 3.6
CAP_ROWS = ("ABBA", "BAAB")
TAB_OFFSET = 3.0


def boost_tile(drawing, cell, name, x, nets, cap=20.0):
    """The boost cap of bootsw `name` at x, `cap` wide, its PMOS and NMOS rows under it and the columns
    between them.

    Returns the heights of the tile's tracks by role."""
    net = dict(nets)
    for role in ("gate", "top", "bottom", "control", "tail"):
        net[role] = f"{name}_{role}"

    drawing.cap(cell, cap, 20.0, x + 0.6, 0.6, f"{name}.xboost")

    pmos = MixedRow(drawing, cell, "p", x + 0.3, PMOS_Y, [
        Unit(f"{name}.xcharge", net["top"], net["gate"], net["vdd"], ng=2),
        Unit(f"{name}.xlift", net["gate"], net["control"], net["top"], ng=2),
        Unit(f"{name}.xkeep", net["top"], net["gate"], net["control"], ng=1, finger=0.3, l=0.3),
        Unit(f"{name}.xraise", net["vdd"], net["phib"], net["tail"], ng=1, finger=1.5),
    ], body=net["top"], tracks={net[role]: height for role, height in PMOS_TRACKS.items()},
        ties=(True, False))
    nmos = MixedRow(drawing, cell, "n", x + 0.3, NMOS_Y, [
        Unit(f"{name}.xground", net["bottom"], net["phib"], net["vss"], ng=1),
        Unit(f"{name}.xinput", net["vin"], net["gate"], net["bottom"], ng=1, finger=1.0),
        Unit(f"{name}.xprime", net["vin"], net["phi"], net["bottom"], ng=1, finger=0.5),
        Unit(f"{name}.xstart", net["control"], net["phi"], net["bottom"], ng=1, finger=0.5),
        Unit(f"{name}.xtrack", net["control"], net["gate"], net["bottom"], ng=1, finger=0.5),
        Unit(f"{name}.xcascode", net["gate"], net["vdd"], net["tail"], ng=2),
        Unit(f"{name}.xoff", net["tail"], net["phib"], net["bottom"], ng=1),
        Unit(f"{name}.xhold", net["bottom"], net["vdd"], net["bottom"], ng=2, l=0.8),
    ], body=net["vss"], above=[net["bottom"], net["vin"], net["control"], net["gate"], net["tail"]],
        below=[net["vss"], net["phib"], net["phi"], net["vdd"]])

    # every track across the tile, so the columns can meet it
    heights = {}
    for row, side in ((pmos, "p"), (nmos, "n")):
        for key, height in row.tracks.items():
            drawing.hwire(cell, 3, x + 0.3, x + TILE - 0.3, height, 0.3)
            role = next(role for role, value in net.items() if value == key)
            heights[(side, role)] = height

    # top plate: TopMetal1 tab below the bottom plate, down to Metal4 and up to the PMOS row
    drawing.metal(cell, 6, x + TAB_X - 0.82, TAB_Y - 0.82, x + TAB_X + 0.82, 1.6)
    drawing.via(cell, x + TAB_X, TAB_Y, 4, 6, pads=[4, 5])
    drawing.vwire(cell, 4, x + TAB_X, TAB_Y, heights[("p", "top")])
    drawing.column(cell, x + TAB_X, [heights[("p", "top")]])

    # bottom plate straight up from its track
    drawing.via(cell, x + BOTTOM_X, heights[("n", "bottom")], 3, 5, pads=[4])

    for role in ("control", "tail", "phib", "vdd"):
        drawing.column(cell, x + COLUMN[role], [heights[("p", role)], heights[("n", role)]])
    return heights


def main_row(drawing, cell, x, a, b, above):
    """The two sides' main switches interleaved by PATTERN, every finger 2 um and apart."""
    units = []
    for letter in PATTERN:
        side = {"A": a, "B": b}.get(letter)
        units.append(Unit(side[0], side[1], side[2], side[3], ng=1) if side else None)
    below = [a[3], b[3], a[2], b[2], "vss"]
    tracks = dict(zip(below, BAND_BELOW))
    tracks.update(zip(above, BAND_ABOVE))
    return MixedRow(drawing, cell, "n", x, BAND_Y, [None] + units + [None], body="vss", tracks=tracks)


def inputs(drawing):
    """The input switches xinp and xinn, tracking on p1."""
    cell = drawing.cell("sampling_inputs")
    tiles = {}
    for k, (name, vin) in enumerate((("xinp", "vinp"), ("xinn", "vinn"))):
        tiles[name] = boost_tile(drawing, cell, name, k * INPUT_PITCH,
                                 {"vin": vin, "phi": "p1", "phib": "p1b", "vdd": "vdd", "vss": "vss"}, INPUT_CAP)
    heights = tiles["xinp"]

    row = main_row(drawing, cell, 5.8, ("xinp.xswitch", "xp", "xinp_gate", "vinp"),
                   ("xinn.xswitch", "xn", "xinn_gate", "vinn"), above=["xp", "xn"])

    # gates and inputs from each tile up to the row
    for k, (name, vin) in enumerate((("xinp", "vinp"), ("xinn", "vinn"))):
        x = k * INPUT_PITCH
        gate = row.tracks[f"{name}_gate"]
        drawing.hwire(cell, 3, row.right, x + COLUMN["vin"] + 0.2, gate, 0.3)
        drawing.hwire(cell, 3, row.right, x + COLUMN["vin"] + 0.2, row.tracks[vin], 0.3)
        drawing.column(cell, x + COLUMN["gate"], [heights[("p", "gate")], heights[("n", "gate")], gate])
        drawing.column(cell, x + COLUMN["vin"], [heights[("n", "vin")], row.tracks[vin]])
    drawing.column(cell, COLUMN["vss"], [heights[("n", "vss")], row.tracks["vss"]])

    # shared tile tracks across both tiles
    for role in ("phi", "phib", "vdd", "vss"):
        drawing.hwire(cell, 3, 0.3, INPUT_PITCH + TILE - 0.3, heights[("n", role)], 0.3)
    return cell, heights, row


def holds(drawing):
    """S4 with its transmission gate, and the hold switches xs3p and xs3n, drawn with their rows above
    the tiles; the cell goes in mirrored, so the rows face the hold caps."""
    cell = drawing.cell("sampling_holds")
    phases = {"xs4": ("voutp", "p1", "p1b"), "xs3p": ("voutp", "p2", "p2b"), "xs3n": ("voutn", "p2", "p2b")}
    for k, name in enumerate(("xs4", "xs3p", "xs3n")):
        vin, phi, phib = phases[name]
        heights = boost_tile(drawing, cell, name, k * TILE_PITCH,
                             {"vin": vin, "phi": phi, "phib": phib, "vdd": "vdd", "vss": "vss"})

    # S4's transmission gate and S4 itself, every terminal below
    gate = MixedRow(drawing, cell, "p", 0.3, BAND_Y, [Unit("xs4p", "voutp", "p1b", "voutn", ng=4)],
                    body="vdd", tracks=dict(zip(["voutp", "voutn", "p1b", "vdd"], BAND_BELOW)))
    reset = MixedRow(drawing, cell, "n", 8.5, BAND_Y, [
        Unit("xs4.xswitch", "voutn", "xs4_gate", "voutp", ng=7),
        Unit("xs4n", "voutp", "p1", "voutn", ng=2),
    ], body="vss", tracks=dict(zip(["voutp", "voutn", "xs4_gate", "p1", "vss"], BAND_BELOW)))
    drawing.column(cell, 6.3, [heights[("n", "vdd")], gate.tracks["vdd"]])
    drawing.column(cell, 7.0, [heights[("n", "phib")], gate.tracks["p1b"]])
    drawing.column(cell, COLUMN["p1"], [heights[("n", "phi")], reset.tracks["p1"]])
    drawing.column(cell, COLUMN["gate"], [heights[("p", "gate")], heights[("n", "gate")],
                                          reset.tracks["xs4_gate"]])
    drawing.column(cell, COLUMN["vin"], [heights[("n", "vin")], reset.tracks["voutp"]])
    drawing.column(cell, COLUMN["vss"], [heights[("n", "vss")], reset.tracks["vss"]])

    # S3
    x = TILE_PITCH + 5.8
    row = main_row(drawing, cell, x, ("xs3p.xswitch", "xp", "xs3p_gate", "voutp"),
                   ("xs3n.xswitch", "xn", "xs3n_gate", "voutn"), above=["xn", "xp"])
    for k, (name, vin) in enumerate((("xs3p", "voutp"), ("xs3n", "voutn"))):
        x = (k + 1) * TILE_PITCH
        track = row.tracks[f"{name}_gate"]
        drawing.hwire(cell, 3, row.right, x + COLUMN["gate"] + 0.2, track, 0.3)
        drawing.column(cell, x + COLUMN["gate"], [heights[("p", "gate")], heights[("n", "gate")], track])
        drawing.column(cell, x + COLUMN["vin"], [heights[("n", "vin")], row.tracks[vin]])
    drawing.column(cell, TILE_PITCH + COLUMN["vss"], [heights[("n", "vss")], row.tracks["vss"]])

    # outputs along the whole band, shared tile tracks
    for net in ("voutp", "voutn"):
        drawing.hwire(cell, 3, 0.3, 3 * TILE_PITCH - 0.8, row.tracks[net], 0.3)
    for role in ("vdd", "vss"):
        drawing.hwire(cell, 3, 0.3, 3 * TILE_PITCH - 0.8 - 0.3, heights[("n", role)], 0.3)
    for role in ("phi", "phib"):
        drawing.hwire(cell, 3, TILE_PITCH + 0.3, 3 * TILE_PITCH - 0.8 - 0.3, heights[("n", role)], 0.3)
    return cell, heights, row


def hold_caps(drawing, cell, x, y, tracks_below, tracks_above, y_tracks):
    """Ch of both sides as one 2 x 4 array (ABBA over BAAB) with the bottom row's lower edge at y.

    Bottom plates (X) drop at each unit's middle to the X tracks beyond the array, top plates (Y) come
    out on TopMetal1 tabs into the channel between the rows, to the two Y tracks there."""
    side = {"A": "xsamp", "B": "xsamn"}
    x_net = {"A": "xp", "B": "xn"}
    y_net = {"A": "yp", "B": "yn"}
    count = {"A": 0, "B": 0}
    middle = y + PLATE + CHANNEL / 2
    for row, letters in enumerate(CAP_ROWS):
        bottom = y + (1 - row) * (PLATE + CHANNEL)
        for column, letter in enumerate(letters):
            left = x + column * CAP_PITCH
            count[letter] += 1
            drawing.cap(cell, UNIT, UNIT, left + 0.6, bottom + 0.6, f"{side[letter]}.xunit{count[letter]}")

            # bottom plate to its X track
            centre = left + PLATE / 2
            if row == 0:
                via, track = bottom + PLATE - 0.35, tracks_above[x_net[letter]]
            else:
                via, track = bottom + 0.35, tracks_below[x_net[letter]]
            drawing.via(cell, centre, via, 4, 5, pads=[4])
            drawing.column(cell, centre, [track])
            drawing.vwire(cell, 4, centre, min(via, track), max(via, track))

            # top plate tab into the channel
            if row == 0:
                tab = centre + TAB_OFFSET
                drawing.metal(cell, 6, tab - 0.82, middle - 0.82, tab + 0.82, bottom + 1.7)
            else:
                tab = centre - TAB_OFFSET
                drawing.metal(cell, 6, tab - 0.82, bottom + PLATE - 1.7, tab + 0.82, middle + 0.82)
            track = y_tracks[y_net[letter]]
            drawing.via(cell, tab, middle, 4, 6, pads=[4, 5])
            drawing.column(cell, tab, [track])
            drawing.vwire(cell, 4, tab, min(middle, track), max(middle, track))
    return middle


def draw(drawing):
    """The sampling network; returns its cell and its ports {port: (x, y, metal level)}."""
    cell = drawing.cell("sampling")
    low, low_heights, low_row = inputs(drawing)
    high, high_heights, high_row = holds(drawing)

    # places: inputs at the bottom, the hold caps, then the hold switches mirrored on top
    caps_y = BAND_ABOVE[-1] + 0.9
    caps_top = caps_y + 2 * PLATE + CHANNEL
    mirror = caps_top + 0.75 + BAND_ABOVE[-1] + 0.15
    drawing.place(cell, low, 0, 0)
    cell.insert(pya.CellInstArray(high.cell_index(), pya.Trans(pya.Trans.M0, 0, um(mirror))))

    def flip(height):
        return mirror - height

    # X tracks across the array, joined on its left
    below = {"xp": low_row.tracks["xp"], "xn": low_row.tracks["xn"]}
    above = {"xp": flip(high_row.tracks["xp"]), "xn": flip(high_row.tracks["xn"])}
    last = 3 * CAP_PITCH + PLATE / 2 + 0.3
    for net, x in (("xp", -0.8), ("xn", -1.5)):
        for tracks in (below, above):
            drawing.hwire(cell, 3, x - 0.3, last, tracks[net], 0.3)
        drawing.column(cell, x, [below[net], above[net]])

    # S2 beside the array, its drains on the Y tracks through the channel
    middle = caps_y + PLATE + CHANNEL / 2
    y_tracks = {"yp": middle - 0.3, "yn": middle + 0.3}
    s2_y = middle - 1.2 - 3.0
    s2_tracks = dict(y_tracks)
    s2_tracks.update(zip(["vcmi", "p1e", "vss"], [s2_y - 0.9, s2_y - 1.5, s2_y - 2.1]))
    a = Unit("xsamp.xs2", "yp", "p1e", "vcmi", ng=1)
    b = Unit("xsamn.xs2", "yn", "p1e", "vcmi", ng=1)
    s2 = MixedRow(drawing, cell, "n", 4 * CAP_PITCH, s2_y, [None, a, b, b, a, None], body="vss", finger=3.0,
                  tracks=s2_tracks, ties=(False, True))
    right = s2.right
    hold_caps(drawing, cell, 0.0, caps_y, below, above, y_tracks)
    for height in y_tracks.values():
        drawing.hwire(cell, 3, PLATE / 2 - TAB_OFFSET - 0.3, right, height, 0.3)

    # S2's vss down to the input tiles' vss
    drawing.hwire(cell, 3, INPUT_PITCH + TILE - 0.6, right - 0.4, low_heights[("n", "vss")], 0.3)
    drawing.column(cell, right - 0.6, [low_heights[("n", "vss")], s2.tracks["vss"]])

    # supplies and p1 up the left side to S4's tile
    left = -4.8
    bus = {"p1": -2.2, "p1b": -2.9, "vdd": -3.6, "vss": -4.3}
    roles = {"p1": "phi", "p1b": "phib", "vdd": "vdd", "vss": "vss"}
    for net, x in bus.items():
        bottom, top = low_heights[("n", roles[net])], flip(high_heights[("n", roles[net])])
        drawing.hwire(cell, 3, left, 0.3, bottom, 0.3)
        drawing.hwire(cell, 3, x - 0.3, 0.3, top, 0.3)
        drawing.column(cell, x, [bottom, top])
    for net in ("vinp", "vinn"):
        drawing.hwire(cell, 3, left, low_row.left, low_row.tracks[net], 0.3)

    # ports on the right edge
    ends = {"voutp": flip(high_row.tracks["voutp"]), "voutn": flip(high_row.tracks["voutn"]),
            "p2": flip(high_heights[("n", "phi")]), "p2b": flip(high_heights[("n", "phib")])}
    for net, height in ends.items():
        drawing.hwire(cell, 3, 3 * TILE_PITCH - 1.2, right, height, 0.3)

    ports = {net: (left, low_heights[("n", role)], 3) for net, role in roles.items()}
    ports.update({net: (left, low_row.tracks[net], 3) for net in ("vinp", "vinn")})
    ports.update({net: (right, height, 3) for net, height in ends.items()})
    ports.update({net: (right, height, 3) for net, height in y_tracks.items()})
    ports.update({net: (right, s2.tracks[net], 3) for net in ("vcmi", "p1e")})
    for net, (x, y, level) in ports.items():
        drawing.label(cell, level, net, x + (0.2 if x == left else -0.2), y)
    return cell, drawing.to_origin(cell, ports)


if __name__ == "__main__":
    from draw import write_block
    write_block(draw, "sampling")
