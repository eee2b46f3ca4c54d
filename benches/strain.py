"""Offset shift under package strain: the offset deck rerun with every width scaled.

Each case scales the width of every transistor by 1 + change x strain / 0.06 %, with the
change in saturation current from Table I of "Performance Enhancement of Ring Oscillators and
Transimpedance Amplifiers by Package Strain" (IEEE Trans. Electron Devices, 2006). Every channel
runs along x, so uniaxial strain along x is parallel to the channel and along y perpendicular.
Until the core is drawn only the uniform cases run. The gradient cases (0 to 0.06 % from each
edge of the core along x and along y, 24 more runs) need each finger's place from the drawn core.
"""

import os
import re
import subprocess
import sys

# Table I, saturation-current change in % at 0.06 % strain: (compressive, tensile)
CHANGE = {
    ("n", "parallel"): (-4.3, 10.8),
    ("n", "perpendicular"): (-6.9, 2.5),
    ("n", "biaxial"): (-6.2, 8.7),
    ("p", "parallel"): (5.5, -8.8),
    ("p", "perpendicular"): (-6.8, 4.8),
    ("p", "biaxial"): (0.3, -0.9),
}

# strain direction for a channel along x
DIRECTION = {"uniaxial_x": "parallel", "uniaxial_y": "perpendicular", "biaxial": "biaxial"}

CASES = [(load, sense) for load in DIRECTION for sense in ("compressive", "tensile")]

DEVICE = re.compile(r"^(x\S+\s.*?\bsg13_lv_([np])mos\b)(.*)$", re.IGNORECASE)
WIDTH = re.compile(r"(\bw\s*=\s*)(\{[^}]*\}|\S+)", re.IGNORECASE)


class StrainError(Exception):
    pass


def width_factor(kind, load, sense, strain=0.06):
    """Width scale of an n or p device for one case, at `strain` percent."""
    compressive, tensile = CHANGE[(kind, DIRECTION[load])]
    change = tensile if sense == "tensile" else compressive
    return 1 + change / 100 * strain / 0.06


def scale_netlist(text, load, sense):
    """The netlist with the width of every sg13_lv device scaled for one uniform case."""
    lines, scaled = [], 0
    for line in join_continuations(text):
        match = DEVICE.match(line)
        if match:
            factor = width_factor(match.group(2).lower(), load, sense)
            line, count = WIDTH.subn(
                lambda width: f"{width.group(1)}{{({width.group(2).strip('{}')})*{factor:.6f}}}",
                line, count=1)
            if count != 1:
                raise StrainError(f"a device without a width: {line}")
            scaled += 1
        lines.append(line)
    if scaled == 0:
        raise StrainError("no sg13_lv device in the netlist")
    return "\n".join(lines) + "\n"


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_offset(log):
    """The single `offset_mv = x` figure that the offset deck printed."""
    found = re.findall(r"^\s*offset_mv\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise StrainError(f"the offset deck printed {len(found)} offsets")
    try:
        return float(found[0])
    except ValueError as error:
        raise StrainError(f"offset {found[0]!r} is not a number") from error


def worst_shift(unstrained, strained):
    """Largest absolute shift from the unstrained offset, and the case it came from."""
    if not strained:
        raise StrainError("no strained case")
    case = max(strained, key=lambda name: abs(strained[name] - unstrained))
    return abs(strained[case] - unstrained), case


def deck_body(root):
    """The offset deck with the parent levels inlined, since their widths are scaled too."""
    text = open(os.path.join(root, "benches", "offset.sp")).read()
    body = []
    for line in text.splitlines()[1:]:
        include = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and include.group(1).startswith("src/"):
            body.append(open(os.path.join(root, include.group(1))).read())
        else:
            body.append(line)
    return "\n".join(body) + "\n"


def simulate(folder, title, header, netlist, body):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "offset.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n{header}\n{netlist}\n{body}")
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr,
                                        re.MULTILINE | re.IGNORECASE):
        raise StrainError(f"the run in {folder} failed")
    return read_offset(run.stdout)


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        cells = open(os.environ["SIGNOFF_NETLIST"]).read()
    except (KeyError, OSError) as error:
        print(f"strain.py: {error}", file=sys.stderr)
        sys.exit(1)
    try:
        body = deck_body(root)
        unstrained = simulate(os.path.join(folder, "unstrained"), "offset, unstrained",
                              header, cells, body)
        strained = {}
        for load, sense in CASES:
            name = f"{load}_{sense}"
            netlist = scale_netlist(cells, load, sense)
            strained[name] = simulate(os.path.join(folder, name), f"offset, {name}",
                                      header, netlist, body)
            print(f"case {name}: offset {strained[name]:+.5f} mV, "
                  f"shift {strained[name] - unstrained:+.5f} mV")
        shift, case = worst_shift(unstrained, strained)
        print(f"unstrained offset {unstrained:+.5f} mV, worst case {case}")
        print(f"shift_mv = {shift:.5f}")
    except StrainError as error:
        print(f"strain.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
