#!/usr/bin/env python3
"""Input-referred rms noise over a band, from ngspice's inoise_spectrum."""

import argparse
import sys

import numpy as np

import wrdata


def band_rms(frequency, density, low, high):
    """rms of a density (unit per root Hz) from low to high.

    The power is integrated over ln f, which is exact for flicker noise between
    points and keeps dense logarithmic sweeps accurate.
    """
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ValueError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies do not rise")
    keep = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    f = frequency[keep]
    power = density[keep] ** 2 * f
    return float(np.sqrt(np.trapezoid(power, np.log(f))))


def device_parts(path):
    """Return (total, {device: rms}) from a print of ngspice's noise2 plot.

    ngspice prints each device's integrated input noise and then its parts,
    named as the device with an underscore and the part's name, and some part
    names hold spaces or repeat. Only the devices are kept.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    values = {}
    for line in lines:
        name, sign, value = line.partition(" = ")
        if not sign or not name.startswith("inoise_total"):
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise ValueError(f"{path}: unparsed line {line!r}") from error
    if "inoise_total" not in values:
        raise ValueError(f"{path} holds no inoise_total")
    total = values.pop("inoise_total")
    names = {name[len("inoise_total_"):] for name in values}
    devices = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in names for index in cuts):
            continue
        devices[name] = values["inoise_total_" + name]
    if not devices:
        raise ValueError(f"{path} holds no device parts")
    summed = float(np.sqrt(sum(value**2 for value in devices.values())))
    if abs(summed - total) > 0.01 * total:
        raise ValueError(f"the device parts add up to {summed:.4g} A, not to the total {total:.4g} A")
    return total, devices


def group_of(device):
    """The first two instance levels of a device's path: xdut.xcore, xsensor.xhalf1.

    Devices inside subcircuits carry a type letter in front (n.xdut.xcore.x36.nsg13_lv_pmos).
    """
    path = device.split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:-1]
    return ".".join(path[:2])


def groups(devices):
    power = {}
    for device, value in devices.items():
        power[group_of(device)] = power.get(group_of(device), 0.0) + value**2
    return {name: float(np.sqrt(value)) for name, value in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file: frequency and inoise_spectrum in A per root Hz")
    parser.add_argument("--low", type=float, default=1.0)
    parser.add_argument("--high", type=float, default=1e3)
    parser.add_argument("--parts", help="print of the noise2 plot with each device's part over the same band")
    args = parser.parse_args(argv)

    try:
        data = wrdata.read(args.data)
        frequency, density = wrdata.need(data, "frequency", "inoise_spectrum")
        rms = band_rms(frequency, density, args.low, args.high)
        if args.parts:
            total, devices = device_parts(args.parts)
            if abs(total - rms) > 0.02 * rms:
                raise ValueError(f"the parts' total of {total * 1e9:.4f} nA is not the band's {rms * 1e9:.4f} nA")
    except (wrdata.WrdataError, ValueError) as error:
        print(f"noisemeas: {error}", file=sys.stderr)
        return 1

    if args.parts:
        rest = 1.0
        for name, value in sorted(groups(devices).items(), key=lambda item: -item[1]):
            share = (value / total) ** 2
            if share < 1e-3:
                print(f"the other parts: {100 * max(rest, 0.0):.2f}% of the power")
                break
            print(f"part {name}: {value * 1e9:.4f} nA rms, {100 * share:.1f}% of the power")
            rest -= share
        for name, value in sorted(devices.items(), key=lambda item: -item[1])[:10]:
            print(f"device {name}: {value * 1e9:.4f} nA rms")
    print(f"in_rms_na = {rms * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
