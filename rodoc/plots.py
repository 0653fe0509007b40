"""Datasheet plots from a whole sign-off run: python3 -m rodoc.plots [RUN] [OUT].

RUN is the run's spec folder (build/signoff/rodoc/spec); the PNGs go to OUT (doc/).
"""

import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from rodoc import figures, lopath, qsearch  # noqa: E402
from rodoc.phase import read_wrdata  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]


class PlotError(Exception):
    pass


def values(run):
    """Row figures of the run: {(row, corner): value}."""
    path = run / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    table = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            table[(entry["row"], entry["where"])] = float(entry["value"])
    return table


def printed(log, name):
    """A 'name = number' line of a bench's log."""
    match = re.search(rf"^{re.escape(name)} = (\S+)$", log.read_text(errors="replace"), re.M)
    if not match:
        raise PlotError(f"{log}: no line '{name} = number'")
    return float(match.group(1))


def search_spacing(run, corner):
    """Gap errors at mid-scale before the search and at the searched codes after it."""
    path = run / "calibrated" / corner / "search.txt"
    waves = read_wrdata(path)
    schedule = qsearch.Schedule()
    before = figures.octet_spacing(lopath.line_phases(waves, (schedule.readings[0].start, schedule.readings[0].end)))
    after = figures.octet_spacing(lopath.line_phases(waves, schedule.holds[qsearch.HOLD_OFFSETS.index(0)]))
    return np.array(before.gap_errors_deg), np.array(after.gap_errors_deg)


def trim_gaps(run, corner):
    """Each adder's 0-to-45 gap at the thirteen codes, as the trim_range bench steps them."""
    waves = read_wrdata(run / "trim_range" / corner / "trim_range.txt")
    return lopath.trim_gaps(waves, lopath.trim_plan())


def plot_spacing(run, out):
    fig, axes = plt.subplots(1, 4, figsize=(10, 2.8), sharey=True)
    gaps = np.arange(8)
    for axis, corner in zip(axes, CORNERS):
        before, after = search_spacing(run, corner)
        axis.bar(gaps - 0.2, before, 0.4, label="mid-scale codes")
        axis.bar(gaps + 0.2, after, 0.4, label="searched codes")
        axis.axhline(2, color="grey", lw=0.8, ls="--")
        axis.axhline(-2, color="grey", lw=0.8, ls="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xticks(gaps)
        axis.set_xlabel("gap")
    axes[0].set_ylabel("spacing error (deg)")
    axes[0].legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out / "spacing_search.png", dpi=90)
    plt.close(fig)


def plot_trim(run, out):
    fig, axis = plt.subplots(figsize=(5, 3.2))
    codes = np.arange(13)
    for corner in CORNERS:
        gaps = trim_gaps(run, corner)
        axis.plot(codes, gaps.mean(axis=1), marker=".", label=corner)
    axis.axhline(45, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("calibration code")
    axis.set_ylabel("0-to-45 gap (deg), mean of 4 adders")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "phase_code.png", dpi=90)
    plt.close(fig)


def plot_gain(run, out):
    table = values(run)
    fig, axis = plt.subplots(figsize=(5, 3.2))
    positions = np.arange(len(CORNERS))
    series = [("function", "mid-scale codes (chain)"), ("conversion_gain", "searched codes (calibrated)")]
    model = []
    for corner in CORNERS:
        log = run / "model" / corner / "command.log"
        model.append(printed(log, "model_cg_db"))
    for index, (row, label) in enumerate(series):
        heights = [table.get((row, corner), np.nan) for corner in CORNERS]
        axis.bar(positions + (index - 1) * 0.27, heights, 0.27, label=label)
    axis.bar(positions + 0.27, model, 0.27, label="model")
    axis.axhline(-7, color="grey", lw=0.8, ls="--")
    axis.set_xticks(positions)
    axis.set_xticklabels(CORNERS)
    axis.set_ylabel("conversion gain (dB)")
    axis.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "gain_corners.png", dpi=90)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/rodoc/spec", type=pathlib.Path)
    parser.add_argument("out", nargs="?", default="doc", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        plot_spacing(args.run, args.out)
        plot_trim(args.run, args.out)
        plot_gain(args.run, args.out)
    except (PlotError, OSError, figures.FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
