"""Settling error of held samples whose hold is stretched, with droop taken out by a line fit."""

import argparse
import os
import sys

import numpy as np

from records import WaveError, supply_voltage, crossings, read_table, value_at


def settle_error(time, output, fall, read=45e-9, fit=(600e-9, 1000e-9)):
    """Error at `read` after the clock fall against the droop line fitted over `fit`.

    The line is fitted where every settling tail has died out, then extrapolated back to
    the read instant, so droop is not counted as settling. Returns (error, slope).
    """
    window = (time >= fall + fit[0]) & (time <= fall + fit[1])
    if np.count_nonzero(window) < 10:
        raise WaveError("too few points in the fit window")
    slope, intercept = np.polyfit(time[window] - fall, output[window], 1)
    held = value_at(time, output, fall + read)[0]
    return abs(held - (intercept + slope * read)), slope


def stretched_falls(table, vdd, minimum=900e-9):
    """Clock falls followed by a low phase of at least `minimum`."""
    time, clock = table["time"], table["clk"]
    falls = crossings(time, clock, vdd / 2, "fall")
    rises = crossings(time, clock, vdd / 2, "rise")
    chosen = []
    for fall in falls:
        later = rises[rises > fall]
        end = later[0] if later.size else time[-1]
        if end - fall >= minimum:
            chosen.append(fall)
    return chosen


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--steps", type=int, default=2)
    arguments = parser.parse_args()
    try:
        vdd = supply_voltage()
        table = read_table(os.path.join(arguments.folder, "settle.txt"),
                           ["time", "clk", "outp", "outn"])
        falls = stretched_falls(table, vdd)
        if len(falls) != arguments.steps:
            raise WaveError(f"{len(falls)} stretched holds, {arguments.steps} expected")
        output = table["outp"] - table["outn"]
        results = [settle_error(table["time"], output, fall) for fall in falls]
        worst = max(results, key=lambda result: result[0])
        print(f"err_mv = {worst[0] * 1e3:.6g}")
        print(f"slope_mv_per_us = {max(abs(result[1]) for result in results) * 1e-3:.6g}")
    except WaveError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
