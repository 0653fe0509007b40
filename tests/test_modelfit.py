import math
import shutil
import subprocess

import numpy as np
import pytest

from rodoc import modelfit
from rodoc.modelfit import FitError

LO = 20e9
PERIOD = 1 / LO


def octet(lags):
    """Phases of cos(w*t + phi) of eight lines, line n lagging 45*n + lags[n] degrees."""
    return [-(45.0 * n + lags[n]) for n in range(8)]


# Line lags

def test_line_lags_of_an_ideal_octet_are_zero():
    zero, late = modelfit.line_lags(octet([0.0] * 8))
    assert np.allclose(zero, 0, atol=1e-12)
    assert np.allclose(late, 0, atol=1e-12)


def test_a_later_line_has_a_positive_lag():
    lags = [0.0] * 8
    lags[3] = 1.5
    zero, late = modelfit.line_lags(octet(lags))
    assert late[1] == pytest.approx(1.5)
    assert late[[0, 2, 3]] == pytest.approx([0, 0, 0], abs=1e-12)


def test_lags_are_referred_to_the_mean_of_the_zero_lines():
    lags = [1.0, 3.0, 0.0, 0.0, -1.0, 0.0, 4.0, 0.0]
    zero, late = modelfit.line_lags(octet(lags))
    assert zero == pytest.approx([0.0, -1.0, -2.0, 3.0])
    assert late == pytest.approx([2.0, -1.0, -1.0, -1.0])


def test_line_lags_refuses_a_short_or_garbled_set():
    with pytest.raises(FitError):
        modelfit.line_lags([0.0] * 7)
    with pytest.raises(FitError):
        modelfit.line_lags([0.0] * 7 + [math.nan])


def phases_for(codes, lag, step, bow, zero):
    runs = []
    for code in codes:
        lags = [0.0] * 8
        for k in range(4):
            lags[2 * k] = zero[k]
            lags[2 * k + 1] = lag[k] + step[k] * (code - 6) + bow[k] * (code - 6) ** 2
        runs.append(octet(lags))
    return runs


def test_fit_lines_recovers_lag_step_and_bow():
    lag, step, bow = [0.5, -0.2, 0.1, 0.9], [1.0, 0.8, 1.2, 0.95], [0.01, -0.02, 0.0, 0.005]
    zero = [0.3, -0.1, -0.4, 0.2]
    fit = modelfit.fit_lines((6, 0, 12), phases_for((6, 0, 12), lag, step, bow, zero))
    assert fit.step == pytest.approx(step, abs=1e-9)
    assert fit.bow == pytest.approx(bow, abs=1e-9)
    # referred to the mean of the zero lines, which is zero here
    assert fit.lag == pytest.approx(lag, abs=1e-9)
    assert fit.zero == pytest.approx(zero, abs=1e-9)
    assert fit.residual_deg < 1e-9


def test_fit_lines_in_any_code_order():
    lag, step, bow, zero = [0.2] * 4, [1.1, 0.9, 1.0, 1.05], [0.0] * 4, [0.0] * 4
    first = modelfit.fit_lines((0, 6, 12), phases_for((0, 6, 12), lag, step, bow, zero))
    second = modelfit.fit_lines((12, 0, 6), phases_for((12, 0, 6), lag, step, bow, zero))
    assert first.step == pytest.approx(second.step)


def test_fit_lines_refuses_a_line_that_moves_the_wrong_way():
    phases = phases_for((6, 0, 12), [0] * 4, [1.0, -1.0, 1.0, 1.0], [0] * 4, [0] * 4)
    with pytest.raises(FitError, match="adder \\[1\\]"):
        modelfit.fit_lines((6, 0, 12), phases)


def test_fit_lines_needs_three_codes_with_mid_scale():
    phases = phases_for((6, 0, 12), [0] * 4, [1.0] * 4, [0] * 4, [0] * 4)
    with pytest.raises(FitError, match="three"):
        modelfit.fit_lines((6, 0, 0), phases)
    with pytest.raises(FitError, match="mid-scale"):
        modelfit.fit_lines((5, 0, 12), phases)
    with pytest.raises(FitError):
        modelfit.fit_lines((6, 0, 12), phases[:2])


