"""wake: settling of the pad levels, the wake events and their contributions, the deck text."""

import re
import subprocess
import sys
import tomllib
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
import wake  # noqa: E402

VDD = 1.2
UI = stimulus.UI
PERIOD = wake.PATTERN_BITS
Error = measure.MeasureError

# synthetic run: ck312 rises at 1.0 + 3.2 k ns, the request falls at 8.0 ns, so the command
# is the rise at 10.6 ns; the bit centres lie at 0.3 + 0.4 k ns
CK312_FIRST = 1.0e-9
REQUEST_FALL = 8.0e-9
COMMAND = 10.6e-9
CLOCK = 14.0e-9
RUNNING_EDGE = 23.4e-9
RUNNING_SHOWN = 23.7e-9
PARK = 30.2e-9
HALF_BITS = (30.3e-9, 30.7e-9)
SETTLED = 31.1e-9
STOP = 48e-9


def ramps(time, changes, initial, high=VDD, edge=50e-12):
    """Logic waveform with linear edges from (time, level) changes."""
    points = [(time[0], high if initial else 0.0)]
    level = initial
    for when, new in changes:
        points += [(when - edge / 2, high if level else 0.0), (when + edge / 2, high if new else 0.0)]
        level = new
    points.append((time[-1], high if level else 0.0))
    t, v = zip(*points)
    return np.interp(time, t, v)


def clock(time, first, period):
    changes = []
    t = first
    while t < time[-1] - period:
        changes += [(t, True), (t + period / 2, False)]
        t += period
    return ramps(time, changes, False)


def levels(count, scale):
    """Per-bit differential levels of the repeated pattern, transition bits higher."""
    bits, _ = wake.pattern()
    out = []
    for k in range(count):
        now, before = bits[k % PERIOD], bits[(k - 1) % PERIOD]
        size = 0.6 if now != before else 0.4
        out.append(scale(k) * (size if now else -size))
    return np.array(out)


def pads(time, scale):
    """Differential pad voltage: one level a bit, 100 ps edges at the bit boundaries."""
    count = int(time[-1] / UI) + 2
    level = levels(count, scale)
    boundaries = 0.1e-9 + UI * np.arange(count)
    t = np.column_stack([boundaries - 50e-12, boundaries + 50e-12]).ravel()
    v = np.column_stack([np.roll(level, 1), level]).ravel()
    v[0] = 0.0
    return np.interp(time, t, v)


def release_scale(k):
    centre = 0.3e-9 + UI * k
    if centre < PARK:
        return 0.0
    if any(abs(centre - half) < 1e-12 for half in HALF_BITS):
        return 0.5
    return 1.0


def run_data(scale=release_scale, running_shown=RUNNING_SHOWN, park=PARK):
    time = np.arange(0, STOP, 2e-12)
    differential = pads(time, scale)
    return {
        "time": time,
        "pad_p": 0.6 + differential / 2,
        "pad_n": 0.6 - differential / 2,
        "ck312": clock(time, CK312_FIRST, 3.2e-9),
        "ckq_0": ramps(time, [(1.5e-9, True), (2.3e-9, False), (CLOCK, True),
                              (CLOCK + 0.8e-9, False), (CLOCK + 1.6e-9, True)], False),
        "running": ramps(time, [(running_shown, True)], False),
        "park": ramps(time, [(park, False)], True),
    }


# settled bit, on per-bit levels

def good_levels(count=4 * PERIOD):
    return levels(count, lambda k: 1.0)


def test_settled_known_answer():
    values = good_levels()
    values[:5] *= 0.5
    assert wake.settled_index(values, PERIOD) == 5


def test_settled_takes_the_last_bad_bit_in_either_order():
    for early, late in ((0.5, 0.93), (0.93, 0.5)):
        values = good_levels()
        values[3] *= early
        values[20] *= late
        assert wake.settled_index(values, PERIOD) == 21


def test_tolerance_is_five_percent_of_each_final_level():
    values = good_levels()
    values[10] *= 1.049
    assert wake.settled_index(values, PERIOD) == 0
    values[10] /= 1.049
    values[10] *= 1.051
    assert wake.settled_index(values, PERIOD) == 11

    # 0.025 V is within 5 % of a 0.6 V transition level but not of a 0.4 V steady one
    values = good_levels()
    steady = int(np.argmax(np.isclose(np.abs(values[:PERIOD]), 0.4)))
    transition = int(np.argmax(np.isclose(np.abs(values[:PERIOD]), 0.6)))
    values[transition] += 0.025
    assert wake.settled_index(values, PERIOD) == 0
    values[steady] += 0.025
    assert wake.settled_index(values, PERIOD) == steady + 1


