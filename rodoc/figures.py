"""Chain figures from measured tones: octet spacing, conversion gain, isolation."""

import math
from dataclasses import dataclass

import numpy as np

from rodoc.phase import MeasurementError, Tone, wrap_deg

LINES = 8
NOMINAL_GAP_DEG = 360.0 / LINES


class FigureError(MeasurementError):
    """The inputs cannot give a meaningful figure."""


# Power helpers

def dbm(power_w):
    return 10.0 * math.log10(_positive(power_w, "power") / 1e-3)


def watts(level_dbm):
    return 1e-3 * 10.0 ** (level_dbm / 10.0)


def db(ratio):
    return 10.0 * math.log10(_positive(ratio, "power ratio"))


def available_power(open_circuit_peak, resistance=50.0):
    """Available power of a source of open-circuit peak voltage and resistance."""
    return abs(open_circuit_peak) ** 2 / (8.0 * resistance)


def load_power(peak, resistance=50.0):
    """Power of a tone of peak voltage into a resistor."""
    return abs(_phasor(peak)) ** 2 / (2.0 * resistance)


def _positive(value, what):
    value = float(value)
    if not value > 0 or not math.isfinite(value):
        raise FigureError(f"{what} must be positive and finite, got {value!r}")
    return value


def _phasor(value):
    if isinstance(value, Tone):
        return complex(value.phasor)
    return complex(value)


# Octet spacing

def signed_worst(errors):
    """The entry of largest magnitude, with its sign (the first one on a tie)."""
    errors = list(errors)
    return errors[int(np.argmax(np.abs(errors)))]


@dataclass(frozen=True)
class Adder:
    index: int
    gap_errors_deg: tuple
    spacing_error_deg: float
    error_deg: float


@dataclass(frozen=True)
class Spacing:
    gaps_deg: tuple
    gap_errors_deg: tuple
    spacing_error_deg: float
    error_deg: float
    worst_gap: int
    adders: tuple


def octet_spacing(phases_deg):
    """Spacing errors of the eight LO lines from their phases.

    phases_deg[k] is phi_k of cos(w*t + phi_k) of line k.  Line k is delayed
    k/8 of a period from line 0, so gap k = wrap(phi_k - phi_(k+1)) is 45
    degrees nominally.  Adder k places line 2k+1 between lines 2k and 2k+2,
    so it owns gaps 2k and 2k+1.
    """
    phases = [float(value) for value in phases_deg]
    if len(phases) != LINES:
        raise FigureError(f"expected {LINES} line phases, got {len(phases)}")
    if not all(math.isfinite(value) for value in phases):
        raise FigureError(f"line phases must be finite, got {phases}")

    gaps = [wrap_deg(phases[k] - phases[(k + 1) % LINES]) for k in range(LINES)]
    errors = [gap - NOMINAL_GAP_DEG for gap in gaps]
    worst = int(np.argmax(np.abs(errors)))

    adders = []
    for index in range(LINES // 2):
        own = (errors[2 * index], errors[2 * index + 1])
        adders.append(Adder(index, own, max(abs(value) for value in own), signed_worst(own)))

    return Spacing(
        gaps_deg=tuple(gaps),
        gap_errors_deg=tuple(errors),
        spacing_error_deg=abs(errors[worst]),
        error_deg=errors[worst],
        worst_gap=worst,
        adders=tuple(adders),
    )


# IF port

def conversion_gain_db(if_p, if_n, rf_available_w):
    """Conversion gain with the differential IF power into 2 x 50 ohm.

    if_p and if_n are the IF tones (Tone or complex peak phasors) at the two
    outputs.  The differential part |Vp - Vn| into 100 ohm is counted.
    """
    differential = _phasor(if_p) - _phasor(if_n)
    power = abs(differential) ** 2 / (2.0 * 100.0)
    return 10.0 * math.log10(_positive(power, "differential IF power") / _positive(rf_available_w, "RF power"))


def if_powers(if_p, if_n):
    """Differential, common-mode and total power of one tone into 2 x 50 ohm."""
    positive, negative = _phasor(if_p), _phasor(if_n)
    differential = abs(positive - negative) ** 2 / (2.0 * 100.0)
    common = abs((positive + negative) / 2.0) ** 2 / (2.0 * 25.0)
    return {"differential_w": differential, "common_w": common, "total_w": differential + common}


@dataclass(frozen=True)
class Isolation:
    isolation_db: float
    single_ended_db: float
    total_w: float
    worst_side_w: float


def lo_isolation(lo_p, lo_n, lo_available_w):
    """LO-to-IF isolation from the LO tones at the two IF outputs.

    The total LO power in both 50 ohm loads counts the common mode too.  The
    single-ended figure is that of the worse side alone.
    """
    sides = [load_power(_phasor(lo_p)), load_power(_phasor(lo_n))]
    total = sum(sides)
    worst = max(sides)
    available = _positive(lo_available_w, "LO power")
    return Isolation(
        isolation_db=10.0 * math.log10(available / _positive(total, "LO power at the IF port")),
        single_ended_db=10.0 * math.log10(available / _positive(worst, "LO power at the IF port")),
        total_w=total,
        worst_side_w=worst,
    )
