import math
from functools import partial

import pytest

from conftest import tone
from rodoc.figures import (
    FigureError,
    available_power,
    conversion_gain_db,
    db,
    dbm,
    if_powers,
    lo_isolation,
    octet_spacing,
    signed_worst,
    watts,
)
from rodoc.phase import Tone, measure_tones


def phases_from_gap_errors(errors, start=17.0):
    """Line phases whose gaps are 45 degrees plus the given errors."""
    phases = [start]
    for error in errors[:-1]:
        phases.append(phases[-1] - (45.0 + error))
    return phases


# Octet spacing

def test_ideal_octet():
    spacing = octet_spacing([-45.0 * k for k in range(8)])
    assert spacing.gaps_deg == pytest.approx([45.0] * 8)
    assert spacing.spacing_error_deg == pytest.approx(0.0, abs=1e-9)


def test_ideal_octet_across_the_wrap():
    spacing = octet_spacing([170.0 - 45.0 * k for k in range(8)])
    assert spacing.spacing_error_deg == pytest.approx(0.0, abs=1e-9)


def test_reversed_direction_is_not_ideal():
    # Line k advanced instead of delayed
    spacing = octet_spacing([45.0 * k for k in range(8)])
    assert spacing.spacing_error_deg == pytest.approx(90.0)


def test_swapped_lines_caught():
    phases = [-45.0 * k for k in range(8)]
    phases[2], phases[3] = phases[3], phases[2]
    spacing = octet_spacing(phases)
    assert spacing.spacing_error_deg == pytest.approx(90.0)
    assert spacing.gap_errors_deg[1] == pytest.approx(45.0)
    assert spacing.gap_errors_deg[2] == pytest.approx(-90.0)


@pytest.mark.parametrize(
    "errors, worst, gap",
    [
        ([0.0, 0.5, -1.5, 0.0, 1.0, 0.0, 0.0, 0.0], -1.5, 2),
        ([0.0, 0.0, 0.0, 1.0, 0.0, -1.5, 0.5, 0.0], -1.5, 5),
        ([2.0, 0.0, -1.2, 0.0, 0.0, 0.0, 0.0, -0.8], 2.0, 0),
        ([-0.8, 0.0, 0.0, 0.0, 0.0, -1.2, 0.0, 2.0], 2.0, 7),
    ],
)
def test_worst_gap_found_with_sign(errors, worst, gap):
    spacing = octet_spacing(phases_from_gap_errors(errors))
    assert spacing.gap_errors_deg == pytest.approx(errors)
    assert spacing.error_deg == pytest.approx(worst)
    assert spacing.spacing_error_deg == pytest.approx(abs(worst))
    assert spacing.worst_gap == gap


def test_adders_own_their_gaps():
    errors = [0.3, -0.7, 1.1, 0.2, -0.4, 0.9, -0.6, -0.8]
    spacing = octet_spacing(phases_from_gap_errors(errors))
    expected = [(0.3, -0.7, -0.7), (1.1, 0.2, 1.1), (-0.4, 0.9, 0.9), (-0.6, -0.8, -0.8)]
    for adder, (first, second, worst) in zip(spacing.adders, expected):
        assert adder.gap_errors_deg == pytest.approx((first, second))
        assert adder.error_deg == pytest.approx(worst)
        assert adder.spacing_error_deg == pytest.approx(abs(worst))


def test_signed_worst_both_orders():
    assert signed_worst([0.2, -0.9, 0.5]) == -0.9
    assert signed_worst([0.5, -0.9, 0.2]) == -0.9
    assert signed_worst([0.9, -0.2]) == 0.9
    assert signed_worst([-0.2, 0.9]) == 0.9


def test_octet_needs_eight_finite_lines():
    with pytest.raises(FigureError):
        octet_spacing([0.0] * 7)
    with pytest.raises(FigureError):
        octet_spacing([0.0] * 7 + [math.nan])


