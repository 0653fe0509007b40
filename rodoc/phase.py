"""Amplitude and phase of tones in ngspice transient data (wrdata output)."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WHOLE_PERIOD_TOLERANCE = 1e-6
MIN_POINTS_PER_PERIOD = 10
POINTS_PER_PERIOD = 32


class MeasurementError(Exception):
    """Base class of every error raised while measuring."""


class WaveformFileError(MeasurementError):
    """The data file is missing, malformed or does not cover the window."""

    def __init__(self, path, message, line=None):
        self.path = Path(path)
        self.line = line
        where = f"{self.path}" if line is None else f"{self.path}, line {line}"
        super().__init__(f"{where}: {message}")


class SignalError(MeasurementError):
    """A requested signal is not in the file."""


class WindowError(MeasurementError):
    """The window is empty or does not hold whole periods of a tone."""


class ToneError(MeasurementError):
    """A tone cannot be measured from the data given."""


@dataclass(frozen=True)
class Tone:
    amplitude: float
    phase_deg: float

    @property
    def phasor(self):
        return self.amplitude * np.exp(1j * math.radians(self.phase_deg))


@dataclass
class Waveforms:
    path: Path
    names: tuple
    time: np.ndarray
    values: np.ndarray
    lines: np.ndarray

    @property
    def scale(self):
        return self.time

    def column(self, name):
        key = name.lower()
        for index, known in enumerate(self.names):
            if known.lower() == key:
                return self.values[:, index]
        known = ", ".join(self.names[:12]) + (", ..." if len(self.names) > 12 else "")
        raise SignalError(f"{self.path}: no signal {name!r} in the header (line 1 names {known})")


def wrap_deg(angle):
    """Wrap degrees into (-180, 180]."""
    wrapped = 180.0 - (180.0 - np.asarray(angle, dtype=float)) % 360.0 + 0.0
    return float(wrapped) if np.ndim(wrapped) == 0 else wrapped


# Reading

def read_wrdata(path, scale="time", min_rows=4):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    The first column must be the scale (time for transient data); other
    analyses (v-sweep, frequency) can be read with their own scale name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformFileError(path, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformFileError(path, f"cannot be read ({error})") from None

    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise WaveformFileError(path, "empty file or blank first line, expected a header of vector names", 1)

    header = lines[0].split()
    if _is_number(header[0]):
        raise WaveformFileError(path, "no header line of vector names (write it with 'set wr_vecnames')", 1)
    if header[0].lower() != scale:
        raise WaveformFileError(path, f"first column is {header[0]!r}, expected {scale!r}", 1)
    lowered = [name.lower() for name in header]
    # 'wrdata FILE all' repeats the scale among the vectors; such a column is checked and dropped below
    repeated = [i for i, name in enumerate(lowered) if i > 0 and name == scale]
    if len(repeated) == 1 and len(lowered) > 2:
        lowered = [name for i, name in enumerate(lowered) if i not in repeated]
    else:
        repeated = []
    if scale in lowered[1:]:
        raise WaveformFileError(path, f"several {scale} columns (write it with 'set wr_singlescale')", 1)
    if len(set(lowered)) != len(lowered):
        raise WaveformFileError(path, "a vector name appears twice in the header (complex vectors take two columns)", 1)
    if len(header) < 2:
        raise WaveformFileError(path, "header names no vector after time", 1)

    # Data rows
    width = len(header)
    rows = []
    numbers = []
    last = len(lines)
    while last > 1 and not lines[last - 1].strip():
        last -= 1
    for number in range(2, last + 1):
        fields = lines[number - 1].split()
        if not fields:
            raise WaveformFileError(path, "blank line inside the data", number)
        if len(fields) != width:
            raise WaveformFileError(
                path, f"{len(fields)} values where the header names {width} (garbled or truncated line)", number
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise WaveformFileError(path, f"non-numeric value {bad!r}", number) from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformFileError(path, "value is not finite", number)
        rows.append(row)
        numbers.append(number)

    if len(rows) < max(min_rows, 1):
        raise WaveformFileError(path, f"only {len(rows)} data rows, at least {max(min_rows, 1)} are needed", last)
    data = np.array(rows)
    if repeated:
        (extra,) = repeated
        if not np.array_equal(data[:, 0], data[:, extra]):
            raise WaveformFileError(path, f"column {extra + 1} is named {scale} but differs from the first", 1)
        data = np.delete(data, extra, axis=1)
        header = [name for i, name in enumerate(header) if i != extra]
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0)) + 1
        raise WaveformFileError(path, f"{scale} goes backwards", numbers[bad])

    return Waveforms(path, tuple(header[1:]), data[:, 0], data[:, 1:], np.array(numbers))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Resampling

def resample(time, values, grid):
    """Cubic Lagrange interpolation of non-uniform samples onto the given times.

    Points closer than 1e-3 of the median step are dropped first, because a
    cubic through two nearly coincident samples amplifies the print rounding.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    flat = values.ndim == 1
    if flat:
        values = values[:, None]

    steps = np.diff(time)
    floor = 1e-3 * np.median(steps[steps > 0])
    keep = np.ones(len(time), dtype=bool)
    anchor = time[0]
    for index in np.flatnonzero(steps < floor) + 1:
        if keep[index - 1]:
            anchor = time[index - 1]
        keep[index] = time[index] - anchor >= floor
    time = time[keep]
    values = values[keep]
    if len(time) < 4:
        raise ToneError("fewer than 4 distinct time points")

    start = np.searchsorted(time, grid, side="right") - 2
    start = np.clip(start, 0, len(time) - 4)
    nodes = time[start[:, None] + np.arange(4)]
    result = np.zeros((len(grid), values.shape[1]))
    for k in range(4):
        weight = np.ones(len(grid))
        for m in range(4):
            if m != k:
                weight *= (grid - nodes[:, m]) / (nodes[:, k] - nodes[:, m])
        result += weight[:, None] * values[start + k]
    return result[:, 0] if flat else result


