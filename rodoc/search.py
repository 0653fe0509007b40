"""The calibration search of the 45-degree adders, as the FSM runs it.

Each pass is a binary search over the thirteen codes for the first code at
which cmp falls (cmp is 1 while the 0-to-45 spacing is the smaller). The
second pass runs with swap high and reads cmp inverted, which cancels the
detector offset. The code kept is floor((first + second) / 2): rounding the
mean up or to even could add half a step to the one-sided result of each pass.
"""

from dataclasses import dataclass, field

CODES = 13
TOP = CODES - 1
DECISIONS = 4


@dataclass
class Pass:
    code: int
    steps: list = field(default_factory=list)

    @property
    def range_end(self):
        return self.code in (0, TOP)


@dataclass
class Result:
    first: Pass
    second: Pass

    @property
    def code(self):
        return (self.first.code + self.second.code) // 2

    @property
    def range_end(self):
        return self.first.range_end or self.second.range_end


def lockstep_pass(decide, adders, swap):
    """One pass for several adders at once.

    decide(codes, swap) returns cmp of every adder at those codes (a list of
    0/1, as the pin reads). With swap high the pass reads cmp inverted.
    """
    low = [0] * adders
    high = [TOP] * adders
    passes = [Pass(0) for _ in range(adders)]
    for _ in range(DECISIONS):
        middle = [(a + b) // 2 for a, b in zip(low, high)]
        answers = decide(list(middle), swap)
        if len(answers) != adders:
            raise ValueError(f"decide gave {len(answers)} answers for {adders} adders")
        for k, (code, answer) in enumerate(zip(middle, answers)):
            if answer not in (0, 1):
                raise ValueError(f"cmp of adder {k} is {answer!r}, not 0 or 1")
            smaller_first = bool(answer) != bool(swap)
            passes[k].steps.append((code, int(answer)))
            if low[k] == high[k]:
                continue
            if smaller_first:
                low[k] = code + 1
            else:
                high[k] = code
    if low != high:
        raise AssertionError("the binary search did not close in four decisions")
    for k in range(adders):
        passes[k].code = low[k]
    return passes


def search(decide, adders=4):
    """Both passes for every adder; returns one Result an adder."""
    first = lockstep_pass(decide, adders, swap=0)
    second = lockstep_pass(decide, adders, swap=1)
    return [Result(a, b) for a, b in zip(first, second)]
