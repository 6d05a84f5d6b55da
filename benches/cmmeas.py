#!/usr/bin/env python3
"""Output common-mode error and smallest buffer share after the cm transients."""

import argparse
import sys

import numpy as np

import wrdata


def settled_values(path, target, window):
    """Largest signed common-mode deviation from target and smallest share, over the last window of a run."""
    data = wrdata.read(path)
    time, outp, outn, share1, share2 = wrdata.need(data, "time", "v(outp)", "v(outn)", "share1", "share2")
    if time[-1] - time[0] < 2 * window:
        raise ValueError(f"{path}: run shorter than twice the settled window")
    settled = time >= time[-1] - window
    deviation = 0.5 * (outp[settled] + outn[settled]) - target
    worst = deviation[np.argmax(np.abs(deviation))]
    return float(worst), float(min(share1[settled].min(), share2[settled].min()))


def worst(runs):
    """Signed deviation of largest size and smallest share over all runs."""
    deviation = max((deviation for deviation, _ in runs), key=abs)
    share = min(share for _, share in runs)
    return deviation, share


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="+", help="wrdata files: time, v(outp), v(outn), share1, share2")
    parser.add_argument("--target", type=float, default=0.75)
    parser.add_argument("--window", type=float, default=20e-6, help="settled window at the end of each run, in s")
    args = parser.parse_args(argv)

    try:
        runs = [settled_values(path, args.target, args.window) for path in args.data]
        deviation, share = worst(runs)
    except (wrdata.WrdataError, ValueError) as error_text:
        print(f"cmmeas: {error_text}", file=sys.stderr)
        return 1

    print(f"vcm_error_mv = {abs(deviation) * 1e3:.3f}")
    print(f"vcm_deviation_mv = {deviation * 1e3:.3f}")
    print(f"share_min_ua = {share * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
