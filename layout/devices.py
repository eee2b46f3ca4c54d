"""Kind, place and channel direction of every transistor finger in a drawn GDS."""

from dataclasses import dataclass

import klayout.db as db

ACTIV, GATPOLY = (1, 0), (5, 0)

# the GDS property (attribute 1) that names each device instance's schematic device
DEVICE = 1


class LayoutError(Exception):
    pass


@dataclass
class Finger:
    device: str   # schematic path inside the top cell, or "dummy"
    kind: str     # "n" or "p"
    length: float  # gate length (um)
    width: float   # finger width (um)
    x: float       # centre of the channel (um)
    y: float
    along: str     # direction of the current: "x" or "y"


def read_fingers(path):
    """Every finger of every nmos and pmos instance below the top cell, and the top cell's box (um)."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    top, dbu = tops[0], layout.dbu
    activ = layout.find_layer(*ACTIV)
    poly = layout.find_layer(*GATPOLY)
    fingers = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        cell = iterator.inst_cell()
        kind = {"nmos": "n", "pmos": "p"}.get(cell.name.split("$")[0])
        if kind is not None:
            element = iterator.current_inst_element()
            name = element.inst().property(DEVICE)
            if not name:
                raise LayoutError(f"a {cell.name} instance at {element.inst().trans} names no device")
            transform = iterator.trans() * element.specific_trans()
            polys = db.Region(cell.begin_shapes_rec(poly)).transformed(transform)
            gates = polys & db.Region(cell.begin_shapes_rec(activ)).transformed(transform)
            if gates.is_empty():
                raise LayoutError(f"{name}: no gate over diffusion")
            for gate in gates.each():
                box = gate.bbox()
                # The gate poly runs on past the diffusion across the channel, which tells the
                # direction even for a square gate.
                finger = polys.interacting(db.Region(gate)).bbox()
                along = "x" if finger.height() > finger.width() else "y"
                length, width = (box.width(), box.height()) if along == "x" else (box.height(), box.width())
                centre = box.center()
                fingers.append(Finger(str(name), kind, length * dbu, width * dbu, centre.x * dbu,
                                      centre.y * dbu, along))
        iterator.next()
    if not fingers:
        raise LayoutError(f"{path} holds no transistor")
    box = top.bbox()
    return fingers, (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
