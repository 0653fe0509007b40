import subprocess
import re

import pytest

from rodoc import cosim, search
from rodoc.cosim import CosimError, read

MEASURES = """err0                =  4.000000e-01 at=  3.029000e-06
gain0               = -3.010948e+00 at=  3.029000e-06
port0_0             =  4.000000e-01 at=  3.029000e-06
port0_1             =  8.000000e-01 at=  3.029000e-06
port0_2             =  6.000000e-01 at=  3.029000e-06
port0_3             =  6.000000e-01 at=  3.029000e-06
"""

PASSES = """fsm 0 det_en 205.080
fsm 0 pass quadrant 0 swap 0 code 4 at 605.080
fsm 0 pass quadrant 0 swap 1 code 5 at 925.080
fsm 0 pass quadrant 1 swap 0 code 8 at 1245.080
fsm 0 pass quadrant 1 swap 1 code 8 at 1565.080
fsm 0 pass quadrant 2 swap 0 code 7 at 1885.080
fsm 0 pass quadrant 2 swap 1 code 6 at 2205.080
fsm 0 pass quadrant 3 swap 0 code 6 at 2525.080
fsm 0 pass quadrant 3 swap 1 code 6 at 2845.080
fsm 0 done 2845.080 range_end 0000 cal 000000111111 000000111111 000011111111 000000001111
"""


def test_reads_a_known_run():
    (result,) = read(PASSES + MEASURES, 1, 1.2)
    assert result.codes == [4, 8, 6, 6]
    assert result.first == [4, 8, 7, 6]
    assert result.second == [5, 8, 6, 6]
    assert result.range_end == [False] * 4
    assert result.err_deg == pytest.approx(0.4)
    assert result.gain_db == pytest.approx(-3.010948)
    assert result.port_codes == pytest.approx([4, 8, 6, 6])
    assert (result.det_en_ns, result.done_ns, result.det_en_rises) == (205.08, 2845.08, 1)


def test_range_end_is_printed_quadrant_3_first():
    text = PASSES.replace("range_end 0000", "range_end 0011") + MEASURES
    (result,) = read(text, 1, 1.2)
    assert result.range_end == [True, True, False, False]


def test_reports_sharing_a_line_with_ngspice_progress():
    text = PASSES.replace("fsm 0 pass quadrant 1 swap 1", " Reference value :  1.28677e-06fsm 0 pass quadrant 1 swap 1")
    (result,) = read(text + MEASURES, 1, 1.2)
    assert result.second[1] == 8


def test_only_the_last_search_counts():
    earlier = "fsm 0 det_en 100.000\nfsm 0 pass quadrant 0 swap 0 code 11 at 150.000\n"
    (result,) = read(earlier + PASSES + MEASURES, 1, 1.2)
    assert result.first[0] == 4
    assert result.det_en_rises == 2


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda t: t.replace("fsm 0 done", "fsm 0 gone"), "done never rose"),
        (lambda t: t.replace("fsm 0 det_en", "fsm 0 det_on"), "det_en never rose"),
        (lambda t: t.replace("fsm 0 pass quadrant 2 swap 1 code 6 at 2205.080\n", ""), "not two for each quadrant"),
        (lambda t: t.replace("quadrant 3 swap 0", "quadrant 2 swap 0"), "not two for each quadrant"),
        (lambda t: t.replace("000011111111", "000011011111"), "not a thermometer"),
        (lambda t: t.replace("range_end 0000", "range_end 00x0"), "not known"),
        (lambda t: t.replace("code 5 at", "code 13 at"), "out of range"),
        (lambda t: t.replace("gain0               = -3.010948e+00", "gain0 = nan(ind)x"), "not a number"),
        (lambda t: t.replace("port0_3", "portX_3"), "no measure"),
        (lambda t: "", "det_en never rose"),
    ],
)
def test_garbled_or_missing_reports_fail(damage, message):
    with pytest.raises(CosimError, match=message):
        read(damage(PASSES + MEASURES), 1, 1.2)


def test_a_second_pair_missing_fails():
    with pytest.raises(CosimError, match="pair 1"):
        read(PASSES + MEASURES, 2, 1.2)


def test_defaults_follow_the_model():
    text = (cosim.ROOT / "model" / "rodoc_phase.va").read_text()
    declared = {}
    for line in text.splitlines():
        line = line.split("//")[0]
        match = re.match(r"\s*parameter real (.*?)(?:from .*)?;", line)
        if match:
            for item in match[1].split(","):
                name, value = item.split("=")
                declared[name.strip()] = float(value)
    assert declared == cosim.DEFAULTS


