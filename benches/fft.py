"""SFDR of a coherent record of held samples."""

import argparse
import os
import sys

import numpy as np

from records import WaveError, supply_voltage, crossings, read_table, value_at


def sfdr_db(samples):
    """Carrier over the largest other bin, DC left out, for a coherently sampled record."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise WaveError("a record needs at least 8 samples")
    if not np.all(np.isfinite(record)):
        raise WaveError("the record holds a value that is not finite")
    spectrum = np.abs(np.fft.rfft(record - record.mean()))[1:]
    carrier = int(np.argmax(spectrum))
    spurs = np.delete(spectrum, carrier)
    if spurs.max() == 0:
        raise WaveError("the record holds no spur to measure")
    return 20 * np.log10(spectrum[carrier] / spurs.max())


def held_record(table, after, count, delay, vdd):
    """Differential output read `delay` after each of `count` clock falls from `after` on."""
    falls = crossings(table["time"], table["clk"], vdd / 2, "fall")
    falls = falls[falls >= after]
    if falls.size < count:
        raise WaveError(f"only {falls.size} clock falls after {after:g} s")
    instants = falls[:count] + delay
    return value_at(table["time"], table["outp"] - table["outn"], instants)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--after", type=float, default=4e-6)
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--delay", type=float, default=45e-9)
    arguments = parser.parse_args()
    try:
        vdd = supply_voltage()
        table = read_table(os.path.join(arguments.folder, "sfdr.txt"),
                           ["time", "clk", "outp", "outn"])
        record = held_record(table, arguments.after, arguments.count, arguments.delay, vdd)
        print(f"sfdr_db = {sfdr_db(record):.2f}")
    except WaveError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
