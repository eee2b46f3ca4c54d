"""Loop gain of each cascode booster in place, broken by a Tian probe at its output.

The ota sits in its hold network (1 pF Ch from each output back to the opposite input, the
converter's 1 pF, the cmfb sense caps and wiring on the outputs), so the main loop is closed
while a booster's loop is measured. Each run gets its own copy of the ota subcircuit with the
probe between one booster's output and the cascode gate that it drives.
"""

import os
import re
import subprocess
import sys

BOOSTERS = ("xboostnp", "xboostnn", "xboostpp", "xboostpn")

BODY = """
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
xbias vdd 0 vbp vcp vcn vbn vcmi vcmref vdd bias
xota inp inn outp outn cmc vbp vcp vcn vbn vdd 0 ota

* hold network: Ch, the array, the cmfb sense caps, S2 and wiring on Y and the outputs
cholp outp inn 1p
choln outn inp 1p
carrayp outp 0 1p
carrayn outn 0 1p
csensep outp cmc 253f
csensen outn cmc 253f
cwop outp 0 25f
cwon outn 0 25f
cwyp inp 0 12f
cwyn inn 0 12f

* bench-only DC servos, open above a few uHz: the output difference through 1 Gohm paths
* to the inputs and the output CM through one to cmc
bdiff diff 0 v = v(outp) - v(outn)
rdiff diff diffslow 1meg
cdiff diffslow 0 1
binp inpdc 0 v = v(vcmi) - 0.5 * v(diffslow)
binn inndc 0 v = v(vcmi) + 0.5 * v(diffslow)
rinp inp inpdc 1g noisy=0
rinn inn inndc 1g noisy=0
bcm cm 0 v = v(vcmref) + 20 * ((v(outp) + v(outn)) / 2 - v(vcm))
rcm cm cmslow 1meg
ccm cmslow 0 1
rcmc cmc cmslow 1g noisy=0

.control
set num_threads=1
op
alter v.xota.vprobe acmag = 1
ac dec 40 100k 10g
let tv = -v(xota.{drive})/v(xota.{load})
set voltage_plot = "$curplot"
alter v.xota.vprobe acmag = 0
alter i.xota.iprobe acmag = 1
ac dec 40 100k 10g
let d = i(v.xota.vprobe)
let ti = -(1 + d) / d
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=100k
meas ac loop_fc when loop_db=0 fall=1
meas ac phase_fc find loop_phase at=loop_fc
let margin = 180 + phase_fc
let fc_mhz = loop_fc / 1e6
echo "booster_fc_mhz = $&fc_mhz"
echo "booster_pm_deg = $&margin"
echo "booster_dc_db = $&loop_dc_db"
.endc
.end
"""


class ProbeError(Exception):
    pass


def ota_block(netlist):
    """Start and end line index of the ota subcircuit."""
    lines = netlist.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"^\.subckt\s+ota\s", line, re.I)]
    if len(starts) != 1:
        raise ProbeError(f"{len(starts)} ota subcircuits in the netlist")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"^\.ends\b", lines[end], re.I):
            return start, end
    raise ProbeError("the ota subcircuit has no .ends")


def insert_probe(netlist, booster):
    """The netlist with a Tian probe between a booster's output and the gate it drives.

    Returns the netlist and the driven node. The booster's output is its third port.
    """
    lines = netlist.splitlines()
    start, end = ota_block(netlist)
    found = [i for i in range(start, end) if lines[i].split()[:1] == [booster]]
    if len(found) != 1:
        raise ProbeError(f"{len(found)} instances {booster} in the ota")
    words = lines[found[0]].split()
    if len(words) < 5:
        raise ProbeError(f"{booster} has too few ports")
    load = words[3]
    words[3] = load + "_drive"
    lines[found[0]] = " ".join(words)
    lines[end:end] = [f"vprobe {load} {load}_drive dc 0 ac 0",
                      f"iprobe 0 {load}_drive dc 0 ac 0"]
    return "\n".join(lines) + "\n", load


def read_margin(log):
    """Crossover and phase margin that one run printed."""
    figures = {}
    for name in ("booster_fc_mhz", "booster_pm_deg"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ProbeError(f"the run printed {len(found)} values of {name}")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise ProbeError(f"{name} {found[0]!r} is not a number") from error
    return figures["booster_fc_mhz"], figures["booster_pm_deg"]


def worst(margins):
    """The booster with the smallest phase margin, from {booster: (fc_mhz, pm_deg)}."""
    if not margins:
        raise ProbeError("no booster was measured")
    name = min(margins, key=lambda booster: margins[booster][1])
    return name, margins[name]


def build_deck(header, netlist, root, booster=BOOSTERS[0]):
    """The deck of one booster's loop, less its title line."""
    probed, load = insert_probe(netlist, booster)
    body = BODY.replace("{drive}", load + "_drive").replace("{load}", load)
    return f"{header}\n{probed}\n{body}"


def simulate(folder, header, netlist, booster):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "boostpm.sp")
    with open(deck, "w") as handle:
        handle.write(f"booster loop gain, {booster}\n" + build_deck(header, netlist, os.getcwd(), booster))
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise ProbeError(f"the run in {folder} failed")
    return read_margin(run.stdout)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    except (KeyError, OSError) as error:
        print(f"boostpm.py: {error}", file=sys.stderr)
        sys.exit(1)
    try:
        margins = {}
        for booster in BOOSTERS:
            margins[booster] = simulate(os.path.join(folder, booster), header, netlist, booster)
            fc_mhz, pm_deg = margins[booster]
            print(f"{booster}: crossover {fc_mhz:.1f} MHz, margin {pm_deg:.1f} deg")
        name, (fc_mhz, pm_deg) = worst(margins)
        print(f"worst {name}")
        print(f"fc_mhz = {fc_mhz:.2f}")
        print(f"pm_deg = {pm_deg:.2f}")
    except ProbeError as error:
        print(f"boostpm.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
