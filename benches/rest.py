"""Output CM recovery after a restart from the leaked rest state, cmc left at each rail."""

import argparse
import os
import sys

from function import enabled_clocks, settled_clock
from records import WaveError, read_table, supply_voltage

COLUMNS = ["time", "clk", "en", "outp", "outn", "vcm"]
RAILS = ("low", "high")


def recovery_clock(table, vdd):
    """First clock after en returns from which the output CM stays within 20 mV of vcm."""
    segments = enabled_clocks(table, vdd)
    if len(segments) != 1:
        raise WaveError(f"{len(segments)} enabled segments, 1 expected")
    return settled_clock(table, segments[0], vdd)


def worst_clock(clocks):
    """The later of the recovery clocks, or None if either never recovers."""
    if any(clock is None for clock in clocks):
        return None
    return max(clocks)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    try:
        vdd = supply_voltage()
        clocks = []
        for rail in RAILS:
            table = read_table(os.path.join(arguments.folder, f"rest_{rail}.txt"), COLUMNS)
            clock = recovery_clock(table, vdd)
            clocks.append(clock)
            if clock is None:
                print(f"rest.py: the output CM has not recovered by the end with cmc at the {rail} rail",
                      file=sys.stderr)
            else:
                print(f"cm_clock_{rail} = {clock}")
        worst = worst_clock(clocks)
        if worst is not None:
            print(f"cm_clock = {worst}")
    except WaveError as error:
        print(f"rest.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
