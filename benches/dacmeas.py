#!/usr/bin/env python3
"""DNL of one trim DAC at its major transitions, from the current of each bit alone."""

import argparse
import sys

import numpy as np

BITS = 7
FULL_CODE = 2 ** BITS - 1
MAJOR_CODES = [2 ** bit - 1 for bit in range(1, BITS)]


class DacDataError(Exception):
    pass


def read(path):
    """Return {code: sink current} from the bench's table of code, current and drain voltage."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DacDataError(f"cannot read {path}: {error}") from error
    if not rows or rows[0][:2] != ["code", "current"]:
        raise DacDataError(f"{path}: no 'code current' header")
    currents = {}
    for row in rows[1:]:
        try:
            code, current = int(row[0]), float(row[1])
        except (IndexError, ValueError) as error:
            raise DacDataError(f"{path}: unparsed row {' '.join(row)!r}") from error
        if not np.isfinite(current):
            raise DacDataError(f"{path}: code {code} has no finite current")
        currents[code] = current
    wanted = [0, FULL_CODE] + [2 ** bit for bit in range(BITS)]
    missing = [code for code in wanted if code not in currents]
    if missing:
        raise DacDataError(f"{path}: no current for codes {missing}")
    return currents


def code_currents(currents):
    """Current at every code from code 0 and each bit's own step."""
    steps = np.array([currents[2 ** bit] - currents[0] for bit in range(BITS)])
    codes = np.arange(FULL_CODE + 1)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return currents[0] + bits @ steps


def major_dnl(currents):
    """DNL in LSB from each major code to the next, with the LSB as the mean step to full code."""
    levels = code_currents(currents)
    lsb = (currents[FULL_CODE] - currents[0]) / FULL_CODE
    if lsb <= 0:
        raise DacDataError("full code sinks no more than code 0")
    return {code: (levels[code + 1] - levels[code]) / lsb - 1 for code in MAJOR_CODES}, lsb


def spread(paths):
    """Mean, sigma and most negative DNL at each major transition over many samples."""
    if len(paths) < 2:
        raise DacDataError("a spread needs two samples or more")
    values = np.array([[major_dnl(read(path))[0][code] for code in MAJOR_CODES] for path in paths])
    return {code: (values[:, index].mean(), values[:, index].std(ddof=1), values[:, index].min())
            for index, code in enumerate(MAJOR_CODES)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="+", help="the dac bench's tables: code, current, drain voltage")
    parser.add_argument("--spread", action="store_true",
                        help="mean, sigma and most negative DNL at each major transition over the samples given")
    args = parser.parse_args(argv)
    try:
        if args.spread:
            table = spread(args.data)
        elif len(args.data) == 1:
            currents = read(args.data[0])
            dnl, lsb = major_dnl(currents)
        else:
            raise DacDataError("one table, or --spread over several")
    except DacDataError as error:
        print(f"dacmeas: {error}", file=sys.stderr)
        return 1

    if args.spread:
        print(f"samples = {len(args.data)}")
        print("transition mean_lsb sigma_lsb worst_lsb")
        for code, (mean, sigma, worst) in table.items():
            print(f"{code}-{code + 1} {mean:.4f} {sigma:.4f} {worst:.4f}")
        return 0

    # the sum of the bits must give the full code, or the bits did not add up
    superposition = code_currents(currents)[FULL_CODE] - currents[FULL_CODE]
    for code, value in dnl.items():
        print(f"dnl_{code}_lsb = {value:.4f}")
    worst = min(dnl.values())
    print(f"dnl_worst_lsb = {worst:.4f}")
    print(f"lsb_na = {lsb * 1e9:.4f}")
    print(f"zero_code_na = {currents[0] * 1e9:.4f}")
    print(f"superposition_error_lsb = {superposition / lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
