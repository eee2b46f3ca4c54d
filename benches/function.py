"""Held samples against the input at each sampling instant, and the output CM recovery."""

import argparse
import os
import sys

import numpy as np

from records import WaveError, crossings, read_table, value_at

COLUMNS = ["time", "clk", "en", "p1e", "inp", "inn", "outp", "outn", "vcm"]


def enabled_clocks(table, vdd, delay=45e-9):
    """Clock falls grouped by the en pulse that they fall in, from power-up or each en rise.

    A fall counts only if its read, `delay` later, comes before en falls again.
    """
    time = table["time"]
    falls = crossings(time, table["clk"], vdd / 2, "fall")
    starts = list(crossings(time, table["en"], vdd / 2, "rise"))
    if table["en"][0] > vdd / 2:
        starts.insert(0, time[0])
    stops = list(crossings(time, table["en"], vdd / 2, "fall")) + [time[-1]]
    segments = []
    for start in starts:
        stop = min(s for s in stops if s > start)
        segments.append(falls[(falls > start) & (falls + delay < stop)])
    return segments


def sample_errors(table, falls, first, count, vdd, delay=45e-9, window=5e-9):
    """Held differential output 45 ns into hold minus the input at the p1e fall of that clock."""
    if falls.size < first + count - 1:
        raise WaveError(f"only {falls.size} enabled clocks, {first + count - 1} needed")
    time = table["time"]
    p1e_falls = crossings(time, table["p1e"], vdd / 2, "fall")
    errors, held, inputs = [], [], []
    for fall in falls[first - 1:first - 1 + count]:
        instant = p1e_falls[(p1e_falls > fall - window) & (p1e_falls < fall + window)]
        if instant.size != 1:
            raise WaveError(f"no single p1e fall near the clock fall at {fall:.4g} s")
        source = value_at(time, table["inp"] - table["inn"], instant[0])[0]
        output = value_at(time, table["outp"] - table["outn"], fall + delay)[0]
        held.append(output)
        inputs.append(source)
        errors.append(output - source)
    return np.array(errors), np.array(held), np.array(inputs)


def common_mode(table, falls, delay=45e-9):
    """Output CM error against vcm, read in hold at every enabled clock."""
    time = table["time"]
    instants = falls + delay
    instants = instants[instants <= time[-1]]
    return value_at(time, (table["outp"] + table["outn"]) / 2 - table["vcm"], instants)


def settled_clock(table, falls, vdd, delay=45e-9, band=0.02):
    """First enabled clock from which the output CM stays within band of vcm, or None."""
    mode = common_mode(table, falls, delay)
    outside = np.nonzero(np.abs(mode) > band)[0]
    if outside.size == 0:
        return 1
    if outside[-1] == mode.size - 1:
        return None
    return int(outside[-1]) + 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--first", default="40,30",
                        help="first sampled clock of each enabled segment")
    parser.add_argument("--count", type=int, default=8)
    parser.add_argument("--plot")
    arguments = parser.parse_args()
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        table = read_table(os.path.join(arguments.folder, "function.txt"), COLUMNS)
        if not np.isfinite(vdd):
            vdd = float(np.max(table["clk"]))
        firsts = [int(value) for value in arguments.first.split(",")]
        segments = enabled_clocks(table, vdd)
        if len(segments) != len(firsts):
            raise WaveError(f"{len(segments)} enabled segments, {len(firsts)} expected")
        worst, records = 0.0, []
        for index, (falls, first) in enumerate(zip(segments, firsts)):
            errors, held, inputs = sample_errors(table, falls, first, arguments.count, vdd)
            worst = max(worst, float(np.max(np.abs(errors))))
            records.append((held, inputs))
            clock = settled_clock(table, falls, vdd)
            if clock is not None:
                print(f"cm_clock_{index} = {clock}")
            print(f"cm_error_mv_{index} = {common_mode(table, falls)[-1] * 1e3:.2f}")
        print(f"err_mv = {worst * 1e3:.4f}")
        if arguments.plot:
            plot(records, arguments.plot)
    except WaveError as error:
        print(f"function.py: {error}", file=sys.stderr)
        sys.exit(1)


def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for index, (held, inputs) in enumerate(records):
        label = "power-up" if index == 0 else f"restart {index}"
        axes.plot(inputs * 1e3, (held - inputs) * 1e3, "o", label=label)
    axes.axhline(4, color="grey", linestyle="--")
    axes.axhline(-4, color="grey", linestyle="--")
    axes.set_xlabel("input at the sampling instant (mV, differential)")
    axes.set_ylabel("held minus input (mV)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    main()
