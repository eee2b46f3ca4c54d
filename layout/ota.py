"""Gain-boosted folded-cascode OTA of th_core, its cascode boosters and the replica devices."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, Drawing, MixedRow, Row, Unit  # noqa: E402

OTA = "xota."

# A booster cell's local tracks. The two rows strap onto tracks of their own in the channel between
# them, because straps that meet one track from both sides clash on Metal2; JOINS ties the pairs in
# Metal4, and the output's pair is tied at the comp cap's tab.
NBOOST_NMOS = {"vss": -0.9, "vbn": -1.5, "vcn": -2.1,
               "fold_out": 8.9, "fold_mirror": 9.5, "mirror": 10.1, "out": 10.7}
NBOOST_PMOS = {"out": 11.3, "mirror": 11.9, "fold_mirror": 12.5, "fold_out": 13.1, "sense": 13.7, "ref": 14.3,
               "tail": 24.1, "vdd": 24.7, "vbp": 25.3}
NBOOST_PMOS_Y = 15.2
PBOOST_PMOS = {"vdd": -0.9, "dsense": 8.9, "dref": 9.5, "mirror": 10.1, "out": 10.7}
PBOOST_NMOS = {"out": 11.3, "mirror": 11.9, "dref": 12.5, "dsense": 13.1, "tail": 13.7, "sense": 14.3, "ref": 14.9,
               "vss": 24.7, "vbn": 25.3}
PBOOST_NMOS_Y = 15.8
JOINS = (16.5, 17.5, 18.5)

# The p boosters stand outside the OTA, side by side. Their inputs and outputs come in on Metal3 lines
# over their PMOS rows, the n side's below the p side's, each gate line with vdd under it and each
# source line with vdd over it, so that the two sides see alike neighbours.
PBOOST_BUS = {"gatepn": -0.3, "sourcen": 0.3, "gatepp": 1.5, "sourcep": 2.1}
PBOOST_SHIELDS = (0.9, 2.7)

# in a booster cell: the comp cap's bottom plate corner, the top-plate tab, the bottom-plate via, the
# columns from the sense and ref tracks
CAP_X, TAB_X, PLATE_VIA_X, SENSE_X, REF_X = 2.5, 8.1, 3.3, 14.0, 21.5
PLATE = 11.2
BOOSTER_GAP = 2.0

# bias lines in the order they run up the right side, and the supplies' width
BIAS = ("vbp", "vcp", "vcn", "vbn")
SUPPLY_WIDTH = 1.5


def mos_width(ng, l):
    return ng * (l + 0.38) + 0.3


def row_width(units, l, space=0.3):
    """Width of a Row with one dummy at each end."""
    widths = [mos_width(1, l)] + [mos_width(unit.ng, l) for unit in units] + [mos_width(1, l)]
    return 2.0 + sum(widths) + space * (len(widths) - 1) + 1.2 - space + 2.0


def mixed_width(units, l, ties=(True, True), space=0.8):
    """Width of a MixedRow."""
    widths = []
    for index, unit in enumerate(units):
        if unit is None:
            nearest = min((abs(k - index), k) for k, other in enumerate(units) if other)[1]
            widths.append(mos_width(1, units[nearest].l or l))
        else:
            widths.append(mos_width(unit.ng, unit.l or l))
    margins = sum(2.5 if tie else 0.8 for tie in ties)
    return margins + sum(widths) + space * (len(widths) - 1)


def comp_cap(drawing, cell, name, bottom, tab_y, plate_via_y):
    """The booster's comp cap with its plate's lower left corner at (CAP_X, bottom): top plate on a
    TopMetal1 tab to the out track at tab_y, bottom plate down to the vss track at plate_via_y."""
    drawing.cap(cell, 10.0, 10.0, CAP_X + 0.6, bottom + 0.6, f"{OTA}{name}.xcomp")
    top = bottom + PLATE
    if tab_y > top:
        drawing.metal(cell, 6, TAB_X - 0.82, top - 1.6, TAB_X + 0.82, tab_y + 0.82)
    else:
        drawing.metal(cell, 6, TAB_X - 0.82, tab_y - 0.82, TAB_X + 0.82, bottom + 1.6)
    drawing.via(cell, TAB_X, tab_y, 3, 6, pads=[4, 5])
    drawing.via(cell, PLATE_VIA_X, plate_via_y, 3, 5, pads=[4])


def booster_tracks(drawing, cell, width, lower, upper, joined):
    """Every track of a booster across its width, and the channel's pairs joined in Metal4."""
    for tracks in (lower, upper):
        for height in tracks.values():
            drawing.hwire(cell, 3, 0, width, height, 0.3)
    for x, net in zip(JOINS, joined):
        drawing.column(cell, x, [lower[net], upper[net]])
    drawing.column(cell, TAB_X, [lower["out"], upper["out"]])