def test_each_bit_is_held_against_its_own_pattern_bit():
    # 19 compared bits, so the reference starts three bits into the pattern
    values = good_levels(2 * PERIOD + 3)
    assert wake.settled_index(values, PERIOD) == 0
    shifted = np.concatenate([np.roll(values[:-PERIOD], 1), values[-PERIOD:]])
    with pytest.raises(Error, match="settled"):
        wake.settled_index(shifted, PERIOD)


def test_short_settled_run_fails():
    values = good_levels(3 * PERIOD)
    values[PERIOD + 2] *= 0.5
    with pytest.raises(Error, match="settled"):
        wake.settled_index(values, PERIOD)


@pytest.mark.parametrize("values", [
    [],
    [0.4] * (2 * PERIOD),
    np.zeros(3 * PERIOD),
    np.full(3 * PERIOD, np.nan),
    np.ones((2, 2 * PERIOD)),
])
def test_garbled_levels_fail(values):
    with pytest.raises(Error):
        wake.settled_index(values, PERIOD)


def test_missing_reference_period_fails():
    with pytest.raises(Error, match="reference"):
        wake.settled_index(good_levels(2 * PERIOD - 1), PERIOD)


# events

def test_events_known_answer():
    events = wake.wake_events(run_data(), VDD, REQUEST_FALL)
    assert events["command"] == pytest.approx(COMMAND, abs=1e-12)
    assert events["clock"] == pytest.approx(CLOCK, abs=1e-12)
    assert events["running"] == pytest.approx(RUNNING_EDGE, abs=1e-12)
    assert events["park"] == pytest.approx(PARK, abs=1e-12)


def test_command_is_the_first_rise_after_the_request():
    events = wake.wake_events(run_data(), VDD, REQUEST_FALL - 3.2e-9)
    assert events["command"] == pytest.approx(COMMAND - 3.2e-9, abs=1e-12)


def test_running_far_from_a_ck312_rise_fails():
    with pytest.raises(Error, match="ck312 rise"):
        wake.wake_events(run_data(running_shown=RUNNING_EDGE + 1.0e-9), VDD, REQUEST_FALL)


def test_events_out_of_order_fail():
    with pytest.raises(Error, match="not after"):
        wake.wake_events(run_data(park=RUNNING_EDGE - 1e-9), VDD, REQUEST_FALL)


@pytest.mark.parametrize("name", ["ck312", "ckq_0", "running", "park", "time"])
def test_missing_signal_fails(name):
    data = run_data()
    del data[name]
    with pytest.raises(Error):
        wake.wake_events(data, VDD, REQUEST_FALL)


def test_no_restart_fails():
    data = run_data()
    data["ckq_0"] = np.zeros_like(data["time"])
    with pytest.raises(Error, match="ckq_0"):
        wake.wake_events(data, VDD, REQUEST_FALL)


# sampling margins

def test_sampling_margins_known_answer():
    points = [1.0e-9, 2.6e-9, 4.2e-9]
    assert wake.sampling_margins(points, 3.0e-9, "fall") == pytest.approx((0.4e-9, 1.2e-9))
    assert wake.sampling_margins(points[::-1], 2.0e-9, "fall") == pytest.approx((1.0e-9, 0.6e-9))


def test_event_on_a_sampling_point_counts_as_after_it():
    assert wake.sampling_margins([1e-9, 2e-9], 1e-9, "fall") == pytest.approx((0.0, 1e-9))


@pytest.mark.parametrize("event", [0.5e-9, 2.5e-9])
def test_event_outside_the_sampling_points_fails(event):
    with pytest.raises(Error, match="fall"):
        wake.sampling_margins([1e-9, 2e-9], event, "fall")


def test_output_lag_takes_the_clock_and_cosimulation_delays_off():
    assert wake.output_lag(1.0e-9, 0.3e-9) == pytest.approx(1e12 * (0.7e-9 - wake.COSIM_DELAY))


def test_routed_delay_under_the_clock_delay_fails():
    with pytest.raises(wake.BenchError):
        wake.output_lag(0.35e-9, 0.3e-9)


def test_every_corner_has_a_delay_for_each_output():
    for corner, delays in wake.OUTPUT_DELAY.items():
        sample = wake.SAMPLE_DELAY[corner]
        for name in wake.TO_LANE:
            for delay in delays[wake.output_group(name)]:
                assert wake.output_lag(delay, sample) > 0


# the whole measurement

