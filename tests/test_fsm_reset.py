import shutil

import pytest

from rodoc import fsm_reset
from rodoc.fsm_reset import ResetBenchError, read

CLEAN = "".join(f"phase {p} unknown 0 mask {'0' * 58}\n" for p in "ABCD") + "reset values wrong 0\nunknown = 0\n"


def test_reads_a_clean_report():
    report = read(CLEAN)
    assert report.unknown_outputs == 0
    assert report.wrong_reset_values == 0
    assert list(report.phases) == ["A", "B", "C", "D"]


def test_names_the_unknown_outputs():
    # bit 57 is cal[47], bits 3..0 range_end[3..0]
    mask = "1" + "0" * 53 + "0011"
    text = CLEAN.replace(f"phase B unknown 0 mask {'0' * 58}", f"phase B unknown 3 mask {mask}")
    text = text.replace("unknown = 0", "unknown = 3")
    report = read(text)
    assert report.unknown_outputs == 3
    assert report.phases["B"] == (3, ["cal[47]", "range_end[1]", "range_end[0]"])


@pytest.mark.parametrize(
    "text",
    [
        "",
        CLEAN.replace("phase C", "phase X"),
        CLEAN.replace("unknown = 0", "unknown = 2"),
        CLEAN.replace("phase A unknown 0", "phase A unknown 1"),
        CLEAN.replace("mask " + "0" * 58, "mask " + "0" * 57, 1),
        CLEAN.replace("reset values wrong 0\n", ""),
        "timeout\n" + CLEAN,
    ],
)
def test_garbled_missing_or_timed_out_reports_fail(text):
    with pytest.raises(ResetBenchError):
        read(text)


icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


@icarus
def test_the_fsm_leaves_nothing_unknown(tmp_path):
    report = fsm_reset.run(tmp_path)
    assert report.unknown_outputs == 0
    assert report.wrong_reset_values == 0


@icarus
def test_a_register_left_out_of_reset_is_caught(tmp_path):
    source = fsm_reset.RTL.read_text()
    broken = source.replace("            range_end <= 4'd0;\n        end else begin", "        end else begin", 1)
    assert broken != source
    rtl = tmp_path / "calib_fsm.sv"
    rtl.write_text(broken)
    report = fsm_reset.run(tmp_path, rtl)
    assert report.unknown_outputs > 0
    assert report.phases["A"][1] == ["range_end[3]", "range_end[2]", "range_end[1]", "range_end[0]"]