def nboost(drawing, name):
    """An NMOS cascode's booster: PMOS pair folded into NMOS cascodes, output at the cascode gate.

    Returns its cell, width and NMOS row."""
    cell = drawing.cell(f"ota_{name}")
    prefix = f"{OTA}{name}."

    def unit(device, drain, gate, source, **options):
        return Unit(prefix + device, drain, gate, source, **options)

    sink_out = unit("xsink_out", "fold_out", "vbn", "vss", ng=1, l=1.5)
    sink_mirror = unit("xsink_mirror", "fold_mirror", "vbn", "vss", ng=1, l=1.5)
    cas_out = unit("xcas_out", "out", "vcn", "fold_out", ng=2)
    cas_mirror = unit("xcas_mirror", "mirror", "vcn", "fold_mirror", ng=2)
    nmos = MixedRow(drawing, cell, "n", 0, 0, [None, sink_out, sink_mirror, sink_mirror, sink_out,
                                               cas_out, cas_mirror, cas_mirror, cas_out, None],
                    body="vss", finger=8.0, l=1.0, tracks=NBOOST_NMOS)

    tail = unit("xtail", "tail", "vbp", "vdd", ng=4)
    sense = unit("xsense", "fold_out", "sense", "tail", ng=1)
    ref = unit("xref", "fold_mirror", "ref", "tail", ng=1)
    load_mirror = unit("xload_mirror", "mirror", "mirror", "vdd", ng=1, finger=2.0)
    load_out = unit("xload_out", "out", "mirror", "vdd", ng=1, finger=2.0)
    pmos = MixedRow(drawing, cell, "p", 0, NBOOST_PMOS_Y, [None, tail, sense, ref, ref, sense, load_mirror,
                                                           load_out, None],
                    body="vdd", finger=8.0, l=1.0, tracks=NBOOST_PMOS)

    width = max(nmos.right, pmos.right)
    booster_tracks(drawing, cell, width, NBOOST_NMOS, NBOOST_PMOS, ("fold_out", "fold_mirror", "mirror"))
    drawing.tie_line(cell, nmos.mos[0].left, nmos.mos[-1].right, NBOOST_NMOS["vss"], nmos.straps("vss"))
    comp_cap(drawing, cell, name, NBOOST_NMOS["vss"] - 0.51, NBOOST_NMOS["out"], NBOOST_NMOS["vss"])
    return cell, width, nmos


def pboost_units(name):
    """The PMOS and NMOS rows of a p booster."""
    prefix = f"{OTA}{name}."

    def unit(device, drain, gate, source, **options):
        return Unit(prefix + device, drain, gate, source, **options)

    diode_sense = unit("xdiode_sense", "dsense", "dsense", "vdd", ng=1)
    source_mirror = unit("xsource_mirror", "mirror", "dsense", "vdd", ng=1)
    diode_ref = unit("xdiode_ref", "dref", "dref", "vdd", ng=1)
    source_out = unit("xsource_out", "out", "dref", "vdd", ng=1)
    pmos = [None, diode_sense, source_mirror, diode_ref, source_out, source_out, diode_ref, source_mirror,
            diode_sense, None]

    tail = unit("xtail", "tail", "vbn", "vss", ng=2, l=1.5)
    sense = unit("xsense", "dsense", "sense", "tail", ng=1, finger=2.0)
    ref = unit("xref", "dref", "ref", "tail", ng=1, finger=2.0)
    load_mirror = unit("xload_mirror", "mirror", "mirror", "vss", ng=1, finger=4.0, l=4.0)
    load_out = unit("xload_out", "out", "mirror", "vss", ng=1, finger=4.0, l=4.0)
    nmos = [None, tail, sense, ref, load_mirror, load_out, None]
    return pmos, nmos


