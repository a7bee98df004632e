"""deemph: reading the levels, the two tables and their figures, the codes, and the deck."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deemph  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "deemph_levels.log").read_text()
SETTINGS = deemph.ALL_SETTINGS
Error = deemph.DeemphError


def ideal_levels(vdd=1.2, pre_sign=-1):
    """Levels of an ideal SST driver into 100 ohm: v = b x[n] - c x[n-1] - a x[n+1] in 48ths of
    half the Thevenin swing. pre_sign = +1 gives a pre-cursor tap wired without its inversion."""
    levels = {}
    for h_post, h_pre in SETTINGS:
        main = 48 - h_post - h_pre
        for state, (pre, bit, post) in deemph.STATES.items():
            level = (main * (2 * bit - 1) - h_post * (2 * post - 1)
                     + pre_sign * h_pre * (2 * pre - 1))
            levels[(h_post, h_pre, state)] = vdd / 2 * level / 48
    return levels


def tables(levels):
    deemph_table = [deemph.deemphasis_db(levels, setting) for setting in deemph.POST_SWEEP]
    preshoot_table = [deemph.preshoot_db(levels, setting) for setting in deemph.PRE_SWEEP]
    return deemph_table, preshoot_table


def replaced(old, new, text=CASE):
    assert old in text
    return text.replace(old, new)


# known answers

def test_ideal_driver_gives_the_architecture_tables():
    deemph_table, preshoot_table = tables(ideal_levels())
    assert deemph_table[8] == pytest.approx(3.5218, abs=1e-4)
    assert deemph_table[13] == pytest.approx(6.7764, abs=1e-4)
    assert preshoot_table[1] == pytest.approx(0.3697, abs=1e-4)
    assert preshoot_table[7] == pytest.approx(2.9952, abs=1e-4)
    result = deemph.figures(deemph_table, preshoot_table)
    assert result["deemph_max_db"] == pytest.approx(8.5194, abs=1e-4)
    assert result["deemph_step_db"] == pytest.approx(0.9151, abs=1e-4)
    assert result["deemph_zero_db"] == pytest.approx(0.0, abs=1e-12)
    assert result["preshoot_max_db"] == pytest.approx(3.5218, abs=1e-4)
    assert result["preshoot_step_db"] == pytest.approx(0.5266, abs=1e-4)
    assert result["preshoot_zero_db"] == pytest.approx(0.0, abs=1e-12)


def test_mixed_setting_gives_both_figures():
    # h_pre = 2, h_post = 8: steady 28, after a transition 44, before one 32 (in 48ths)
    levels = ideal_levels()
    assert deemph.deemphasis_db(levels, (8, 2)) == pytest.approx(20 * math.log10(44 / 28))
    assert deemph.preshoot_db(levels, (8, 2)) == pytest.approx(20 * math.log10(32 / 28))


def test_pre_tap_without_its_inversion_gives_negative_preshoot():
    _, preshoot_table = tables(ideal_levels(pre_sign=+1))
    assert preshoot_table[8] == pytest.approx(-3.5218, abs=1e-4)


def test_run_log_known_answer():
    levels = deemph.parse_levels(CASE, SETTINGS)
    assert len(levels) == len(SETTINGS) * len(deemph.STATES)
    assert levels[(0, 8, "before_fall")] == pytest.approx(0.600884)
    assert levels[(0, 8, "low")] == pytest.approx(-0.400909)
    assert levels[(15, 0, "fall")] == pytest.approx(-0.600884)
    deemph_table, preshoot_table = tables(levels)
    assert deemph_table[15] == pytest.approx(20 * math.log10(1.201768 / 0.451226), abs=1e-9)
    assert preshoot_table[8] == pytest.approx(20 * math.log10(1.201768 / 0.801818), abs=1e-9)
    result = deemph.figures(deemph_table, preshoot_table)
    assert result["deemph_max_db"] == pytest.approx(8.5085, abs=1e-4)
    assert result["deemph_step_db"] == pytest.approx(0.9145, abs=1e-4)
    assert result["preshoot_max_db"] == pytest.approx(3.5149, abs=1e-4)
    assert result["preshoot_step_db"] == pytest.approx(0.5260, abs=1e-4)
    assert result["preshoot_zero_db"] == pytest.approx(0.0, abs=1e-6)
    assert deemph.deemphasis_db(levels, (8, 2)) == pytest.approx(
        20 * math.log10(1.101874 / 0.701694), abs=1e-9)
    assert deemph.preshoot_db(levels, (8, 2)) == pytest.approx(
        20 * math.log10(0.801818 / 0.701694), abs=1e-9)


def test_level_after_a_progress_line():
    text = replaced("deemph_level 3 0 high 0 0.525956\n",
                    " Reference value :  0.00000e+00deemph_level 3 0 high 0 0.525956\n")
    assert deemph.parse_levels(text, SETTINGS)[(3, 0, "high")] == pytest.approx(0.525956)


def test_both_signs_enter_each_setting():
    # a before-rise level 10 % weaker takes the swing before a transition from 1.2 V to 1.14 V
    levels = ideal_levels()
    levels[(0, 6, "before_rise")] = -0.54
    levels[(11, 0, "fall")] = -0.54
    steady = 1.2 * 36 / 48
    assert deemph.preshoot_db(levels, (0, 6)) == pytest.approx(20 * math.log10(1.14 / steady))
    assert deemph.deemphasis_db(levels, (11, 0)) == pytest.approx(
        20 * math.log10(1.14 / (1.2 * 26 / 48)))


# worst picks

def flat(count, step=0.5):
    return [step * k for k in range(count)]


def test_largest_step_in_either_order():
    rising = [0.0, 0.3, 1.4, 1.8] + [1.8 + 0.5 * k for k in range(1, 13)]
    falling = [0.5 * k for k in range(13)] + [6.0, 7.1, 7.4]
    assert deemph.figures(rising, flat(9))["deemph_step_db"] == pytest.approx(1.1)
    assert deemph.figures(falling, flat(9))["deemph_step_db"] == pytest.approx(1.1)
    pre_rising = [0.0, 0.3, 1.5, 1.9, 2.3, 2.7, 3.1, 3.5, 3.9]
    pre_falling = [0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4, 2.6, 3.9]
    assert deemph.figures(flat(16), pre_rising)["preshoot_step_db"] == pytest.approx(1.2)
    assert deemph.figures(flat(16), pre_falling)["preshoot_step_db"] == pytest.approx(1.3)


def test_a_drop_counts_as_a_step():
    table = flat(16)
    table[7] = 1.5
    assert deemph.figures(table, flat(9))["deemph_step_db"] == pytest.approx(2.5)
    pre = flat(9, 0.45)
    pre[4] = 0.3
    assert deemph.figures(flat(16), pre)["preshoot_step_db"] == pytest.approx(1.95)


def test_range_is_the_top_setting():
    table = [0.55 * k for k in range(16)]
    table[14] = 8.0
    pre = [0.45 * k for k in range(9)]
    pre[7] = 3.9
    result = deemph.figures(table, pre)
    assert result["deemph_max_db"] == pytest.approx(0.55 * 15)
    assert result["preshoot_max_db"] == pytest.approx(0.45 * 8)


def test_zero_is_a_magnitude():
    for value in (-0.2, 0.2):
        table, pre = flat(16), flat(9)
        table[0], pre[0] = value, -value
        result = deemph.figures(table, pre)
        assert result["deemph_zero_db"] == pytest.approx(0.2)
        assert result["preshoot_zero_db"] == pytest.approx(0.2)


def test_sweeps_are_kept_apart():
    # the pre-cursor figures come from the h_pre sweep alone
    levels = ideal_levels()
    levels[(0, 8, "before_fall")] = 0.3
    deemph_table, preshoot_table = tables(levels)
    result = deemph.figures(deemph_table, preshoot_table)
    assert result["deemph_max_db"] == pytest.approx(8.5194, abs=1e-4)
    assert result["preshoot_max_db"] == pytest.approx(20 * math.log10(0.9 / 0.8), abs=1e-9)


# bad input

def test_pads_against_the_main_bit_fail():
    levels = {key: -value for key, value in ideal_levels().items()}
    with pytest.raises(Error, match="do not follow"):
        deemph.deemphasis_db(levels, (4, 0))
    levels = ideal_levels()
    levels[(0, 3, "before_fall")], levels[(0, 3, "before_rise")] = -0.6, 0.6
    with pytest.raises(Error, match="h_pre = 3"):
        deemph.preshoot_db(levels, (0, 3))


def test_missing_level_fails():
    with pytest.raises(Error, match="h_post = 7, h_pre = 0 rise"):
        deemph.parse_levels(replaced("deemph_level 7 0 rise 5 0.600884\n", ""), SETTINGS)


def test_missing_setting_fails():
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith("deemph_level 0 3 "))
    with pytest.raises(Error, match="h_post = 0, h_pre = 3 high"):
        deemph.parse_levels(text, SETTINGS)


@pytest.mark.parametrize("line", [
    "deemph_level 5 0 high 0 0.475961.1",
    "deemph_level 5 0 high 0.475961",
    "deemph_level 5 0 high 0 nan",
    "deemph_level 5 0 high x 0.475961",
    "deemph_level five 0 high 0 0.475961",
    "deemph_level 5 0 steady 0 0.475961",
    "deemph_level 16 0 high 0 0.475961",
    "deemph_level 5 9 high 0 0.475961",
    "deemph_level 5 0 high 1 0.475961",
])
def test_garbled_line_fails(line):
    text = replaced("deemph_level 5 0 high 0 0.475961\n", line + "\n")
    with pytest.raises(Error):
        deemph.parse_levels(text, SETTINGS)


def test_repeated_level_fails():
    text = replaced("deemph_level 5 0 high 0 0.475961\n", "deemph_level 5 0 high 0 0.475961\n" * 2)
    with pytest.raises(Error, match="twice"):
        deemph.parse_levels(text, SETTINGS)


def test_cut_short_run_fails():
    one = "\n".join(line for line in CASE.splitlines() if line.startswith("deemph_level 4 0 "))
    assert len(deemph.parse_levels(one + "\ndeemph_done\n", [(4, 0)])) == 6
    with pytest.raises(Error, match="end"):
        deemph.parse_levels(one + "\n", [(4, 0)])


def test_level_of_another_setting_fails():
    one = "\n".join(line for line in CASE.splitlines()
                    if line.startswith("deemph_level 4 0 ") or line == "deemph_done")
    with pytest.raises(Error):
        deemph.parse_levels(one, [(5, 0)])
    with pytest.raises(Error):
        deemph.parse_levels(one, [(0, 4)])


def test_short_table_fails():
    with pytest.raises(Error):
        deemph.figures(flat(15), flat(9))
    with pytest.raises(Error):
        deemph.figures(flat(16), flat(8))


# codes

@pytest.fixture
def tables_give(monkeypatch, tmp_path):
    """Codes from stand-in replica tables; records whether the model bench was asked."""
    asked = []
    args = deemph.parse_args(["--cells", "c.sp", "--header", "h.sp", "--dir", str(tmp_path)])

    def give(found):
        monkeypatch.setattr(deemph.cal, "measure", lambda *_: ({}, {}))
        monkeypatch.setattr(deemph.cal, "expected_codes", lambda params, tables, side: found[side])

        def model_codes(*_):
            asked.append(True)
            return 21, 22, "the logic on the model", {}
        monkeypatch.setattr(deemph.lane, "model_codes", model_codes)
        return deemph.trimmed_codes(args, tmp_path)
    return give, asked


def test_one_code_a_side_skips_the_model(tables_give):
    give, asked = tables_give
    assert give({"pu": {17: 0}, "pd": {12: 0}})[:2] == (17, 12)
    assert not asked


@pytest.mark.parametrize("found", [
    {"pu": {16: 0, 17: 0}, "pd": {12: 0}},
    {"pu": {17: 0}, "pd": {11: 0, 12: 0}},
    {"pu": {17: 1}, "pd": {12: 0}},
])
def test_a_choice_or_a_failed_verify_asks_the_model(tables_give, found):
    give, asked = tables_give
    assert give(found)[:2] == (21, 22)
    assert asked


# deck

def pwl_levels(text, net):
    """Input level of one mux output at every sweep point, from its pwl."""
    line = next(line for line in text.splitlines() if line.startswith(f"b{net} "))
    text = re.search(r"pwl\(v\(state\), (.*)\)", line).group(1)
    numbers = [float(word) for word in text.split(",")]
    return dict(zip(numbers[0::2], numbers[1::2]))


def test_deck_states_and_code_polarity():
    text = deemph.deck_text(Path("h.spice"), Path("c.spice"), Path("d.sp"), (8, 2), 22, 9, 1.2)
    # pub is active low, pd active high
    assert "vpub_1 pub_1_source 0 0\n" in text
    assert "vpub_0 pub_0_source 0 {vdd}\n" in text
    assert "vpd_0 pd_0_source 0 {vdd}\n" in text
    assert "vpd_1 pd_1_source 0 0\n" in text
    assert "dc vstate 0 5 0.5\n" in text
    assert "xdriver ym ymb yp ypb yr yrb pad_p pad_n\n" in text

    inputs = {net: pwl_levels(text, net) for net in deemph.INPUTS}
    for index, (state, (pre, main, post)) in enumerate(deemph.STATES.items()):
        expected = {"ym": main, "ymb": 1 - main, "yp": post, "ypb": 1 - post, "yr": pre,
                    "yrb": 1 - pre}
        for net, bit in expected.items():
            assert inputs[net][index] == pytest.approx(1.2 * bit), (state, net)
        assert f"let point = v(state)[{2 * index}]" in text
        assert f"echo deemph_level 8 2 {state} $&point $&padlevel" in text
    # the point between high and before_fall moves the pre inputs a fifth of the way
    assert inputs["yr"][0.5] == pytest.approx(1.2 * 0.8)
    assert inputs["yrb"][0.5] == pytest.approx(1.2 * 0.2)
    assert inputs["ym"][0.5] == pytest.approx(1.2)


def test_states_each_flip_one_cursor():
    states = list(deemph.STATES.values())
    for first, second in zip(states, states[1:] + states[:1]):
        assert sum(a != b for a, b in zip(first, second)) == 1
    assert deemph.STATES["rise"] == (1, 1, 0) and deemph.STATES["before_fall"] == (0, 1, 1)


def test_nodesets_of_the_first_state():
    lines = deemph.nodesets((8, 2), 1.2)
    # high: P side main gate low, post and pre gates high; N side the opposite
    assert ".nodeset v(xdriver.in_p_main)=0" in lines
    assert ".nodeset v(xdriver.in_p_post)=1.2" in lines
    assert ".nodeset v(xdriver.in_p_pre)=1.2" in lines
    assert ".nodeset v(xdriver.in_n_main)=1.2" in lines
    assert ".nodeset v(xdriver.in_n_pre)=0" in lines
    assert ".nodeset v(xdriver.xpredrv_p_half_main.xb)=1.2" in lines
    # 28 of 48 half-slices: 0.6 V + 0.3 V * 28 / 48 on pad_p
    assert ".nodeset v(pad_p)=0.775" in lines
    assert ".nodeset v(pad_n)=0.425" in lines
    assert not any("post" in line and "half" in line for line in lines)
