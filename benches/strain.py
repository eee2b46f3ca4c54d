"""Offset shift under package strain: the offset deck rerun with every width scaled.

Each case scales a transistor's width by 1 + change x strain / 0.06 %, with the change in saturation
current from Table I of "Performance Enhancement of Ring Oscillators and Transimpedance Amplifiers by
Package Strain" (IEEE Trans. Electron Devices, 2006) for its type and for the load along or across
its channel. In the drawn core every finger takes the strain where it lies and its own channel
direction, both read from the GDS; the undrawn blocks take the strain at the core's centre with
their channels along x. Six cases (uniaxial along x, along y, biaxial; compressive, tensile) run
uniformly and as gradients from 0 at one edge of the core's box to 0.06 % at the other, along x and y
from each edge.
"""

import argparse
import glob
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

from devices import LayoutError, read_fingers  # noqa: E402
from netlists import (NetlistError, deck_body, drawn_instances, flatten, flatten_paths, is_extracted,  # noqa: E402
                      logical_lines, subcircuits)
from placement import extracted_devices, place  # noqa: E402

# Table I, saturation-current change in % at 0.06 % strain: (compressive, tensile)
CHANGE = {
    ("n", "parallel"): (-4.3, 10.8),
    ("n", "perpendicular"): (-6.9, 2.5),
    ("n", "biaxial"): (-6.2, 8.7),
    ("p", "parallel"): (5.5, -8.8),
    ("p", "perpendicular"): (-6.8, 4.8),
    ("p", "biaxial"): (0.3, -0.9),
}

LOADS = ("uniaxial_x", "uniaxial_y", "biaxial")
CASES = [(load, sense) for load in LOADS for sense in ("compressive", "tensile")]

# Gradients rise from 0 at one edge of the core's box to the full strain at the other. A far-edge
# gradient plus its near-edge twin is the uniform case, so to first order its shift is the
# uniform shift less the near-edge one.
PROFILES = {"x_from_left": ("x", False), "x_from_right": ("x", True),
            "y_from_bottom": ("y", False), "y_from_top": ("y", True)}
TWIN = {"x_from_right": "x_from_left", "y_from_top": "y_from_bottom"}

DEVICE = re.compile(r"^(x\S+\s.*?\bsg13_lv_([np])mos\b)(.*)$", re.IGNORECASE)
WIDTH = re.compile(r"(\bw\s*=\s*)(\{[^}]*\}|\S+)", re.IGNORECASE)


class StrainError(Exception):
    pass


def relation(load, along):
    """How a load acts on a channel running along x or y."""
    if load == "biaxial":
        return "biaxial"
    return "parallel" if load.endswith(along) else "perpendicular"


def width_factor(kind, load, sense, strain=0.06, along="x"):
    """Width scale of an n or p device for one case, at `strain` percent."""
    compressive, tensile = CHANGE[(kind, relation(load, along))]
    change = tensile if sense == "tensile" else compressive
    return 1 + change / 100 * strain / 0.06


def local_strain(profile, x, y, box, strain=0.06):
    """Strain in percent at (x, y) for a uniform case (profile None) or a gradient across box."""
    if profile is None:
        return strain
    axis, reverse = PROFILES[profile]
    low, high = (box[0], box[2]) if axis == "x" else (box[1], box[3])
    share = ((x if axis == "x" else y) - low) / (high - low)
    if not -1e-9 <= share <= 1 + 1e-9:
        raise StrainError(f"a finger at ({x}, {y}) lies outside the core's box")
    return strain * (1 - share if reverse else share)


def drawn_widths(placed, load, sense, profile, box):
    """{device: total width in um} of every extracted device, each finger strained where it lies."""
    return {name: sum(finger.width * width_factor(finger.kind, load, sense,
                                                  local_strain(profile, finger.x, finger.y, box),
                                                  finger.along)
                      for finger in fingers)
            for name, fingers in placed.items()}


