"""An extracted netlist with the parallel fingers of each device merged into one multi-finger MOS.

Magic writes every finger as a device of its own, which multiplies ngspice's work per clock. Fingers
with the same model, gate, body, length and finger width, whose drain and source join the same two
nets, carry equal currents side by side, so one device of ng fingers and their summed width and
junctions stands for them. Every other line is kept as it is.
"""

import argparse
import re
import sys

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
JUNCTION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)[a-z]*", text.lower())
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """(name, drain, gate, source, body, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or not words[5].lower().startswith("sg13_"):
        return None
    if not words[5].lower().endswith("mos"):
        return None
    try:
        parameters = dict(word.lower().split("=", 1) for word in words[6:])
    except ValueError as error:
        raise MergeError(f"a parameter without a value: {line}") from error
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise MergeError(f"{words[0]} has no {key}")
    return words[0], *words[1:5], words[5], parameters


def finger_key(drain, gate, source, body, model, parameters):
    return (model.lower(), gate, frozenset((drain, source)), body, value(parameters["l"]), value(parameters["w"]))


def merge(text):
    """The netlist text with every group of parallel identical fingers written as one device."""
    lines, groups, inside = [], {}, False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            inside, groups = True, {}
            lines.append(line)
            continue
        if lowered.startswith(".ends"):
            lines.extend(merged_lines(groups))
            inside = False
            lines.append(line)
            continue
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in an extracted netlist")
        device = parse_mos(line) if inside else None
        if device is None:
            lines.append(line)
            continue
        name, drain, gate, source, body, model, parameters = device
        groups.setdefault(finger_key(drain, gate, source, body, model, parameters), []).append(device)
    if inside:
        raise MergeError("a subcircuit has no .ends")
    return "\n".join(lines) + "\n"


def merged_lines(groups):
    lines = []
    for fingers in groups.values():
        name, drain, gate, source, body, model, parameters = fingers[0]
        totals = dict.fromkeys(JUNCTION, 0.0)
        for _, other_drain, _, _, _, _, other in fingers:
            for key in totals:
                totals[key] += value(other[key] if other_drain == drain else other[JUNCTION[key]])
        width = value(parameters["w"]) * len(fingers)
        kept = {key: text for key, text in parameters.items() if key not in ("w", "ng", *JUNCTION)}
        extra = " ".join(f"{key}={text}" for key, text in kept.items())
        lines.append(f"{name} {drain} {gate} {source} {body} {model} w={width:.6g} ng={len(fingers)} "
                     + " ".join(f"{key}={totals[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
                     + (f" {extra}" if extra else ""))
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        merged = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        sys.exit(1)
    with open(arguments.target, "w") as handle:
        handle.write(merged)


if __name__ == "__main__":
    main()