def test_wake_known_answer():
    events, settled, figures = wake.measure_wake(run_data(), VDD, REQUEST_FALL)
    assert settled == pytest.approx(SETTLED, abs=10e-12)
    assert figures["wake_ns"] == pytest.approx(SETTLED - COMMAND, abs=10e-12)
    assert figures["wake_clock_ns"] == pytest.approx(CLOCK - COMMAND, abs=1e-12)
    assert figures["wake_monitor_ns"] == pytest.approx(RUNNING_EDGE - CLOCK, abs=1e-12)
    assert figures["wake_park_ns"] == pytest.approx(SETTLED - RUNNING_EDGE, abs=10e-12)
    assert sum(figures[name] for name in wake.FIGURES[1:]) == pytest.approx(figures["wake_ns"])


def test_slow_final_approach_moves_the_settled_bit():
    def scale(k):
        centre = 0.3e-9 + UI * k
        return 0.0 if centre < PARK else 1 - np.exp(-(centre - PARK) / 0.5e-9)

    # 1 - exp(-x / 0.5 ns) reaches 0.95 at x = 1.5 ns, so the first bit within 5 % is the
    # centre at or after 31.7 ns
    _, settled, _ = wake.measure_wake(run_data(scale), VDD, REQUEST_FALL)
    assert settled == pytest.approx(31.9e-9, abs=10e-12)


def test_bits_never_settled_fail():
    data = run_data(lambda k: 0.0 if 0.3e-9 + UI * k < PARK else 0.5 + 0.01 * k)
    with pytest.raises(Error):
        wake.measure_wake(data, VDD, REQUEST_FALL)


def test_parked_run_fails():
    with pytest.raises(Error):
        wake.measure_wake(run_data(lambda k: 0.0), VDD, REQUEST_FALL)


def test_contributions_out_of_order_fail():
    events = {"command": 1.0, "clock": 2.0, "running": 3.0, "park": 3.5}
    assert wake.contributions(events, 4.0)["wake_park_ns"] == pytest.approx(1.0)
    with pytest.raises(Error):
        wake.contributions(events, 2.5)


# deck

LANE = (ROOT / "circuits" / "tx_lane.sp").read_text()


def test_lane_loses_its_serializer_and_brings_out_the_logic_nets():
    text, ports = wake.wake_lane(LANE)
    assert "ser16to8" not in text
    assert text.splitlines()[0].startswith(".subckt tx_lane_wake ck0 ")
    assert text.rstrip().endswith(".ends tx_lane_wake")
    assert not any(port.startswith("word_") for port in ports)
    assert ports[-9:] == ["ck312"] + [f"d8_{k}" for k in range(8)]
    assert {"ck_en", "park", "mon", "wclk", "pad_p", "pad_n"} <= set(ports)
    assert "vdd_ser16to8" not in ports and "vdd_retime" in ports and "vdd_driver" in ports
    assert len(ports) == len(set(ports))
    kept = [line for line in LANE.splitlines() if line.startswith(("x", "c")) and "xser" not in line]
    assert all(line in text for line in kept)
    # the retimer's three streams, each into its own mux
    assert [line.split()[0] for line in text.splitlines() if line.endswith(" mux4")] == \
        ["xmux_pre", "xmux_main", "xmux_post"]
    assert "+ dr_0 dr_1 dr_2 dr_3 dm_0 dm_1 dm_2 dm_3 dp_0 dp_1 dp_2 dp_3 vdd_retime vss retime" \
        in text


def test_lane_without_one_serializer_fails():
    with pytest.raises(wake.BenchError):
        wake.wake_lane(LANE.replace(" ser16to8", " other_cell"))
    with pytest.raises(wake.BenchError):
        wake.wake_lane(LANE.replace(".subckt tx_lane", ".subckt tx_other"))


def test_deck_connects_the_logic_and_holds_the_codes():
    args = Namespace(corner="ss", tmax=20e-12)
    _, ports = wake.wake_lane(LANE)
    text = wake.wake_deck(args, stimulus.LaneTiming(), ports, ["header.sp"], (22, 9),
                          "wake_cosim.vvp", "wake.data")
    assert text.startswith("* ")
    assert "delay=100p" in text
    for name in ["ck_en", "park", "wclk", "d8_0", "d8_7"]:
        assert f"r{name} {name}_logic {name} 100" in text
        assert f"alate_{name} d_{name} d_{name}_late late_{name}" in text
    assert "alogic_in [ck312 mon] [d_ck312 d_mon]" in text
    assert "alogic [d_ck312 d_mon] [d_ck_en d_park" in text
    # ck_en rises 1216.6 ps and park falls 1139.2 ps after the port's edge, the logic's clock
    # 364.9 ps after it at ss
    assert "late_ck_en d_buffer(rise_delay=751.7p fall_delay=759.0p)" in text
    assert "late_park d_buffer(rise_delay=672.9p fall_delay=674.3p)" in text
    assert "late_d8_3 d_buffer(rise_delay=616.2p" in text
    assert re.search(r"alogic_out \[d_ck_en_late d_park_late d_wclk_late .* d_state_3 ", text)
    assert "tx_lane_wake" in text and "vword" not in text
    # every supply port of the lane on the one supply
    instance = re.search(r"^xlane .*?tx_lane_wake$", text, re.MULTILINE | re.DOTALL).group(0)
    nets = instance.replace("\n+", " ").split()[1:-1]
    assert len(nets) == len(ports)
    assert "vdd_" not in instance
    for group in lane.SUPPLY_GROUPS:
        if group != "ser16to8":
            assert nets[ports.index(f"vdd_{group}")] == "vdd"
    assert nets[ports.index("vss")] == "0"
    # pub is active low: code 22 = 10110 leaves pub_0 and pub_3 high
    assert "vpub_0 pub_0_src 0 {vdd}" in text
    assert "vpub_1 pub_1_src 0 0" in text
    assert "vpd_0 pd_0_src 0 {vdd}" in text
    assert "vpd_1 pd_1_src 0 0" in text


