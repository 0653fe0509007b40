import numpy as np
import pytest

from rodoc import quadrant_post


def test_range_of_a_known_ramp():
    gaps = 45.0 + np.arange(13) - 6.0
    below, above, largest, smallest = quadrant_post.trim_figures(gaps)
    assert (below, above) == pytest.approx((6.0, 6.0))
    assert largest == pytest.approx(1.0) and smallest == pytest.approx(1.0)


def test_unequal_sides_in_both_orders():
    steps = np.array([1.2] * 6 + [0.8] * 6)
    gaps = np.concatenate([[40.0], 40.0 + np.cumsum(steps)])
    below, above, largest, _ = quadrant_post.trim_figures(gaps)
    assert (below, above, largest) == pytest.approx((7.2, 4.8, 1.2))
    reversed_gaps = np.concatenate([[40.0], 40.0 + np.cumsum(steps[::-1])])
    below, above, _, _ = quadrant_post.trim_figures(reversed_gaps)
    assert (below, above) == pytest.approx((4.8, 7.2))


def test_a_step_backwards_is_printed_not_refused():
    gaps = 45.0 + np.arange(13) - 6.0
    gaps[4] = gaps[2]
    _, _, _, smallest = quadrant_post.trim_figures(gaps)
    assert smallest == pytest.approx(-1.0)


def test_wrong_length_fails():
    with pytest.raises(quadrant_post.PostError):
        quadrant_post.trim_figures(np.arange(12.0))


def test_windows_hold_whole_lo_periods():
    windows = quadrant_post.windows()
    assert len(windows) == 13
    for start, end in windows:
        assert (end - start) * quadrant_post.LO_HZ == pytest.approx(round((end - start) * quadrant_post.LO_HZ))
    assert all(b[0] > a[1] for a, b in zip(windows, windows[1:]))


def test_missing_waveforms_fail(tmp_path, capsys):
    assert quadrant_post.main([str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