def test_gap_errors_and_coherence():
    fit = modelfit.LineFit(lag=(1.0, 0, 0, 0), step=(1.0,) * 4, bow=(0,) * 4, zero=(0, 0, 0, 0.5), residual_deg=0)
    gaps = modelfit.gap_errors(fit, (7, 6, 6, 6))
    assert gaps[0] == pytest.approx((2.0, -2.0))
    assert gaps[3] == pytest.approx((-0.5, 0.0))
    assert gaps[2] == pytest.approx((0.0, 0.5))
    expected = (2 * math.cos(math.radians(8)) + 2 * math.cos(math.radians(2)) + 4) / 8
    assert modelfit.coherence(gaps) == pytest.approx(expected)


# Periodic template

def trapezoid_lines(delays, stop=0.4e-9, seed=3):
    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate([[0.0, stop], rng.uniform(0, stop, 1500)]))
    harmonics = (0.25, 0.03 * np.exp(2.4j), 0.015 * np.exp(-1.4j))
    template = modelfit.Template(LO, 1.5, harmonics)
    return time, [template.value(time, delay) for delay in delays], template


def test_template_recovers_the_harmonics_of_delayed_lines():
    delays = [k * PERIOD / 8 + 0.3e-12 * (-1) ** k for k in range(8)]
    time, columns, template = trapezoid_lines(delays)
    found = modelfit.periodic_template(time, columns, delays, LO, (0.1e-9, 0.3e-9), orders=3)
    assert found.dc == pytest.approx(1.5, abs=1e-5)
    assert np.allclose(found.harmonics, template.harmonics, atol=2e-5)


def test_template_with_the_delays_reversed_is_wrong():
    delays = [k * PERIOD / 8 for k in range(8)]
    time, columns, _ = trapezoid_lines(delays)
    found = modelfit.periodic_template(time, columns, [-d for d in delays], LO, (0.1e-9, 0.3e-9), orders=3)
    assert found.amplitude < 0.2


def test_template_refuses_a_part_period_or_short_data():
    delays = [0.0]
    time, columns, _ = trapezoid_lines(delays)
    with pytest.raises(FitError, match="whole"):
        modelfit.periodic_template(time, columns, delays, LO, (0.1e-9, 0.31e-9))
    with pytest.raises(FitError, match="cover"):
        modelfit.periodic_template(time, columns, delays, LO, (0.3e-9, 0.5e-9))
    with pytest.raises(FitError):
        modelfit.periodic_template(time, columns, [0.0, 1e-12], LO, (0.1e-9, 0.3e-9))


def test_predistort_inverts_a_linear_path():
    template = modelfit.Template(LO, 1.0, (0.2, 0.02j, 0.01))
    path = np.array([0.9 * np.exp(-0.25j), 0.8 * np.exp(-0.5j), 0.7])
    source = modelfit.predistort(template, path * np.array(template.harmonics))
    assert np.allclose(path * np.array(source.harmonics), template.harmonics)
    assert source.dc == 1.0


def test_predistort_refuses_a_path_that_loses_most_of_a_harmonic():
    template = modelfit.Template(LO, 1.0, (0.2, 0.02))
    with pytest.raises(FitError):
        modelfit.predistort(template, [0.19, 0.005])
    with pytest.raises(FitError):
        modelfit.predistort(template, [0.19])


# Detector

def sweep(switch_at, sense, gain=1.5, points=41):
    product = np.linspace(-0.02, 0.02, points)
    filtered = gain * product + 0.003
    cmp = 0.6 * (1 + np.tanh(sense * (product - switch_at) / 1e-4))
    return product, filtered, cmp


@pytest.mark.parametrize("sense", [1, -1])
def test_comparator_crossing(sense):
    crossing = modelfit.comparator_crossing(*sweep(0.0043, sense))
    assert crossing.product == pytest.approx(0.0043, abs=2e-4)
    assert crossing.mux_gain == pytest.approx(1.5)
    assert crossing.sense == sense
    value = modelfit.comparator_input(0.0043 + 0.002, crossing)
    assert value == pytest.approx(sense * 1.5 * 0.002, rel=0.1)


def test_comparator_crossing_refuses_no_switch_or_two():
    product, filtered, cmp = sweep(0.05, 1)
    with pytest.raises(FitError, match="does not switch"):
        modelfit.comparator_crossing(product, filtered, cmp)
    product, filtered, _ = sweep(0.0, 1)
    twice = 0.6 * (1 + np.tanh(np.cos(product * 400) / 0.01))
    with pytest.raises(FitError, match="times"):
        modelfit.comparator_crossing(product, filtered, twice)
    with pytest.raises(FitError):
        modelfit.comparator_crossing(product, filtered[:-1], cmp)