# Tone extraction

def check_whole(frequency, t0, t1, label="tone"):
    """Number of periods in the window, or WindowError if it is not whole."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ToneError(f"{label} frequency {frequency!r} Hz must be positive and finite")
    if not t1 > t0:
        raise WindowError(f"window [{t0:.9g}, {t1:.9g}] s is empty")
    span = t1 - t0
    periods = frequency * span
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > WHOLE_PERIOD_TOLERANCE * periods:
        raise WindowError(
            f"window [{t0:.9g}, {t1:.9g}] s holds {periods:.9g} periods of {label} at {frequency:.9g} Hz,"
            f" not a whole number (a window of {whole / frequency if whole else 1 / frequency:.9g} s would be)"
        )
    return whole


def tones_from_samples(time, values, frequencies, t0, t1, source="data"):
    """Phasors of each frequency (rows) for each column of values over [t0, t1).

    Returns an array of complex amplitudes A*exp(j*phi) for A*cos(2*pi*f*t + phi)
    with t the absolute simulation time.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    frequencies = [float(f) for f in frequencies]
    for frequency in frequencies:
        check_whole(frequency, t0, t1)

    span = t1 - t0
    slack = 1e-9 * span
    if time[0] > t0 + slack or time[-1] < t1 - slack:
        raise WindowError(f"{source}: data cover [{time[0]:.9g}, {time[-1]:.9g}] s, not the window [{t0:.9g}, {t1:.9g}] s")

    # Resolution of the data inside the window
    steps = np.diff(time)
    overlapping = (time[1:] > t0) & (time[:-1] < t1)
    largest = float(np.max(steps[overlapping]))
    top = max(frequencies)
    if largest * top * MIN_POINTS_PER_PERIOD > 1:
        raise ToneError(
            f"{source}: largest time step {largest:.3g} s in the window is too coarse for {top:.6g} Hz"
            f" (at most {1 / (top * MIN_POINTS_PER_PERIOD):.3g} s is needed)"
        )

    typical = float(np.median(steps[overlapping]))
    count = max(int(math.ceil(span / typical)), int(math.ceil(span * top * POINTS_PER_PERIOD)))
    grid = t0 + span * np.arange(count) / count
    sampled = resample(time, values, grid)
    if not np.all(np.isfinite(sampled)):
        raise ToneError(f"{source}: resampling gave non-finite values")

    phasors = np.empty((len(frequencies), values.shape[1]), dtype=complex)
    indices = np.arange(count)
    for row, frequency in enumerate(frequencies):
        # Keep only the fraction of a turn to hold precision at late times.
        turns = (frequency * t0) % 1.0 + (frequency * span / count * indices) % 1.0
        kernel = np.exp(-2j * np.pi * turns)
        phasors[row] = 2.0 / count * (kernel @ sampled)
    return phasors


