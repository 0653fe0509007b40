import numpy as np
import pytest

from rodoc import calibration_yield as cy
from rodoc import cosim
from rodoc.bench import BenchError

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 reltol=1e-4 method=gear
.temp 95
"""


def test_mismatch_header_switches_five_sections_and_the_seed():
    text = cy.mismatch_header(HEADER, 12)
    assert "mos_tt_mismatch" in text and "res_wcs_mismatch" in text and "hbt_wcs_mismatch" in text
    assert text.count("_mismatch") == 5
    assert "dio_ss\n" in text
    assert "seed=12 reltol" in text and "seed=1 " not in text


def test_mismatch_header_refuses_a_header_without_sections_or_seed():
    with pytest.raises(BenchError):
        cy.mismatch_header(HEADER.replace("cornerHBT", "other"), 3)
    with pytest.raises(BenchError):
        cy.mismatch_header(HEADER.replace("seed=1 ", ""), 3)


def reading(gaps, products):
    return cy.Reading(np.array(gaps, dtype=float), np.array(products, dtype=float))


def test_detector_recovers_offset_and_skew():
    # quadrant 0: balance 2 deg, skew 0.5 deg, common 3 mV, slope 5 mV/deg, threshold 1 mV
    gaps = [-1, 1, 0, 0, 0, 0, 0, 0]
    gain = np.array([5e-3, 5e-3, 5e-3, 5e-3])
    x = np.array([2.0, 0, 0, 0])
    swap0 = reading(gaps, 3e-3 + gain * (x + [0.5, 0, 0, 0]))
    swap1 = reading(gaps, 3e-3 - gain * (x + [0.5, 0, 0, 0]))
    detector = cy.detector_of(swap0, swap1, gain, np.full(4, 1e-3), 1)
    assert detector.skew[0] == pytest.approx(0.5)
    assert detector.offset[0] == pytest.approx(2e-3)
    assert detector.gain[0] == pytest.approx(5e-3)
    # a falling product read by a comparator of the other sense
    fall0 = reading(gaps, 3e-3 - gain * (x + [0.5, 0, 0, 0]))
    fall1 = reading(gaps, 3e-3 + gain * (x + [0.5, 0, 0, 0]))
    flipped = cy.detector_of(fall0, fall1, -gain, np.full(4, 1e-3), -1)
    assert flipped.skew[0] == pytest.approx(0.5)
    assert flipped.offset[0] == pytest.approx(-2e-3)
    assert flipped.gain[0] == pytest.approx(5e-3)


def test_slopes_and_reversed_sense():
    readings = [reading([-c, c, -c, c, -c, c, -c, c], 4e-3 * 2 * c * np.ones(4)) for c in (-3, 0, 3)]
    assert cy.slopes(readings) == pytest.approx([4e-3] * 4)
    low, mid, high = readings
    with pytest.raises(BenchError):
        cy.nominal_of(mid, low, high, mid, np.zeros(4), -1)


def test_nominal_steps_and_bows_from_three_codes():
    # gap 2k errors of -6, 0 and +7 deg at codes 0, 6 and 12: step 13/12, bow 1/72
    def at(g):
        gaps = [g, -g] * 4
        return reading(gaps, 5e-3 * -2 * g * np.ones(4))

    low, mid, high = at(-6.0), at(0.0), at(7.0)
    nominal, slope = cy.nominal_of(mid, low, high, mid, np.zeros(4), 1)
    assert slope == pytest.approx([5e-3] * 4)
    assert nominal.steps == pytest.approx([13 / 12] * 4)
    assert nominal.bows == pytest.approx([1 / 72] * 4)


def test_line_lags_and_the_models_gaps_round_trip():
    gaps = np.array([1.0, -2.0, 0.5, 0.0, 0.3, -0.2, 0.4, 0.0])
    gaps[-1] = -gaps[:-1].sum()
    lags = cy.line_lags(gaps)
    parameters = {"det_gain": 5e-3}
    for k in range(4):
        parameters.update({f"zero{2 * k}": lags[2 * k], f"lag{k}": lags[2 * k + 1], f"step{k}": 1.0, f"bow{k}": 0.0})
    for k in range(4):
        low, high = cosim.gaps(parameters, k, cy.MID)
        assert low == pytest.approx(gaps[2 * k]) and high == pytest.approx(gaps[2 * k + 1])


def test_draws_are_fixed_and_spread_as_asked():
    nominal = cy.Nominal(np.zeros(8), np.ones(4), np.zeros(4), cy.Detector(np.full(4, 5e-3), np.zeros(4), np.zeros(4)))
    spread = cy.Spread(1.5, 2e-3, 0.7, 2)
    first, second = cy.draw(nominal, spread, count=400), cy.draw(nominal, spread, count=400)
    assert first == second
    lags = np.array([[s[f"lag{k}"] for k in range(4)] for s in first])
    skews = np.array([[s[f"skew{k}"] for k in range(4)] for s in first])
    assert np.std(lags) == pytest.approx(1.5, rel=0.1)
    assert np.std(skews) == pytest.approx(0.7, rel=0.1)


def test_spread_is_line_sigma_from_gap_deviations():
    base = reading(np.zeros(8), np.zeros(4))
    detector = cy.Detector(np.full(4, 5e-3), np.zeros(4), np.zeros(4))
    samples = [(reading([2, -2] * 4, np.zeros(4)), cy.Detector(np.full(4, 5e-3), np.full(4, 1e-3), np.full(4, -0.5)))]
    spread = cy.spread_of(base, detector, samples)
    assert spread.line_deg == pytest.approx(2 / np.sqrt(2))
    assert spread.offset_v == pytest.approx(1e-3)
    assert spread.skew_deg == pytest.approx(0.5)


def test_pass_share_counts_both_signs_and_refuses_garbage():
    assert cy.passed([0.5, -1.9, 2.5, -3.0]) == pytest.approx(50.0)
    assert cy.passed([-3.0, 2.5, -1.9, 0.5]) == pytest.approx(50.0)
    with pytest.raises(BenchError):
        cy.passed([])
    with pytest.raises(BenchError):
        cy.passed([0.1, float("nan")])
