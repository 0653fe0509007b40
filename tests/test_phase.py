import shutil
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from conftest import tone
from rodoc.phase import (
    SignalError,
    ToneError,
    WaveformFileError,
    WindowError,
    main,
    measure_tones,
    read_wrdata,
    wrap_deg,
)

REPOSITORY = Path(__file__).resolve().parents[1]


def check(measured, amplitude, phase_deg, phase_tolerance=0.01, amplitude_tolerance=1e-3):
    assert measured.amplitude == pytest.approx(amplitude, rel=amplitude_tolerance)
    assert abs(wrap_deg(measured.phase_deg - phase_deg)) < phase_tolerance


# Known tones

def test_wrap_range():
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(-179.5) == -179.5
    assert wrap_deg(405.0) == 45.0
    assert wrap_deg(-0.0) == 0.0


def test_lo_rf_if_phases(write_wrdata):
    path = write_wrdata(
        "chain.txt",
        {
            "v(lo)": partial(tone, amplitude=0.2, frequency=20e9, phase_deg=30.0),
            "v(rf)": lambda t: 0.9 + tone(t, 0.05, 81e9, -120.0),
            "v(if)": partial(tone, amplitude=0.01, frequency=1e9, phase_deg=170.0),
            "v(mix)": lambda t: tone(t, 0.3, 20e9, -60.0) + tone(t, 0.1, 81e9, 135.0) + tone(t, 0.02, 1e9, -150.0),
        },
        stop=3e-9,
    )
    tones = {"lo": 20e9, "rf": 81e9, "if": 1e9}
    result = measure_tones(path, ["v(lo)", "v(rf)", "v(if)", "v(mix)"], tones, (1e-9, 2e-9))

    check(result["v(lo)"]["lo"], 0.2, 30.0)
    check(result["v(rf)"]["rf"], 0.05, -120.0)
    check(result["v(if)"]["if"], 0.01, 170.0)
    check(result["v(mix)"]["lo"], 0.3, -60.0)
    check(result["v(mix)"]["rf"], 0.1, 135.0)
    check(result["v(mix)"]["if"], 0.02, -150.0)
    assert result["v(lo)"]["rf"].amplitude < 1e-6


def test_sine_is_cosine_minus_90(write_wrdata):
    path = write_wrdata("sine.txt", {"v(a)": lambda t: 0.5 * np.sin(2 * np.pi * 20e9 * t)}, stop=2e-9)
    check(measure_tones(path, ["v(a)"], {"lo": 20e9}, (1e-9, 2e-9))["v(a)"]["lo"], 0.5, -90.0)


def test_phase_180_reported_as_plus_180(write_wrdata):
    path = write_wrdata("invert.txt", {"v(a)": partial(tone, amplitude=1.0, frequency=20e9, phase_deg=180.0)}, stop=2e-9)
    measured = measure_tones(path, ["v(a)"], {"lo": 20e9}, (1e-9, 2e-9))["v(a)"]["lo"]
    assert abs(abs(measured.phase_deg) - 180.0) < 0.01


@pytest.mark.parametrize("frequency", [18.75e9, 20.75e9])
def test_band_edges_on_4ns_windows(write_wrdata, frequency):
    signals = {
        "v(p0)": partial(tone, amplitude=0.02, frequency=frequency, phase_deg=12.0),
        "v(p3)": partial(tone, amplitude=0.015, frequency=frequency, phase_deg=12.0 - 135.0),
    }
    path = write_wrdata("edge.txt", signals, stop=9e-9)
    result = measure_tones(path, ["v(p0)", "v(p3)"], {"lo": frequency}, (4e-9, 8e-9))
    check(result["v(p0)"]["lo"], 0.02, 12.0)
    check(result["v(p3)"]["lo"], 0.015, -123.0)


@pytest.mark.parametrize("frequency", [18.75e9, 20.75e9])
def test_band_edges_refuse_1ns_window(write_wrdata, frequency):
    path = write_wrdata("edge.txt", {"v(p0)": partial(tone, amplitude=0.02, frequency=frequency, phase_deg=0.0)}, stop=3e-9)
    with pytest.raises(WindowError, match="not a whole number"):
        measure_tones(path, ["v(p0)"], {"lo": frequency}, (1e-9, 2e-9))


