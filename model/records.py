#!/usr/bin/env python3
"""Records from the model on the model bench's parameters: trim coverage, field sweep, offset drift."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cromag_model  # noqa: E402
from cromag_model import ParameterError  # noqa: E402

TRIMMED_LIMIT = 30e-9
DRIFT_LIMIT = 40e-9
SWEEP_SPAN = 2e-6
SWEEP_POINTS = 801

# The channel bench's geometric sensor offset, so that the sweep needs the search.
SWEEP_SENSOR_OFFSET = 0.4e-6

# contributors of the mismatch run, and how many instances make one die's error
CONTRIBUTORS = ("sensor", "cancellation", "load", "dac_unit", "comparator")


def need_mismatch(channel, path):
    if channel.mismatch is None:
        raise ParameterError(f"{path} holds no mismatch run; run the model bench with mismatch_instances")


def worst_magnitude(*arrays):
    """Per die, the largest magnitude over the arrays; a die that never flips counts as infinite."""
    stacked = np.vstack([np.asarray(array, dtype=float) for array in arrays])
    return np.max(np.abs(np.nan_to_num(stacked, nan=np.inf)), axis=0)


def trim(channel, dies, rng):
    """Codes after the search with decision noise, and the flip current at those codes."""
    code_p, code_n = channel.search(dies, rng, channel.decision_noise())
    return code_p, code_n, channel.flip_current(code_p, code_n, dies)


def coverage(channel, count, seed):
    rng = np.random.default_rng(seed)
    dies = channel.draw_dies(count, rng)
    untrimmed = channel.flip_current(np.zeros(count, dtype=int), np.zeros(count, dtype=int), dies)
    code_p, code_n, trimmed = trim(channel, dies, rng)
    found = np.isfinite(trimmed)
    if not np.any(found):
        raise ParameterError("no die's comparator flips after the search")
    worst = worst_magnitude(trimmed)
    within = worst <= TRIMMED_LIMIT
    magnitude = worst[found]
    summary = {
        "dies": count,
        "seed": seed,
        "trimmed_within_30na_pct": 100 * float(np.mean(within)),
        "no_flip_dies": int(np.sum(~found)),
        "trimmed_mean_na": float(np.mean(trimmed[found]) * 1e9),
        "trimmed_sigma_na": float(np.std(trimmed[found]) * 1e9),
        "trimmed_abs_p99_na": float(np.percentile(magnitude, 99) * 1e9),
        "trimmed_abs_p99_9_na": float(np.percentile(magnitude, 99.9) * 1e9),
        "trimmed_worst_na": float(np.max(magnitude) * 1e9),
        "untrimmed_sigma_na": float(np.nanstd(untrimmed) * 1e9),
        "untrimmed_worst_na": float(np.nanmax(np.abs(untrimmed)) * 1e9),
        "code_p_max": int(np.max(code_p)),
        "code_n_max": int(np.max(code_n)),
        "full_code_dies": int(np.sum((code_p == cromag_model.FULL_CODE) | (code_n == cromag_model.FULL_CODE))),
        "decision_noise_uv": channel.decision_noise() * 1e6,
    }
    return trimmed, summary


def linear_range(channel, dies, iin):
    """Transfer over iin with the trimmed codes, and where its slope stays within 1% of the slope at the null."""
    code_p, code_n = channel.search(dies)
    vdiff = np.array([channel.vdiff(value, code_p, code_n, dies)[0] for value in iin])
    slope = np.gradient(vdiff, iin)
    null = channel.flip_current(code_p, code_n, dies)[0]
    index = int(np.argmin(np.abs(iin - null)))
    linear = np.abs(slope - slope[index]) <= 0.01 * abs(slope[index])
    low = high = index
    while low > 0 and linear[low - 1]:
        low -= 1
    while high < len(iin) - 1 and linear[high + 1]:
        high += 1
    return vdiff, (code_p[0], code_n[0]), null, low, high


def sweep(channel):
    """The long field sweep of a die with the channel bench's sensor offset, after its search."""
    iin = np.linspace(-SWEEP_SPAN, SWEEP_SPAN, SWEEP_POINTS)
    vdiff, codes, null, low, high = linear_range(channel, channel.nominal_dies(1, SWEEP_SENSOR_OFFSET), iin)
    fit = np.polyfit(iin[low:high + 1], vdiff[low:high + 1], 1)
    error = vdiff[low:high + 1] - np.polyval(fit, iin[low:high + 1])
    span = vdiff[high] - vdiff[low]
    _, _, _, plain_low, plain_high = linear_range(channel, channel.nominal_dies(1), iin)
    summary = {
        "sensor_offset_ua": SWEEP_SENSOR_OFFSET * 1e6,
        "code_p": int(codes[0]),
        "code_n": int(codes[1]),
        "slope_kohm": fit[0] / 1e3,
        "linear_from_ua": iin[low] * 1e6,
        "linear_to_ua": iin[high] * 1e6,
        "nonlinearity_pct": float(np.max(np.abs(error)) / abs(span) * 100) if span else float("nan"),
        "clip_low_mv": vdiff[0] * 1e3,
        "clip_high_mv": vdiff[-1] * 1e3,
        "null_na": null * 1e9,
        "no_offset_linear_from_ua": iin[plain_low] * 1e6,
        "no_offset_linear_to_ua": iin[plain_high] * 1e6,
    }
    return iin, vdiff, summary


