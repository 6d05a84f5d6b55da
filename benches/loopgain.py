#!/usr/bin/env python3
"""Loop gain and phase margin from the two AC runs of a Tian probe.

The probe is a voltage source from x to y in the broken loop (run 1, 1 V) and
a current source into x (run 2, 1 A). With V = v(x) and I = i(vprobe) from each
run, the loop gain is

    T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2))
"""

import argparse
import sys

import numpy as np

import wrdata


def tian(v1, i1, v2, i2):
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, gain):
    """Return (unity-gain frequency, phase margin in degrees).

    The phase is unwrapped from the lowest frequency, taken in (-360, 0], so a
    loop whose gain is negative at low frequency (positive feedback) shows a
    margin of zero or less.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("loop gain does not cross one inside the sweep")
    index = below[0]

    phase = np.unwrap(np.angle(gain))
    start = np.degrees(phase[0])
    shift = -360.0 * np.ceil(start / 360.0) if start > 0 else 0.0
    phase_deg = np.degrees(phase) + shift

    log_f = np.log10(frequency[index - 1 : index + 1])
    log_m = np.log10(magnitude[index - 1 : index + 1])
    crossing = np.interp(0.0, log_m[::-1], log_f[::-1])
    phase_at = np.interp(crossing, log_f, phase_deg[index - 1 : index + 1])
    return 10**crossing, 180.0 + phase_at


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="wrdata file: frequency, vx1, ix1, vx2, ix2 (complex)")
    args = parser.parse_args(argv)

    names = ("vx1", "ix1", "vx2", "ix2")
    try:
        data = wrdata.read(args.data, complex_names=names)
        frequency, v1, i1, v2, i2 = wrdata.need(data, "frequency", *names)
        crossing, margin = phase_margin(frequency.real, tian(v1, i1, v2, i2))
    except (wrdata.WrdataError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_khz = {crossing / 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
