"""Table of the offset breakdown: output sigma and share of variance of each device group.

Reads the sample folders that `signoff sim ... offset_breakdown --samples N` left, each with
the figures offset_<group>_mv that breakdown.py printed.
"""

import glob
import os
import re
import sys

import numpy as np

from breakdown import GROUPS

NAMES = {
    "pair": "input pair",
    "sources": "PMOS sources",
    "vbn_sinks": "vbn sinks",
    "cmc_sinks": "cmc sinks",
    "boosters": "cascode boosters",
    "rest": "all other devices",
}


class TableError(Exception):
    pass


def read_sample(log):
    """{group: offset in mV} from one sample's log; every group exactly once."""
    offsets = {}
    for group in GROUPS:
        found = re.findall(rf"^offset_{group}_mv\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise TableError(f"{len(found)} values of offset_{group}_mv")
        try:
            offsets[group] = float(found[0])
        except ValueError as error:
            raise TableError(f"offset_{group}_mv {found[0]!r} is not a number") from error
        if not np.isfinite(offsets[group]):
            raise TableError(f"offset_{group}_mv is {found[0]}")
    return offsets


def breakdown(samples):
    """[(group, sigma, share)] from a list of per-sample offsets, largest share first."""
    if len(samples) < 2:
        raise TableError(f"{len(samples)} samples, at least 2 are needed")
    sigma = {group: float(np.std([sample[group] for sample in samples], ddof=1)) for group in GROUPS}
    total = sum(value ** 2 for value in sigma.values())
    if total <= 0:
        raise TableError("every group reads the same offset in every sample")
    rows = [(group, sigma[group], sigma[group] ** 2 / total) for group in GROUPS]
    return sorted(rows, key=lambda row: -row[2])


def table(rows, count, command):
    lines = ["| group | output sigma (mV) | share of variance |", "|---|---|---|"]
    for group, sigma, share in rows:
        lines.append(f"| {NAMES[group]} | {sigma:.3f} | {share * 100:.0f} % |")
    root = sum(sigma ** 2 for _, sigma, _ in rows) ** 0.5
    lines.append(f"| root sum of squares | {root:.3f} | |")
    lines.append("")
    lines.append(f"{count} samples at typical, schematic, from `{command}`.")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        print("usage: breakdown_table.py FOLDER", file=sys.stderr)
        sys.exit(2)
    pattern = os.path.join(sys.argv[1], "spec", "offset_breakdown", "*_sample_*", "command.log")
    logs = sorted(glob.glob(pattern))
    try:
        if not logs:
            raise TableError(f"no sample logs in {sys.argv[1]}")
        samples = [read_sample(open(log).read()) for log in logs]
        command = (f"signoff sim signoff/boosh.toml offset_breakdown --corner typ "
                   f"--samples {len(samples)} -j 2 --out {sys.argv[1]}")
        print(table(breakdown(samples), len(samples), command))
    except (TableError, OSError) as error:
        print(f"breakdown_table.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