def test_deck_with_an_unknown_supply_port_fails():
    args = Namespace(corner="ss", tmax=20e-12)
    spare = LANE.replace(" vdd_driver vss\n", " vdd_driver vdd_spare vss\n", 1)
    _, ports = wake.wake_lane(spare.replace("xpad_p pad_p vdd_driver", "xpad_p pad_p vdd_spare"))
    assert "vdd_spare" in ports
    with pytest.raises(wake.BenchError):
        wake.wake_deck(args, stimulus.LaneTiming(), ports, ["header.sp"], (22, 9),
                       "wake_cosim.vvp", "wake.data")


def test_schedule_puts_the_request_inside_the_first_ckmon_high_phase():
    timing = stimulus.LaneTiming()
    rise, fall, stop = wake.schedule(timing)
    first = timing.first_rise + (timing.reset_cycles + 1) * timing.clock_period
    assert first < timing.reset_release + timing.clock_period
    assert first < rise < first + timing.clock_period / 2
    assert fall < stop - wake.WINDOW


def test_window_holds_a_wake_at_the_row_limit():
    limits = tomllib.loads((ROOT / "signoff" / "inseries.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "wake")
    assert wake.WINDOW - PERIOD * UI > row["max"] * 1e-9


def test_wake_that_leaves_no_settled_period_before_the_reference_fails():
    last = COMMAND + wake.WINDOW - PERIOD * UI
    data = run_data(lambda k: 0.0 if 0.3e-9 + UI * k < last - UI else 1.0)
    _, settled, _ = wake.measure_wake(data, VDD, REQUEST_FALL)
    assert settled == pytest.approx(last - 0.5 * UI, abs=0.51 * UI)
    data = run_data(lambda k: 0.0 if 0.3e-9 + UI * k < last + UI else 1.0)
    with pytest.raises(Error, match="settled"):
        wake.measure_wake(data, VDD, REQUEST_FALL)


# the monitor's flag in the logic

def icarus_log(tmp_path, top, sources):
    """What the testbench top, built from sources, prints."""
    image = tmp_path / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                            *map(str, sources)], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          timeout=120).stdout


def test_toggle_monitor_runs_in_the_cycle_of_its_edge(tmp_path):
    log = icarus_log(tmp_path, "toggle_monitor_tb",
                     [ROOT / "tests" / "cases" / "toggle_monitor_tb.sv",
                      ROOT / "rtl" / "toggle_monitor.sv"])
    results = re.findall(r"^RESULT checks=(\d+) errors=(\d+)$", log, re.MULTILINE)
    assert len(results) == 1, log
    checks, errors = map(int, results[0])
    assert checks >= 20 and errors == 0, log


def test_wrapper_delays_the_logic_clock_on_both_edges(tmp_path):
    log = icarus_log(tmp_path, "wake_cosim_clock_tb",
                     [ROOT / "tests" / "cases" / "wake_cosim_clock_tb.sv", wake.WRAPPER,
                      *sorted((ROOT / "rtl").glob("*.sv"))])
    results = re.findall(r"^RESULT rose=([\d.]+) fell=([\d.]+)$", log, re.MULTILINE)
    assert len(results) == 1, log
    rose, fell = map(float, results[0])
    assert rose == pytest.approx(10.365, abs=1e-3)
    assert fell == pytest.approx(11.965, abs=1e-3)


def test_logic_image_compiles_with_its_clock_delay(tmp_path):
    image = wake.compile_logic(tmp_path, 0x1234, 5.9e-9, 10.65e-9, 0.365e-9)
    assert image.stat().st_size > 0