def measure_tones(source, signals, tones, window):
    """Amplitude (peak) and phase of each tone of each signal over a window.

    source: a wrdata file path or Waveforms; signals: vector names as in the
    header (case-insensitive); tones: {name: frequency in Hz}; window: (t0, t1)
    in seconds.  Returns {signal: {tone: Tone}}, phase of A*cos(2*pi*f*t + phi)
    in degrees within (-180, 180].
    """
    waveforms = source if isinstance(source, Waveforms) else read_wrdata(source)
    signals = list(signals)
    tones = dict(tones)
    if not signals:
        raise SignalError("no signal requested")
    if not tones:
        raise ToneError("no tone requested")
    t0, t1 = (float(t) for t in window)

    for name, frequency in tones.items():
        check_whole(float(frequency), t0, t1, label=f"tone {name!r}")
    columns = np.column_stack([waveforms.column(name) for name in signals])

    slack = 1e-9 * (t1 - t0)
    if waveforms.time[-1] < t1 - slack:
        raise WaveformFileError(
            waveforms.path,
            f"data end at {waveforms.time[-1]:.9g} s, before the window end {t1:.9g} s (truncated run or file)",
            int(waveforms.lines[-1]),
        )
    if waveforms.time[0] > t0 + slack:
        raise WaveformFileError(
            waveforms.path, f"data start at {waveforms.time[0]:.9g} s, after the window start {t0:.9g} s", 2
        )

    phasors = tones_from_samples(
        waveforms.time, columns, list(tones.values()), t0, t1, source=str(waveforms.path)
    )
    result = {}
    for column, signal in enumerate(signals):
        result[signal] = {}
        for row, name in enumerate(tones):
            phasor = phasors[row, column]
            amplitude = float(abs(phasor))
            if not amplitude > 0:
                raise ToneError(f"{waveforms.path}: {signal} has no {name} tone, its phase is undefined")
            result[signal][name] = Tone(amplitude, wrap_deg(math.degrees(np.angle(phasor))))
    return result


# Command line

def _tone_option(text):
    name, separator, value = text.partition("=")
    try:
        frequency = float(value)
    except ValueError:
        frequency = float("nan")
    if not separator or not name or not frequency > 0:
        raise argparse.ArgumentTypeError(f"expected NAME=FREQUENCY in Hz, got {text!r}")
    return name, frequency


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rodoc.phase",
        description="Print amplitude (peak) and phase (degrees of A*cos(2*pi*f*t + phi)) of tones in wrdata output.",
    )
    parser.add_argument("file", type=Path)
    parser.add_argument("--window", nargs=2, type=float, required=True, metavar=("T0", "T1"))
    parser.add_argument("--tone", type=_tone_option, action="append", required=True, metavar="NAME=HZ")
    parser.add_argument("--signal", nargs="+", action="extend", required=True, metavar="VECTOR")
    options = parser.parse_args(argv)

    names = [name for name, _ in options.tone]
    if len(set(names)) != len(names):
        parser.error("a tone name is given twice")
    try:
        result = measure_tones(options.file, options.signal, dict(options.tone), options.window)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for signal, tones in result.items():
        for name, tone in tones.items():
            print(f"{signal}.{name}.amplitude = {tone.amplitude:.9g}")
            print(f"{signal}.{name}.phase_deg = {tone.phase_deg:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