def test_window_off_by_a_tiny_fraction_refused(write_wrdata):
    path = write_wrdata("lo.txt", {"v(a)": partial(tone, amplitude=1.0, frequency=20e9, phase_deg=0.0)}, stop=3e-9)
    measure_tones(path, ["v(a)"], {"lo": 20e9}, (1e-9, 2e-9 + 1e-16))
    with pytest.raises(WindowError):
        measure_tones(path, ["v(a)"], {"lo": 20e9}, (1e-9, 2e-9 + 1e-14))
    with pytest.raises(WindowError):
        measure_tones(path, ["v(a)"], {"lo": 20e9}, (2e-9, 1e-9))


def test_uneven_steps_with_near_duplicates(tmp_path):
    from conftest import ngspice_text

    rng = np.random.default_rng(3)
    steps = rng.choice([0.25e-12, 0.02e-12, 1e-19], size=20000, p=[0.6, 0.3, 0.1])
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 2.2e-9]
    values = 0.7 * np.cos(2 * np.pi * 81e9 * time + np.radians(-44.0))
    path = tmp_path / "uneven.txt"
    path.write_text(ngspice_text(["time", "v(rf)"], [time, values]))
    check(measure_tones(path, ["v(rf)"], {"rf": 81e9}, (1e-9, 2e-9))["v(rf)"]["rf"], 0.7, -44.0)


def test_coarse_data_refused(write_wrdata):
    path = write_wrdata("coarse.txt", {"v(a)": partial(tone, amplitude=1.0, frequency=81e9, phase_deg=0.0)}, stop=2e-9, largest=3e-12)
    with pytest.raises(ToneError, match="too coarse"):
        measure_tones(path, ["v(a)"], {"rf": 81e9}, (1e-9, 2e-9))


def test_zero_tone_refused(write_wrdata):
    path = write_wrdata("zero.txt", {"v(a)": lambda t: 0.0 * t}, stop=2e-9)
    with pytest.raises(ToneError, match="undefined"):
        measure_tones(path, ["v(a)"], {"lo": 20e9}, (1e-9, 2e-9))


# Broken inputs

@pytest.fixture
def good_file(write_wrdata):
    return write_wrdata(
        "good.txt",
        {"v(a)": partial(tone, amplitude=1.0, frequency=20e9, phase_deg=0.0), "v(b)": lambda t: 0.5 + 0 * t},
        stop=2e-9,
    )


def rewrite_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_file(tmp_path):
    with pytest.raises(WaveformFileError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveformFileError, match="line 1"):
        read_wrdata(path)


def test_no_header(good_file):
    lines = good_file.read_text().splitlines()
    good_file.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(WaveformFileError, match=r"good\.txt, line 1: no header"):
        read_wrdata(good_file)


def test_header_of_several_scales(good_file):
    rewrite_line(good_file, 1, " time  v(a)  time  v(b)  time  v(c)")
    with pytest.raises(WaveformFileError, match="wr_singlescale"):
        read_wrdata(good_file)


def test_garbled_line(good_file):
    rewrite_line(good_file, 100, " 2.4e-11  0.31")
    with pytest.raises(WaveformFileError, match=r"good\.txt, line 100: 2 values"):
        read_wrdata(good_file)


def test_non_numeric_value(good_file):
    rewrite_line(good_file, 57, " 1.4e-11  0.3  abc")
    with pytest.raises(WaveformFileError, match=r"line 57: non-numeric value 'abc'"):
        read_wrdata(good_file)


def test_nan_value(good_file):
    rewrite_line(good_file, 80, " 1.9e-11  nan  0.5")
    with pytest.raises(WaveformFileError, match="line 80: value is not finite"):
        read_wrdata(good_file)


def test_time_going_backwards(good_file):
    rewrite_line(good_file, 30, " 1e-15  0.3  0.5")
    with pytest.raises(WaveformFileError, match="line 30: time goes backwards"):
        read_wrdata(good_file)


