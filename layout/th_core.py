"""th_core: the sampling network and the CMFB beside the OTA, joined by straight wires in a channel, and the
OTA's p boosters above the sampling network."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cmfb  # noqa: E402
import ota  # noqa: E402
import sampling  # noqa: E402
from draw import Drawing  # noqa: E402

# Each block keeps its ports on Metal3 at one edge. The channel between the sampling network (with
# the CMFB under it) and the OTA holds one Metal4 line per net; ports reach their line in Metal3.
CMFB_Y = 0.0
SAMPLING_Y = 39.0
OTA_Y = 0.0
BOOSTER_SPACE = 1.0
CHANNEL_X = 78.5
PITCH = 1.0
SUPPLY = 0.6

# channel lines from left to right: nets of the sampling side first, those that reach the OTA last;
# vss runs between voutp and voutn, and cmc between yp and yn
CHANNEL = ("p2", "p2b", "voutp", "vss", "voutn", "p1", "p1b", "vdd", "yp", "cmc", "yn")

# the sampling network's supplies and p1 come out on its left: a line each down the left side and
# one each under it to the channel
LEFT = {"vdd": -1.2, "vss": -2.4, "p1": -3.4, "p1b": -4.2}
UNDER = {"vdd": 34.3, "vss": 35.5, "p1": 36.5, "p1b": 37.3}

# the OTA's supplies reach the channel under the OTA
BELOW = {"vss": -1.2, "vdd": -2.4}
BIAS_END = -3.4

# OTA port names on th_core's nets
OTA_NETS = {"inp": "yn", "inn": "yp", "outp": "otap", "outn": "otan", "cmc": "cmc"}
CMFB_NETS = {"outp": "voutp", "outn": "voutn"}


def width(net):
    return SUPPLY if net in ("vdd", "vss") else 0.3


def draw(drawing):
    cell = drawing.cell("th_core")
    blocks = {}
    for name, module, x, y in (("sampling", sampling, 0.0, SAMPLING_Y),
                               ("cmfb", cmfb, 0.0, CMFB_Y), ("ota", ota, 0.0, OTA_Y)):
        child, ports = module.draw(drawing)
        blocks[name] = [child, ports, x, y]

    # the CMFB's right edge lines up with the sampling network's, the OTA stands past the channel
    blocks["cmfb"][2] = blocks["sampling"][1]["p2"][0] - blocks["cmfb"][1]["p1"][0]
    ota_x = CHANNEL_X + PITCH * len(CHANNEL) + 1.0
    blocks["ota"][2] = ota_x
    for child, _, x, y in blocks.values():
        drawing.place(cell, child, x, y)

    # the OTA's p boosters above the sampling network, level with their lines on the OTA's left edge
    boosters, booster_ports = ota.pboosters(drawing)
    _, ota_ports, _, _ = blocks["ota"]
    right, refp, _ = booster_ports["refp"]
    booster_x = ota_x + ota_ports["refp"][0] - BOOSTER_SPACE - right
    booster_y = OTA_Y + ota_ports["refp"][1] - refp
    drawing.place(cell, boosters, booster_x, booster_y)
    for name, (x, y, _) in booster_ports.items():
        end_x, end_y, _ = ota_ports[name]
        if abs(booster_y + y - OTA_Y - end_y) > 0.001:
            raise ValueError(f"booster port {name} is not level with the OTA's")
        drawing.hwire(cell, 3, booster_x + x - 0.15, ota_x + end_x + 0.15, OTA_Y + end_y, 0.3)

    def port(block, name):
        _, ports, x, y = blocks[block]
        px, py, level = ports[name]
        return x + px, y + py, level

    track = {net: CHANNEL_X + PITCH * k for k, net in enumerate(CHANNEL)}
    ends = {net: [] for net in CHANNEL}
    labels = {}

    # channel stubs in Metal3, each with its via onto the net's line
    def reach(net, x, y):
        drawing.hwire(cell, 3, min(x, track[net]) - 0.15, max(x, track[net]) + 0.15, y, width(net))
        drawing.via(cell, track[net], y, 3, 4, pads=[])
        ends[net].append(y)

    for name in ("p2", "p2b", "voutp", "voutn", "yp", "yn"):
        x, y, _ = port("sampling", name)
        reach(name, x, y)
    for name in ("p2", "p2b", "p1", "p1b", "vss", "vdd", "cmc", "outp", "outn"):
        x, y, _ = port("cmfb", name)
        reach(CMFB_NETS.get(name, name), x, y)
    for name in ("inp", "inn", "cmc"):
        x, y, _ = port("ota", name)
        reach(OTA_NETS[name], x, y)

    # the sampling network's left ports round its lower left corner into the channel
    for net, x in LEFT.items():
        _, y, _ = port("sampling", net)
        drawing.hwire(cell, 3, x - width(net) / 2, 0.3, y, 0.3)
        drawing.via(cell, x, y, 3, 4, pads=[])
        drawing.vwire(cell, 4, x, UNDER[net] - width(net) / 2, y + 0.15, width(net))
        drawing.via(cell, x, UNDER[net], 3, 4, pads=[])
        reach(net, x, UNDER[net])

    # the OTA's supplies come down its own lines and run under it to the channel
    for net, y in BELOW.items():
        x, top, _ = port("ota", net)
        drawing.vwire(cell, 4, x, y - 0.4, top + 0.4, 1.0)
        drawing.hwire(cell, 3, track[net] - 0.4, x + 0.4, y, SUPPLY)
        drawing.via(cell, x, y, 3, 4, pads=[])
        ends[net].append(y)
        drawing.via(cell, track[net], y, 3, 4, pads=[])

    for net, heights in ends.items():
        drawing.vwire(cell, 4, track[net], min(heights) - 0.2, max(heights) + 0.2, width(net))

    # ports: the bias lines end under the OTA, every other port is labelled on its stub or line
    for net in ("vbp", "vcp", "vcn", "vbn"):
        x, y, _ = port("ota", net)
        drawing.vwire(cell, 4, x, BIAS_END, y + 0.4)
        labels[net] = (x, BIAS_END + 0.2, 4)
    for name in ("vinp", "vinn"):
        x, y, _ = port("sampling", name)
        drawing.hwire(cell, 3, LEFT["p1b"] - 1.0, x + 0.3, y, 0.3)
        labels[name] = (LEFT["p1b"] - 0.8, y, 3)
    for name in ("p1e", "vcmi"):
        x, y, _ = port("sampling", name)
        drawing.hwire(cell, 3, x - 0.3, x + 0.9, y, 0.3)
        labels[name] = (x + 0.7, y, 3)
    for name in ("vcm", "vcmref"):
        x, y, _ = port("cmfb", name)
        drawing.hwire(cell, 3, x - 0.3, x + 0.9, y, 0.3)
        labels[name] = (x + 0.7, y, 3)
    for name in ("outp", "outn"):
        x, y, _ = port("ota", name)
        drawing.hwire(cell, 3, x - 0.7, x + 0.3, y, 0.3)
        labels[OTA_NETS[name]] = (x - 0.5, y, 3)
    for net in ("p2", "p2b", "voutp", "voutn", "p1", "p1b", "vss", "vdd"):
        labels[net] = (track[net], max(ends[net]), 4)
    for net, (x, y, level) in labels.items():
        drawing.label(cell, level, net, x, y)
    return cell, drawing.to_origin(cell, labels)


if __name__ == "__main__":
    from draw import write_block
    write_block(draw, "th_core")
