"""Subcircuits of SPICE netlists, flattened to devices with the net names of an extracted netlist."""

import os
import re
from dataclasses import dataclass

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    path: str      # instance path below the top subcircuit, joined by dots (xota.xinp)
    kind: str      # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str
    parameters: dict


def logical_lines(text):
    """Lines with continuations joined, comments and inline comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuits(*texts):
    """{name: (ports, element lines)} of every .subckt in the texts."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = found[words[1]] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current[1].append(line)
    return found


def split_instance(line):
    """Nodes, model and parameters of an X line; a braced expression counts as one word."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, current = [], 0, ""
    for character in line:
        depth += {"{": 1, "}": -1}.get(character, 0)
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if current:
        words.append(current)
    positional = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return positional[:-1], positional[-1], parameters


def flatten(cells, top):
    """Every MOS below subcircuit `top`, with inner nets named as an extracted netlist names them
    (net n of instance x1 in instance xota becomes xota_x1_n)."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(name, prefix, where, nets):
        ports, lines = cells[name]
        for line in lines:
            if not line.startswith("x"):
                continue
            words = line.split()
            nodes, model, parameters = split_instance(line)
            mapped = [nets.get(node, f"{prefix}{node}" if prefix else node) for node in nodes]
            path = f"{where}{words[0]}"
            if model in MOS:
                if len(mapped) != 4:
                    raise NetlistError(f"{path}: a MOS needs four nodes")
                devices.append(Device(path, MOS[model], *mapped, parameters))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(mapped):
                    raise NetlistError(f"{path}: {len(mapped)} nodes for {len(inner_ports)} ports of {model}")
                walk(model, f"{prefix}{words[0]}_", f"{path}.", dict(zip(inner_ports, mapped)))

    walk(top, "", "", {})
    return devices


def deck_body(root, netlist, deck):
    """A deck less its title line, every include inlined (so that a bench script can change what
    they hold) but those whose subcircuits the netlist already holds."""
    known = set(subcircuits(netlist))
    body = []
    for line in open(os.path.join(root, deck)).read().splitlines()[1:]:
        include = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            text = open(os.path.join(root, include.group(1))).read()
            defined = set(subcircuits(text))
            if not defined or not defined <= known:
                body.append(text)
        else:
            body.append(line)
    return "\n".join(body) + "\n"


def drawn_instances(body, cell="th_core"):
    """Names of the deck's top-level instances of `cell`."""
    names = []
    for line in logical_lines(body):
        words = line.split()
        if words and words[0].startswith("x") and "=" not in words[-1] and words[-1] == cell:
            names.append(words[0])
    return names


def flatten_paths(body, instances):
    """Inner paths below a drawn instance as its extracted netlist names them (xcore.a.b to xcore.a_b)."""
    for name in instances:
        body = re.sub(rf"\b({re.escape(name)})\.([A-Za-z_][\w.]*)",
                      lambda match: f"{match.group(1)}.{match.group(2).replace('.', '_')}", body,
                      flags=re.IGNORECASE)
    return body


def is_extracted(cells, cell="th_core"):
    """True where the netlist holds `cell` as a flat extraction, with no instance of another cell."""
    if cell not in cells:
        return False
    lines = cells[cell][1]
    return not any(line.startswith("x") and split_instance(line)[1] in cells for line in lines)
