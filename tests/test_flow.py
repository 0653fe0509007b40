import pytest

from rodoc.flow import FlowError, config_mk, constraint_sdc, read_route_violations, read_slacks

STA_LOG = """OpenROAD v2.0
corner slow
worst setup slack 4.1234
worst hold slack 0.0871
Startpoint: ...
"""

DRT_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 162 violations.
[INFO DRT-0199]   Number of violations = 162.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""

DRC_REPORT = """violation type: Short
	srcs: net12 net13
	bbox = ( 20.1, 30.2 ) - ( 20.4, 30.3 ) on Layer Metal2
violation type: EOL
	srcs: net7
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer Metal3
"""


def test_slacks_of_a_known_log():
    assert read_slacks(STA_LOG) == (4.1234, 0.0871)


def test_negative_slack_reads():
    assert read_slacks(STA_LOG.replace("0.0871", "-0.0120")) == (4.1234, -0.012)


@pytest.mark.parametrize(
    "text",
    ["", STA_LOG.replace("worst hold slack 0.0871\n", ""), STA_LOG.replace("4.1234", "INF?x"), "Error: no design\n"],
)
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        read_slacks(text)


def test_clean_route_reads_zero():
    assert read_route_violations("", DRT_LOG) == 0


def test_violations_left_are_counted():
    log = DRT_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert read_route_violations(DRC_REPORT, log) == 2


@pytest.mark.parametrize(
    "report, log",
    [
        (None, DRT_LOG),  # no report
        ("", ""),  # no log
        ("", "[INFO DRT-0195] Start 0th optimization iteration.\n"),  # a log with no count
        (DRC_REPORT, DRT_LOG),  # report and log disagree
    ],
)
def test_missing_or_inconsistent_route_reports_fail(report, log):
    with pytest.raises(FlowError):
        read_route_violations(report, log)


def test_constraints_carry_the_period_and_the_derate():
    sdc = constraint_sdc()
    assert "-period 10 " in sdc
    assert "set_timing_derate -early 0.95" in sdc and "set_timing_derate -late 1.05" in sdc


def test_configuration_follows_the_closing_notes(tmp_path):
    text = config_mk(tmp_path)
    for line in [
        "export CORNERS = slow fast",
        "export CTS_CLUSTER_SIZE = 8",
        "export SKIP_CTS_REPAIR_TIMING = 1",
        "export SYNTH_HDL_FRONTEND = slang",
        "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2",
    ]:
        assert line in text
