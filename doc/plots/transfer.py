#!/usr/bin/env python3
"""Transfer curve: the model's sweep of Vdiff against Iin, with the transfer bench's points over it."""

import argparse
import sys

import numpy as np

import plotting
from plotting import InputError

# slope of each curve near zero input, for the legend
SLOPE_SPAN_UA = 0.5


def slope_kohm(iin_ua, vdiff_mv):
    near = np.abs(iin_ua) <= SLOPE_SPAN_UA + 1e-9
    if np.count_nonzero(near) < 2 or np.ptp(iin_ua[near]) == 0:
        raise InputError(f"fewer than two points within {SLOPE_SPAN_UA} uA of zero")
    return np.polyfit(iin_ua[near], vdiff_mv[near], 1)[0]


def plot(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transistors", help="transfer.txt of the transfer bench's run folder")
    parser.add_argument("--model", help="the model's sweep_CORNER.csv at the same corner")
    parser.add_argument("--out", default="doc/transfer.png")
    args = parser.parse_args(argv)

    transistor_run = plotting.simulation_run(args.transistors)
    iin_ua, vdiff_mv = plotting.read_wrdata(transistor_run.path, ("iin_ua", "vdiff_mv"))
    order = np.argsort(iin_ua)
    iin_ua, vdiff_mv = iin_ua[order], vdiff_mv[order]
    runs = [transistor_run]

    fig, axes = plotting.figure()
    if args.model:
        corner = plotting.corner_from_name(args.model, "sweep")
        if corner != transistor_run.corner:
            raise InputError(f"the model sweep is at {corner}, the transistor points at {transistor_run.corner}")
        model_run = plotting.model_run(args.model, corner)
        model_iin, model_vdiff = plotting.read_csv(args.model, ("iin_ua", "vdiff_mv"))
        order = np.argsort(model_iin)
        model_iin, model_vdiff = model_iin[order], model_vdiff[order]
        label = f"model, 0.4 uA offset trimmed: {slope_kohm(model_iin, model_vdiff):.1f} kOhm near zero"
        axes.plot(model_iin, model_vdiff, color="tab:blue", label=label)
        runs.insert(0, model_run)
        title = f"Transfer curve at {corner}"
    else:
        title = f"Transfer curve at {transistor_run.corner}, transistors only (no model sweep given)"

    label = f"transistors, 0.4 uA offset, code_n 48: {slope_kohm(iin_ua, vdiff_mv):.1f} kOhm near zero"
    axes.plot(iin_ua, vdiff_mv, "o", color="tab:red", markersize=4, label=label)
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.axvline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("Iin = Id1 - Id2 (uA)")
    axes.set_ylabel("Vdiff = V(outp) - V(outn) (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    plotting.save(fig, args.out, runs)


if __name__ == "__main__":
    sys.exit(plotting.run_main(plot, sys.argv[1:], "transfer"))
