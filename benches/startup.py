"""Start-up time of the bias: the last exit of every bias current from its final band."""

import argparse
import os
import sys

import numpy as np

from records import WaveError, crossings, read_wrdata, supply_voltage

# The smallest bias line carries about 1 uA, and a bias held off leaks about 10 nA in all.
STARTED = 0.1e-6


def read_startup(path):
    """Time, supply, bias currents (one row each), the start-up branch and the bias block's own
    supply current without that branch, from startup.txt."""
    _, data = read_wrdata(path)
    if data.shape[0] < 2 or data.shape[1] < 5:
        raise WaveError(f"{path} needs time, supply, one bias current or more, the start-up branch "
                        "and the bias block's supply current")
    return data[:, 0], data[:, 1], data[:, 2:-2].T, data[:, -2], data[:, -1]


def branch_share(start_branch, bias_supply):
    """The start-up branch's share in percent of all that the bias block draws, at the end."""
    total = abs(bias_supply[-1]) + abs(start_branch[-1])
    if total == 0:
        raise WaveError("the bias block draws no current")
    return 100 * abs(start_branch[-1]) / total


def started(currents, least=STARTED):
    """Whether every bias current ends at `least` amperes or more."""
    return bool(np.all(np.abs(np.atleast_2d(currents)[:, -1]) >= least))


def startup_time(time, supply, currents, vdd, band=0.05):
    """Seconds from the supply passing 90% of vdd to the last exit of any current from its band.

    Each current's final value is its last sample, so the record must end with a tenth in
    which no current leaves its band. A current that is already inside its band when the
    supply passes 90% counts as zero, so the result is never negative. A bias that has not
    started by the end of the record reads the whole record after the 90% point, which is
    then a lower bound.
    """
    passes = crossings(time, supply, 0.9 * vdd, "rise")
    if passes.size == 0:
        raise WaveError("the supply never passes 90% of vdd")
    start = passes[0]
    if not started(currents):
        return time[-1] - start
    latest = start
    for current in np.atleast_2d(currents):
        final = current[-1]
        if final == 0:
            raise WaveError("a bias current ends at zero")
        outside = np.abs(current - final) > band * abs(final)
        if outside.any():
            last = np.nonzero(outside)[0][-1]
            latest = max(latest, time[last + 1])
    if latest > time[-1] - 0.1 * (time[-1] - start):
        raise WaveError("a bias current still moves in the last tenth of the record")
    return max(latest - start, 0.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    try:
        vdd = supply_voltage()
        time, supply, currents, start_branch, bias_supply = read_startup(
            os.path.join(arguments.folder, "startup.txt"))
        seconds = startup_time(time, supply, currents, vdd)
        print(f"t_us = {seconds * 1e6:.4f}")
        if not started(currents):
            print("startup.py: the bias has not started by the end of the record, so t_us is a "
                  "lower bound", file=sys.stderr)
            return
        print(f"start_branch_pct = {branch_share(start_branch, bias_supply):.4f}")
    except WaveError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
