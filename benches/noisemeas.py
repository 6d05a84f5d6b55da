#!/usr/bin/env python3
"""Input-referred rms noise over a band, from ngspice's inoise_spectrum."""

import argparse
import sys

import numpy as np

import wrdata


def band_rms(frequency, density, low, high):
    """rms of a density (unit per root Hz) from low to high.

    The power is integrated over ln f, which is exact for flicker noise between
    points and keeps dense logarithmic sweeps accurate.
    """
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ValueError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies do not rise")
    keep = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    f = frequency[keep]
    power = density[keep] ** 2 * f
    return float(np.sqrt(np.trapezoid(power, np.log(f))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file: frequency and inoise_spectrum in A per root Hz")
    parser.add_argument("--low", type=float, default=1.0)
    parser.add_argument("--high", type=float, default=1e3)
    args = parser.parse_args(argv)

    try:
        data = wrdata.read(args.data)
        frequency, density = wrdata.need(data, "frequency", "inoise_spectrum")
        rms = band_rms(frequency, density, args.low, args.high)
    except (wrdata.WrdataError, ValueError) as error:
        print(f"noisemeas: {error}", file=sys.stderr)
        return 1

    print(f"in_rms_na = {rms * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