def scale_netlist(text, load, sense, strain=0.06, widths=None, cell=None):
    """The netlist with every sg13_lv device's width scaled for one case. Devices of subcircuit
    `cell` listed in `widths` take that width (um); every other device takes `strain` with its
    channel along x, which is the strain at the core's centre for a gradient."""
    widths = {name.lower(): width for name, width in (widths or {}).items()}
    lines, scaled, current, used = [], 0, None, set()
    for line in join_continuations(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        elif words and words[0].lower() == ".ends":
            current = None
        match = DEVICE.match(line)
        if match:
            name = words[0].lower()
            if current == cell and name in widths:
                replacement = f"{widths[name]:.6f}u"
                used.add(name)
            else:
                factor = width_factor(match.group(2).lower(), load, sense, strain)
                replacement = None
            line, count = WIDTH.subn(
                lambda width: f"{width.group(1)}{replacement}" if replacement else
                f"{width.group(1)}{{({width.group(2).strip('{}')})*{factor:.6f}}}", line, count=1)
            if count != 1:
                raise StrainError(f"a device without a width: {line}")
            scaled += 1
        lines.append(line)
    if scaled == 0:
        raise StrainError("no sg13_lv device in the netlist")
    if used != set(widths):
        raise StrainError(f"{len(set(widths) - used)} placed devices are not in subcircuit {cell}")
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


def deck_devices(netlist, body):
    """{instance path: kind} of every sg13_lv device that the deck places from the netlist's cells."""
    cells = subcircuits(netlist, body)
    top, depth = [], 0
    for line in logical_lines(body):
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
        elif depth == 0 and line.startswith("x"):
            top.append(line)
    cells["__deck__"] = ([], top)
    return {device.path: device.kind for device in flatten(cells, "__deck__")}


def mobility_factors(devices, load, sense, centre, drawn=None, instances=()):
    """{path: mobility factor} for one case. A device of a drawn instance listed in `drawn`
    ({name: (strained width, drawn width)}) takes its fingers' width-weighted change; every other
    device the change at the core's centre with its channel along x."""
    factors = {}
    for path, kind in devices.items():
        parent, _, name = path.rpartition(".")
        if parent in instances and drawn and name in drawn:
            strained, width = drawn[name]
            factors[path] = strained / width
        else:
            factors[path] = width_factor(kind, load, sense, centre)
    return factors


def with_alters(body, factors, kinds):
    """The deck body with every device's PSP mobility factor altered ahead of its first analysis."""
    alters = [f"alter @n.{path}.nsg13_lv_{kinds[path]}mos[factuo] = {factor:.6f}"
              for path, factor in sorted(factors.items())]
    lines = body.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"^\s*tran\b", line, re.IGNORECASE):
            return "\n".join(lines[:index] + alters + lines[index:]) + "\n"
    raise StrainError("the deck has no tran line to alter ahead of")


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


def case_names():
    """Every strained case as (load, sense, profile), uniform cases first."""
    return [(load, sense, profile) for profile in (None, *PROFILES) for load, sense in CASES]


