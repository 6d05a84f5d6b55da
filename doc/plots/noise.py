#!/usr/bin/env python3
"""Input-referred current noise density at each corner, from the noise bench's noise.txt."""

import argparse
import sys

import plotting
from plotting import COLOURS, InputError

# benches/ is on the path once plotting is imported
import noisemeas  # noqa: E402

BAND_HZ = (1.0, 1e3)
MAX_RMS_NA = 2.0


def plot(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="+", help="noise.txt of one run folder per corner")
    parser.add_argument("--out", default="doc/noise.png")
    args = parser.parse_args(argv)

    runs = plotting.order_by_corner([plotting.simulation_run(path) for path in args.data])
    plotting.unique_corners(runs)
    fig, axes = plotting.figure()
    for run in runs:
        frequency, density = plotting.read_wrdata(run.path, ("frequency", "inoise_spectrum"))
        if (density <= 0).any():
            raise InputError(f"{run.path}: a noise density is not positive")
        try:
            rms = noisemeas.band_rms(frequency, density, *BAND_HZ)
        except ValueError as error:
            raise InputError(f"{run.path}: {error}") from error
        label = f"{run.corner}: {rms * 1e9:.3f} nA rms"
        axes.loglog(frequency, density * 1e12, color=COLOURS.get(run.corner), label=label)

    plotting.plain_ticks(axes.xaxis)
    plotting.plain_ticks(axes.yaxis)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (pA/sqrt(Hz))")
    axes.set_title(f"Input-referred current noise (noise bench), limit {MAX_RMS_NA:g} nA rms")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", title="1 Hz to 1 kHz", title_fontsize=8)
    plotting.save(fig, args.out, runs)


if __name__ == "__main__":
    sys.exit(plotting.run_main(plot, sys.argv[1:], "noise"))