def readings_for(gain, skew, offset, shifts=(2.0, -2.0)):
    readings = {}
    for swap in (0, 1):
        sigma = 1 - 2 * swap
        for shift in shifts:
            readings[(swap, shift)] = sigma * gain * (-2 * shift + skew) + offset
    return readings


def test_fit_detector_recovers_slope_skew_and_offset():
    fit = modelfit.fit_detector(readings_for(0.0065, -0.3, 0.0007))
    assert fit.gain == pytest.approx(0.0065)
    assert fit.skew_deg == pytest.approx(-0.3)
    assert fit.offset == pytest.approx(0.0007)
    assert fit.residual < 1e-12


def test_fit_detector_slope_is_per_degree_of_gap_difference():
    # a 45-degree line 1 degree early opens the high gap by 1 and closes the low gap by 1
    readings = {(0, -1.0): 0.010, (0, 1.0): -0.010, (1, -1.0): -0.010, (1, 1.0): 0.010}
    assert modelfit.fit_detector(readings).gain == pytest.approx(0.005)


def test_fit_detector_refuses_a_reversed_detector_or_too_few_readings():
    with pytest.raises(FitError, match="falls"):
        modelfit.fit_detector(readings_for(-0.0065, 0, 0))
    with pytest.raises(FitError, match="two shifts"):
        modelfit.fit_detector({(0, 2.0): -0.02, (0, -2.0): 0.02, (0, 0.0): 0.0})
    with pytest.raises(FitError, match="swap"):
        modelfit.fit_detector({(2, 2.0): 0.01, (1, 2.0): -0.01, (0, -2.0): -0.01})
    readings = readings_for(0.0065, 0, 0)
    readings[(0, 2.0)] = math.nan
    with pytest.raises(FitError):
        modelfit.fit_detector(readings)


@pytest.mark.parametrize("direction", [1, -1])
def test_time_constant_of_a_first_order_step(direction):
    time = np.linspace(0, 40e-9, 4001)
    tau = 5e-9
    values = 0.1 + direction * 0.02 * np.where(time > 3e-9, 1 - np.exp(-(time - 3e-9) / tau), 0)
    assert modelfit.time_constant(time, values, 3e-9) == pytest.approx(tau, rel=0.01)


def test_time_constant_refuses_a_flat_or_short_record():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(FitError, match="does not move"):
        modelfit.time_constant(time, np.ones_like(time), 3e-9)
    with pytest.raises(FitError):
        modelfit.time_constant(time[:5], np.ones(5), 3e-9)


# Conversion gain

def test_drive_is_quadratic_in_log_swing_above_the_knee_and_fourth_power_below():
    assert modelfit.drive_db(8.0, 8.0, 6.0, 20.0, -10.0) == pytest.approx(0.0)
    level = math.log(9.0 / 8.0)
    assert modelfit.drive_db(9.0, 8.0, 6.0, 20.0, -10.0) == pytest.approx(20 * level - 10 * level**2)
    at_knee = modelfit.drive_db(6.0, 8.0, 6.0, 20.0, -10.0)
    # half the knee swing: a sixteenth of the drive, 24 dB down
    assert modelfit.drive_db(3.0, 8.0, 6.0, 20.0, -10.0) == pytest.approx(at_knee - 24.08, abs=0.01)
    # Newton's first iterate: no swing at all still gives a finite number
    assert math.isfinite(float(modelfit.drive_db(0.0, 8.0, 6.0, 20.0, -10.0)))


def test_compression_at_its_corners():
    assert modelfit.compression(-10.0, -10.0, 1.0) == pytest.approx(2**-0.5)
    assert modelfit.compression(-10.0, -10.0, 3.0) == pytest.approx(2 ** (-1 / 6))
    assert modelfit.compression(-60.0, -10.0, 3.0) == pytest.approx(1.0)


TRUE_GAIN = modelfit.GainFit(
    cg0=-2.5, swing_knee=6.8, swing_slope=21.0, swing_curvature=-11.0, psat_dbm=-14.0, psat_sharpness=3.0,
    residual_db=0.0,
)


def core_points(cases, fit=TRUE_GAIN, swing_ref=8.0):
    return [(s, p, float(modelfit.model_gain(fit, swing_ref, s, p))) for s, p in cases]


