import dataclasses

import pytest

from rodoc import cosim, fsm, search


def test_cases_are_well_made():
    cases = fsm.cases()
    assert fsm.design_problems(cases) == []
    assert {c.name for c in cases} >= {"ramp", "stuck0", "stuck1", "range_end"}


def test_codes_cases_keep_every_code_with_both_offset_signs():
    cases = [c for c in fsm.cases() if c.name.startswith("codes_")]
    kept = sorted({r.code for c in cases for r in c.reference})
    assert kept == list(range(search.CODES))
    offsets = [v for c in cases for k, v in c.params.items() if k.startswith("offset")]
    assert min(offsets) < 0 < max(offsets)


def passing(case):
    """The Search that a right FSM gives for a case."""
    reference = case.reference
    codes = [r.code for r in reference]
    det_en = max(t for t, level in case.drive.bias_ok if level) + cosim.SETTLE_CLOCKS * cosim.CLOCK_NS + 25
    return cosim.Search(
        codes=codes,
        first=[r.first.code for r in reference],
        second=[r.second.code for r in reference],
        range_end=[r.range_end for r in reference],
        err_deg=cosim.model_err(case.params, codes),
        gain_db=-3.0,
        port_codes=[float(c) for c in codes],
        det_en_ns=det_en,
        done_ns=det_en + 2640,
    )


@pytest.mark.parametrize("case", fsm.cases(), ids=lambda c: c.name)
def test_a_right_result_passes(case):
    assert fsm.check(case, passing(case)) == []


@pytest.mark.parametrize(
    "change, words",
    [
        (lambda r: {"codes": [(r.codes[0] + 1) % 13] + r.codes[1:]}, "codes"),
        (lambda r: {"second": [(r.second[0] + 1) % 13] + r.second[1:]}, "second"),
        (lambda r: {"range_end": [not r.range_end[0]] + r.range_end[1:]}, "range_end"),
        (lambda r: {"err_deg": r.err_deg + 0.01}, "err"),
        (lambda r: {"port_codes": [r.port_codes[0] + 0.5] + r.port_codes[1:]}, "code ports"),
        (lambda r: {"det_en_rises": 2}, "det_en rose 2 times"),
        (lambda r: {"done_ns": r.det_en_ns + 3100}, "search took"),
        (lambda r: {"det_en_ns": r.det_en_ns - 100, "done_ns": r.done_ns - 100}, "before the settling count"),
    ],
)
def test_each_kind_of_wrong_result_fails(change, words):
    case = fsm.ramp_case()
    good = passing(case)
    problems = fsm.check(case, dataclasses.replace(good, **change(good)))
    assert problems and any(words in p for p in problems)
