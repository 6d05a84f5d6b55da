#!/usr/bin/env python3
"""Comparator flip current found by the successive approximation of benches/flip.inc."""

import argparse
import sys

import numpy as np

import wrdata

DECISIONS = 6
# flip_first of flip.inc
FIRST = 32e-9
# A deck may start nearer the flip, with fewer decisions down to the same last step.
LAST = FIRST / 2**(DECISIONS - 1)
PERIOD = 10e-6
# the input moves between 0.2 us and 0.71 us after each falling edge
BEFORE_MOVE = 0.1e-6
AFTER_MOVE = 0.8e-6
STEP_TOLERANCE = 0.02
# quiet part of a clock period, from the falling edge, once the outputs settle
QUIET_FROM = 1.7e-6
QUIET_TO = 4.9e-6
# the first two input steps must give the same transimpedance to this fraction
RT_AGREEMENT = 0.1


def decisions_for(first):
    """Number of decisions from a first step of first down to LAST."""
    count = np.log2(first / LAST) + 1
    if not 1 <= round(count) <= DECISIONS or abs(count - round(count)) > 1e-6:
        raise ValueError(f"a first step of {first * 1e9:.3g} nA does not halve down to {LAST * 1e9:.3g} nA "
                         f"in at most {DECISIONS} decisions")
    return int(round(count))


def flip_current(time, state, start, first):
    """Return the flip current in A from v(flip_state) (1 V for 1 uA)."""
    return searched_value(time, state * 1e-6, start, first, decisions_for(first), 1e9, "nA")


def searched_value(time, value, start, first, decisions, scale, unit):
    """End value of a successive approximation whose decision k moves value by first/2^k.

    Every decision must move the input by its own step, so a run cut short or
    a stuck comparator fails. A flip outside the search range leaves every
    decision going one way and also fails. scale and unit only word the errors.
    """
    end = start + decisions * PERIOD + 1e-6
    if time[-1] < end - 1e-9:
        raise ValueError(f"the run ends at {time[-1] * 1e6:.2f} us, before the last decision at {end * 1e6:.2f} us")
    if time[0] > start:
        raise ValueError("the run starts after the search")

    def at(moment):
        return float(np.interp(moment, time, value))

    if abs(at(start + PERIOD)) > 1e-3 * first:
        raise ValueError("the input is not zero before the first decision")

    directions = []
    for decision in range(decisions):
        edge = start + (decision + 1) * PERIOD
        moved = at(edge + AFTER_MOVE) - at(edge + BEFORE_MOVE)
        step = first / 2**decision
        if abs(abs(moved) - step) > STEP_TOLERANCE * step:
            raise ValueError(f"decision {decision} moved the input by {moved * scale:.4g} {unit}, "
                             f"not by {step * scale:.4g} {unit}")
        directions.append(np.sign(moved))

    if all(direction == directions[0] for direction in directions):
        raise ValueError(f"every decision went one way: the flip lies outside +-{2 * first * scale:.3g} {unit} "
                         "or the comparator polarity is swapped")
    return at(end)


def window_mean(time, values, low, high):
    """Time average of values from low to high, as ngspice's meas avg takes it."""
    if not time[0] <= low < high <= time[-1]:
        raise ValueError(f"no data from {low * 1e6:.2f} to {high * 1e6:.2f} us")
    inside = (time > low) & (time < high)
    points = np.concatenate(([low], time[inside], [high]))
    levels = np.interp(points, time, values)
    return float(np.trapezoid(levels, points) / (high - low))


def output_after_search(data, start, first):
    """Return (Vdiff after the search referred to the input in A, transimpedance in Ohm).

    Vdiff is averaged from 1 us after done to the first flip decision. The
    transimpedance comes from the flip search's first two input steps in the
    same run, each over the quiet part of the clock period after it.
    """
    time, supply, done, vdiff, state = wrdata.need(data, "time", "v(vdd)", "v(done)", "vdiff", "v(flip_state)")
    high = done > 0.5 * supply
    if not np.any(high):
        raise ValueError("the offset search never raised done")
    done_at = float(time[np.argmax(high)])
    low, end = done_at + 1e-6, start + PERIOD / 2 - 0.1e-6
    if end - low < 1e-6:
        raise ValueError(f"done at {done_at * 1e6:.2f} us leaves no settled output before the flip search")

    levels = [window_mean(time, vdiff, low, end)]
    currents = [window_mean(time, state, low, end) * 1e-6]
    for decision in range(2):
        edge = start + (decision + 1) * PERIOD
        levels.append(window_mean(time, vdiff, edge + QUIET_FROM, edge + QUIET_TO))
        currents.append(window_mean(time, state, edge + QUIET_FROM, edge + QUIET_TO) * 1e-6)

    steps = []
    for decision in range(2):
        moved = currents[decision + 1] - currents[decision]
        if abs(moved) < 0.5 * first / 2**decision:
            raise ValueError(f"decision {decision} left the input where it was")
        steps.append((levels[decision + 1] - levels[decision]) / moved)
    if min(steps) <= 0:
        raise ValueError("Vdiff moved against the input current in the first flip steps")
    if abs(steps[0] - steps[1]) > RT_AGREEMENT * max(steps):
        raise ValueError(f"the first two flip steps give {steps[0] / 1e3:.1f} and {steps[1] / 1e3:.1f} kOhm")
    transimpedance = 0.5 * (steps[0] + steps[1])
    return levels[0] / transimpedance, transimpedance