def test_formula_and_reference():
    # a balance at code 4.6 with no offset: both passes stop at 5
    params = {"lag0": 1.4}
    assert cosim.target(params, 0, 4, 0) > 0 > cosim.target(params, 0, 5, 0)
    assert cosim.target(params, 0, 4, 1) < 0 < cosim.target(params, 0, 5, 1)
    result = cosim.expected(params)[0]
    assert (result.first.code, result.second.code, result.code) == (5, 5, 5)
    # an offset of one code moves the passes apart, the kept code stays
    params["offset0"] = 2 * 5e-3 * 1.0
    result = cosim.expected(params)[0]
    assert (result.first.code, result.second.code, result.code) == (6, 4, 5)


def test_stuck_comparator_runs_each_pass_to_an_end():
    low = cosim.expected({}, cmp=0)
    high = cosim.expected({}, cmp=1)
    assert [(r.first.code, r.second.code, r.code, r.range_end) for r in low] == [(0, search.TOP, 6, True)] * 4
    assert [(r.first.code, r.second.code, r.code, r.range_end) for r in high] == [(search.TOP, 0, 6, True)] * 4


def test_model_err_picks_the_worst_signed_gap():
    params = {"lag2": -1.5, "zero0": 0.5}
    # adder 0: gap_low -0.5, gap_high 0; adder 2: gap_low -1.5, gap_high 1.5 (equal: gap_low kept)
    assert cosim.model_err(params, [6, 6, 6, 6]) == pytest.approx(-1.5)


def test_unknown_parameter_is_refused():
    with pytest.raises(CosimError, match="unknown model parameters"):
        cosim.target({"lagg0": 1.0}, 0, 6, 0)


def test_deck_pins_follow_the_tops_port_order():
    # d_cosim lists each port MSB first: low[31:0] = cal[31:0], then high = {det_en, swap, sel, cal[47:32]}
    pins = cosim.pins(3)
    assert len(pins) == 52
    assert pins[0] == "c3_2_7" and pins[31] == "c3_0_0"
    assert pins[32:36] == ["den3", "swap3", "sel1_3", "sel0_3"]
    assert pins[36] == "c3_3_11" and pins[-1] == "c3_2_8"


def test_deck_has_one_cosim_instance_and_a_model_per_set():
    sets = [{"lag0": 1.0}, {"lag1": -1.0}]
    text = cosim.deck(sets, [cosim.Drive(), cosim.Drive(cmp=1)], 1.2, "top.vvp", 16)
    assert len(re.findall(r"^afsm ", text, re.M)) == 1
    assert len(re.findall(r"^nm\d ", text, re.M)) == 2
    assert "vcmpfix1 cmpfix1 0 1.2" in text
    assert "lag1=-1.000000000e+00" in text and "vlogic=+1.200000000e+00" in text
    assert "delay=1n" not in text and "rise_delay=10p" in text


def test_batches_are_limited():
    with pytest.raises(ValueError):
        cosim.run_batch([{}] * (cosim.MAX_PAIRS + 1), [cosim.Drive()] * (cosim.MAX_PAIRS + 1), 1.2, "/nonexistent", "x")


def test_spiceinit_takes_signoffs_own(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nosdi '/x/build/model/rodoc_phase.osdi'\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert "/x/build/model/rodoc_phase.osdi" in cosim.spiceinit()


def test_spiceinit_without_the_model_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(CosimError, match="make model"):
        cosim.spiceinit(tmp_path / "missing.osdi")


def test_each_run_compiles_its_own_top(tmp_path):
    first = cosim.compile_fsm(tmp_path, 1, 16, "run_0")
    second = cosim.compile_fsm(tmp_path, 1, 16, "run_1")
    assert first != second and first.is_file() and second.is_file()


def test_err_reads_as_the_yield_bench_asks():
    (result,) = read(PASSES + MEASURES, 1, 1.2)
    assert result.err == result.err_deg == pytest.approx(0.4)


def test_ngspice_is_tried_again_only_when_killed(monkeypatch):
    calls = []

    def fake(command, **options):
        calls.append(options["env"])
        code = -11 if len(calls) < 2 else 0
        return subprocess.CompletedProcess(command, code, "", "")

    monkeypatch.setattr(cosim, "_run", fake)
    assert cosim._ngspice("deck.sp", ".").returncode == 0
    assert len(calls) == 2
    assert "HOME" not in calls[0] and len(calls[1]["RODOC_LAYOUT"]) > len(calls[0]["RODOC_LAYOUT"])

    calls.clear()
    monkeypatch.setattr(cosim, "_run", lambda command, **options: calls.append(1) or subprocess.CompletedProcess(command, 1, "", ""))
    assert cosim._ngspice("deck.sp", ".").returncode == 1
    assert len(calls) == 1

    calls.clear()
    monkeypatch.setattr(cosim, "_run", lambda command, **options: calls.append(1) or subprocess.CompletedProcess(command, -11, "", ""))
    assert cosim._ngspice("deck.sp", ".").returncode == -11
    assert len(calls) == cosim.ATTEMPTS
