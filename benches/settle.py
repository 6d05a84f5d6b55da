#!/usr/bin/env python3
"""Time after which the output common mode stays inside a band."""

import argparse
import sys

import numpy as np

import wrdata


def settle_time(time, level, target, band, hold):
    """First time from which level stays within band of target to the end.

    The run must end with at least `hold` seconds inside the band, so that a
    level still moving at the end is not taken as settled.
    """
    outside = np.nonzero(np.abs(level - target) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError(f"still {level[-1]:.4f} V at the end of the run, outside the band")
    settled = float(time[last + 1])
    if time[-1] - settled < hold:
        raise ValueError(f"inside the band only for the last {time[-1] - settled:.3g} s")
    return settled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file: time, v(outp), v(outn)")
    parser.add_argument("--name", default="settle_us")
    parser.add_argument("--target", type=float, default=0.75)
    parser.add_argument("--band", type=float, default=0.03)
    parser.add_argument("--hold", type=float, default=5e-6)
    args = parser.parse_args(argv)

    try:
        data = wrdata.read(args.data)
        time, outp, outn = wrdata.need(data, "time", "v(outp)", "v(outn)")
        settled = settle_time(time, 0.5 * (outp + outn), args.target, args.band, args.hold)
    except (wrdata.WrdataError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {settled * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
