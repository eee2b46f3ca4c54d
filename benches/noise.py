"""Noise of a held sample: the charge frozen on Y, put on Ch in hold, plus the OTA in hold."""

import argparse
import math
import os
import re
import sys


def held_noise_uvrms(sampled_v2, hold_v2):
    """Root of the two integrated differential powers (V^2), in uVrms.

    sampled_v2 is the noise of the charge on the Y plates in track, divided by Ch, so it is
    the voltage that the frozen charge will put across Ch in hold. hold_v2 is the output noise
    of the closed loop in hold. The two come from different phases, so they add in power.
    """
    for value in (sampled_v2, hold_v2):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"a noise power of {value} is out of range")
    return 1e6 * math.sqrt(sampled_v2 + hold_v2)


def read_powers(path):
    """The figures `sampled_v2 = x` and `hold_v2 = y` that noise.sp writes."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    powers = {}
    for name in ("sampled_v2", "hold_v2"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path} holds {len(found)} values of {name}")
        powers[name] = float(found[0])
    return powers["sampled_v2"], powers["hold_v2"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    try:
        sampled_v2, hold_v2 = read_powers(os.path.join(arguments.folder, "noise.txt"))
        print(f"sampled_uvrms = {held_noise_uvrms(sampled_v2, 0.0):.2f}")
        print(f"hold_uvrms = {held_noise_uvrms(0.0, hold_v2):.2f}")
        print(f"vn_uvrms = {held_noise_uvrms(sampled_v2, hold_v2):.2f}")
    except ValueError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
