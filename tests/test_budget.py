"""Link budget: driver levels, channel loss, FFE and the eye estimate."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402
import lane  # noqa: E402
import link  # noqa: E402

UI = budget.UI
FREQUENCY = np.arange(4001) * 10e6


def flat_tables(pull_up=1 / 1200, pull_down=None, vdd=1.2, pad_cap=1e-18):
    """Every code alike, half-slices at half, a driver of negligible capacitance."""
    pull_down = pull_up if pull_down is None else pull_down
    frequency = np.logspace(6, np.log10(40e9), 50)
    return {
        "format": link.FORMAT, "corner": "flat", "vdd": vdd, "pad_cap": pad_cap,
        "g_pu": [pull_up] * link.CODES, "g_pd": [pull_down] * link.CODES,
        "g_pu_half": [pull_up / 2] * link.CODES, "g_pd_half": [pull_down / 2] * link.CODES,
        "admittance": {"frequency": frequency.tolist(), "pu_real": [0.0] * 50,
                       "pu_imag": (2 * np.pi * frequency * 1e-18).tolist(),
                       "pd_real": [0.0] * 50, "pd_imag": (2 * np.pi * frequency * 1e-18).tolist()},
        "launch": {"rise_2080": 60e-12, "fall_2080": 60e-12, "rise_delay": 250e-12,
                   "fall_delay": 250e-12},
    }


def through():
    return FREQUENCY, np.tile(np.eye(2, dtype=complex), (FREQUENCY.size, 1, 1))


def lossless_line(impedance, delay):
    angle = 2 * np.pi * FREQUENCY * delay
    abcd = np.empty((FREQUENCY.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = np.cos(angle)
    abcd[:, 0, 1] = 1j * impedance * np.sin(angle)
    abcd[:, 1, 0] = 1j * np.sin(angle) / impedance
    return FREQUENCY, abcd


def write_pad(path, gain):
    """A matched four-port with gain from each input to its output, ports inp, inn, outp, outn."""
    s = np.zeros((FREQUENCY.size, 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, far] = s[:, far, near] = gain
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=50)
    network.write_touchstone(str(path.with_suffix("")))
    return path


# driver

@pytest.mark.parametrize("conductance, swing", [(1 / 1200, 1.2), (1 / 600, 1.6)])
def test_lossless_channel_and_ideal_source_give_the_divider(conductance, swing):
    lines = budget.budget(flat_tables(conductance), 16, 16, 0, through())
    assert lines["source_ohm"] == pytest.approx(1 / (24 * conductance))
    assert lines["launch_transition_vpp"] == pytest.approx(swing)
    assert lines["launch_steady_vpp"] == pytest.approx(swing)
    assert lines["eye_vpp"] == pytest.approx(swing, rel=2e-3)
    assert lines["residual_isi_v"] < 2e-3 * swing


@pytest.mark.parametrize("h, steady", [(0, 1.2), (8, 0.8), (9, 0.75), (15, 0.45)])
def test_ffe_levels_with_equal_slices(h, steady):
    transition, level = budget.levels(flat_tables(), 16, 16, h)
    assert transition == pytest.approx(1.2)
    assert level == pytest.approx(steady)
    assert budget.launch_swing(flat_tables(), 16, 16, h, 1, 1) == pytest.approx(steady)


def test_ffe_levels_with_a_stronger_pull_up():
    # at h = 8 the repeated one has 20 slices up on P and 4 on N
    tables = flat_tables(pull_up=2 / 1200, pull_down=1 / 1200)
    transition, steady = budget.levels(tables, 16, 16, 8)
    assert transition == pytest.approx(1.2)
    assert steady == pytest.approx(1.2 * (40 / 44 - 8 / 28))
    _, resistance = budget.launch(tables, 16, 16, 8, 1, 1)
    assert resistance == pytest.approx(1200 / 44 + 1200 / 28)


@pytest.mark.parametrize("code_pu, code_pd", [(3, 7), (7, 3)])
def test_each_side_takes_its_own_code(code_pu, code_pd):
    tables = flat_tables()
    tables["g_pu"] = [(code + 1) / 12000 for code in range(link.CODES)]
    tables["g_pu_half"] = [(code + 1) / 24000 for code in range(link.CODES)]
    lines = budget.budget(tables, code_pu, code_pd, 8, through())
    assert lines["pull_up_ohm"] == pytest.approx(500 / (code_pu + 1))
    assert lines["pull_down_ohm"] == pytest.approx(50)


def test_taps_known_answer():
    assert budget.taps(1.2, 0.8) == pytest.approx((1.0, -0.2))


# FFE and eye

def test_ffe_eye_known_answer():
    # q = (0, 0.5, 0.2 - 0.1, -0.04): a post tap of twice the size gives 0.56, a swapped one 0.32
    main, post = budget.taps(*budget.levels(flat_tables(), 16, 16, 8))
    equalized = budget.equalize([0.0, 0.5, 0.2, 0.0], main, post)
    assert equalized == pytest.approx([0.0, 0.5, 0.1, -0.04])
    assert budget.eye_height(equalized, 1) == pytest.approx(0.72)


@pytest.mark.parametrize("h, expected", [(0, 1.2), (8, 0.8), (12, 0.6)])
def test_ffe_on_a_matched_line(h, expected):
    # half the Thevenin swing arrives, so the eye is vdd (1 - h / 48 - h / 48); a post tap of
    # twice the size gives 0.4 V at h = 8
    lines = budget.budget(flat_tables(), 16, 16, h, lossless_line(100.0, 3.2 * UI))
    assert lines["eye_vpp"] == pytest.approx(expected, rel=1e-3)


def test_reflections_of_a_mismatched_line():
    # 50 ohm line of one UI between a 100 ohm source and load: 4/9 arrives, then 1/9 of it
    # every second UI
    lines = budget.budget(flat_tables(), 16, 16, 0, lossless_line(50.0, UI))
    assert lines["eye_vpp"] == pytest.approx(2.4 * 4 / 9 * (1 - 1 / 8), rel=1e-3)
    assert lines["pulse_main_v"] == pytest.approx(1.2 * 4 / 9, rel=1e-3)
    assert lines["pulse_post_v"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_eye_takes_the_phase_of_the_larger_eye(first, second):
    cursors = np.array([[0.0, 0.0], [first, second], [0.05, 0.02]])
    height, cursor, phase, _ = budget.eye(cursors, 1.0, 0.0)
    assert (cursor, phase) == (1, 0 if first > second else 1)
    assert height == pytest.approx(2 * (max(first, second) - (0.05 if first > second else 0.02)))


@pytest.mark.parametrize("cursors", [[0.1, 0.6, -0.2], [-0.2, 0.6, 0.1]])
def test_eye_counts_isi_on_both_sides(cursors):
    assert budget.eye_height(cursors, 1) == pytest.approx(0.6)


# channel

@pytest.mark.parametrize("gain, loss_db", [(0.5, -6.0206), (0.25, -12.0412)])
def test_sdd21_of_a_matched_pad(tmp_path, gain, loss_db):
    frequency, abcd = budget.load_channel(write_pad(tmp_path / "pad.s4p", gain))
    assert budget.sdd21(frequency, abcd, budget.NYQUIST) == pytest.approx(loss_db, abs=1e-3)
    assert budget.sdd21(frequency, abcd, 0.0) == pytest.approx(loss_db, abs=1e-3)
    lines = budget.budget(flat_tables(), 16, 16, 0, (frequency, abcd))
    # a matched pad of gain k between 50 ohm sides: k / 2 of the Thevenin swing
    assert lines["eye_vpp"] == pytest.approx(1.2 * gain, rel=2e-3)


def test_project_channel_loss():
    path = budget.CHANNEL
    if not path.exists():
        pytest.fail(f"{path} is missing; make channel writes it")
    frequency, abcd = budget.load_channel(path)
    assert budget.sdd21(frequency, abcd, budget.NYQUIST) == pytest.approx(-8.0, abs=0.05)


# driver lines

def test_driver_lines_of_a_negligible_driver(tmp_path):
    channel = budget.load_channel(write_pad(tmp_path / "pad.s4p", 0.5))
    lines = budget.budget(flat_tables(), 16, 16, 8, channel, with_driver=True)
    assert lines["eye_with_driver_vpp"] == pytest.approx(lines["eye_vpp"], rel=1e-4)
    assert lines["driver_cap_f"] == pytest.approx(1e-18, rel=1e-3)
    assert lines["driver_conductance_s"] == pytest.approx(0.0, abs=1e-12)
    edge, _ = link.source_edge(flat_tables(), channel[0])
    assert lines["source_edge_s"] == pytest.approx(edge)


@pytest.mark.parametrize("capacitance", [1e-12, 4e-12])
def test_driver_capacitance_lowers_the_eye(tmp_path, capacitance):
    tables = flat_tables()
    tables["launch"].update(rise_2080=200e-12, fall_2080=200e-12)
    frequency = np.asarray(tables["admittance"]["frequency"])
    for side in ("pu", "pd"):
        tables["admittance"][f"{side}_imag"] = (2 * np.pi * frequency * capacitance).tolist()
    channel = budget.load_channel(write_pad(tmp_path / "pad.s4p", 0.5))
    lines = budget.budget(tables, 16, 16, 0, channel, with_driver=True)
    assert lines["driver_cap_f"] == pytest.approx(capacitance, rel=1e-3)
    assert lines["eye_with_driver_vpp"] < lines["eye_vpp"]


# missing and garbled input

def test_missing_channel_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.load_channel(tmp_path / "channel.s4p")


def test_garbled_channel_fails():
    with pytest.raises(budget.BudgetError):
        budget.load_channel(CASES / "budget_garbled.s4p")


def test_short_channel_fails():
    frequency, abcd = through()
    with pytest.raises(budget.BudgetError):
        budget.budget(flat_tables(), 16, 16, 8, (frequency[:100], abcd[:100]))


@pytest.mark.parametrize("garble", [
    lambda tables: tables.pop("pad_cap"),
    lambda tables: tables["g_pu"].pop(),
    lambda tables: tables["g_pd"].__setitem__(16, "0.02"),
    lambda tables: tables["g_pd_half"].__setitem__(3, -1e-3),
    lambda tables: tables.pop("admittance"),
])
def test_garbled_tables_fail(garble):
    tables = flat_tables()
    garble(tables)
    with pytest.raises(budget.BudgetError):
        budget.budget(tables, 16, 16, 8, through())


@pytest.mark.parametrize("codes, h", [
    ((32, 16), 8), ((16, -1), 8), ((16, 16), 16), ((16, 16), True),
])
def test_codes_and_setting_out_of_range_fail(codes, h):
    with pytest.raises(budget.BudgetError):
        budget.budget(flat_tables(), *codes, h, through())


def test_command_line_fails_on_missing_or_garbled_tables(tmp_path, capsys):
    path = tmp_path / "link_tables.json"
    assert budget.main(["--run", str(path), "16", "16"]) == 1
    path.write_text(json.dumps(flat_tables())[:-20])
    assert budget.main(["--run", str(path), "16", "16"]) == 1
    path.write_text(json.dumps(flat_tables()))
    assert budget.main(["--run", str(path), "16", "x"]) == 1
    assert "budget:" in capsys.readouterr().err


def test_command_line_prints_the_table(tmp_path, capsys):
    path = tmp_path / "link_tables.json"
    path.write_text(json.dumps(flat_tables()))
    pad = write_pad(tmp_path / "pad.s4p", 0.5)
    assert budget.main(["--run", str(path), "16", "16", "--h", "0", "--channel", str(pad)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| far-end eye height (mVppd) | 600.0 |" in lines
    assert "| channel SDD21 at 1.25 GHz (dB) | -6.02 |" in lines


# lane bench

def test_lane_prints_the_budget_of_the_model_tables(tmp_path, capsys):
    folder = tmp_path / "model" / "link"
    folder.mkdir(parents=True)
    (folder / "link_tables.json").write_text(json.dumps(flat_tables()))
    lane.budget_comparison({"code_pu": 16}, tmp_path / "model", 16, 16, 8)
    expected = budget.far_end_eye(flat_tables(), 16, 16, 8)
    assert f"budget_eye_mv = {expected * 1e3:.1f}" in capsys.readouterr().out.splitlines()


def test_lane_without_model_tables_fails(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.budget_comparison({"code_pu": 16}, tmp_path / "model", 16, 16, 8)


def test_lane_without_a_model_run_prints_no_budget(tmp_path, capsys):
    lane.budget_comparison(None, tmp_path / "model", 16, 16, 8)
    lines = capsys.readouterr().out.splitlines()
    assert not any(line.startswith("budget_eye_mv") for line in lines)