def test_octet_from_measured_band_edge(write_wrdata):
    # 18.75 GHz lines with 0.5 degree extra on line 5, through the file reader
    frequency = 18.75e9
    delays = [45.0 * k + (0.5 if k == 5 else 0.0) for k in range(8)]
    signals = {f"v(p{k})": partial(tone, amplitude=0.02, frequency=frequency, phase_deg=-delay) for k, delay in enumerate(delays)}
    path = write_wrdata("octet.txt", signals, stop=9e-9)
    result = measure_tones(path, list(signals), {"lo": frequency}, (4e-9, 8e-9))
    spacing = octet_spacing([result[name]["lo"].phase_deg for name in signals])
    assert spacing.gap_errors_deg[4] == pytest.approx(0.5, abs=0.01)
    assert spacing.gap_errors_deg[5] == pytest.approx(-0.5, abs=0.01)
    assert spacing.spacing_error_deg == pytest.approx(0.5, abs=0.01)


# Power helpers

def test_dbm_round_trip():
    assert dbm(1e-6) == pytest.approx(-30.0)
    assert watts(-30.0) == pytest.approx(1e-6)
    assert watts(0.0) == pytest.approx(1e-3)
    assert db(4.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(FigureError):
        dbm(0.0)


def test_available_power_of_0dbm_source():
    # 0.6325 V peak open circuit behind 50 ohm
    assert dbm(available_power(math.sqrt(8 * 50 * 1e-3))) == pytest.approx(0.0, abs=1e-9)


# Conversion gain

def test_conversion_gain_differential():
    # 10 mV peak each side, opposite: 20 mV differential into 100 ohm gives 2 uW
    gain = conversion_gain_db(0.01, -0.01, 1e-6)
    assert gain == pytest.approx(10 * math.log10(2.0))


def test_conversion_gain_doubles_by_6db():
    base = conversion_gain_db(0.01, -0.01, 1e-6)
    assert conversion_gain_db(0.02, -0.02, 1e-6) - base == pytest.approx(6.0206, abs=1e-4)
    assert conversion_gain_db(0.01, -0.01, 0.25e-6) - base == pytest.approx(6.0206, abs=1e-4)


def test_conversion_gain_ignores_common_mode():
    differential = conversion_gain_db(0.01, -0.01, 1e-6)
    assert conversion_gain_db(0.01 + 0.05, -0.01 + 0.05, 1e-6) == pytest.approx(differential)
    with pytest.raises(FigureError):
        conversion_gain_db(0.01, 0.01, 1e-6)


def test_conversion_gain_from_tones():
    positive = Tone(0.01, 30.0)
    negative = Tone(0.01, -150.0)
    assert conversion_gain_db(positive, negative, 1e-6) == pytest.approx(10 * math.log10(2.0))
    # Quadrature outputs lose 3 dB of differential power
    assert conversion_gain_db(positive, Tone(0.01, -60.0), 1e-6) == pytest.approx(0.0, abs=1e-9)


def test_if_powers_split():
    powers = if_powers(0.03, 0.01)
    assert powers["total_w"] == pytest.approx(0.03**2 / 100 + 0.01**2 / 100)
    assert powers["differential_w"] == pytest.approx(0.02**2 / 200)
    assert powers["common_w"] == pytest.approx(0.02**2 / 50)


# LO isolation

def test_isolation_common_mode_counted():
    # 1 mV peak on each side in phase: 2 x 10 nW against 1 mW
    isolation = lo_isolation(1e-3, 1e-3, 1e-3)
    assert isolation.total_w == pytest.approx(2e-8)
    assert isolation.isolation_db == pytest.approx(10 * math.log10(1e-3 / 2e-8))
    assert isolation.single_ended_db == pytest.approx(50.0)


def test_isolation_worse_side_both_orders():
    for positive, negative in [(2e-3, 1e-3), (1e-3, 2e-3)]:
        isolation = lo_isolation(positive, negative, 1e-3)
        assert isolation.isolation_db == pytest.approx(10 * math.log10(1e-3 / 5e-8))
        assert isolation.single_ended_db == pytest.approx(10 * math.log10(1e-3 / 4e-8))


def test_isolation_drops_6db_for_double_voltage():
    base = lo_isolation(Tone(1e-3, 10.0), Tone(1e-3, -80.0), 1e-3)
    double = lo_isolation(Tone(2e-3, 10.0), Tone(2e-3, -80.0), 1e-3)
    assert base.isolation_db - double.isolation_db == pytest.approx(6.0206, abs=1e-4)
    assert base.single_ended_db - double.single_ended_db == pytest.approx(6.0206, abs=1e-4)


def test_isolation_refuses_zero():
    with pytest.raises(FigureError):
        lo_isolation(0.0, 0.0, 1e-3)
