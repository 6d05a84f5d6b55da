#!/usr/bin/env python3
"""Comparator offset, kick on its inputs and preamplifier settling from the comp bench."""

import argparse
import sys

import numpy as np

import wrdata
from flip import PERIOD, searched_value

# the search of benches/comp.sp, input in mV, on the clock of the flip search
DECISIONS = 8
FIRST_MV = 2.56
START = 10e-6

# Kick windows from the start of each clock edge. A falling edge's window ends
# before the search moves the input.
RISING_WINDOW = 2e-6
FALLING_WINDOW = 0.19e-6
BASELINE_BEFORE = 10e-9

# preamplifier steps of benches/comp.sp and the settling band at the input
STEPS = (2e-6, 6e-6)
STEP_WINDOW = 4e-6
SETTLE_BAND_MV = 0.1


def flip_mv(time, state):
    """Differential input in mV at which the decision flips, from v(search_state)."""
    return searched_value(time, state, START, FIRST_MV, DECISIONS, 1, "mV")


def kick_mv(time, level):
    """Largest excursion of an input from its level just before a clock edge, in mV, over the search."""
    rising = [(START + 5e-6 + k * PERIOD, RISING_WINDOW) for k in range(DECISIONS)]
    falling = [(START + k * PERIOD, FALLING_WINDOW) for k in range(DECISIONS + 1)]
    worst = 0.0
    for edge, window in rising + falling:
        if edge + window > time[-1]:
            raise ValueError(f"the run ends before the edge at {edge * 1e6:.2f} us has passed")
        baseline = float(np.interp(edge - BASELINE_BEFORE, time, level))
        inside = (time >= edge) & (time <= edge + window)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"too few points after the edge at {edge * 1e6:.2f} us")
        worst = max(worst, float(np.max(np.abs(level[inside] - baseline))))
    return worst * 1e3


def settle_us(time, output, gain):
    """Worse settling time of the two steps, input-referred to SETTLE_BAND_MV by the small-signal gain."""
    if not gain > 0:
        raise ValueError(f"gain {gain} is not positive")
    band = SETTLE_BAND_MV * 1e-3 * gain
    worst = 0.0
    for step in STEPS:
        inside = (time >= step) & (time <= step + STEP_WINDOW)
        t, v = time[inside], output[inside]
        if len(t) < 10 or t[-1] < step + 0.9 * STEP_WINDOW:
            raise ValueError(f"the run does not cover the step at {step * 1e6:.1f} us")
        final = float(v[-1])
        outside = np.nonzero(np.abs(v - final) > band)[0]
        if len(outside) == 0:
            raise ValueError(f"the output did not move at the step at {step * 1e6:.1f} us")
        last = outside[-1]
        if t[last] > step + 0.75 * STEP_WINDOW:
            raise ValueError(f"still settling {(t[last] - step) * 1e6:.2f} us after the step at {step * 1e6:.1f} us")
        worst = max(worst, float(t[last + 1]) - step)
    return worst * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of benches/comp.sp")
    parser.add_argument("--gain", type=float, help="small-signal gain for the settling band; taken from run.log "
                        "beside the data when not given")
    args = parser.parse_args(argv)

    try:
        data = wrdata.read(args.data)
        time, inp, inn, state, prep, pren = wrdata.need(
            data, "time", "v(inp)", "v(inn)", "v(search_state)", "v(xpre.prep)", "v(xpre.pren)")
        gain = args.gain if args.gain is not None else logged_gain(args.data)
        offset = flip_mv(time, state)
        kick_p = kick_mv(time, inp)
        kick_n = kick_mv(time, inn)
        settle = settle_us(time, prep - pren, gain)
    except (wrdata.WrdataError, ValueError, OSError) as error:
        print(f"compmeas: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset:.4f}")
    print(f"offset_abs_mv = {abs(offset):.4f}")
    print(f"kick_p_mv = {kick_p:.4f}")
    print(f"kick_n_mv = {kick_n:.4f}")
    print(f"kick_mv = {max(kick_p, kick_n):.4f}")
    print(f"settle_us = {settle:.4f}")
    return 0


def logged_gain(data_path):
    """The 'gain = ' line that the deck echoed into run.log in the same folder."""
    from pathlib import Path
    log = Path(data_path).parent / "run.log"
    values = [line.split("=", 1)[1] for line in log.read_text().splitlines() if line.startswith("gain = ")]
    if len(values) != 1:
        raise ValueError(f"{log} holds {len(values)} 'gain = ' lines, not one")
    return float(values[0])


if __name__ == "__main__":
    sys.exit(main())
