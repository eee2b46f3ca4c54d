"""Loop gains inside the bias: a Tian probe in each loop of a copy of the bias subcircuit.

The copy splits four nets. The gate of xref_follow leaves ref_drive for ref_follow_gate, which
breaks the loop of xref_n and xref_follow; the gate of xbeta_n2 leaves beta_gate_n for
beta_n2_gate, which breaks the beta multiplier; and the gates of the vbn and vcmref followers
leave vbn_drive and cmref_drive, which breaks the loops that hold the vbn unit and the vcmref
unit at their feeds. benches/biasloop.spice joins each pair again through its probe and runs the
bias with th_core in hold as its load.
"""

import os
import re
import subprocess
import sys

from netlists import deck_body, drawn_instances, flatten_paths, is_extracted, subcircuits

# device: (gate net, the net it is moved to)
BREAKS = {"xref_follow": ("ref_drive", "ref_follow_gate"), "xbeta_n2": ("beta_gate_n", "beta_n2_gate"),
          "xvbn_follow": ("vbn_drive", "vbn_follow_gate"), "xcmref_follow": ("cmref_drive", "cmref_follow_gate")}


class BiasLoopError(Exception):
    pass


def probed_bias(netlist):
    """The netlist with every break of BREAKS made in the bias subcircuit, and nothing else."""
    lines = netlist.splitlines()
    start = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+bias\s", line, re.I)]
    if len(start) != 1:
        raise BiasLoopError(f"{len(start)} definitions of the bias subcircuit in the netlist")
    made = set()
    for index in range(start[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower().startswith(".ends"):
            break
        if words and words[0].lower() in BREAKS:
            gate, moved = BREAKS[words[0].lower()]
            if len(words) < 5 or words[2].lower() != gate:
                raise BiasLoopError(f"{words[0]} has no gate on {gate}: {lines[index]}")
            if lines[index + 1:index + 2] and lines[index + 1].startswith("+"):
                raise BiasLoopError(f"{words[0]} continues on the next line")
            words[2] = moved
            lines[index] = " ".join(words)
            made.add(words[0].lower())
    else:
        raise BiasLoopError("the bias subcircuit has no .ends")
    if made != set(BREAKS):
        raise BiasLoopError(f"no device {', '.join(sorted(set(BREAKS) - made))} in the bias subcircuit")
    return "\n".join(lines) + "\n"


def build_deck(header, netlist, root):
    """The loop deck: header, the cells with the probed bias, and the bench around them. Where the
    netlist holds th_core as drawn, the bench's paths into it are written as its extraction names
    them, as signoff does for a deck."""
    body = deck_body(root, netlist, os.path.join("benches", "biasloop.spice"))
    if is_extracted(subcircuits(netlist)):
        body = flatten_paths(body, drawn_instances(body))
    return f"{header}\n{probed_bias(netlist)}\n{body}"


def read_figures(log):
    """The printed figures of the run, which must all be there or all be absent."""
    names = ("op_err_mv", "ref_pm_deg", "ref_fc_mhz", "beta_margin_db", "vbn_pm_deg", "vbn_fc_mhz",
             "cmref_pm_deg", "cmref_fc_mhz")
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(values) > 1:
            raise BiasLoopError(f"{name} printed {len(values)} times")
        if values:
            try:
                found[name] = float(values[0])
            except ValueError as error:
                raise BiasLoopError(f"{name} = {values[0]!r} is not a number") from error
    if "op_err_mv" not in found:
        raise BiasLoopError("the operating-point check did not run")
    if 0 < len(found) - 1 < len(names) - 1:
        raise BiasLoopError("only some of the loop figures were printed")
    return found


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
    except (KeyError, OSError) as error:
        print(f"biasloop.py: {error}", file=sys.stderr)
        sys.exit(1)
    try:
        deck = os.path.join(folder, "biasloop.sp")
        with open(deck, "w") as handle:
            handle.write("bias loops, Tian probes in a copy of the bias\n")
            handle.write(build_deck(header, netlist, os.getcwd()))
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log)
        if run.returncode != 0 or re.search(r"^\s*error|timestep too small|^\s*\.?meas\w*\s.*failed!", log,
                                            re.MULTILINE | re.IGNORECASE):
            raise BiasLoopError(f"the run in {folder} failed, see run.log")
        for name, value in read_figures(log).items():
            print(f"{name} = {value:.6g}")
    except BiasLoopError as error:
        print(f"biasloop.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