CASES = [(8.0, -30.0), (6.8, -30.0), (9.2, -30.0), (8.0, -14.0), (8.0, -8.0)]


def test_model_gain_is_cg0_at_the_reference_swing_and_a_small_input():
    assert modelfit.model_gain(TRUE_GAIN, 8.0, 8.0, -60.0) == pytest.approx(-2.5, abs=1e-6)


@pytest.mark.parametrize("slope, curvature", [(21.0, -11.0), (-7.0, 30.0)])
def test_fit_gain_recovers_its_parameters(slope, curvature):
    true = TRUE_GAIN.__class__(**{**TRUE_GAIN.__dict__, "swing_slope": slope, "swing_curvature": curvature})
    fit = modelfit.fit_gain(core_points(CASES, true), 8.0)
    assert fit.cg0 == pytest.approx(-2.5, abs=0.01)
    assert fit.swing_slope == pytest.approx(slope, abs=0.05)
    assert fit.swing_curvature == pytest.approx(curvature, abs=0.3)
    assert fit.swing_knee == 6.8
    assert fit.psat_dbm == pytest.approx(-14.0, abs=0.05)
    assert fit.psat_sharpness == pytest.approx(3.0, rel=0.03)
    assert fit.residual_db < 0.01


def test_fit_gain_refers_cg0_to_swing_ref():
    # the same runs referred to a larger reference swing give the gain there
    low = modelfit.fit_gain(core_points(CASES), 8.0)
    high = modelfit.fit_gain(core_points(CASES), 9.0)
    assert high.cg0 - low.cg0 == pytest.approx(float(modelfit.drive_db(9.0, 8.0, 6.8, 21.0, -11.0)), abs=0.02)


def test_fit_gain_refuses_runs_that_do_not_bound_it():
    with pytest.raises(FitError, match="swings"):
        modelfit.fit_gain(core_points([(8.0, -30.0), (6.8, -30.0), (8.0, -14.0), (8.0, -8.0)]), 8.0)
    with pytest.raises(FitError, match="RF levels"):
        modelfit.fit_gain(core_points([(8.0, -30.0), (6.8, -30.0), (9.2, -30.0), (8.0, -14.0)]), 8.0)
    flat = [(s, p, -2.5 + float(modelfit.drive_db(s, 8.0, 6.8, 21.0, -11.0))) for s, p in CASES]
    with pytest.raises(FitError, match="psat"):
        modelfit.fit_gain(flat, 8.0)
    with pytest.raises(FitError):
        modelfit.fit_gain([(8.0, -30.0, math.nan)] + core_points(CASES[1:]), 8.0)


def test_p1db_of_a_known_curve():
    prf = np.arange(-60.0, 10.0, 0.1)
    gain = -3 + 20 * np.log10(modelfit.compression(prf, -10.0, 1.0))
    # (1 + a^2)^(-1/2) = 10^(-1/20) at a^2 = 10^0.1 - 1
    expected = -10.0 + 10 * math.log10(10**0.1 - 1)
    assert modelfit.p1db(prf, gain) == pytest.approx(expected, abs=0.01)


def test_p1db_refuses_a_curve_that_never_compresses_or_falls_back():
    prf = np.arange(-40.0, 0.0, 1.0)
    with pytest.raises(FitError, match="falls only"):
        modelfit.p1db(prf, np.zeros_like(prf))
    with pytest.raises(FitError, match="rise"):
        modelfit.p1db(prf[::-1], np.linspace(0, -3, len(prf)))


# Model card and the compiled model

def test_model_card_lists_known_parameters_in_order():
    card = modelfit.model_card("fit", {"cg0": -2.5, "lag0": 0.5, "det_gain": 0.0067})
    lines = card.splitlines()
    assert lines[0] == ".model fit rodoc_phase"
    assert lines[1:] == ["+ lag0=0.5", "+ det_gain=0.0067", "+ cg0=-2.5"]
    with pytest.raises(FitError, match="not parameters"):
        modelfit.model_card("fit", {"gain0": 1.0})
    with pytest.raises(FitError):
        modelfit.model_card("fit", {"cg0": math.nan})


