"""Output offset of one mismatch sample, split by device group.

For each group the offset deck runs on a copy of the netlist in which every other device has
mm_ok=0, so only that group keeps its mismatch draw. Run it with samples through signoff and
summarise the samples with breakdown_table.py.
"""

import os
import re
import sys

from strain import StrainError, deck_body, join_continuations, simulate

GROUPS = ("pair", "sources", "vbn_sinks", "cmc_sinks", "boosters", "rest")

DEVICE = re.compile(r"^(x\S+)\s.*\bsg13_lv_[np]mos\b", re.IGNORECASE)


def group_of(cell, device):
    """The group of a device from its subcircuit and instance name."""
    if cell in ("ota_nboost", "ota_pboost"):
        return "boosters"
    if cell == "ota":
        if device in ("xinp", "xinn"):
            return "pair"
        if device in ("xsourcep", "xsourcen"):
            return "sources"
        if device in ("xsinkp", "xsinkn"):
            return "vbn_sinks"
        if device in ("xcmcp", "xcmcn"):
            return "cmc_sinks"
    return "rest"


def keep_group(text, group):
    """The netlist with mm_ok=0 on every device outside `group`, and the count of each kept."""
    if group not in GROUPS:
        raise StrainError(f"unknown group {group}")
    lines, cell, kept, silenced = [], None, 0, 0
    for line in join_continuations(text):
        start = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            cell = start.group(1).lower()
        elif re.match(r"^\.ends\b", line, re.IGNORECASE):
            cell = None
        else:
            match = DEVICE.match(line)
            if match:
                if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                    raise StrainError(f"a device already sets mm_ok: {line}")
                if group_of(cell, match.group(1).lower()) == group:
                    kept += 1
                else:
                    line += " mm_ok=0"
                    silenced += 1
        lines.append(line)
    if kept == 0 or silenced == 0:
        raise StrainError(f"group {group} keeps {kept} and silences {silenced} devices")
    return "\n".join(lines) + "\n"


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        cells = open(os.environ["SIGNOFF_NETLIST"]).read()
    except (KeyError, OSError) as error:
        print(f"breakdown.py: {error}", file=sys.stderr)
        sys.exit(1)
    try:
        body = deck_body(root)
        if "_mismatch" not in header:
            # the nominal run of a sampled sim has no draw to split
            offset = simulate(os.path.join(folder, "nominal"), "offset, nominal", header, cells, body)
            print(f"offset_nominal_mv = {offset:.5f}")
            return
        for group in GROUPS:
            offset = simulate(os.path.join(folder, group), f"offset, {group} only",
                              header, keep_group(cells, group), body)
            print(f"offset_{group}_mv = {offset:.5f}")
    except StrainError as error:
        print(f"breakdown.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
