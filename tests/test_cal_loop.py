"""cal_loop: the probed copy of tx_cal, loop gain and phase margin, settling, steps and decks."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cal_loop  # noqa: E402
import measure  # noqa: E402

TX_CAL = (ROOT / "circuits" / "tx_cal.sp").read_text()
RAW = (ROOT / "tests" / "cases" / "cal_loop_op.txt").read_text()
Error = cal_loop.SimulationError
MeasureError = measure.MeasureError


def replaced(old, new, text=TX_CAL):
    assert old in text
    return text.replace(old, new)


# probed copy of tx_cal

def test_probes_go_between_each_op_amp_and_its_loop_node():
    lines = cal_loop.probed_netlist(TX_CAL).splitlines()
    assert "xoppd xpd_loop vref gpd ibpd en vdd vss cal_opamp" in lines
    assert "xoppu xpu_loop vpuref gpu ibpu en vdd vss cal_opamp" in lines
    assert "xopvs vsense_loop vref vgate ibvs en vdd vss cal_opamp" in lines
    assert "vloop_pd xpd_loop xpd dc 0 ac 0" in lines
    assert "iloop_vs 0 vsense dc 0 ac 0" in lines


def test_nothing_else_changes():
    probed = cal_loop.probed_netlist(TX_CAL).splitlines()
    kept = [line for line in probed if not line.startswith(("xop", "vloop_", "iloop_"))]
    original = [line for line in TX_CAL.splitlines() if not line.startswith("xop")]
    assert kept == original


@pytest.mark.parametrize("old, new", [
    ("xoppd xpd vref gpd", "xoppd xpd vref gpdx"),
    ("xopvs vsense vref", "xopvs vref vsense"),
    ("xoppu xpu vpuref gpu ibpu en vdd vss cal_opamp\n", ""),
    ("xoppu xpu vpuref gpu ibpu en vdd vss cal_opamp\n",
     "xoppu xpu vpuref gpu ibpu en vdd vss cal_opamp\n"
     "xoppu xpu vpuref gpu ibpu en vdd vss cal_opamp\n"),
    ("xoppd xpd vref gpd ibpd en vdd vss cal_opamp\n",
     "xoppd xpd vref gpd ibpd en vdd vss cal_opamp\n+ m=1\n"),
    (".subckt tx_cal", ".subckt tx_cal_old"),
])
def test_an_unexpected_op_amp_line_fails(old, new):
    with pytest.raises(Error):
        cal_loop.probed_netlist(replaced(old, new))


def test_a_line_outside_tx_cal_does_not_count():
    text = (TX_CAL + "\n.subckt other a b\n"
            "xoppd xpd vref gpd ibpd en vdd vss cal_opamp\n.ends other\n")
    assert cal_loop.probed_netlist(text).count("vloop_pd") == 1


# loop gain

def test_double_injection_known_answer():
    # forward gain 10 behind 1 ohm out, into 2 ohm in: the loop gain is 20/3, while the voltage
    # ratio alone reads 10.5 and the current ratio 22
    v_forward, i_forward = 1 / 11.5, 1 / 23
    assert cal_loop.loop_gain(v_forward - 1, v_forward, i_forward) == pytest.approx(20 / 3)
    # the probe current read with the wrong sign
    assert cal_loop.loop_gain(v_forward - 1, v_forward, -i_forward) == pytest.approx(22)


def two_poles(gain, first, second, freq):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def exact(gain, first, second):
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    return margin, crossing


FREQ = np.logspace(0, 10, 401)


@pytest.mark.parametrize("second", [30e6, 120e6])
def test_phase_margin_of_two_poles(second):
    margin, crossing = cal_loop.phase_margin(FREQ, two_poles(1e4, 3e3, second, FREQ))
    want_margin, want_crossing = exact(1e4, 3e3, second)
    assert margin == pytest.approx(want_margin, abs=0.2)
    assert crossing == pytest.approx(want_crossing, rel=0.01)


def test_the_worse_of_two_crossings_is_taken():
    base = two_poles(1e4, 3e3, 60e6, FREQ)
    # a resonance past the first crossing lifts the gain through unity a second time
    bump = 1 + 40 * np.exp(-np.log(FREQ / 2e8) ** 2 / 0.02) * np.exp(-1j * 0.6)
    margin, crossing = cal_loop.phase_margin(FREQ, base * bump)
    first_margin, _ = cal_loop.phase_margin(FREQ, base)
    assert crossing > 1e8
    assert margin < first_margin - 10


@pytest.mark.parametrize("gain, message", [
    (lambda f: -two_poles(1e4, 3e3, 60e6, f), "negative feedback"),
    (lambda f: two_poles(0.5, 3e3, 60e6, f), "no loop"),
    (lambda f: two_poles(1e4, 3e3, 60e6, f) + 2, "unity"),
])
def test_a_loop_that_cannot_be_judged_fails(gain, message):
    with pytest.raises(MeasureError, match=message):
        cal_loop.phase_margin(FREQ, gain(FREQ))


def test_garbled_loop_gain_fails():
    gain = two_poles(1e4, 3e3, 60e6, FREQ)
    gain[10] = np.nan
    with pytest.raises(MeasureError):
        cal_loop.phase_margin(FREQ, gain)
    with pytest.raises(MeasureError):
        cal_loop.phase_margin(FREQ[::-1], gain)
    with pytest.raises(MeasureError):
        cal_loop.phase_margin(FREQ, gain[:-1])


def test_op_amp_gain():
    assert cal_loop.gain_db(0.5 + 0j, 0.6005 + 0j, 0.6 + 0j) == pytest.approx(60.0)
    with pytest.raises(Error):
        cal_loop.gain_db(0.5 + 0j, 0.6 + 0j, 0.6 + 0j)


# settling

TIME = np.linspace(0, 400e-9, 40001)


def settling(start, final, step, tau, time=TIME):
    """final, stepped away by step at start and decaying with tau."""
    return np.where(time < start, final + step,
                    final + step * np.exp(-(time - start) / tau))


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_settling_time_of_an_exponential(step):
    value = settling(10e-9, 0.6, 0.6 * step, 4e-9)
    want = 4e-9 * np.log(abs(step) / 1e-3)
    assert cal_loop.settling_time(TIME, value, 10e-9, 150e-9) == pytest.approx(want, rel=0.01)


def test_settling_is_relative_to_the_final_value():
    value = settling(10e-9, 1.2, 1.2 * 0.02, 4e-9)
    doubled = cal_loop.settling_time(TIME, value, 10e-9, 150e-9)
    assert doubled == pytest.approx(4e-9 * np.log(20), rel=0.01)
    half = settling(10e-9, 0.6, 0.6 * 0.01, 4e-9)
    assert cal_loop.settling_time(TIME, half, 10e-9, 150e-9) == pytest.approx(4e-9 * np.log(10),
                                                                             rel=0.01)


def test_no_step_and_no_settling_fail():
    with pytest.raises(MeasureError, match="no step"):
        cal_loop.settling_time(TIME, np.full(len(TIME), 0.6), 10e-9, 150e-9)
    slow = settling(10e-9, 0.6, 0.012, 60e-9)
    with pytest.raises(MeasureError, match="still outside"):
        cal_loop.settling_time(TIME, slow, 10e-9, 150e-9)
    with pytest.raises(MeasureError):
        cal_loop.settling_time(TIME, settling(10e-9, 0.6, 0.012, 4e-9), 10e-9, 500e-9)


def synthetic_run(tau):
    """A settling run with tau[(wave, step)] for each judged wave, 1 ns where not given."""
    times = {name: cal_loop.FIRST_STEP + index * cal_loop.WINDOW
             for name, index in cal_loop.STEPS.items()}
    stop = cal_loop.FIRST_STEP + len(times) * cal_loop.WINDOW
    time = np.linspace(0, stop, 60001)
    data = {"time": time}
    waves = [wave for loop in cal_loop.LOOPS for wave in cal_loop.WAVES[loop]]
    waves += list(cal_loop.OUTPUT_WAVES.values())
    for wave in waves:
        level = 0.6 if wave.startswith("v(") else 1e-4
        value = np.full(len(time), level)
        up = 1.0
        for step in cal_loop.STEPS:
            start = times[step]
            up = 1.02 if step.endswith("up") else 1.0
            gone = time >= start
            shift = tau.get((wave, step), 1e-9)
            value[gone] = level * up + level * (1 - up if up > 1 else 0.02) * np.exp(
                -(time[gone] - start) / shift)
        data[wave] = value
    data["v(xcal.vpuref)"] = 1.2 - data["v(xcal.vpuref)"]
    return data, times


@pytest.mark.parametrize("slow", [("pd", 0), ("pd", 1), ("pu", 0), ("pu", 1)])
def test_the_worst_wave_and_step_set_each_loop(slow):
    loop, which = slow
    wave = cal_loop.WAVES[loop][which]
    data, times = synthetic_run({(wave, "code_down"): 5e-9})
    result = cal_loop.settle_figures(data, times, 1.2)
    want = 5e-9 * np.log(20) * 1e9
    assert result[f"settle_{loop}_ns"] == pytest.approx(want, rel=0.02)
    other = "pu" if loop == "pd" else "pd"
    assert result[f"settle_{other}_ns"] < want / 2
    assert result["settle_ns"] == pytest.approx(want, rel=0.02)


def test_level_shift_is_judged_on_its_vref_steps():
    data, times = synthetic_run({("v(xcal.vpuref)", "vref_up"): 3e-9,
                                 ("v(xcal.xpd)", "vref_up"): 9e-9})
    result = cal_loop.settle_figures(data, times, 1.2)
    assert result["settle_vs_ns"] == pytest.approx(3e-9 * np.log(20) * 1e9, rel=0.02)
    assert result["settle_pd_ns"] < 5
    assert result["step_vs_pct"] == pytest.approx(2.0, rel=0.01)


def test_a_missing_settling_step_fails():
    data, times = synthetic_run({})
    data["v(xcal.xpu)"] = np.full(len(data["time"]), 0.6)
    with pytest.raises(Error):
        cal_loop.settle_figures(data, times, 1.2)


# replica step and codes

def test_the_smallest_step_of_two_percent_is_taken():
    halves, step = cal_loop.pick_step({0: 1.0, 1: 1.008, 2: 1.016, 3: 1.024, 4: 1.032})
    assert (halves, step) == (3, pytest.approx(0.024))
    halves, _ = cal_loop.pick_step({0: 1.0, 1: 1.011, 2: 1.02, 3: 1.031, 4: 1.04})
    assert halves == 2


def test_a_bank_too_fine_or_a_missing_point_fails():
    with pytest.raises(Error):
        cal_loop.pick_step({0: 1.0, 1: 1.004, 2: 1.008, 3: 1.012, 4: 1.016})
    with pytest.raises(Error):
        cal_loop.pick_step({0: 1.0, 1: 1.004, 2: 1.008})


def values(**changes):
    base = {"code_pu": 16, "code_pd": 9}
    for side in ("pu", "pd"):
        for halves, g in zip((0, 1, 2, 3, 4), (1.0, 1.008, 1.016, 1.024, 1.032)):
            base[f"g_{side}_{halves}"] = g * (1.5 if side == "pd" else 1.0)
    base.update(changes)
    return base


def test_codes_and_steps_from_the_loop_deck():
    result, steps = cal_loop.step_figures(values(g_pd_2=1.5 * 1.021))
    assert (result["code_pu"], result["code_pd"]) == (16, 9)
    assert steps == {"pu": 3, "pd": 2}
    assert result["step_pd_pct"] == pytest.approx(2.1)
    assert result["step_pu_pct"] == pytest.approx(2.4)


@pytest.mark.parametrize("changes", [{"code_pd": 9.5}, {"code_pu": 32}, {"code_pd": None}])
def test_a_bad_code_fails(changes):
    given = values(**changes)
    given = {name: value for name, value in given.items() if value is not None}
    with pytest.raises(Error):
        cal_loop.step_figures(given)


def test_value_lines():
    assert cal_loop.parse_values("x\ncal_loop_value code_pu 16\n") == {"code_pu": 16.0}
    with pytest.raises(Error):
        cal_loop.parse_values("cal_loop_value code_pu sixteen\n")


def test_code_levels_keep_the_pull_up_active_low():
    levels = cal_loop.code_levels(17, 1, 1.2)
    assert [levels[f"pub_{k}"] for k in range(5)] == [0, 1.2, 1.2, 1.2, 0]
    assert [levels[f"pd_{k}"] for k in range(5)] == [1.2, 0, 0, 0, 1.2]
    assert (levels["halfb"], levels["half"]) == (0, 1.2)


# decks and files

def test_node_sets_leave_out_currents_and_model_nodes():
    lines = cal_loop.nodesets(RAW)
    assert lines == [".nodeset v(vdd)=1.2", ".nodeset v(xcal.xpd)=0.599751847",
                     ".nodeset v(xcal.gpd)=0.5227699029", ".nodeset v(xcal.vpuref)=0.6019301728"]


@pytest.mark.parametrize("old, new", [("No. Variables: 6", "No. Variables: 7"),
                                      ("\t5.227699029200000e-01", "\tgarbled"),
                                      ("\t5.227699029200000e-01", "\tnan"),
                                      ("Values:", "Numbers:")])
def test_a_garbled_operating_point_fails(old, new):
    with pytest.raises(Error):
        cal_loop.nodesets(RAW.replace(old, new))


def test_settling_deck_steps_the_codes_and_vref():
    deck, times = cal_loop.settle_deck(Path("h.sp"), Path("n.sp"), 1.2, 0.6,
                                       {"pu": 16, "pd": 31}, {"pu": 3, "pd": 2}, "ns.sp")
    lines = deck.splitlines()
    source = {line.split()[0]: line for line in lines if line.startswith("v")}
    up, down = times["code_up"], times["code_down"]
    # pull-up 16 to 17 with its half leg: pub_0 and halfb fall, pub_4 stays low
    assert source["vpub_0"].startswith(f"vpub_0 pub_0_source 0 pwl(0 1.2 {up:.6g} 1.2")
    assert source["vhalfb"].startswith("vhalfb halfb_source 0 pwl(0 1.2")
    assert source["vpub_4"] == "vpub_4 pub_4_source 0 0"
    # pull-down at the top code steps from 29 to 30
    assert source["vpd_0"].startswith("vpd_0 pd_0_source 0 pwl(0 1.2")
    assert source["vpd_1"].startswith("vpd_1 pd_1_source 0 pwl(0 0")
    assert source["vhalf"] == "vhalf half_source 0 0"
    assert f"{down + cal_loop.EDGE:.6g} 0)" in source["vpd_1"]
    assert source["vvref"].startswith(f"vvref vref_source 0 pwl(0 0.6 {times['vref_up']:.6g} 0.6")
    assert " 0.612 " in source["vvref"]
    assert f".include {cal_loop.TX_CAL}" in deck


def write_ac(folder, loop, gain, opamp_gain, freq=FREQ, header="frequency"):
    """AC files of one loop whose loop gain is gain and whose op-amp gain is opamp_gain."""
    v_forward = 1 / (1 + gain)
    columns = [v_forward - 1, v_forward, np.zeros(len(freq)), opamp_gain * v_forward]
    table = [freq] + [part for value in columns for part in (np.real(value), np.imag(value))]
    np.savetxt(folder / f"cal_loop_v_{loop}.data", np.column_stack(table), header=header,
               comments="")
    current = np.full(len(freq), 1e-9 + 0j)
    np.savetxt(folder / f"cal_loop_i_{loop}.data",
               np.column_stack([freq, np.real(-current), np.imag(-current)]), header=header,
               comments="")


@pytest.mark.parametrize("gains", [(1000, 2000, 500), (500, 2000, 1000)])
def test_loop_figures_from_the_ac_files(tmp_path, gains):
    seconds = {"pd": 30e6, "pu": 60e6, "vs": 120e6}
    for loop, opamp_gain in zip(cal_loop.LOOPS, gains):
        write_ac(tmp_path, loop, two_poles(1e4, 3e3, seconds[loop], FREQ), opamp_gain)
    result = cal_loop.loop_figures(tmp_path)
    for loop in cal_loop.LOOPS:
        margin, crossing = exact(1e4, 3e3, seconds[loop])
        assert result[f"pm_{loop}_deg"] == pytest.approx(margin, abs=0.2)
        assert result[f"fc_{loop}_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert result["gain_pd_db"] == pytest.approx(20 * np.log10(gains[0]))
    assert result["gain_db"] == pytest.approx(20 * np.log10(500))


def test_ac_files_that_disagree_or_are_missing_fail(tmp_path):
    for loop in cal_loop.LOOPS:
        write_ac(tmp_path, loop, two_poles(1e4, 3e3, 60e6, FREQ), 1000)
    write_ac(tmp_path, "pu", two_poles(1e4, 3e3, 60e6, FREQ * 1.01), 1000, freq=FREQ * 1.01)
    (tmp_path / "cal_loop_i_pu.data").write_text(
        (tmp_path / "cal_loop_i_pd.data").read_text())
    with pytest.raises(Error, match="differ in frequency"):
        cal_loop.loop_figures(tmp_path)
    write_ac(tmp_path, "pu", two_poles(1e4, 3e3, 60e6, FREQ), 1000)
    cal_loop.loop_figures(tmp_path)
    (tmp_path / "cal_loop_v_vs.data").unlink()
    with pytest.raises(Error, match="cal_loop_v_vs"):
        cal_loop.loop_figures(tmp_path)
