import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from stimulus import prbs7  # noqa: E402

UI = 400e-12
START = 0.5e-9
BITS = prbs7(300)
WARMUP = 16
COUNT = 144
# where bit 0 is sampled, searched from 0.2 ns to 8 ns
WINDOW = (0.2e-9, 8e-9)


def nrz(bits, amplitude=0.3, edge=100e-12, rise_shift=0.0, fall_shift=0.0, levels=None,
        step=1e-12):
    """Differential NRZ from START, bit m from START + m UI; crossings moved by the shifts."""
    levels = levels or {}
    value_of = [levels.get(m, amplitude if bit else -amplitude) for m, bit in enumerate(bits)]
    points = [(0.0, value_of[0])]
    for m in range(1, len(bits)):
        boundary = START + m * UI
        if bits[m] != bits[m - 1]:
            boundary += rise_shift if bits[m] else fall_shift
        points.append((boundary - edge / 2, value_of[m - 1]))
        points.append((boundary + edge / 2, value_of[m]))
    points.append((START + len(bits) * UI, value_of[-1]))
    known_time, known_value = np.array(points).T
    time = np.arange(0.0, START + len(bits) * UI, step)
    return time, np.interp(time, known_time, known_value)


def compare(time, value, bits=BITS):
    return measure.compare_bits(time, value, bits, UI, WINDOW, 127, WARMUP, COUNT)


# known eye

def test_clean_eye_height_width_and_latency():
    late = np.concatenate((np.zeros(3), BITS[:197]))
    time, value = nrz(list(late), amplitude=0.3)
    result = compare(time, value)
    assert result.bit_errors == 0
    assert result.bits_compared == COUNT
    assert result.eye_height == pytest.approx(0.6, abs=1e-3)
    assert result.eye_width_ui == pytest.approx(1.0, abs=0.01)
    # bit 0 sits three bits late, sampled in its middle
    assert result.sample_time == pytest.approx(START + 3.5 * UI, abs=3e-12)


@pytest.mark.parametrize("rise, fall", [(60e-12, -20e-12), (20e-12, -60e-12)])
def test_width_and_phase_follow_each_edge(rise, fall):
    time, value = nrz(BITS[:200], rise_shift=rise, fall_shift=fall)
    result = compare(time, value)
    # late rises and early falls each close the eye from their own side
    assert result.eye_width_ui == pytest.approx((UI - rise + fall) / UI, abs=0.01)
    assert result.sample_time == pytest.approx(START + 0.5 * UI + (rise + fall) / 2, abs=4e-12)
    assert result.eye_height == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("dip, bump", [(0.2, 0.05), (0.05, 0.2)])
def test_height_takes_the_lowest_one_and_the_highest_zero(dip, bump):
    # lone bits, so that moving off the middle only makes them worse
    lone = [m for m in range(WARMUP, WARMUP + COUNT) if BITS[m - 1] == BITS[m + 1] != BITS[m]]
    one = next(m for m in lone if BITS[m])
    zero = next(m for m in lone if not BITS[m])
    time, value = nrz(BITS[:200], levels={one: 0.3 - dip, zero: -0.3 + bump})
    result = compare(time, value)
    assert result.eye_height == pytest.approx(0.6 - dip - bump, abs=1e-3)
    assert result.bit_errors == 0


def test_flipped_bits_are_counted():
    received = list(BITS[:200])
    for m in (WARMUP + 5, WARMUP + 50, WARMUP + 51, WARMUP + 140):
        received[m] ^= 1
    # outside the compared bits, so not counted
    received[WARMUP + COUNT + 2] ^= 1
    time, value = nrz(received)
    result = compare(time, value)
    assert result.bit_errors == 4
    assert result.eye_height < 0


def test_offset_eye_slices_at_zero():
    time, value = nrz(BITS[:200])
    result = compare(time, value + 0.4)
    # every zero sits above the 0 V threshold
    assert result.bit_errors == sum(1 for b in BITS[WARMUP:WARMUP + COUNT] if not b)


# failures

def test_inverted_waveform_does_not_align():
    time, value = nrz(BITS[:200])
    with pytest.raises(measure.AlignmentError):
        compare(time, -value)


def test_noise_does_not_align():
    time = np.arange(0, 100e-9, 1e-12)
    value = np.random.default_rng(1).normal(0, 0.3, len(time))
    with pytest.raises(measure.AlignmentError):
        compare(time, value)


def test_short_waveform_fails():
    time, value = nrz(BITS[:100])
    with pytest.raises(measure.MeasureError):
        compare(time, value)


@pytest.mark.parametrize("garble", ["none", "nan", "backwards", "shape", "empty"])
def test_garbled_waveform_fails(garble):
    time, value = nrz(BITS[:200])
    if garble == "none":
        value = None
    elif garble == "nan":
        value = value.copy()
        value[5000] = np.nan
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "shape":
        value = value[:-3]
    else:
        time, value = np.array([]), np.array([])
    with pytest.raises(measure.MeasureError):
        compare(time, value)


def test_latency_range_must_stay_within_one_pattern():
    time, value = nrz(BITS[:200])
    with pytest.raises(measure.MeasureError):
        measure.compare_bits(time, value, BITS, UI, (0, 128 * UI), 127, WARMUP, COUNT)


# energy

