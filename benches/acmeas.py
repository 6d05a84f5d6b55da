#!/usr/bin/env python3
"""Transimpedance, bandwidth and common-mode rejection from an AC sweep."""

import argparse
import sys

import numpy as np

import wrdata


def value_at(frequency, response, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at} Hz lies outside the sweep")
    log_f = np.log10(frequency)
    real = np.interp(np.log10(at), log_f, response.real)
    imag = np.interp(np.log10(at), log_f, response.imag)
    return complex(real, imag)


def transimpedance(frequency, differential, at=1e3):
    """Signed transimpedance in Ohm: magnitude, negative when the output is inverted."""
    value = value_at(frequency, differential, at)
    return abs(value) * np.sign(value.real)


def bandwidth(frequency, differential):
    """-3 dB frequency against the lowest swept frequency, log-interpolated."""
    magnitude = np.abs(differential)
    corner = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if len(below) == 0:
        raise ValueError("the response does not fall by 3 dB inside the sweep")
    index = below[0]
    if index == 0:
        raise ValueError("the response starts below its own reference")
    log_f = np.log10(frequency[index - 1 : index + 1])
    log_m = np.log10(magnitude[index - 1 : index + 1])
    return 10 ** np.interp(np.log10(corner), log_m[::-1], log_f[::-1])


def rejection_db(frequency, differential, common, at=1e3):
    wanted = abs(value_at(frequency, differential, at))
    unwanted = max(abs(value_at(frequency, common, at)), 1e-3)
    return 20 * np.log10(wanted / unwanted)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file: frequency, vdm and vcm (complex), for 1 A in")
    args = parser.parse_args(argv)

    try:
        data = wrdata.read(args.data, complex_names=("vdm", "vcm"))
        frequency, differential, common = wrdata.need(data, "frequency", "vdm", "vcm")
        frequency = frequency.real
        rt = transimpedance(frequency, differential)
        bw = bandwidth(frequency, differential)
        cmrr = rejection_db(frequency, differential, common)
    except (wrdata.WrdataError, ValueError) as error:
        print(f"acmeas: {error}", file=sys.stderr)
        return 1

    print(f"transimpedance_kohm = {rt / 1e3:.3f}")
    print(f"bandwidth_khz = {bw / 1e3:.3f}")
    print(f"cmrr_db = {cmrr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