def pboost_cell_width():
    pmos, nmos = pboost_units("xboostpp")
    return max(mixed_width(pmos, 0.5), mixed_width(nmos, 1.0))


def pboost(drawing, name):
    """A PMOS cascode's booster: NMOS pair into PMOS mirrors, output at the cascode gate.

    Returns its cell and width."""
    cell = drawing.cell(f"ota_{name}")
    pmos_units, nmos_units = pboost_units(name)
    pmos = MixedRow(drawing, cell, "p", 0, 0, pmos_units, body="vdd", finger=8.0, l=0.5, tracks=PBOOST_PMOS)
    nmos = MixedRow(drawing, cell, "n", 0, PBOOST_NMOS_Y, nmos_units, body="vss", finger=8.0, l=1.0,
                    tracks=PBOOST_NMOS)

    width = max(nmos.right, pmos.right)
    booster_tracks(drawing, cell, width, PBOOST_PMOS, PBOOST_NMOS, ("dsense", "dref", "mirror"))
    drawing.tie_line(cell, nmos.mos[0].left, nmos.mos[-1].right, PBOOST_NMOS["vss"], nmos.straps("vss"))
    comp_cap(drawing, cell, name, PBOOST_NMOS["vss"] + 0.51 - PLATE, PBOOST_PMOS["out"], PBOOST_NMOS["vss"])
    return cell, width


def pboosters(drawing):
    """The two p boosters side by side, fed from their right edge; returns the cell and its ports
    {port: (x, y, metal level)}, at the heights of the OTA's ports of the same names."""
    cell = drawing.cell("ota_pboost")
    width = pboost_cell_width()
    xs = {"p": 0.0, "n": width + BOOSTER_GAP}
    for side, x in xs.items():
        child, _ = pboost(drawing, f"xboostp{side}")
        drawing.place(cell, child, x, 0.0)
    right = 2 * width + BOOSTER_GAP + 1.0
    ports = {}

    # supplies and the reference along the boosters' own tracks
    for port, height in (("boost_vdd", PBOOST_PMOS["vdd"]), ("refp", PBOOST_NMOS["ref"]),
                         ("boost_vss", PBOOST_NMOS["vss"]), ("boost_vbn", PBOOST_NMOS["vbn"])):
        drawing.hwire(cell, 3, width, width + BOOSTER_GAP, height, 0.3)
        drawing.hwire(cell, 3, 2 * width + BOOSTER_GAP, right, height, 0.3)
        ports[port] = (right, height, 3)

    # sense and gate lines up to each booster's tracks
    for side, x in xs.items():
        source, gate = PBOOST_BUS[f"source{side}"], PBOOST_BUS[f"gatep{side}"]
        drawing.column(cell, x + SENSE_X, [source, PBOOST_NMOS["sense"]])
        drawing.column(cell, x + TAB_X, [gate, PBOOST_PMOS["out"]])
        drawing.hwire(cell, 3, x + SENSE_X - 0.15, right, source, 0.3)
        drawing.hwire(cell, 3, x + TAB_X - 0.15, right, gate, 0.3)
        ports[f"source{side}"] = (right, source, 3)
        ports[f"gatep{side}"] = (right, gate, 3)
    for k, height in enumerate(PBOOST_SHIELDS):
        drawing.hwire(cell, 3, TAB_X - 1.0, right, height, 0.3)
        ports[f"boost_shield{k}"] = (right, height, 3)
    return cell, ports


def clear_shift(fixed, moving, reach=2.0):
    """The smallest shift along x that keeps the Metal2 straps `moving` clear of `fixed` (both as
    Straps.wires), where the rows share a channel."""
    def clear(a, b, shift):
        if b[1] > a[2] + 0.21 or a[1] > b[2] + 0.21:
            return True
        apart = abs(a[0] - b[0] - shift)
        return apart >= a[4] + b[4] + 0.21 or (apart < 0.001 and a[3] == b[3])

    near = [a for a in fixed if any(not (b[1] > a[2] + 0.21 or a[1] > b[2] + 0.21) for b in moving)]
    for step in range(round(reach / 0.01) + 1):
        for shift in {step * 0.01, -step * 0.01}:
            if all(clear(a, b, shift) for a in near for b in moving):
                return shift
    raise ValueError("no shift keeps the straps apart")


