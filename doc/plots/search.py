#!/usr/bin/env python3
"""The offset search and the two input steps at one corner, from the channel bench's channel.txt."""

import argparse
import sys

import numpy as np

import plotting
from plotting import InputError

NAMES = ("time", "vdiff", "done_logic", "code_p_word", "code_n_word")


def plot(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="channel.txt of the channel bench's run folder")
    parser.add_argument("--out", default="doc/search.png")
    args = parser.parse_args(argv)

    run = plotting.simulation_run(args.data)
    time, vdiff, done, code_p, code_n = plotting.read_wrdata(run.path, NAMES)
    if np.any(np.diff(time) < 0):
        raise InputError(f"{run.path}: time does not rise")
    if not np.all(np.isin(done, (0, 1))):
        raise InputError(f"{run.path}: done_logic is not 0 or 1")
    for name, code in (("code_p_word", code_p), ("code_n_word", code_n)):
        if np.any(code != np.round(code)) or code.min() < 0 or code.max() > 127:
            raise InputError(f"{run.path}: {name} is not a 7-bit code")

    fig, (upper, lower) = plotting.figure(rows=2, height_ratios=(3, 2))
    time_us = time * 1e6
    upper.plot(time_us, vdiff * 1e3, color="tab:blue", linewidth=1)
    upper.set_ylabel("Vdiff (mV)")
    upper.set_title(f"Offset search and +0.5 uA, -0.5 uA input steps at {run.corner}")
    upper.grid(True, alpha=0.3)

    lower.step(time_us, code_p, where="post", color="tab:red", label="code_p")
    lower.step(time_us, code_n, where="post", color="tab:green", label="code_n")
    lower.fill_between(time_us, 0, 127, where=done > 0.5, step="post", color="0.85", label="done")
    lower.set_ylim(0, 127)
    lower.set_yticks((0, 32, 64, 96, 127))
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.set_xlim(time_us[0], time_us[-1])
    lower.grid(True, alpha=0.3)
    lower.legend(loc="upper left", ncol=3)
    plotting.save(fig, args.out, [run])


if __name__ == "__main__":
    sys.exit(plotting.run_main(plot, sys.argv[1:], "search"))
