"""Each device of an extracted netlist matched to a finger of the drawn layout."""

from netlists import MOS, NetlistError, flatten, split_instance, subcircuits


def extracted_devices(text, cell):
    """(name, kind, drain, gate, source, body) of every MOS in subcircuit `cell` of an extracted netlist."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the extracted netlist")
    devices = []
    for line in cells[cell][1]:
        if not line.startswith("x"):
            continue
        nodes, model, _ = split_instance(line)
        if model in MOS:
            if len(nodes) != 4:
                raise NetlistError(f"{line.split()[0]}: a MOS needs four nodes")
            devices.append((line.split()[0], MOS[model], *nodes))
    return devices


def key(kind, drain, gate, source, body):
    if drain == gate == source:
        return ("dummy", kind)
    return (kind, gate, frozenset((drain, source)), body)


def place(extracted, schematic_cells, top, fingers):
    """{extracted device name: Finger}. Devices with the same kind and nets are interchangeable, so
    each such group takes its fingers in order; a group whose counts differ is an error."""
    groups = {}
    for name, kind, drain, gate, source, body in extracted:
        groups.setdefault(key(kind, drain, gate, source, body), ([], []))[0].append(name)
    by_path = {device.path: device for device in flatten(schematic_cells, top)}
    for finger in fingers:
        if finger.device == "dummy":
            group = ("dummy", finger.kind)
        else:
            device = by_path.get(finger.device)
            if device is None:
                raise NetlistError(f"the layout names {finger.device}, which the schematic does not hold")
            if device.kind != finger.kind:
                raise NetlistError(f"{finger.device} is drawn as the wrong kind of MOS")
            group = key(device.kind, device.drain, device.gate, device.source, device.body)
        groups.setdefault(group, ([], []))[1].append(finger)
    placed = {}
    for group, (names, drawn) in groups.items():
        if len(names) != len(drawn):
            raise NetlistError(f"{len(names)} extracted devices and {len(drawn)} drawn fingers for {group}")
        for name, finger in zip(names, sorted(drawn, key=lambda f: (f.x, f.y))):
            placed[name] = finger
    return placed
