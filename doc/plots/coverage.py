#!/usr/bin/env python3
"""Trim coverage: histogram of the model dies' trimmed offset at each corner."""

import argparse
import sys

import numpy as np

import plotting
from plotting import COLOURS, LIMIT_STYLE

MAX_TRIMMED_NA = 30


def plot(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="+", help="the model's coverage_CORNER.csv, one per corner")
    parser.add_argument("--out", default="doc/coverage.png")
    args = parser.parse_args(argv)

    runs = []
    offsets = {}
    for path in args.data:
        corner = plotting.corner_from_name(path, "coverage")
        run = plotting.model_run(path, corner)
        (offsets[run.path],) = plotting.read_csv(path, ("trimmed_na",))
        runs.append(run)
    runs = plotting.order_by_corner(runs)
    plotting.unique_corners(runs)

    # signed offsets get both edges of the limit, magnitudes only the upper one
    signed = any(values.min() < 0 for values in offsets.values())
    reach = max(MAX_TRIMMED_NA * 1.5, max(np.abs(values).max() for values in offsets.values()))
    bins = np.linspace(-reach if signed else 0, reach, 81 if signed else 41)
    fig, axes = plotting.figure()
    for run in runs:
        values = offsets[run.path]
        within = np.count_nonzero(np.abs(values) <= MAX_TRIMMED_NA)
        label = f"{run.corner}: {within} of {len(values)} ({100 * within / len(values):.2f}%)"
        axes.hist(values, bins=bins, histtype="step", color=COLOURS.get(run.corner), label=label)

    for edge in (-MAX_TRIMMED_NA, MAX_TRIMMED_NA) if signed else (MAX_TRIMMED_NA,):
        axes.axvline(edge, **LIMIT_STYLE)
    axes.set_xlabel("trimmed offset (nA)")
    axes.set_ylabel("dies per bin")
    axes.set_title(f"Trimmed offset of the model dies, limit {MAX_TRIMMED_NA} nA")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", title=f"corner: share within {MAX_TRIMMED_NA} nA", title_fontsize=8)
    plotting.save(fig, args.out, runs)


if __name__ == "__main__":
    sys.exit(plotting.run_main(plot, sys.argv[1:], "coverage"))
