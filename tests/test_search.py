import math

import pytest

from rodoc.search import TOP, lockstep_pass, search


def comparator(balance, offset=0.0):
    """cmp of an adder whose 0-to-45 spacing equals the other at code 'balance'.

    The detector adds 'offset' codes; swap inverts the offset's effect on the
    comparison, as exchanging the neighbour selectors does.
    """

    def decide(codes, swap):
        answers = []
        for code, centre, shift in zip(codes, balance, offset):
            seen = centre + (shift if not swap else -shift)
            smaller_first = code < seen
            answers.append(int(smaller_first != bool(swap)))
        return answers

    return decide


@pytest.mark.parametrize("centre", [x + 0.5 for x in range(12)])
def test_pass_finds_first_code_past_the_balance(centre):
    (result,) = lockstep_pass(comparator([centre], [0.0]), 1, swap=0)
    assert result.code == math.ceil(centre)
    assert len(result.steps) == 4


def test_both_ends_flag_range_end():
    low, high = lockstep_pass(comparator([-3.0, 20.0], [0.0, 0.0]), 2, swap=0)
    assert (low.code, high.code) == (0, TOP)
    assert low.range_end and high.range_end


def test_offset_cancels_with_floor_of_mean():
    # balance at 5.6 and an offset of 1.5 codes: passes give 8 and 5
    (result,) = search(comparator([5.6], [1.5]), adders=1)
    assert (result.first.code, result.second.code) == (8, 5)
    assert result.code == 6


def test_offset_sign_in_both_orders():
    a, b = search(comparator([5.6, 5.6], [1.5, -1.5]), adders=2)
    assert (a.first.code, a.second.code) == (8, 5)
    assert (b.first.code, b.second.code) == (5, 8)
    assert a.code == b.code == 6


def test_adders_are_independent():
    results = search(comparator([2.5, 9.5, 0.5, 11.5], [0, 0, 0, 0]))
    assert [r.code for r in results] == [3, 10, 1, 12]


def test_swapped_reading_matters():
    # a decide that ignores swap must leave the passes apart
    def stuck(codes, swap):
        return [int(c < 4.5) for c in codes]

    (result,) = search(stuck, adders=1)
    assert result.first.code == 5
    assert result.second.code != 5


def test_bad_answers_fail():
    with pytest.raises(ValueError):
        lockstep_pass(lambda codes, swap: [2], 1, swap=0)
    with pytest.raises(ValueError):
        lockstep_pass(lambda codes, swap: [], 1, swap=0)


def test_search_schedule_windows():
    from rodoc import qsearch

    schedule = qsearch.Schedule()
    readings = schedule.readings
    # four decisions a pass, two passes and one repeat reading, every quadrant at once
    assert [(r.swap, r.index) for r in readings] == [(0, k) for k in range(4)] + [(1, k) for k in range(5)]
    starts = [r.start for r in readings] + [start for start, _ in schedule.holds]
    assert all(b > a for a, b in zip(starts, starts[1:]))
    # whole LO periods at 20 GHz in every window
    for start, end in [(r.start, r.end) for r in readings] + schedule.holds:
        assert abs((end - start) * 20e9 - round((end - start) * 20e9)) < 1e-6
    # the swap settles longer than a code step
    gaps = [b.start - a.end for a, b in zip(readings, readings[1:])]
    assert gaps[3] == max(gaps) and gaps[3] > gaps[2]
    assert schedule.holds[-1][1] == schedule.stop


def test_repeat_reading_in_steps():
    from rodoc import qsearch

    decisions, repeats = [], []
    for quadrant in range(4):
        # the last two decisions of the second pass: codes 7 and 8, 6 mV apart
        decisions += [(str(quadrant), "1", "2", "7", "-0.003", "1"), (str(quadrant), "1", "3", "8", "0.003", "0")]
        repeats.append((str(quadrant), "1", "4", "8", str(0.003 + 0.0006 * quadrant), "0"))
    steps = qsearch.settle_steps(decisions, repeats)
    assert steps == pytest.approx([0.0, 0.1, 0.2, 0.3])


def test_repeat_reading_without_slope_fails():
    from rodoc import qsearch
    from rodoc.bench import BenchError

    decisions = [(str(q), "1", str(i), "12", "0.001", "0") for q in range(4) for i in (2, 3)]
    repeats = [(str(q), "1", "4", "12", "0.001", "0") for q in range(4)]
    with pytest.raises(BenchError):
        qsearch.settle_steps(decisions, repeats)


def test_comparator_crossing_in_both_senses():
    import numpy as np

    from rodoc.lopath import crossing

    sweep = np.linspace(-100e-6, 100e-6, 21)
    product = 1.67e3 * sweep
    # cmp rises where the product passes +2.5 mV, halfway between two sweep points
    rising = np.where(product > 2.5e-3, 1.2, 0.0)
    current, threshold, sign = crossing(sweep, product, rising, "rising")
    assert sign == 1
    assert threshold == pytest.approx(0.5 * (product[10] + product[11]))
    falling = 1.2 - rising
    _, threshold_falling, sign_falling = crossing(sweep, product, falling, "falling")
    assert sign_falling == -1 and threshold_falling == pytest.approx(threshold)
    assert current == pytest.approx(threshold / 1.67e3)


def test_comparator_crossing_refuses_no_switch_or_two():
    import numpy as np

    from rodoc.bench import BenchError
    from rodoc.lopath import crossing

    sweep = np.linspace(-1e-4, 1e-4, 21)
    with pytest.raises(BenchError):
        crossing(sweep, sweep, np.zeros(21), "flat")
    with pytest.raises(BenchError):
        crossing(sweep, sweep, np.where(np.abs(sweep) < 3e-5, 1.2, 0.0), "twice")


def test_calibration_current_is_the_mean_over_the_readings(tmp_path):
    import numpy as np

    from rodoc import lopath, qsearch
    from rodoc.phase import read_wrdata
    from rodoc.post import PostError

    # the source current is negative while vcc delivers; 80 mA, then 90 mA after 1 ns
    time = np.linspace(0, 2e-9, 401)
    current = np.where(time < 1e-9, -0.080, -0.090)
    path = tmp_path / "search.txt"
    path.write_text(" time i(vcc)\n" + "".join(f"{t:.6e} {i:.6e}\n" for t, i in zip(time, current)))
    waves = read_wrdata(path)
    readings = [qsearch.Reading(0, 0, 0.2e-9, 0.4e-9), qsearch.Reading(0, 1, 1.4e-9, 1.8e-9)]
    assert lopath.calibration_current(waves, readings) == pytest.approx(0.085, rel=1e-6)
    assert lopath.calibration_current(waves, readings[1:]) == pytest.approx(0.090, rel=1e-6)

    path.write_text(" time v(vcc)\n" + "".join(f"{t:.6e} 2.5\n" for t in time))
    with pytest.raises(PostError):
        lopath.calibration_current(read_wrdata(path), readings)