def tracking(reference, other):
    """Slope and residual sigma of each contributor's instances at another temperature."""
    result = {}
    for name in CONTRIBUTORS:
        first = np.asarray(reference[name], dtype=float)
        second = np.asarray(other[name], dtype=float)
        if len(first) != len(second) or len(first) < 10:
            raise ParameterError(f"the {name} instances of the two runs do not pair up")
        slope = float(np.dot(first, second) / np.dot(first, first))
        residual = float(np.std(second - slope * first, ddof=1))
        result[name] = (slope, residual)
    return result


def follow(errors, track, rng):
    """The same dies' mismatch errors at another temperature."""
    units = np.sqrt(cromag_model.CANCELLATION_UNITS)
    bit_units = np.sqrt(2.0 ** np.arange(cromag_model.CODE_BITS))

    def moved(value, name, scale=1.0):
        slope, residual = track[name]
        return slope * value + rng.normal(0.0, 1.0, np.shape(value)) * residual * scale

    return {
        "sensor": moved(errors["sensor"], "sensor"),
        "ibp": moved(errors["ibp"], "cancellation", units),
        "ibn": moved(errors["ibn"], "cancellation", units),
        "load_p": moved(errors["load_p"], "load"),
        "load_n": moved(errors["load_n"], "load"),
        "dac_p": moved(errors["dac_p"], "dac_unit", 1 / bit_units),
        "dac_n": moved(errors["dac_n"], "dac_unit", 1 / bit_units),
        "comparator": moved(errors["comparator"], "comparator"),
    }


def drift(trim_channel, trim_instances, others, count, seed):
    """Flip currents at each other temperature with the codes of a trim at the first."""
    rng = np.random.default_rng(seed)
    errors = trim_channel.draw_errors(count, rng)
    dies = trim_channel.dies(errors)
    code_p, code_n, trimmed = trim(trim_channel, dies, rng)
    results = {}
    flips_at = [trimmed]
    for name, (channel, instances) in others.items():
        track = tracking(trim_instances, instances)
        moved = follow(errors, track, rng)
        flips = channel.flip_current(code_p, code_n, channel.dies(moved))
        change = flips - trimmed
        finite = np.isfinite(flips)
        results[name] = {
            "flip_sigma_na": float(np.nanstd(flips) * 1e9),
            "flip_worst_na": float(np.nanmax(np.abs(flips)) * 1e9),
            "change_mean_na": float(np.nanmean(change) * 1e9),
            "change_sigma_na": float(np.nanstd(change) * 1e9),
            "no_flip_dies": int(np.sum(~finite)),
            "tracking_slopes": {contributor: slope for contributor, (slope, _) in track.items()},
        }
        flips_at.append(flips)
    worst = worst_magnitude(*flips_at)
    summary = {
        "dies": count,
        "seed": seed,
        "trimmed_sigma_na": float(np.nanstd(trimmed) * 1e9),
        "within_40na_pct": 100 * float(np.mean(worst <= DRIFT_LIMIT)),
        "worst_na": float(np.max(worst) * 1e9),
        "temperatures": results,
    }
    return summary


def instances_of(path):
    with open(path) as handle:
        data = json.load(handle)
    values = data.get("mismatch_instances")
    if not values or any(name not in values for name in CONTRIBUTORS):
        raise ParameterError(f"{path} holds no mismatch instances")
    return values


def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (float, np.floating)):
        return float(f"{value:.4g}")
    return value


def write_summary(path, summary):
    summary = rounded(summary)
    Path(path).write_text(json.dumps(summary, indent=1) + "\n")
    for key, value in summary.items():
        print(f"{key} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="record", required=True)
    one = commands.add_parser("coverage", help="trim coverage over model dies")
    one.add_argument("params")
    one.add_argument("out", help="CSV of trimmed_na, one row a die")
    one.add_argument("--dies", type=int, default=10000)
    one.add_argument("--seed", type=int, default=1)
    one = commands.add_parser("sweep", help="long field sweep with the trimmed codes")
    one.add_argument("params")
    one.add_argument("out", help="CSV of iin_ua, vdiff_mv")
    one = commands.add_parser("drift", help="offset at other temperatures after a trim at the first")
    one.add_argument("trim_params")
    one.add_argument("other_params", nargs="+")
    one.add_argument("--out", required=True, help="summary JSON")
    one.add_argument("--dies", type=int, default=10000)
    one.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        if args.record == "coverage":
            channel = cromag_model.load(args.params)
            need_mismatch(channel, args.params)
            trimmed, summary = coverage(channel, args.dies, args.seed)
            with open(args.out, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["trimmed_na"])
                writer.writerows([[f"{value * 1e9:.4f}"] for value in trimmed])
            write_summary(Path(args.out).with_suffix(".json"), summary)
        elif args.record == "sweep":
            channel = cromag_model.load(args.params)
            iin, vdiff, summary = sweep(channel)
            with open(args.out, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["iin_ua", "vdiff_mv"])
                writer.writerows([[f"{i * 1e6:.4f}", f"{v * 1e3:.4f}"] for i, v in zip(iin, vdiff)])
            write_summary(Path(args.out).with_suffix(".json"), summary)
        else:
            trim_channel = cromag_model.load(args.trim_params)
            need_mismatch(trim_channel, args.trim_params)
            others = {}
            for path in args.other_params:
                channel = cromag_model.load(path)
                need_mismatch(channel, path)
                others[f"{channel.info.get('temp', path)} C"] = (channel, instances_of(path))
            summary = drift(trim_channel, instances_of(args.trim_params), others, args.dies, args.seed)
            write_summary(args.out, summary)
    except (ParameterError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
