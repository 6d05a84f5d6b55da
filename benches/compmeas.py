#!/usr/bin/env python3
"""Comparator offset, kick on its inputs and preamplifier settling from the comp bench."""

import argparse
import sys

import numpy as np

import wrdata

# the search of benches/comp.sp, input in mV
DECISIONS = 8
FIRST_MV = 2.56
PERIOD = 10e-6
START = 10e-6
BEFORE_MOVE = 0.1e-6
AFTER_MOVE = 0.8e-6
STEP_TOLERANCE = 0.02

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
    """Differential input in mV at which the decision flips, from v(search_state).

    Every decision must move the input by its own step, so a run cut short or
    a stuck comparator fails, and so does a flip outside the search's range,
    which leaves every decision going one way.
    """
    end = START + DECISIONS * PERIOD + 1e-6
    if time[-1] < end - 1e-9:
        raise ValueError(f"the run ends at {time[-1] * 1e6:.2f} us, before the last move at {end * 1e6:.2f} us")

    def at(moment):
        return float(np.interp(moment, time, state))

    if abs(at(START + PERIOD)) > 1e-3 * FIRST_MV:
        raise ValueError("the input is not zero before the first decision")

    directions = []
    for decision in range(DECISIONS):
        edge = START + (decision + 1) * PERIOD
        moved = at(edge + AFTER_MOVE) - at(edge + BEFORE_MOVE)
        step = FIRST_MV / 2**decision
        if abs(abs(moved) - step) > STEP_TOLERANCE * step:
            raise ValueError(f"decision {decision} moved the input by {moved:.4f} mV, not by {step:.4f} mV")
        directions.append(np.sign(moved))
    if all(direction == directions[0] for direction in directions):
        raise ValueError(f"every decision went one way: the flip lies outside +-{2 * FIRST_MV:.2f} mV "
                         "or the comparator polarity is swapped")
    return at(end)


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
