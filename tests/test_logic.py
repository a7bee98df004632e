"""Tests of the logic bench's case-line parser and its figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

NAMES = ("power_up", "flag_pu_high", "flag_pu_low", "flag_pd_high", "flag_pd_low")


def case_text(name):
    return (CASES / f"logic_{name}.log").read_text()


def parsed():
    return {name: logic.parse_case(name, case_text(name)) for name in NAMES}


def test_known_answer():
    results = parsed()
    assert results["power_up"].failed == 1
    assert results["flag_pu_low"].failed == 2
    # the model's assertion counts as a failed check of its case
    assert results["flag_pd_high"].failed == 1
    assert results["flag_pd_high"].checks == 12
    assert logic.figures(results, NAMES) == {
        "logic_failures": 4, "cal_fail_flagged": 3, "reset_x_outputs": 2}


def test_case_lines():
    results = parsed()
    assert logic.case_line(results["flag_pu_high"]) == "case flag_pu_high pass"
    assert logic.case_line(results["power_up"]) == (
        "case power_up FAIL: 2 output bits unknown in reset")
    assert logic.case_line(results["flag_pu_low"]) == (
        "case flag_pu_low FAIL: pu replica below 45 %: no cal_fail (and 1 more)")


@pytest.mark.parametrize("old, new", [
    ("logic_value power_up x_outputs 2", "logic_value power_up x_outputs two"),
    ("logic_value power_up x_outputs 2", "logic_value power_up x_outputs"),
    ("logic_case power_up checks 11 failed 1", "logic_case power_up checks 11 failed"),
    ("logic_case power_up checks 11 failed 1", "logic_case power_up checks 11 failed 0"),
    ("logic_case power_up checks 11 failed 1", ""),
    ("logic_start power_up", ""),
    ("logic_fail power_up", "logic_fail flag_pd_low"),
    ("logic_value power_up x_outputs 2", "logic_value power_up x_outputs nan"),
    ("logic_value power_up x_outputs 2", "logic_valeu power_up x_outputs 2"),
])
def test_garbled_or_cut_output_fails(old, new):
    text = case_text("power_up")
    assert old in text
    with pytest.raises(logic.LogicError):
        logic.parse_case("power_up", text.replace(old, new))


def test_missing_figure_fails():
    results = parsed()
    results["power_up"].values.pop("x_outputs")
    with pytest.raises(logic.LogicError, match="x_outputs"):
        logic.figures(results, NAMES)

    results = parsed()
    results["flag_pd_low"].values.pop("flagged")
    with pytest.raises(logic.LogicError, match="flagged"):
        logic.figures(results, NAMES)

    results = parsed()
    results.pop("flag_pu_high")
    with pytest.raises(logic.LogicError, match="flag_pu_high"):
        logic.figures(results, NAMES)


def test_flag_must_be_a_count():
    results = parsed()
    results["flag_pu_high"].values["flagged"] = 0.5
    with pytest.raises(logic.LogicError):
        logic.figures(results, NAMES)


def test_every_case_has_its_branch_in_the_testbench():
    testbench = logic.TESTBENCH.read_text()
    for name in logic.CASES:
        assert f'name == "{name}"' in testbench


def test_ffe_cases_run():
    assert {"ffe", "registers", "ffe_pairs", "ffe_invalid", "ffe_mission"} <= set(logic.CASES)