PARAMETERS = {
    "vlogic": 1.2, "lag0": 0.5, "lag1": -0.3, "lag2": 0.1, "lag3": 0.0,
    "step0": 1.0, "step1": 1.1, "step2": 0.9, "step3": 1.0, "bow0": 0.01,
    "zero0": 0.2, "zero2": -0.1, "zero4": 0.0, "zero6": -0.1,
    "cg0": -2.5, "swing_ref": 8.0, "swing_knee": 6.8, "swing_slope": 21.0, "swing_curvature": -11.0,
    "psat_dbm": -14.0, "psat_sharpness": 3.0,
}


def run_compiled(tmp_path, codes, swing, prf, parameters=PARAMETERS):
    source = modelfit.__file__.replace("rodoc/modelfit.py", "model/rodoc_phase.va")
    osdi = tmp_path / "rodoc_phase.osdi"
    subprocess.run(["openvaf", source, "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / "fit.model").write_text(modelfit.model_card("fit", parameters))
    deck = [
        "* compiled model against modelfit",
        ".include fit.model",
        *[f"vc{k} c{k} 0 {codes[k] / 12 * 1.2}" for k in range(4)],
        "vs0 s0 0 0", "vs1 s1 0 0", "vsw sw 0 0", "vde de 0 0",
        f"vprf prf 0 {prf}", f"vlo lo 0 {swing}",
        "n1 c0 c1 c2 c3 s0 s1 sw de prf lo cmp err gain fit",
        "r1 cmp 0 1meg", "r2 err 0 1meg", "r3 gain 0 1meg",
        ".control", f"pre_osdi {osdi}", "op",
        'let g = v(gain)', 'let e = v(err)', 'echo "gain = $&g"', 'echo "err = $&e"', ".endc", ".end", "",
    ]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    values = dict(line.split(" = ") for line in log.splitlines() if line.startswith(("gain = ", "err = ")))
    return float(values["gain"]), float(values["err"])


@pytest.mark.parametrize(
    "codes, swing, prf", [((6, 6, 6, 6), 8.0, -30.0), ((9, 2, 6, 12), 6.5, -12.0), ((6, 6, 6, 6), 9.3, -8.0)]
)
def test_compiled_model_agrees_with_modelfit(tmp_path, codes, swing, prf):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed to check the compiled model"
    gain, err = run_compiled(tmp_path, codes, swing, prf)
    fit = modelfit.LineFit(
        lag=tuple(PARAMETERS[f"lag{k}"] for k in range(4)),
        step=tuple(PARAMETERS[f"step{k}"] for k in range(4)),
        bow=(0.01, 0.0, 0.0, 0.0),
        zero=(0.2, -0.1, 0.0, -0.1),
        residual_deg=0.0,
    )
    gaps = modelfit.gap_errors(fit, codes)
    expected = modelfit.model_gain(TRUE_GAIN, 8.0, swing, prf, modelfit.coherence(gaps))
    assert gain == pytest.approx(float(expected), abs=1e-4)
    worst = max((e for pair in gaps for e in pair), key=abs)
    assert err == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("worse, sign", [(1, 1), (3, -1)])
def test_compiled_model_reports_the_worse_adder_with_its_sign(tmp_path, worse, sign):
    # adder 1 lags 2 degrees and adder 3 leads 3 degrees, or the other way round
    lags = {"lag1": 2.0 * sign, "lag3": -3.0 * sign} if worse == 3 else {"lag1": 3.0 * sign, "lag3": -2.0 * sign}
    parameters = {**PARAMETERS, "lag0": 0.0, "lag1": 0.0, "lag2": 0.0, "lag3": 0.0, "bow0": 0.0,
                  "zero0": 0.0, "zero2": 0.0, "zero4": 0.0, "zero6": 0.0, **lags}
    _, err = run_compiled(tmp_path, (6, 6, 6, 6), 8.0, -30.0, parameters)
    expected = -3.0 * sign if worse == 3 else 3.0 * sign
    assert err == pytest.approx(expected, abs=1e-6)


def test_tap_source_delays_its_line():
    from rodoc import model

    template = modelfit.Template(LO, 1.5, (0.25, 0.03 * np.exp(2.4j), 0.015 * np.exp(-1.4j)))
    delay = 3 * PERIOD / 8
    source, resistor = model.tap_source("x", "tap", template, f"{delay:.6g}")
    expression = source.split("v=", 1)[1]
    time = np.linspace(0, 2 * PERIOD, 101)
    value = eval(expression, {"cos": np.cos, "time": time})
    assert np.allclose(value, template.value(time, delay), atol=1e-5)
    assert resistor.split()[-1] == "35"
