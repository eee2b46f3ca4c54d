"""The fingers of the drawn layout that each device of an extracted netlist stands for."""

from dataclasses import dataclass

from merge import MergeError, value
from netlists import MOS, NetlistError, flatten, split_instance, subcircuits


@dataclass
class Extracted:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    length: float   # um
    finger: float   # finger width, um
    fingers: int


def extracted_devices(text, cell):
    """Every MOS of subcircuit `cell` of an extracted netlist, merged or one device a finger."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the extracted netlist")
    devices = []
    for line in cells[cell][1]:
        if not line.startswith("x"):
            continue
        nodes, model, parameters = split_instance(line)
        if model not in MOS:
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{line.split()[0]}: a MOS needs four nodes")
        try:
            fingers = int(parameters.get("ng", "1"))
            width, length = value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6
        except (KeyError, ValueError, MergeError) as error:
            raise NetlistError(f"{line.split()[0]}: no readable w, l or ng") from error
        devices.append(Extracted(line.split()[0], MOS[model], *nodes, length, width / fingers, fingers))
    return devices


def key(kind, drain, gate, source, body, length, finger):
    size = (round(length, 3), round(finger, 3))
    if drain == gate == source:
        return ("dummy", kind, *size)
    return (kind, gate, frozenset((drain, source)), body, *size)


def place(extracted, schematic_cells, top, fingers):
    """{extracted device name: its drawn fingers}. Devices with the same kind, nets and sizes are
    interchangeable, so each such group shares out its fingers in order; a group whose finger
    counts differ, or a drawn device that the schematic lacks, is an error."""
    groups = {}
    for device in extracted:
        group = key(device.kind, device.drain, device.gate, device.source, device.body, device.length,
                    device.finger)
        groups.setdefault(group, ([], []))[0].append(device)
    by_path = {device.path: device for device in flatten(schematic_cells, top)}
    for finger in fingers:
        if finger.device == "dummy":
            group = ("dummy", finger.kind, round(finger.length, 3), round(finger.width, 3))
        else:
            device = by_path.get(finger.device)
            if device is None:
                raise NetlistError(f"the layout names {finger.device}, which the schematic does not hold")
            if device.kind != finger.kind:
                raise NetlistError(f"{finger.device} is drawn as the wrong kind of MOS")
            group = key(device.kind, device.drain, device.gate, device.source, device.body, finger.length,
                        finger.width)
        groups.setdefault(group, ([], []))[1].append(finger)
    placed = {}
    for group, (devices, drawn) in groups.items():
        if sum(device.fingers for device in devices) != len(drawn):
            raise NetlistError(f"{sum(d.fingers for d in devices)} extracted fingers and {len(drawn)} drawn "
                               f"fingers for {group}")
        drawn = sorted(drawn, key=lambda f: (f.x, f.y))
        for device in devices:
            placed[device.name], drawn = drawn[:device.fingers], drawn[device.fingers:]
    return placed
