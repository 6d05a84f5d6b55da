"""Reading runs and drawing the datasheet's figures."""

import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import wrdata  # noqa: E402

import matplotlib  # noqa: E402
import matplotlib.ticker  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMIT_STYLE = {"color": "0.3", "linestyle": "--", "linewidth": 1}

# every run folder that make plots fills gets one of these
RECORD = "record.txt"


class InputError(Exception):
    pass


@dataclass
class Run:
    """Where a data file came from: corner, source, and the command and commit of its run."""

    path: Path
    corner: str
    source: str
    command: str
    commit: str
    conditions: str = ""

    def describe(self):
        where = f"{self.corner} ({self.conditions})" if self.conditions else self.corner
        return f"{self.path}: {self.source} at {where}, `{self.command}` at commit {self.commit}"


def read_record(start):
    """The record in start or up to three folders above it (signoff's OUT/spec/BENCH/CORNER)."""
    start = start.resolve()
    for folder in [start, *start.parents][:4]:
        record = folder / RECORD
        if record.is_file():
            break
    else:
        raise InputError(f"no {RECORD} in {start} or the three folders above, so the run that made it is unknown")
    fields = {}
    for line in record.read_text().splitlines():
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    missing = [key for key in ("command", "commit") if not fields.get(key)]
    if missing:
        raise InputError(f"{record} lacks {', '.join(missing)}")
    return fields


def simulation_run(path):
    """Corner and source of an ngspice data file from the signoff run folder it sits in."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    folder = path.parent
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise InputError(f"{folder} is not a signoff run folder (no run.sp or cells.spice)")

    # signoff names the folder after the corner and titles the deck "* run at ss, 1.08 V, -20 C, ..."
    title = deck.read_text().splitlines()[0]
    if not title.startswith("* run at "):
        raise InputError(f"{deck}: unexpected title line {title!r}")
    corner = folder.name
    conditions = title.removeprefix("* run at ")

    extracted = [
        line[2:].split(",")[0] for line in cells.read_text().splitlines() if line.endswith(", extracted by Magic")
    ]
    bench = folder.parent.name
    if extracted:
        source = f"{bench} bench, transistors with " + " and ".join(extracted) + " extracted"
    else:
        source = f"{bench} bench, transistors, schematics only"

    record = read_record(folder)
    return Run(path, corner, source, record["command"], record["commit"], conditions)


def model_run(path, corner):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    record = read_record(path.parent)
    return Run(path, corner, "model", record["command"], record["commit"])


def plain_ticks(axis):
    """Log-axis labels as plain numbers (20, 50, 100) in place of powers of ten."""
    axis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def read_wrdata(path, names, complex_names=()):
    try:
        data = wrdata.read(path, complex_names=complex_names)
    except wrdata.WrdataError as error:
        raise InputError(str(error)) from error
    try:
        return wrdata.need(data, *names)
    except wrdata.WrdataError as error:
        raise InputError(f"{path}: {error}") from error


def read_csv(path, header):
    """Columns of a CSV file whose first row is exactly header."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    if not rows:
        raise InputError(f"{path} is empty")
    if [name.strip() for name in rows[0]] != list(header):
        raise InputError(f"{path}: header {','.join(rows[0])!r}, expected {','.join(header)!r}")
    if len(rows) < 2:
        raise InputError(f"{path} holds no data rows")
    try:
        values = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise InputError(f"{path}: unparsed row ({error})") from error
    if values.ndim != 2 or values.shape[1] != len(header):
        raise InputError(f"{path}: a row does not have {len(header)} values")
    if not np.all(np.isfinite(values)):
        raise InputError(f"{path}: data holds nan or inf")
    return [values[:, column] for column in range(len(header))]


def corner_from_name(path, stem):
    """CORNER of a file named STEM_CORNER.csv."""
    name = Path(path).name
    if not (name.startswith(stem + "_") and name.endswith(".csv")):
        raise InputError(f"{path}: expected a name of the form {stem}_CORNER.csv")
    return name[len(stem) + 1 : -len(".csv")]


def figure(rows=1, height_ratios=None):
    """A 640 x 400 pixel figure."""
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
    if rows == 1:
        fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    else:
        fig, axes = plt.subplots(
            rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, gridspec_kw={"height_ratios": height_ratios}
        )
    return fig, axes


def caption(runs):
    """One line under the plot: sources and commits of its runs."""
    sources = sorted({run.source for run in runs})
    commits = sorted({run.commit for run in runs})
    return "; ".join(sources) + "; commit " + ", ".join(commits)


def save(fig, out, runs):
    fig.text(0.01, 0.01, caption(runs), fontsize=7, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
    plt.close(fig)
    print(f"{out}:")
    for run in runs:
        print(f"  {run.describe()}")


def order_by_corner(runs):
    known = [run for run in runs if run.corner in CORNERS]
    others = [run for run in runs if run.corner not in CORNERS]
    return sorted(known, key=lambda run: CORNERS.index(run.corner)) + others


def unique_corners(runs):
    corners = [run.corner for run in runs]
    repeated = sorted({corner for corner in corners if corners.count(corner) > 1})
    if repeated:
        raise InputError("more than one input at " + ", ".join(repeated))


def run_main(body, argv, name):
    """Run a script's body, turning an input error into a message and exit status 1."""
    try:
        body(argv)
    except InputError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
