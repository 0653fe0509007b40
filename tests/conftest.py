import sys
from pathlib import Path

import numpy as np
import pytest

# Tests run against the working tree, installed or not.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def ngspice_text(names, columns, digits=8):
    width = digits + 8
    lines = [" " + "".join(f"{name:<{width}}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .{digits}e}" for value in row) + " ")
    return "\n".join(lines) + "\n"


def uneven_time(stop, largest=0.25e-12, seed=7):
    """Transient-like time points, steps between 0.1 and 1 of the largest."""
    rng = np.random.default_rng(seed)
    steps = largest * rng.uniform(0.1, 1.0, int(stop / largest * 2) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def tone(time, amplitude, frequency, phase_deg):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


@pytest.fixture
def write_wrdata(tmp_path):
    def write(name, signals, stop, largest=0.25e-12, seed=7, digits=8):
        time = uneven_time(stop, largest, seed)
        columns = [time] + [function(time) for function in signals.values()]
        path = tmp_path / name
        path.write_text(ngspice_text(["time", *signals], columns, digits))
        return path

    return write