def codes_at(data, moment):
    """The two codes on the DAC inputs at moment, read against half the supply."""
    time, supply = wrdata.need(data, "time", "v(vdd)")
    threshold = 0.5 * float(np.interp(moment, time, supply))
    if threshold < 0.25:
        raise ValueError(f"no supply at {moment * 1e6:.1f} us")
    codes = []
    for side in ("p", "n"):
        code = 0
        for bit in range(6, -1, -1):
            (level,) = wrdata.need(data, f"v(code_{side}{bit})")
            code = 2 * code + int(np.interp(moment, time, level) > threshold)
        codes.append(code)
    return tuple(codes)


def searched_codes(data, moment):
    """Codes found by the offset search, which must be done by moment."""
    time, supply, done = wrdata.need(data, "time", "v(vdd)", "v(done)")
    if np.interp(moment, time, done) < 0.5 * np.interp(moment, time, supply):
        raise ValueError(f"the offset search was not done at {moment * 1e6:.1f} us")
    return codes_at(data, moment)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=3, action="append", required=True, metavar=("NAME", "DATA", "START"),
                        help="a wrdata file with time and v(flip_state), and the search's flip_start in s")
    parser.add_argument("--first", type=float, default=FIRST, help="flip_first, the first step in A")
    parser.add_argument("--search", nargs=2, metavar=("DATA", "TIME"),
                        help="a wrdata file of the offset search, and a time in s when it is done")
    parser.add_argument("--held", nargs="+", default=[], metavar="NAME",
                        help="runs that must hold the searched codes from their first decision to their end")
    parser.add_argument("--untrimmed", metavar="NAME",
                        help="offset before trim: this run's flip plus the codes times dac_unit from --search")
    parser.add_argument("--output", metavar="NAME",
                        help="output after the search, referred to the input, from this run's vdiff and v(done)")
    parser.add_argument("--worst", nargs="+", metavar="NAME",
                        help="figure name, then the runs of which it takes the largest magnitude")
    args = parser.parse_args(argv)

    figures = []
    try:
        flips = {}
        tables = {}
        for name, path, start in args.run:
            data = wrdata.read(path)
            time, state = wrdata.need(data, "time", "v(flip_state)")
            flips[name] = flip_current(time, state, float(start), args.first)
            tables[name] = (data, float(start))
            figures += [(f"{name}_na", abs(flips[name]) * 1e9), (f"{name}_signed_na", flips[name] * 1e9)]

        named = list(args.held)
        if args.untrimmed:
            named.append(args.untrimmed)
        if args.output:
            named.append(args.output)
        if args.worst:
            named += args.worst[1:]
        unknown = [name for name in named if name not in flips]
        if unknown:
            raise ValueError(f"no --run named {', '.join(unknown)}")
        if (args.held or args.untrimmed) and not args.search:
            raise ValueError("--held and --untrimmed need --search")

        if args.search:
            search = wrdata.read(args.search[0])
            moment = float(args.search[1])
            found = searched_codes(search, moment)
            figures += [("code_p", found[0]), ("code_n", found[1])]
            # codes settle for half a period before the first decision
            for name in args.held:
                data, start = tables[name]
                end = start + decisions_for(args.first) * PERIOD + 1e-6
                for when in (start + PERIOD / 2, end):
                    codes = codes_at(data, when)
                    if codes != found:
                        raise ValueError(f"run {name} holds codes {codes} at {when * 1e6:.1f} us, "
                                         f"not the searched {found}")

        if args.untrimmed:
            time, unit = wrdata.need(search, "time", "dac_unit")
            unit = float(np.interp(moment, time, unit))
            if not 1e-9 < unit < 100e-9:
                raise ValueError(f"a DAC unit of {unit * 1e9:.3g} nA is not a unit current")
            # Icalp acts as a positive input, Icaln as a negative one
            untrimmed = flips[args.untrimmed] + (found[0] - found[1]) * unit
            figures += [("dac_unit_na", unit * 1e9), ("untrimmed_na", abs(untrimmed) * 1e9),
                        ("untrimmed_signed_na", untrimmed * 1e9)]

        if args.output:
            data, start = tables[args.output]
            output, transimpedance = output_after_search(data, start, args.first)
            figures += [("output_after_search_na", abs(output) * 1e9),
                        ("output_after_search_signed_na", output * 1e9),
                        ("flip_step_kohm", transimpedance / 1e3)]

        if args.worst:
            name, *runs = args.worst
            if not runs:
                raise ValueError("--worst needs runs")
            figures.append((name, max(abs(flips[run]) for run in runs) * 1e9))
    except (wrdata.WrdataError, ValueError) as error:
        print(f"flip: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
