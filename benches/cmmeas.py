#!/usr/bin/env python3
"""Output common-mode error and smallest buffer share after the cm transients."""

import argparse
import sys

import numpy as np

import wrdata


def final_values(path, window):
    data = wrdata.read(path)
    time, outp, outn, share1, share2 = wrdata.need(data, "time", "v(outp)", "v(outn)", "share1", "share2")
    if time[-1] - time[0] < 2 * window:
        raise ValueError(f"{path}: run shorter than twice the averaging window")
    tail = time >= time[-1] - window
    common = 0.5 * (outp[tail] + outn[tail])
    return float(np.mean(common)), float(min(share1[tail].min(), share2[tail].min()))


def worst(runs, target):
    """Largest common-mode error and smallest share over all runs."""
    errors = [abs(common - target) for common, _ in runs]
    shares = [share for _, share in runs]
    return max(errors), min(shares)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="+", help="wrdata files: time, v(outp), v(outn), share1, share2")
    parser.add_argument("--target", type=float, default=0.75)
    parser.add_argument("--window", type=float, default=5e-6)
    args = parser.parse_args(argv)

    try:
        runs = [final_values(path, args.window) for path in args.data]
        error, share = worst(runs, args.target)
    except (wrdata.WrdataError, ValueError) as error_text:
        print(f"cmmeas: {error_text}", file=sys.stderr)
        return 1

    print(f"vcm_error_mv = {error * 1e3:.3f}")
    print(f"share_min_ua = {share * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
