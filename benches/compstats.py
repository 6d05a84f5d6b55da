#!/usr/bin/env python3
"""Mean and sigma of the comparator's offset over the comp bench's mismatch samples, one line a corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ("offset_mv", "kick_mv", "settle_us")
FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


def read_figures(path):
    """The figures of one sample's post.log; each must appear exactly once."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            raise ValueError(f"{path}: unparsed line {line!r}")
        if name in values:
            raise ValueError(f"{path}: {name} given twice")
        values[name] = float(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def corner_samples(folder, corner, samples):
    """Each sample's figures under folder (the bench's folder of a signoff run), for samples 1 to samples."""
    found = {}
    for child in Path(folder).iterdir():
        match = FOLDER.match(child.name)
        if match and match.group("corner") == corner:
            found[int(match.group("sample"))] = child
    expected = set(range(1, samples + 1))
    extra = sorted(set(found) - expected)
    if extra:
        raise ValueError(f"{folder}: {corner} has samples beyond {samples}: {extra[:10]}")
    rows, failed = [], []
    for sample in sorted(expected):
        log = found.get(sample, Path(folder) / f"{corner}_sample_{sample}") / "post.log"
        if log.is_file():
            rows.append(read_figures(log))
        else:
            failed.append(sample)
    return rows, failed


def summary(corner, rows, failed):
    if len(rows) < 2:
        raise ValueError(f"{corner}: {len(rows)} samples gave figures")
    offset = np.array([row["offset_mv"] for row in rows])
    return {
        "corner": corner,
        "samples": len(rows),
        "failed": ",".join(str(sample) for sample in failed) or "none",
        "mean_mv": float(np.mean(offset)),
        "sigma_mv": float(np.std(offset, ddof=1)),
        "worst_abs_mv": float(np.max(np.abs(offset))),
        "kick_max_mv": max(row["kick_mv"] for row in rows),
        "settle_max_us": max(row["settle_us"] for row in rows),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the folder being spec/comp of a signoff run")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)

    lines = []
    complete = True
    try:
        if args.samples < 2:
            raise ValueError("a sigma needs two samples or more")
        for run in args.runs:
            corner, separator, folder = run.partition("=")
            if not separator or not corner:
                raise ValueError(f"{run!r} is not CORNER=FOLDER")
            rows, failed = corner_samples(folder, corner, args.samples)
            complete = complete and not failed
            result = summary(corner, rows, failed)
            lines.append(" ".join(f"{key}={value:.4f}" if isinstance(value, float) else f"{key}={value}"
                                  for key, value in result.items()))
    except (OSError, ValueError) as error:
        print(f"compstats: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    # A run without figures is a failed run: the summary of the rest is printed, and the record fails.
    if not complete:
        print("compstats: some samples gave no figures (failed=...)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