def name_of(load, sense, profile):
    return f"{load}_{sense}" + (f"_{profile}" if profile else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--layout", default="build/layout/th_core.gds")
    parser.add_argument("--all", action="store_true", default=bool(os.environ.get("BOOSH_STRAIN_ALL")),
                        help="simulate the far-edge gradients too, rather than computing them")
    parser.add_argument("--method", choices=("width", "mobility"),
                        default=os.environ.get("BOOSH_STRAIN_METHOD", "width"),
                        help="scale each width (the specification's method) or alter each PSP mobility factor")
    parser.add_argument("--cases", default=os.environ.get("BOOSH_STRAIN_CASES", ""),
                        help="only these cases, by name, separated by commas")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("BOOSH_STRAIN_JOBS", "4")),
                        help="ngspice runs at once, one thread each")
    arguments = parser.parse_args()
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    except (KeyError, OSError) as error:
        print(f"strain.py: {error}", file=sys.stderr)
        sys.exit(1)
    try:
        cells = subcircuits(netlist)
        drawn = is_extracted(cells)
        body = deck_body(root, netlist, "benches/offset.sp")
        if drawn:
            body = flatten_paths(body, drawn_instances(body))
            fingers, box = read_fingers(arguments.layout)
            schematic = subcircuits(*[open(path).read() for path in sorted(glob.glob(os.path.join(root, "src", "*.spice")))])
            placed = place(extracted_devices(netlist, "th_core"), schematic, "th_core", fingers)
            cases = case_names()
        else:
            print("th_core is not drawn in this netlist: uniform cases only")
            cases = [(load, sense, None) for load, sense in CASES]

        if arguments.cases:
            chosen = arguments.cases.split(",")
            known = {name_of(*case) for case in cases}
            if not set(chosen) <= known:
                raise StrainError(f"unknown cases: {', '.join(sorted(set(chosen) - known))}")
            cases = [case for case in cases if name_of(*case) in chosen]
            arguments.all = True
            print(f"only the cases {', '.join(chosen)}")
        mobility = arguments.method == "mobility"
        if mobility:
            devices = deck_devices(netlist, body)
            instances = drawn_instances(body) if drawn else []
        runs = {"unstrained": (netlist, body)}
        for load, sense, profile in cases:
            if profile in TWIN and not arguments.all:
                continue
            centre, widths, drawn_pairs = 0.06, None, None
            if drawn:
                widths = drawn_widths(placed, load, sense, profile, box)
                centre = local_strain(profile, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, box)
                drawn_pairs = {name: (widths[name], sum(finger.width for finger in placed[name])) for name in widths}
            if mobility:
                factors = mobility_factors(devices, load, sense, centre, drawn_pairs, instances)
                runs[name_of(load, sense, profile)] = (netlist, with_alters(body, factors, devices))
            elif drawn:
                runs[name_of(load, sense, profile)] = (scale_netlist(netlist, load, sense, centre, widths, "th_core"), body)
            else:
                runs[name_of(load, sense, profile)] = (scale_netlist(netlist, load, sense), body)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {name: pool.submit(simulate, os.path.join(folder, name), f"offset, {name}", header, text, deck)
                       for name, (text, deck) in runs.items()}
            offsets = {name: future.result() for name, future in futures.items()}

        unstrained = offsets.pop("unstrained")
        strained, differences = {}, []
        for load, sense, profile in cases:
            name = name_of(load, sense, profile)
            note = ""
            twins = name_of(load, sense, None), name_of(load, sense, TWIN.get(profile))
            if profile in TWIN and all(twin in strained for twin in twins):
                uniform, near = (strained[twin] for twin in twins)
                computed = uniform + unstrained - near
                if name in offsets:
                    differences.append(offsets[name] - computed)
                    note = f" (computed from uniform less {TWIN[profile]}: {computed - unstrained:+.5f} mV)"
                else:
                    offsets[name] = computed
                    note = f" (computed: uniform less {TWIN[profile]})"
            strained[name] = offsets[name]
            print(f"case {name}: offset {strained[name]:+.5f} mV, shift {strained[name] - unstrained:+.5f} mV{note}")
        if differences:
            print(f"far_edge_error_mv = {max(abs(difference) for difference in differences):.5f}")
        shift, case = worst_shift(unstrained, strained)
        print(f"unstrained offset {unstrained:+.5f} mV, worst case {case}")
        prefix = "mobility_" if mobility else ""
        if drawn:
            print(f"{prefix}shift_mv = {shift:.5f}")
        else:
            print(f"{prefix}uniform_shift_mv = {shift:.5f}")
    except (StrainError, NetlistError, LayoutError, OSError) as error:
        print(f"strain.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
