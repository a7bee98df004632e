"""Tests of the flow bench's report readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_reports as reports  # noqa: E402

SECTIONS = ("checks", "clocks", "setup", "hold", "constraints", "antennas", "end")


def case(name):
    return (CASES / name).read_text()


def timing():
    return reports.sections(case("flow_timing.log"), SECTIONS)


def paths(report):
    """The report's paths, each from its Startpoint line."""
    blocks = report.split("Startpoint: ")
    return blocks[0], ["Startpoint: " + block for block in blocks[1:]]


def swapped(report):
    head, blocks = paths(report)
    return head + "".join(reversed(blocks))


# timing


def test_worst_setup_keeps_its_sign():
    assert reports.worst_slack(timing()["setup"]) == pytest.approx(-0.49)


def test_worst_hold():
    assert reports.worst_slack(timing()["hold"]) == pytest.approx(0.20)


@pytest.mark.parametrize("section", ["setup", "hold"])
def test_worst_in_both_orders(section):
    report = timing()[section]
    values = [reports.worst_slack("".join(paths(report)[1][index:index + 1]))
              for index in range(2)]
    assert values[0] != values[1]
    assert reports.worst_slack(swapped(report)) == reports.worst_slack(report) == min(values)


def test_no_paths_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_slack("No paths found.\n")


def test_slack_sign_against_its_word_fails():
    report = timing()["setup"].replace("-0.4900   slack (VIOLATED)", "-0.4900   slack (MET)")
    with pytest.raises(reports.ReportError):
        reports.worst_slack(report)


def test_path_without_slack_fails():
    report = timing()["setup"].replace("2.8200   slack (MET)", "2.8200   slack")
    with pytest.raises(reports.ReportError):
        reports.worst_slack(report)


def test_missing_section_fails():
    text = case("flow_timing.log").replace("flow_section hold\n", "")
    with pytest.raises(reports.ReportError):
        reports.sections(text, SECTIONS)


def test_cut_log_fails():
    text = case("flow_timing.log")
    with pytest.raises(reports.ReportError):
        reports.sections(text[:text.index("flow_section antennas")], SECTIONS)


# clocks and derates


def test_clock_period():
    clocks = timing()["clocks"]
    assert reports.clock_period(clocks, "ck312") == pytest.approx(3.2)
    assert reports.clock_period(clocks, "cal_clk") == pytest.approx(204.8)


def test_missing_clock_fails():
    with pytest.raises(reports.ReportError):
        reports.clock_period(timing()["clocks"], "ck625")


def test_derate_as_written():
    assert reports.derate_pct(case("flow_derate.sdc")) == pytest.approx(5.0)


def test_smallest_derate_in_both_orders():
    text = case("flow_derate_split.sdc")
    lines = text.splitlines(keepends=True)
    assert reports.derate_pct(text) == pytest.approx(5.0)
    assert reports.derate_pct("".join(reversed(lines))) == pytest.approx(5.0)
    early = text.replace("-net_delay -early 0.9000", "-net_delay -early 0.9700")
    assert reports.derate_pct(early) == pytest.approx(3.0)


@pytest.mark.parametrize("line", [
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\n",
])
def test_missing_derate_fails(line):
    with pytest.raises(reports.ReportError):
        reports.derate_pct(case("flow_derate.sdc").replace(line, ""))


def test_partial_derate_fails():
    text = case("flow_derate.sdc").replace("-late 1.0500", "-late -clock 1.0500")
    with pytest.raises(reports.ReportError):
        reports.derate_pct(text)


# routing


def test_route_violations_last_count():
    assert reports.drc_violations(case("flow_route.log"), "") == 0


def test_route_violations_listed():
    log = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 2.\n"
    assert reports.drc_violations(log, case("flow_route_drc.rpt")) == 2


def test_route_report_disagreeing_fails():
    with pytest.raises(reports.ReportError):
        reports.drc_violations(case("flow_route.log"), case("flow_route_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(reports.ReportError):
        reports.drc_violations("[INFO DRT-0195] Start detail routing.\n", "")


def test_antennas():
    assert reports.antenna_violations(timing()["antennas"]) == 0
    report = ("[INFO ANT-0002] Found 3 net violations.\n"
              "[INFO ANT-0001] Found 5 pin violations.\n")
    assert reports.antenna_violations(report) == 3


@pytest.mark.parametrize("report", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n",
])
def test_antennas_garbled_fail(report):
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(report)


# constraint checks


def test_forwarded_clocks_stand():
    reports.constraint_checks(case("flow_check_setup.log"))


def test_clean_check_setup():
    reports.constraint_checks("")


def test_unconstrained_input_fails():
    report = case("flow_check_setup.log") + (
        "Warning: There are 2 input ports missing set_input_delay.\n  lb8[0]\n  lb8[1]\n")
    with pytest.raises(reports.ReportError, match="input ports"):
        reports.constraint_checks(report)


def test_other_endpoint_fails():
    report = case("flow_check_setup.log").replace("  wclk\n", "  wclk\n  d8[3]\n", 2)
    with pytest.raises(reports.ReportError):
        reports.constraint_checks(report)


def test_check_count_against_list_fails():
    report = case("flow_check_setup.log").replace("There are 2 unconstrained", "There are 3 unconstrained")
    with pytest.raises(reports.ReportError, match="listed"):
        reports.constraint_checks(report)


def test_garbled_check_fails():
    with pytest.raises(reports.ReportError, match="not read"):
        reports.constraint_checks("Error: something went wrong\n")


def test_derate_on_cells_not_read_fails():
    sdc = case("flow_derate.sdc") + "set_timing_derate -late -cell_delay 1.0000 [get_lib_cells */*]\n"
    with pytest.raises(reports.ReportError, match="not read"):
        reports.derate_pct(sdc)


def test_sdc_with_own_derate_refused():
    import run_flow
    with pytest.raises(run_flow.FlowError, match="derate"):
        run_flow.check_sdc("create_clock -period 3.2 ck312\nset_timing_derate -late 1.0\n")
    run_flow.check_sdc(run_flow.SDC.read_text())
