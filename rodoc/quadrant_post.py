"""Calibration range of the drawn quadrant from its block bench's waveforms.

python3 -m rodoc.quadrant_post [FOLDER] reads quadrant.txt, written by
benches/quadrant.sp, and prints 'name = number' lines.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from rodoc import figures
from rodoc.phase import MeasurementError, measure_tones, read_wrdata

LO_HZ = 20e9
MID = 6
# code k is held from 3.25 + 0.25*k ns for two LO periods; the bench's PWL sources
# step at the end of each window
FIRST_WINDOW = 3.25e-9
PITCH = 0.25e-9
WINDOW = 0.1e-9


class PostError(Exception):
    pass


def windows(codes=13):
    return [(FIRST_WINDOW + k * PITCH, FIRST_WINDOW + k * PITCH + WINDOW) for k in range(codes)]


def trim_figures(gaps):
    """Range below and above mid-scale, largest and smallest step, from the 0-to-45 gap at codes 0 to 12."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.shape != (2 * MID + 1,):
        raise PostError(f"need {2 * MID + 1} gaps, got {gaps.shape}")
    # a step that shrinks the spacing is printed, not refused: the range row judges it
    steps = np.diff(gaps)
    below = gaps[MID] - gaps[0]
    above = gaps[-1] - gaps[MID]
    return below, above, float(steps.max()), float(steps.min())


def gaps_of(waves, first, second):
    gaps = []
    for window in windows():
        tones = measure_tones(waves, [first, second], {"lo": LO_HZ}, window)
        gaps.append(figures.wrap_deg(tones[first]["lo"].phase_deg - tones[second]["lo"].phase_deg))
    return np.array(gaps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        waves = read_wrdata(pathlib.Path(args.folder) / "quadrant.txt")
        gaps = gaps_of(waves, "v(lo0)", "v(lo1)")
        below, above, step, smallest = trim_figures(gaps)
        adder = gaps_of(waves, "v(a0p)", "v(a1p)")
    except (MeasurementError, PostError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code, gap in enumerate(gaps):
        print(f"gap{code}_deg = {gap:.4f}")
    print(f"adder_gap_mid_deg = {adder[MID]:.4f}")
    print(f"range_low_deg = {below:.4f}")
    print(f"range_high_deg = {above:.4f}")
    print(f"range_deg = {min(below, above):.4f}")
    print(f"step_max_deg = {step:.4f}")
    print(f"step_min_deg = {smallest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