def test_truncated_mid_line(good_file):
    text = good_file.read_text()
    good_file.write_text(text[: len(text) // 2 + 9])
    with pytest.raises(WaveformFileError, match="garbled or truncated"):
        read_wrdata(good_file)


def test_truncated_before_window_end(good_file):
    lines = good_file.read_text().splitlines()
    good_file.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    with pytest.raises(WaveformFileError, match=rf"line {len(lines) * 2 // 3}: data end"):
        measure_tones(good_file, ["v(a)"], {"lo": 20e9}, (1e-9, 2e-9))


def test_too_few_rows(good_file):
    lines = good_file.read_text().splitlines()
    good_file.write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(WaveformFileError, match="only 2 data rows"):
        read_wrdata(good_file)


def test_unknown_signal(good_file):
    with pytest.raises(SignalError, match=r"good\.txt: no signal 'v\(c\)'.*line 1"):
        measure_tones(good_file, ["v(a)", "v(c)"], {"lo": 20e9}, (1e-9, 2e-9))


def test_signal_names_ignore_case(good_file):
    check(measure_tones(good_file, ["V(A)"], {"lo": 20e9}, (1e-9, 2e-9))["V(A)"]["lo"], 1.0, 0.0)


# Command line

def test_command_line_prints_values(good_file, capsys):
    status = main([str(good_file), "--window", "1e-9", "2e-9", "--tone", "lo=20e9", "--signal", "v(a)", "v(b)"])
    output = capsys.readouterr().out
    values = dict(line.split(" = ") for line in output.splitlines())
    assert status == 0
    assert set(values) == {"v(a).lo.amplitude", "v(a).lo.phase_deg", "v(b).lo.amplitude", "v(b).lo.phase_deg"}
    assert float(values["v(a).lo.amplitude"]) == pytest.approx(1.0, rel=1e-3)
    assert abs(float(values["v(a).lo.phase_deg"])) < 0.01
    assert float(values["v(b).lo.amplitude"]) < 1e-6


def test_command_line_fails_on_bad_input(good_file, capsys):
    rewrite_line(good_file, 40, "garbage")
    status = main([str(good_file), "--window", "1e-9", "2e-9", "--tone", "lo=20e9", "--signal", "v(a)"])
    assert status != 0
    assert "line 40" in capsys.readouterr().err


def test_command_line_module_entry(good_file):
    command = [sys.executable, "-m", "rodoc.phase", str(good_file), "--window", "1e-9", "2e-9"]
    good = subprocess.run(command + ["--tone", "lo=20e9", "--signal", "v(a)"], cwd=REPOSITORY, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "v(a).lo.phase_deg = " in good.stdout
    refused = subprocess.run(command + ["--tone", "lo=18.75e9", "--signal", "v(a)"], cwd=REPOSITORY, capture_output=True, text=True)
    assert refused.returncode != 0
    assert "not a whole number" in refused.stderr
    assert refused.stdout == ""


# Real simulator output

DECK = """* ideal sine sources for the wrdata format
vlo lo 0 sin(0.4 0.25 20g 0 0 {lo_sine_deg})
vrf rf 0 sin(0 0.01 81g 0 0 {rf_sine_deg})
rlo lo 0 1k
rrf rf 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25p 2n
wrdata {output} v(lo) v(rf)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_wrdata_end_to_end(tmp_path):
    # SIN(vo va f td theta phase) is va*sin(w*t + phase), so phi = phase - 90 degrees.
    deck = tmp_path / "sines.sp"
    output = tmp_path / "sines.txt"
    deck.write_text(DECK.format(lo_sine_deg=100.0, rf_sine_deg=-30.0, output=output))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    result = measure_tones(output, ["v(lo)", "v(rf)"], {"lo": 20e9, "rf": 81e9}, (1e-9, 2e-9))
    check(result["v(lo)"]["lo"], 0.25, 10.0, phase_tolerance=0.05)
    check(result["v(rf)"]["rf"], 0.01, -120.0, phase_tolerance=0.05)


def test_bad_frequency_refused(good_file):
    with pytest.raises(ToneError, match="positive"):
        measure_tones(good_file, ["v(a)"], {"lo": -20e9}, (1e-9, 2e-9))


def test_scale_repeated_once_by_wrdata_all(tmp_path):
    # 'wrdata FILE all' lists the time vector once more among the others
    path = tmp_path / "all.txt"
    t = np.arange(0, 1e-9 + 1e-13, 0.25e-12)
    rows = ["time a time b"] + [f"{x:.12e} {np.cos(2e10 * np.pi * x):.9e} {x:.12e} 0.5" for x in t]
    path.write_text("\n".join(rows) + "\n")
    waves = read_wrdata(path)
    assert waves.names == ("a", "b")
    assert waves.values.shape == (len(t), 2)


def test_repeated_scale_must_equal_the_first(tmp_path):
    path = tmp_path / "bad.txt"
    rows = ["time a time b"] + [f"{k}e-12 0.1 {k + 1}e-12 0.2" for k in range(10)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformFileError, match="differs from the first"):
        read_wrdata(path)
