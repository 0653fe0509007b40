import math

import numpy as np
import pytest

from rodoc import post


def two_node_runs(impedance, transconductance):
    """Node voltages of a reciprocal two-node network with a VCCS G*v(B) out of A.

    Returns the runs with a unit current into A and into B, as read_ac gives them.
    """
    runs = []
    for injected in ([1.0, 0.0], [0.0, 1.0]):
        voltages = []
        for z, g in zip(impedance, transconductance):
            # v = Z (i - e_A G v_B), solved for v
            system = np.eye(2, dtype=complex) + z @ np.array([[0, g], [0, 0]])
            voltages.append(np.linalg.solve(system, z @ np.array(injected, dtype=complex)))
        voltages = np.array(voltages)
        runs.append([voltages[:, 0], voltages[:, 1]])
    return runs


def test_loop_gain_of_a_known_network():
    rng = np.random.default_rng(3)
    count = 5
    impedance = []
    for _ in range(count):
        a = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
        impedance.append(a + a.T)
    impedance = np.array(impedance)
    transconductance = rng.normal(size=count) + 1j * rng.normal(size=count)
    return_run, control_run = two_node_runs(impedance, transconductance)
    gain = post.loop_gain(return_run, control_run, 0, 1)
    assert gain == pytest.approx(transconductance * impedance[:, 1, 0], rel=1e-9)


def test_loop_gain_sign_follows_the_feedback():
    # a diode-connected device on 1 kOhm: negative feedback, T = +gm*R
    impedance = np.array([[[1e3, 1e3], [1e3, 1e3 + 10]]], dtype=complex)
    return_run, control_run = two_node_runs(impedance, np.array([4e-3]))
    assert post.loop_gain(return_run, control_run, 0, 1).real[0] == pytest.approx(4.0)
    return_run, control_run = two_node_runs(impedance, np.array([-4e-3]))
    assert post.loop_gain(return_run, control_run, 0, 1).real[0] == pytest.approx(-4.0)


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(6, 11, 401)
    dc_gain, first, second = 300.0, 1e6, 1e9
    margin, crossing = post.phase_margin(frequency, two_pole(frequency, dc_gain, first, second))
    # the exact unity crossing of the same function
    exact = 10 ** np.linspace(8, 10, 200001)
    at = exact[np.argmin(np.abs(np.abs(two_pole(exact, dc_gain, first, second)) - 1))]
    expected = 180 - math.degrees(math.atan(at / first) + math.atan(at / second))
    assert crossing == pytest.approx(at, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    # a second pole nearer the crossing costs margin
    closer, _ = post.phase_margin(frequency, two_pole(frequency, dc_gain, first, 2e8))
    assert closer < margin - 10


def test_phase_margin_without_a_crossing():
    frequency = np.logspace(6, 11, 101)
    assert post.phase_margin(frequency, two_pole(frequency, 0.3, 1e7, 1e9)) == (None, None)
    with pytest.raises(post.PostError):
        post.phase_margin(frequency, 1 / two_pole(frequency, 3.0, 1e7, 1e9))
    with pytest.raises(post.PostError):
        post.phase_margin(frequency, np.full(101, 5.0 + 0j))


def test_step_settling_of_first_order_and_overshoot():
    time = np.arange(0, 4e-9, 0.5e-12)
    tau = 0.3e-9
    after = np.clip(time - post.STEP_AT, 0, None)
    rising = 0.66 + 5e-3 * (1 - np.exp(-after / tau))
    settle, overshoot, size = post.step_settling(time, rising)
    assert size == pytest.approx(5e-3, rel=0.01)
    assert overshoot < 0.01
    assert settle == pytest.approx(tau * math.log(20), abs=post.LO_PERIOD)
    # an underdamped step: 30% overshoot, seen in both step directions
    ringing = 1 - np.exp(-after / tau) * np.cos(after / tau * 2.6)
    for sign in (1, -1):
        _, overshoot, _ = post.step_settling(time, 0.66 + sign * 5e-3 * ringing)
        assert 0.2 < overshoot < 0.5


def test_read_ac_complex_columns(tmp_path):
    path = tmp_path / "loop_0"
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n 1e6 1 2 3 4\n 1e7 5 6 7 8\n")
    frequency, (a, b) = post.read_ac(path)
    assert list(frequency) == [1e6, 1e7]
    assert list(a) == [1 + 2j, 5 + 6j] and list(b) == [3 + 4j, 7 + 8j]


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(a) v(a)\n 0 1 2\n 1 3 4\n",
        " frequency v(a) v(b)\n 1e6 1 2\n 1e7 3 4\n",
        " frequency v(a) v(a)\n 1e6 1 2\n 1e7 3\n",
        " frequency v(a) v(a)\n 1e6 1 x\n 1e7 3 4\n",
    ],
)
def test_read_ac_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "loop_0"
    path.write_text(text)
    with pytest.raises(post.PostError):
        post.read_ac(path)


def test_read_ac_missing_file(tmp_path):
    with pytest.raises(post.PostError):
        post.read_ac(tmp_path / "loop_9")


def test_thermal_voltage():
    assert post.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert post.thermal_voltage(-40) / post.thermal_voltage(95) == pytest.approx(233.15 / 368.15)


class FakeWaves:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns
        self.path = "fake"

    def column(self, name):
        if name not in self.columns:
            raise post.MeasurementError(name)
        return self.columns[name]


@pytest.mark.parametrize("fraction", [1.0, 0.6])
def test_limiter_swing_ratio(fraction):
    time = np.linspace(0, 1e-9, 2001)
    share = 0.5 + 0.5 * fraction * np.sin(2 * np.pi * 20e9 * time)
    ir = 0.44
    columns = {"vcc": np.full_like(time, 2.5), "c1": 2.5 - ir * share, "c2": 2.5 - ir * (1 - share)}
    ratio = post.limiter_swing_ratio(FakeWaves(time, columns), (0, 1e-9), "c1", "c2", "vcc")
    assert ratio == pytest.approx(fraction, rel=1e-3)


def test_limiter_swing_ratio_without_drop_fails():
    time = np.linspace(0, 1e-9, 101)
    columns = {"vcc": np.full_like(time, 2.5), "c1": np.full_like(time, 2.5), "c2": np.full_like(time, 2.5)}
    with pytest.raises(post.PostError):
        post.limiter_swing_ratio(FakeWaves(time, columns), (0, 1e-9), "c1", "c2", "vcc")