def placed_clear(drawing, cell, build, x, fixed):
    """The row that build(cell, x) draws, shifted along x until its straps clear `fixed`."""
    scratch = drawing.cell("scratch")
    shift = clear_shift(fixed, build(scratch, x).wires)
    drawing.layout.delete_cell(scratch.cell_index())
    return build(cell, x + shift)


def abbabaab(a, b):
    """Eight units with equal first and second moments of position for a and b."""
    return [a, b, b, a, b, a, a, b]


def well_tie(drawing, cell, row, net):
    """A well tie along a PMOS row under its body track, with the row's NWell drawn out over it."""
    height = row.tracks[net]
    drawing.tie_line(cell, row.mos[0].left, row.mos[-1].right, height, row.straps(net), kind="n")
    low, high = (height - 0.61, row.bottom) if height < row.bottom else (row.top, height + 0.61)
    drawing.rect(cell, NWELL, row.left + 0.2, low, row.right - 0.2, high)


def draw(drawing):
    """The OTA; returns its cell and its ports {port: (x, y, metal level)}."""
    cell = drawing.cell("ota")

    def unit(device, drain, gate, source, **options):
        return Unit(OTA + device, drain, gate, source, **options)

    def track(y, x1, x2):
        drawing.hwire(cell, 3, min(x1, x2), max(x1, x2), y, 0.3)

    # The p and n tracks of a row stand 1.2 um apart or have a quiet net between them, and each
    # side gets like neighbours. Tracks of the two sides 0.6 um apart coupled the sides by up to
    # 46 fF and slowed the hold's recovery on the extracted core.

    # tail: two rows of 48 fingers
    tail = [unit("xtail", "tail", "vbp", "vdd", ng=48)]
    middle = row_width(tail, 1.0) / 2
    tails = []
    for y in (2.0, 13.0):
        tails.append(Row(drawing, cell, "p", 8.0, 1.0, 0.0, y, tail, dummy="vdd", body="vdd"))
        well_tie(drawing, cell, tails[-1], "vdd")

    # input pair: ABBA over BAAB, 15 fingers of each side in a row, in one well
    a = [unit("xinp", "foldn", "inp", "tail", ng=ng) for ng in (8, 7)]
    b = [unit("xinn", "foldp", "inn", "tail", ng=ng) for ng in (8, 7)]
    patterns = ([a[0], b[1], b[0], a[1]], [b[0], a[1], a[0], b[1]])
    x = middle - row_width(patterns[0], 0.5) / 2
    quad = []
    y = tails[1].top + 3.6
    for pattern in patterns:
        quad.append(Row(drawing, cell, "p", 4.0, 0.5, x, y, pattern, dummy="tail", body="tail"))
        y = quad[-1].top + 4.2
    drawing.rect(cell, NWELL, quad[0].left + 0.2, quad[0].bottom - 0.31, quad[0].right - 0.2, quad[1].top + 0.31)

    # Folding sinks and cmc units: ABBA over BAAB for each pair, the groups swapped between the rows.
    # The rows' vss tracks are fed from the right end, so their drop along a row is close to a
    # parabola, whose even part ABBA leaves and the second row's BAAB takes back.
    sink = [unit("xsinkp", "foldp", "vbn", "vss", ng=5, l=1.5), unit("xsinkn", "foldn", "vbn", "vss", ng=5, l=1.5)]
    cmc = [unit("xcmcp", "foldp", "cmc", "vss", ng=4), unit("xcmcn", "foldn", "cmc", "vss", ng=4)]
    sinks = []
    y = quad[1].top + 5.4
    for first, second in (([sink[0], sink[1], sink[1], sink[0]], [cmc[0], cmc[1], cmc[1], cmc[0]]),
                          ([cmc[1], cmc[0], cmc[0], cmc[1]], [sink[1], sink[0], sink[0], sink[1]])):
        units = [None] + first + second + [None]
        tracks = {"foldp": y + 8.9, "foldn": y + 10.1, "cmc": y - 0.9, "vbn": y - 1.5, "vss": y - 2.1}
        row = MixedRow(drawing, cell, "n", middle - mixed_width(units, 1.0) / 2, y, units, body="vss", finger=8.0,
                       l=1.0, tracks=tracks)
        drawing.tie_line(cell, row.mos[0].left, row.mos[-1].right, tracks["vss"], row.straps("vss"))
        sinks.append(row)
        y = row.top + 5.4

    # NMOS cascodes, ABBABAAB (equal first and second moments), on fold tracks of their own above the
    # sinks' ones
    top = sinks[1].top
    casnp = unit("xcasnp", "outp", "gatenp", "foldp", ng=4)
    casnn = unit("xcasnn", "outn", "gatenn", "foldn", ng=4)
    units = [None] + abbabaab(casnp, casnn) + [None]
    y = top + 4.8
    casn_tracks = {"foldn": top + 2.7, "vss": top + 3.3, "foldp": top + 3.9,
                   "outp": y + 4.9, "gatenp": y + 5.5, "gatenn": y + 6.1, "outn": y + 6.7}
    casn = MixedRow(drawing, cell, "n", middle - mixed_width(units, 0.18) / 2, y, units, body="vss",
                    finger=4.0, l=0.18, tracks=casn_tracks)

    # n boosters, the same cell shifted
    refn_y = top + 3.2
    nboost_y = refn_y + 12.2
    boosters = {}
    for k, name in enumerate(("xboostnp", "xboostnn")):
        child, booster_width, booster_nmos = nboost(drawing, name)
        x = middle - BOOSTER_GAP / 2 - booster_width if k == 0 else middle + BOOSTER_GAP / 2
        drawing.place(cell, child, x, nboost_y)
        boosters[name] = x
    nboost_width = booster_width
    fixed = [(x + boosters["xboostnn"], low + nboost_y, high + nboost_y, net, half)
             for x, low, high, net, half in booster_nmos.wires]

    # replica cascode for the n boosters' reference, right of the cascodes and under xboostnn, whose
    # vss, vbn and vcn tracks it shares
    refn_tracks = {net: refn_y + 8.9 + 0.6 * k for k, net in enumerate(("refn", "vdd", "vcn", "vbn", "vss"))}
    refn_units = [None, unit("xrefn_sink", "refn", "vbn", "vss", ng=2, l=1.5),
                  unit("xrefn_cas", "vdd", "vcn", "refn", ng=3, l=0.5), None]

    def refn_row(target, x):
        return MixedRow(drawing, target, "n", x, refn_y, refn_units, body="vss", finger=8.0, l=1.0,
                        tracks=refn_tracks)

    refn = placed_clear(drawing, cell, refn_row, casn.right + 1.2, fixed)

    # PMOS cascodes: four wells, one a unit, tied on the row's outer side; the output tracks clear of
    # the boosters' vbp, each gate track beside its own source track
    y = nboost_y + NBOOST_PMOS["vbp"] + 3.9
    casp_tracks = {"outp": y - 0.9, "outn": y - 2.1,
                   "sourcep": y + 8.9, "gatepp": y + 9.5, "gatepn": y + 10.7, "sourcen": y + 11.3}
    caspp = unit("xcaspp", "outp", "gatepp", "sourcep", ng=16)
    caspn = unit("xcaspn", "outn", "gatepn", "sourcen", ng=16)
    island_width = mixed_width([None, caspp, None], 0.25, ties=(True, False))
    x = middle - (4 * island_width + 3 * 1.4) / 2
    islands = []
    for side, left in ((caspp, True), (caspn, True), (caspn, False), (caspp, False)):
        islands.append(MixedRow(drawing, cell, "p", x, y, [None, side, None], body=side.source, finger=8.0,
                                l=0.25, tracks=casp_tracks, ties=(left, not left)))
        x = islands[-1].right + 1.4
    for height in casp_tracks.values():
        track(height, islands[0].left, islands[-1].right)

    # PMOS sources, ABBABAAB
    y = islands[0].top + 6.0
    sources_tracks = {"sourcep": y - 0.9, "sourcen": y - 2.1, "vdd": y + 8.9, "vbp": y + 9.5}
    sourcep = unit("xsourcep", "sourcep", "vbp", "vdd", ng=6)
    sourcen = unit("xsourcen", "sourcen", "vbp", "vdd", ng=6)
    units = [None] + abbabaab(sourcep, sourcen) + [None]
    sources = MixedRow(drawing, cell, "p", 0.0, y, units, body="vdd", finger=8.0, l=1.0, tracks=sources_tracks)
    well_tie(drawing, cell, sources, "vdd")

    # The p boosters' origin, for the lines that reach them on the left. Their bus runs over the
    # sources, where Metal3 is free, and their reference and top tracks over the replica rows.
    pboost_y = y + 2.6
    pboost_width = pboost_cell_width()
    pp_x = middle - BOOSTER_GAP / 2 - pboost_width
    pn_x = middle + BOOSTER_GAP / 2

    # tail and fold columns through the input pair
    quad_tracks = [row.tracks for row in quad]
    for x in (middle - 4.0, middle + 4.0):
        drawing.column(cell, x, [row.tracks["tail"] for row in tails] + [t["tail"] for t in quad_tracks])
    for x, net in ((middle - 10.0, "foldp"), (middle + 10.0, "foldn")):
        drawing.column(cell, x, [t[net] for t in quad_tracks] + [row.tracks[net] for row in sinks]
                       + [casn_tracks[net]])
    drawing.column(cell, quad[0].left + 0.7, [t["inp"] for t in quad_tracks])
    drawing.column(cell, quad[0].left + 1.4, [t["inn"] for t in quad_tracks])

    # n boosters: sense from the fold tracks, output to the cascode gates, reference from the replica
    np_x, nn_x = boosters["xboostnp"], boosters["xboostnn"]
    drawing.column(cell, np_x + SENSE_X, [sinks[1].tracks["foldp"], nboost_y + NBOOST_PMOS["sense"]])
    drawing.column(cell, nn_x + SENSE_X, [sinks[1].tracks["foldn"], casn_tracks["foldn"],
                                          nboost_y + NBOOST_PMOS["sense"]])
    track(casn_tracks["gatenp"], np_x + TAB_X - 0.3, casn.left)
    drawing.column(cell, np_x + TAB_X, [casn_tracks["gatenp"], nboost_y + NBOOST_NMOS["out"]])
    drawing.column(cell, nn_x + TAB_X, [casn_tracks["gatenn"], nboost_y + NBOOST_NMOS["out"]])
    drawing.column(cell, nn_x + REF_X, [refn_tracks["refn"], nboost_y + NBOOST_PMOS["ref"]])
    for net, height in (("vss", NBOOST_NMOS["vss"]), ("vbn", NBOOST_NMOS["vbn"]), ("vcn", NBOOST_NMOS["vcn"]),
                        ("ref", NBOOST_PMOS["ref"]), ("vdd", NBOOST_PMOS["vdd"]), ("vbp", NBOOST_PMOS["vbp"])):
        track(nboost_y + height, np_x + nboost_width, nn_x)

    # outputs from the NMOS cascodes up between the n boosters to the PMOS cascodes
    for x, net in ((middle - 0.4, "outp"), (middle + 0.4, "outn")):
        drawing.column(cell, x, [casn_tracks[net], casp_tracks[net]])

    # p boosters' sense and gate lines out to the left edge, each side's columns as far apart as
    # the boosters' own, so the two sides' lines are equally long
    left = -1.3
    for x, side in ((pp_x, "p"), (pn_x, "n")):
        source, gate = pboost_y + PBOOST_BUS[f"source{side}"], pboost_y + PBOOST_BUS[f"gatep{side}"]
        drawing.column(cell, x + SENSE_X, [casp_tracks[f"source{side}"], sources_tracks[f"source{side}"], source])
        drawing.column(cell, x + TAB_X, [casp_tracks[f"gatep{side}"], gate])
        track(source, left, x + SENSE_X + 0.2)
        track(gate, left, x + TAB_X + 0.2)

    # bias and supply lines up the right side, each row's track run out to its own
    rights = [row.right for row in tails + sinks] + [nn_x + nboost_width]
    base = max(rights) + 0.5
    lines = {net: base + 0.7 * k for k, net in enumerate(BIAS)}
    lines["vss"] = base + 3.4
    lines["vdd"] = base + 5.4

    # refp replica source and cascode above the sources, in wells of their own at the right end,
    # their refp track level with the p boosters' reference
    replica_y = pboost_y + PBOOST_NMOS_Y
    replica_tracks = {"refp": pboost_y + PBOOST_NMOS["ref"], "vdd": replica_y - 1.5, "vbp": replica_y - 2.1,
                      "vcp": replica_y - 2.7, "vss": pboost_y + PBOOST_NMOS["vss"]}
    source_units = [None, unit("xrefp_source", "refp", "vbp", "vdd", ng=4), None]
    cascode_units = [None, unit("xrefp_cas", "vss", "vcp", "refp", ng=4), None]
    x = base - 0.5 - mixed_width(source_units, 1.0, ties=(True, False)) - 1.4 \
        - mixed_width(cascode_units, 1.0, ties=(False, True))
    replica_source = MixedRow(drawing, cell, "p", x, replica_y, source_units, body="vdd", finger=8.0, l=1.0,
                              tracks=replica_tracks, ties=(True, False))
    replica = MixedRow(drawing, cell, "p", replica_source.right + 1.4, replica_y, cascode_units, body="refp",
                       finger=8.0, l=1.0, tracks=replica_tracks, ties=(False, True))
    track(replica_tracks["refp"], left, replica.right)
    reach = {net: [] for net in lines}
    for row in tails:
        reach["vdd"].append((row.tracks["vdd"], row.right))
        reach["vbp"].append((row.tracks["vbp"], row.right))
    for row in sinks:
        reach["vss"].append((row.tracks["vss"], row.right))
        reach["vbn"].append((row.tracks["vbn"], row.right))
    reach["vss"].append((casn_tracks["vss"], casn.right))
    reach["vdd"].append((refn_tracks["vdd"], refn.right))
    for net, height in (("vss", NBOOST_NMOS["vss"]), ("vbn", NBOOST_NMOS["vbn"]), ("vcn", NBOOST_NMOS["vcn"]),
                        ("vdd", NBOOST_PMOS["vdd"]), ("vbp", NBOOST_PMOS["vbp"])):
        reach[net].append((nboost_y + height, nn_x + nboost_width))
    reach["vdd"].append((sources_tracks["vdd"], sources.right))
    reach["vbp"].append((sources_tracks["vbp"], sources.right))
    reach["vdd"].append((replica_tracks["vdd"], replica_source.right))
    reach["vbp"].append((replica_tracks["vbp"], replica_source.right))
    reach["vcp"].append((replica_tracks["vcp"], replica.right))

    # the p boosters' supplies and shields, from the left edge
    boost = {"boost_vdd": ("vdd", PBOOST_PMOS["vdd"]), "boost_vss": ("vss", PBOOST_NMOS["vss"]),
             "boost_vbn": ("vbn", PBOOST_NMOS["vbn"])}
    boost.update({f"boost_shield{k}": ("vdd", height) for k, height in enumerate(PBOOST_SHIELDS)})
    for net, height in boost.values():
        reach[net].append((pboost_y + height, left))
    bottom = tails[0].tracks["vbp"] - 0.35
    for net, x in lines.items():
        width = SUPPLY_WIDTH if net in ("vdd", "vss") else 0.3
        for height, start in reach[net]:
            track(height, start, x + width / 2)
        drawing.column(cell, x, [height for height, _ in reach[net]], width)
        drawing.vwire(cell, 4, x, bottom, min(height for height, _ in reach[net]), width)

    # input, output and cmc ports on the left
    cmc_x = left + 0.5
    cmc_port = casn.bottom + 7.3
    for row in sinks:
        track(row.tracks["cmc"], cmc_x - 0.3, row.left)
    drawing.column(cell, cmc_x, [row.tracks["cmc"] for row in sinks] + [cmc_port])
    ports = {"inp": (left, quad_tracks[0]["inp"], 3), "inn": (left, quad_tracks[0]["inn"], 3),
             "outp": (left, casn_tracks["outp"], 3), "outn": (left, casn_tracks["outn"], 3),
             "cmc": (left, cmc_port, 3)}
    for net, (x, y, level) in ports.items():
        track(y, x, cmc_x + 0.3 if net == "cmc" else (quad[0].left if net.startswith("in") else casn.left))
    ports.update({net: (x, bottom, 4) for net, x in lines.items()})
    ports.update({port: (left, pboost_y + height, 3) for port, (_, height) in boost.items()})
    ports.update({net: (left, pboost_y + height, 3) for net, height in PBOOST_BUS.items()})
    ports["refp"] = (left, replica_tracks["refp"], 3)
    for port, (x, y, level) in ports.items():
        net = boost[port][0] if port in boost else port
        drawing.label(cell, level, net, x + 0.2 if level == 3 else x, y if level == 3 else y + 0.2)
    return cell, drawing.to_origin(cell, ports)


if __name__ == "__main__":
    from draw import write_block
    write_block(draw, "ota")
