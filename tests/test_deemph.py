"""deemph: reading the levels, the de-emphasis table and its three figures, and the deck."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deemph  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "deemph_levels.log").read_text()
SETTINGS = list(range(16))
Error = deemph.DeemphError


def ideal_levels(vdd=1.2):
    """Levels of an ideal SST driver into 100 ohm: half the Thevenin swing across the load."""
    levels = {}
    for h in SETTINGS:
        steady = vdd * (24 - h) / 24 / 2
        levels[(h, "high")], levels[(h, "low")] = steady, -steady
        levels[(h, "rise")], levels[(h, "fall")] = vdd / 2, -vdd / 2
    return levels


def replaced(old, new, text=CASE):
    assert old in text
    return text.replace(old, new)


# known answers

def test_ideal_driver_gives_the_architecture_table():
    table = deemph.deemphasis_db(ideal_levels())
    assert table[8] == pytest.approx(3.5218, abs=1e-4)
    assert table[13] == pytest.approx(6.7764, abs=1e-4)
    result = deemph.figures(table)
    assert result["deemph_max_db"] == pytest.approx(8.5194, abs=1e-4)
    assert result["deemph_step_db"] == pytest.approx(0.9151, abs=1e-4)
    assert result["deemph_zero_db"] == pytest.approx(0.0, abs=1e-12)


def test_run_log_known_answer():
    levels = deemph.parse_levels(CASE, SETTINGS)
    assert levels[(15, "high")] == pytest.approx(0.225613)
    assert levels[(15, "fall")] == pytest.approx(-0.600884)
    table = deemph.deemphasis_db(levels)
    assert table[15] == pytest.approx(20 * math.log10(1.201768 / 0.451226), abs=1e-9)
    result = deemph.figures(table)
    assert result["deemph_max_db"] == pytest.approx(8.5085, abs=1e-4)
    assert result["deemph_step_db"] == pytest.approx(0.9145, abs=1e-4)
    assert result["deemph_zero_db"] == pytest.approx(0.0, abs=1e-6)


def test_level_after_a_progress_line():
    text = replaced("deemph_level 3 high 0.525956\n",
                    " Reference value :  0.00000e+00deemph_level 3 high 0.525956\n")
    assert deemph.parse_levels(text, SETTINGS)[(3, "high")] == pytest.approx(0.525956)


def test_both_signs_enter_each_setting():
    # a transition low level 10 % weaker takes the swing from 1.2 V to 1.14 V
    levels = ideal_levels()
    levels[(12, "fall")] = -0.54
    table = deemph.deemphasis_db(levels)
    assert table[12] == pytest.approx(20 * math.log10(1.14 / 0.6), abs=1e-9)


# worst picks

def test_largest_step_in_either_order():
    rising = [0.0, 0.3, 1.4, 1.8] + [1.8 + 0.5 * k for k in range(1, 13)]
    falling = [0.5 * k for k in range(13)] + [6.0, 7.1, 7.4]
    assert deemph.figures(rising)["deemph_step_db"] == pytest.approx(1.1)
    assert deemph.figures(falling)["deemph_step_db"] == pytest.approx(1.1)


def test_a_drop_counts_as_a_step():
    table = [0.5 * k for k in range(16)]
    table[7] = 1.5
    assert deemph.figures(table)["deemph_step_db"] == pytest.approx(2.5)


def test_range_is_the_top_setting():
    table = [0.55 * k for k in range(16)]
    table[14] = 8.0
    assert deemph.figures(table)["deemph_max_db"] == pytest.approx(0.55 * 15)


def test_zero_is_a_magnitude():
    low = [0.5 * k for k in range(16)]
    low[0] = -0.2
    high = [0.5 * k for k in range(16)]
    high[0] = 0.2
    assert deemph.figures(low)["deemph_zero_db"] == pytest.approx(0.2)
    assert deemph.figures(high)["deemph_zero_db"] == pytest.approx(0.2)


# bad input

def test_pads_against_the_main_bit_fail():
    levels = {key: -value for key, value in ideal_levels().items()}
    with pytest.raises(Error, match="do not follow"):
        deemph.deemphasis_db(levels)


def test_missing_level_fails():
    with pytest.raises(Error, match="h = 7 rise"):
        deemph.parse_levels(replaced("deemph_level 7 rise 0.600884\n", ""), SETTINGS)


def test_missing_setting_fails():
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith("deemph_level 3 "))
    with pytest.raises(Error, match="h = 3 high"):
        deemph.parse_levels(text, SETTINGS)


@pytest.mark.parametrize("line", [
    "deemph_level 5 high 0.475961.1",
    "deemph_level 5 high",
    "deemph_level 5 high nan",
    "deemph_level five high 0.475961",
    "deemph_level 5 steady 0.475961",
    "deemph_level 16 high 0.475961",
])
def test_garbled_line_fails(line):
    text = replaced("deemph_level 5 high 0.475961\n", line + "\n")
    with pytest.raises(Error):
        deemph.parse_levels(text, SETTINGS)


def test_repeated_level_fails():
    text = replaced("deemph_level 5 high 0.475961\n", "deemph_level 5 high 0.475961\n" * 2)
    with pytest.raises(Error, match="twice"):
        deemph.parse_levels(text, SETTINGS)


def test_cut_short_run_fails():
    with pytest.raises(Error, match="end"):
        deemph.parse_levels(replaced("deemph_done\n", ""), SETTINGS)


def test_level_of_another_setting_fails():
    one = "\n".join(line for line in CASE.splitlines()
                    if line.startswith("deemph_level 4 ") or line == "deemph_done")
    assert len(deemph.parse_levels(one, [4])) == 4
    with pytest.raises(Error):
        deemph.parse_levels(one, [5])


def test_short_table_fails():
    with pytest.raises(Error):
        deemph.figures([0.5 * k for k in range(15)])


# deck

def test_deck_states_and_code_polarity():
    text = deemph.deck_text(Path("h.spice"), Path("c.spice"), Path("d.sp"), 9, 22, 9, 1.2)
    # pub is active low, pd active high
    assert "vpub_1 pub_1_source 0 0\n" in text
    assert "vpub_0 pub_0_source 0 {vdd}\n" in text
    assert "vpd_0 pd_0_source 0 {vdd}\n" in text
    assert "vpd_1 pd_1_source 0 0\n" in text
    assert text.count("\nop\n") == 4
    for state in deemph.STATES:
        assert f"echo deemph_level 9 {state} $&padlevel" in text
    # rise: main bit high, previous bit low
    rise = text.split("* rise:")[1].split("op")[0]
    assert "alter vym dc = 1.2" in rise and "alter vypb dc = 1.2" in rise
    assert "alter vymb dc = 0" in rise and "alter vyp dc = 0" in rise
