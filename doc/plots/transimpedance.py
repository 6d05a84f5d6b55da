#!/usr/bin/env python3
"""Transimpedance against frequency at each corner, from the ac bench's ac.txt."""

import argparse
import sys

import numpy as np

import plotting
from plotting import COLOURS, LIMIT_STYLE, InputError

# benches/ is on the path once plotting is imported
import acmeas  # noqa: E402

MIN_TRANSIMPEDANCE_KOHM = 140
MIN_BANDWIDTH_KHZ = 200


def plot(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="+", help="ac.txt of one run folder per corner")
    parser.add_argument("--out", default="doc/transimpedance.png")
    args = parser.parse_args(argv)

    runs = plotting.order_by_corner([plotting.simulation_run(path) for path in args.data])
    plotting.unique_corners(runs)
    fig, axes = plotting.figure()
    for run in runs:
        frequency, differential = plotting.read_wrdata(run.path, ("frequency", "vdm"), complex_names=("vdm", "vcm"))
        frequency = frequency.real
        try:
            rt = acmeas.transimpedance(frequency, differential)
            bw = acmeas.bandwidth(frequency, differential)
        except ValueError as error:
            raise InputError(f"{run.path}: {error}") from error
        label = f"{run.corner}: {rt / 1e3:.1f} kOhm at 1 kHz, {bw / 1e3:.0f} kHz"
        axes.semilogx(frequency, np.abs(differential) / 1e3, color=COLOURS.get(run.corner), label=label)

    axes.axhline(MIN_TRANSIMPEDANCE_KOHM, **LIMIT_STYLE)
    axes.axvline(MIN_BANDWIDTH_KHZ * 1e3, **LIMIT_STYLE)
    axes.annotate(f"{MIN_TRANSIMPEDANCE_KOHM} kOhm", (2, MIN_TRANSIMPEDANCE_KOHM), textcoords="offset points",
                  xytext=(0, 3), fontsize=8, color="0.3")
    axes.annotate(f"{MIN_BANDWIDTH_KHZ} kHz", (MIN_BANDWIDTH_KHZ * 1e3, 10), textcoords="offset points",
                  xytext=(-3, 0), fontsize=8, color="0.3", ha="right")
    axes.set_xlim(1, 1e8)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Vdiff / Iin| (kOhm)")
    axes.set_title("Transimpedance (ac bench)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", title="corner: Rt, bandwidth", title_fontsize=8)
    plotting.save(fig, args.out, runs)


if __name__ == "__main__":
    sys.exit(plotting.run_main(plot, sys.argv[1:], "transimpedance"))