def test_energy_per_bit_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full(len(time), 10e-3)
    current[time > 50e-9] = 30e-3
    # 20 ns at 10 mA, then 20 ns at 30 mA, from 1.2 V, over 100 bits
    per_bit = measure.energy_per_bit(time, current, 1.2, 30e-9, 70e-9, 100)
    assert per_bit == pytest.approx(1.2 * (10e-3 + 30e-3) * 20e-9 / 100, rel=1e-3)


def test_energy_follows_the_voltage():
    time = np.linspace(0, 10e-9, 101)
    assert measure.energy_per_bit(time, np.full(101, 1e-3), np.full(101, 2.0), 0, 10e-9, 1) == \
        pytest.approx(20e-12)


@pytest.mark.parametrize("window, bits", [((5e-9, 20e-9), 10), ((8e-9, 2e-9), 10),
                                          ((0, 10e-9), 0)])
def test_energy_outside_the_waveform_fails(window, bits):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.ones(101), 1.2, window[0], window[1], bits)


def split_currents():
    """A supply feeding a 1 mA clock group, a 10 uA monitor and a driver from 9 to 29 mA."""
    time = np.linspace(0, 100e-9, 1001)
    clock = np.full(len(time), 1e-3)
    monitor = np.full(len(time), 10e-6)
    driver = np.where(time > 50e-9, 29e-3, 9e-3) - monitor
    return time, clock + driver + monitor, {"clock": clock, "monitor": monitor, "driver": driver}


def test_energy_split_of_known_currents():
    time, total, groups = split_currents()
    # 20 ns at 10 mA, then 20 ns at 30 mA, from 1.2 V, over 100 bits
    whole, parts = measure.energy_split(time, total, groups, 1.2, 30e-9, 70e-9, 100)
    assert whole == pytest.approx(1.2 * (10e-3 + 30e-3) * 20e-9 / 100, rel=1e-3)
    assert parts["clock"] == pytest.approx(1.2 * 1e-3 * 40e-9 / 100, rel=1e-3)
    assert parts["monitor"] == pytest.approx(1.2 * 10e-6 * 40e-9 / 100, rel=1e-3)
    assert parts["driver"] == pytest.approx(1.2 * (9e-3 + 29e-3 - 2 * 10e-6) * 20e-9 / 100,
                                            rel=1e-3)
    assert list(parts) == ["clock", "monitor", "driver"]


@pytest.mark.parametrize("change", ["missing group", "small group missing", "group twice",
                                    "sense reversed", "total halved"])
def test_energy_split_that_does_not_add_up_fails(change):
    time, total, groups = split_currents()
    if change == "missing group":
        del groups["clock"]
    elif change == "small group missing":
        # 0.05 % of the supply
        del groups["monitor"]
    elif change == "group twice":
        groups["clock again"] = groups["clock"]
    elif change == "sense reversed":
        groups["clock"] = -groups["clock"]
    else:
        total = total / 2
    with pytest.raises(measure.MeasureError):
        measure.energy_split(time, total, groups, 1.2, 30e-9, 70e-9, 100)


def test_energy_split_within_its_tolerance_passes():
    time, total, groups = split_currents()
    groups["driver"] = groups["driver"] * (1 + 0.5 * measure.SPLIT_TOLERANCE)
    whole, parts = measure.energy_split(time, total, groups, 1.2, 30e-9, 70e-9, 100)
    assert sum(parts.values()) > whole


@pytest.mark.parametrize("change", ["no groups", "not finite", "short group", "absent group",
                                    "supply sign", "no supply"])
def test_garbled_energy_split_fails(change):
    time, total, groups = split_currents()
    if change == "no groups":
        groups = {}
    elif change == "not finite":
        groups["driver"] = groups["driver"].copy()
        groups["driver"][500] = np.nan
    elif change == "short group":
        groups["driver"] = groups["driver"][:-1]
    elif change == "absent group":
        groups["driver"] = None
    elif change == "supply sign":
        total, groups = -total, {name: -current for name, current in groups.items()}
    else:
        total = None
    with pytest.raises(measure.MeasureError):
        measure.energy_split(time, total, groups, 1.2, 30e-9, 70e-9, 100)


def test_edges_of_a_known_sine():
    time = np.linspace(0, 10e-9, 10001)
    value = np.sin(2 * np.pi * 1e9 * time)
    assert measure.rising_edges(time, value, 0.5) == pytest.approx(
        np.arange(10) * 1e-9 + 1e-9 / 12, abs=1e-12)
    assert measure.falling_edges(time, value, 0.5) == pytest.approx(
        np.arange(10) * 1e-9 + 5e-9 / 12, abs=1e-12)


# ngspice data files

def test_wrdata_columns(tmp_path):
    path = tmp_path / "lane.data"
    path.write_text(" time v(a) i(v1)\n 0 1 2\n 1e-9 3 4\n 1e-9 5 6\n 2e-9 7 8\n")
    data = measure.read_wrdata(path, ["a", "current"])
    assert list(data["time"]) == [0, 1e-9, 2e-9]
    assert list(data["a"]) == [1, 5, 7]
    assert list(data["current"]) == [2, 6, 8]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1e-9 x\n",
                                  " time v(a)\n 0 1\n 1e-9\n", " time\n 0\n",
                                  " time v(a)\n 1e-9 1\n 0 2\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "lane.data"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.data", ["a"])
