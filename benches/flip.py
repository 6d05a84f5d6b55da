#!/usr/bin/env python3
"""Input current at which the comparator flips during a slow input ramp."""

import argparse
import sys

import numpy as np

import wrdata


def rising_edges(time, clock, threshold):
    above = clock > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    # linear interpolation of each crossing
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = clock[edges], clock[edges + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def flip_current(time, clock, cmp, iin, start, stop, threshold):
    """Return the input current at the first 0-to-1 decision of an up-ramp.

    Each decision belongs to the rising clock edge that made it, and is read
    half a period later, once the latch holds it.
    """
    edges = rising_edges(time, clock, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} clock edges between {start} and {stop}")
    half_period = 0.5 * float(np.median(np.diff(edges)))
    read_at = edges + half_period
    if read_at[-1] > time[-1]:
        edges, read_at = edges[:-1], read_at[:-1]

    decisions = np.interp(read_at, time, cmp) > threshold
    inputs = np.interp(edges, time, iin)
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the input does not rise through the window")

    if decisions[0] and not decisions[-1]:
        raise ValueError("decisions fall from 1 to 0 on a rising input: output polarity swapped")
    if decisions[0] or not decisions[-1]:
        raise ValueError("no 0-to-1 flip inside the ramp window")
    first = int(np.argmax(decisions))
    return 0.5 * (inputs[first - 1] + inputs[first])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with time, clk, cmp and iin")
    parser.add_argument(
        "--window", nargs=3, action="append", required=True, metavar=("NAME", "START", "STOP"),
        help="figure name (printed in nA) and the ramp's start and end in s",
    )
    parser.add_argument("--clock", default="v(clk)")
    parser.add_argument("--cmp", default="v(cmp)")
    parser.add_argument("--iin", default="iin")
    args = parser.parse_args(argv)

    try:
        data = wrdata.read(args.data)
        time, clock, cmp, iin = wrdata.need(data, "time", args.clock, args.cmp, args.iin)
        if clock.max() - clock.min() < 0.5:
            raise ValueError("the clock does not swing")
        threshold = 0.5 * (clock.max() + clock.min())
        flips = []
        for name, start, stop in args.window:
            flips.append((name, flip_current(time, clock, cmp, iin, float(start), float(stop), threshold)))
    except (wrdata.WrdataError, ValueError) as error:
        print(f"flip: {error}", file=sys.stderr)
        return 1

    for name, value in flips:
        print(f"{name} = {abs(value) * 1e9:.3f}")
        print(f"{name.removesuffix('_na')}_signed_na = {value * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
