#!/usr/bin/env python3
"""Phase margin of the two booster loops, each from the two AC runs of its Tian probe."""

import argparse
import sys

import loopgain
import wrdata

NAMES = ("vx1", "ix1", "vx2", "ix2")


def side_margin(path):
    """Return (unity-gain frequency, phase margin in degrees) of one side's wrdata file."""
    data = wrdata.read(path, complex_names=NAMES)
    frequency, v1, i1, v2, i2 = wrdata.need(data, "frequency", *NAMES)
    return loopgain.phase_margin(frequency.real, loopgain.tian(v1, i1, v2, i2))


def worst(sides):
    """Return the (crossing, margin) pair with the smaller margin."""
    return min(sides, key=lambda side: side[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("side1", help="wrdata file of side 1: frequency, vx1, ix1, vx2, ix2 (complex)")
    parser.add_argument("side2", help="wrdata file of side 2, in the same form")
    args = parser.parse_args(argv)

    try:
        sides = [side_margin(path) for path in (args.side1, args.side2)]
    except (wrdata.WrdataError, ValueError) as error:
        print(f"boostmeas: {error}", file=sys.stderr)
        return 1

    for number, (crossing, margin) in enumerate(sides, start=1):
        print(f"side{number}: {margin:.2f} deg at {crossing / 1e3:.1f} kHz")
    crossing, margin = worst(sides)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_khz = {crossing / 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
