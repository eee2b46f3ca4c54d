"""Switched-capacitor CMFB of th_core's OTA: sense and refresh caps beside two rows of transmission gates."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, MixedRow, Unit  # noqa: E402

PREFIX = "xcmfb."

# caps: sense pair below the channel, refresh pair above it, the n side 15 um right of the p side
SENSE, REFRESH = 13.0, 9.0
SIDE_PITCH = 15.0
SENSE_TOP = SENSE + 1.2
REFRESH_BOTTOM = 22.6
SENSE_VIA, REFRESH_VIA = SENSE_TOP + 1.2, REFRESH_BOTTOM - 1.2

# the channel between the rows, from the PMOS row up
# cmc runs between outp and outn, so a held differential output couples no net charge onto it, and
# each refresh_cmc track lies between its own refresh_out track and a quiet reference.
CHANNEL = ["p1b", "p2b", "refresh_outp", "refresh_cmcp", "vcmref", "outp", "cmc", "outn",
           "vcm", "refresh_cmcn", "refresh_outn", "p2", "p1"]
CHANNEL_Y = SENSE_TOP + 0.9
PMOS_Y = SENSE_TOP - 12.0
NMOS_Y = CHANNEL_Y + (len(CHANNEL) - 1) * 0.6 + 0.9
ROWS_X = 2 * SIDE_PITCH


def gates(kind):
    """The eight transmission gates' halves of one kind, the p side's four then the n side's."""
    on = {"track": "p1", "hold": "p2"} if kind == "n" else {"track": "p1b", "hold": "p2b"}
    scale = 1 if kind == "n" else 2
    units = []
    for side in ("p", "n"):
        for phase, plate, a, width in (("track", "out", f"out{side}", 6), ("hold", "out", "vcm", 6),
                                       ("track", "cmc", "cmc", 4), ("hold", "cmc", "vcmref", 4)):
            device = f"{PREFIX}x{phase}_{plate}{side}.x{kind}"
            units.append(Unit(device, f"refresh_{plate}{side}", on[phase], a, ng=1, finger=width * scale))
    return units


def draw(drawing):
    """The CMFB; returns its cell and its ports {port: (x, y, metal level)}."""
    cell = drawing.cell("cmfb")
    tracks = {net: CHANNEL_Y + k * 0.6 for k, net in enumerate(CHANNEL)}

    pmos = MixedRow(drawing, cell, "p", ROWS_X, PMOS_Y, gates("p"), body="vdd",
                    tracks={**tracks, "vdd": PMOS_Y - 0.9})
    nmos = MixedRow(drawing, cell, "n", ROWS_X, NMOS_Y, gates("n"), body="vss",
                    tracks={**tracks, "vss": NMOS_Y + 6.0 + 0.9})
    right = max(pmos.right, nmos.right)

    # caps, each side's pair the same shape shifted by SIDE_PITCH
    for k, side in enumerate(("p", "n")):
        x = k * SIDE_PITCH
        drawing.cap(cell, SENSE, SENSE, x + 0.6, 0.6, f"{PREFIX}xsense{side}")
        drawing.cap(cell, REFRESH, REFRESH, x + 0.6, REFRESH_BOTTOM + 0.6, f"{PREFIX}xrefresh{side}")

        # sense cap: top plate (the output) on a tab up into the channel, bottom plate (cmc) at its edge
        tab = x + 3.0
        drawing.metal(cell, 6, tab - 0.82, SENSE_TOP - 1.5, tab + 0.82, SENSE_VIA + 0.82)
        drawing.via(cell, tab, SENSE_VIA, 4, 6, pads=[4, 5])
        drawing.vwire(cell, 4, tab, SENSE_VIA, tracks[f"out{side}"])
        drawing.column(cell, tab, [tracks[f"out{side}"]])
        edge = x + 11.0
        drawing.via(cell, edge, SENSE_TOP - 0.35, 4, 5, pads=[4])
        drawing.vwire(cell, 4, edge, SENSE_TOP - 0.35, tracks["cmc"])
        drawing.column(cell, edge, [tracks["cmc"]])

        # refresh cap: top plate down into the channel, bottom plate at its lower edge
        tab = x + 8.0
        drawing.metal(cell, 6, tab - 0.82, REFRESH_VIA - 0.82, tab + 0.82, REFRESH_BOTTOM + 1.5)
        drawing.via(cell, tab, REFRESH_VIA, 4, 6, pads=[4, 5])
        drawing.vwire(cell, 4, tab, tracks[f"refresh_out{side}"], REFRESH_VIA)
        drawing.column(cell, tab, [tracks[f"refresh_out{side}"]])
        edge = x + 2.0
        drawing.via(cell, edge, REFRESH_BOTTOM + 0.35, 4, 5, pads=[4])
        drawing.vwire(cell, 4, edge, tracks[f"refresh_cmc{side}"], REFRESH_BOTTOM + 0.35)
        drawing.column(cell, edge, [tracks[f"refresh_cmc{side}"]])

    # cap nets along the channel to the rows, and every port out to the right edge
    for net in ("cmc", "outp", "outn", "refresh_outp", "refresh_outn", "refresh_cmcp", "refresh_cmcn"):
        drawing.hwire(cell, 3, 1.5, right, tracks[net], 0.3)
    ports = {net: (right, tracks[net], 3) for net in CHANNEL if not net.startswith("refresh")}
    ports["vdd"] = (right, pmos.tracks["vdd"], 3)
    ports["vss"] = (right, nmos.tracks["vss"], 3)
    for net, (x, y, level) in ports.items():
        drawing.hwire(cell, 3, ROWS_X, right, y, 0.3)
        drawing.label(cell, level, net, x - 0.2, y)
    return cell, drawing.to_origin(cell, ports)


if __name__ == "__main__":
    from draw import write_block
    write_block(draw, "cmfb")
