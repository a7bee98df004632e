"""Bathtub of the model's far end: opening and estimated error rate against phase."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import bathtub  # noqa: E402
import stimulus  # noqa: E402

UI = 400e-12
PER_UI = 32
LEVEL = 0.1
EDGE = 200e-12
BITS = stimulus.prbs7(127 * 12)


def nrz(bits, one=LEVEL, zero=-LEVEL, edge=EDGE):
    """Samples of an NRZ wave whose transitions follow half a sine over edge, centred on the
    UI boundaries; bit k fills UI k."""
    levels = np.where(np.asarray(bits) == 1, one, zero)
    time = np.arange(len(bits) * PER_UI) * UI / PER_UI
    index = np.minimum(np.round(time / UI).astype(int), len(bits) - 1)
    before, after = levels[np.maximum(index - 1, 0)], levels[index]
    offset = np.clip((time - index * UI) / edge, -0.5, 0.5)
    inside = (before + after) / 2 + (after - before) / 2 * np.sin(np.pi * offset)
    # away from a boundary a sample takes its own bit's level
    values = np.where(np.abs(time - index * UI) < edge / 2, inside,
                      levels[np.floor(time / UI).astype(int)])
    return values.reshape(len(bits), PER_UI)


def write_samples(path, bits, values, park=None):
    park = np.zeros(len(bits), dtype=int) if park is None else park
    lines = ["# link_model far-end samples: UI, park, bit, samples", "ui_ps 400",
             f"samples_per_ui {PER_UI}", "start_ps 0.000", "cursors 1", "main_cursor 0",
             f"main_phase {PER_UI // 2}"]
    for row, (bit, parked) in enumerate(zip(bits, park)):
        lines.append(f"{row} {parked} {bit} " + " ".join(f"{value:.9e}" for value in values[row]))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def samples(tmp_path):
    return write_samples(tmp_path / "samples.txt", BITS, nrz(BITS))


def transitions_after(centres, bits=BITS):
    index = np.round((centres - UI / 2) / UI).astype(int)
    return np.count_nonzero(np.asarray(bits)[index] != np.asarray(bits)[index + 1])


# opening

def test_opening_of_a_clean_wave(samples):
    waveform, centres, signs, ui = bathtub.far_end(samples, min_bits=1000)
    assert ui == pytest.approx(UI)
    # a quarter of the edge before the boundary a transition has come sin(pi / 4) of the way
    offsets = [0.0, UI / 2 - EDGE / 2, UI / 2 - EDGE / 4, UI / 2]
    heights = bathtub.opening(waveform, centres, signs, offsets)
    assert heights == pytest.approx([0.2, 0.2, 0.2 * math.sin(math.pi / 4), 0.0], abs=2e-4)


@pytest.mark.parametrize("one, zero", [(0.05, -0.1), (0.1, -0.05)])
def test_opening_takes_the_lowest_one_and_the_highest_zero(tmp_path, one, zero):
    values = nrz(BITS, one, zero)
    path = write_samples(tmp_path / "samples.txt", BITS, values)
    waveform, centres, signs, _ = bathtub.far_end(path, min_bits=1000)
    assert bathtub.opening(waveform, centres, signs, [0.0])[0] == pytest.approx(one - zero)


def test_scan_finds_the_noiseless_width(samples):
    figures = bathtub.scan(samples, noise=1e-3, jitter=0.0, deterministic=0.0, min_bits=1000)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["eye_height_v"] == pytest.approx(0.2, abs=1e-4)
    assert figures["centre_ui"] == pytest.approx(0.0, abs=0.01)


# error rate

@pytest.mark.parametrize("noise, level", [(0.02, 5.0), (0.04, 2.5)])
def test_noise_alone_at_the_centre(samples, noise, level):
    waveform, centres, signs, _ = bathtub.far_end(samples, min_bits=1000)
    log_ber = bathtub.log_error_rate(waveform, centres, signs, [0.0], noise, 2e-12, 10e-12)
    assert log_ber[0] / math.log(10) == pytest.approx(math.log10(ndtr(-level)), abs=1e-3)


def test_random_jitter_on_the_edge(samples):
    # a quarter of the edge before the boundary a transition lies at sin(pi / 4) of the level
    # with a slope of (pi / edge) cos(pi / 4) of it, so the jitter counts edge / (pi sigma)
    jitter = 20e-12
    waveform, centres, signs, _ = bathtub.far_end(samples, min_bits=1000)
    at = UI / 2 - EDGE / 4
    log_ber = bathtub.log_error_rate(waveform, centres, signs, [at], 1e-6, jitter, 0.0)
    share = transitions_after(centres) / centres.size
    expected = share * ndtr(-EDGE / (math.pi * jitter))
    assert math.exp(log_ber[0]) == pytest.approx(expected, rel=0.02)


def test_at_the_crossing_half_of_the_transitions_err(samples):
    waveform, centres, signs, _ = bathtub.far_end(samples, min_bits=1000)
    log_ber = bathtub.log_error_rate(waveform, centres, signs, [UI / 2], 1e-3, 2e-12, 0.0)
    expected = 0.5 * transitions_after(centres) / centres.size
    assert math.exp(log_ber[0]) == pytest.approx(expected, rel=1e-3)


def test_deterministic_jitter_narrows_the_tub_by_its_width(samples):
    clean = bathtub.scan(samples, noise=1e-3, jitter=2e-12, deterministic=0.0, steps=256,
                         min_bits=1000)
    dirac = bathtub.scan(samples, noise=1e-3, jitter=2e-12, deterministic=40e-12, steps=256,
                         min_bits=1000)
    assert clean["width_at_target_ui"] - dirac["width_at_target_ui"] == pytest.approx(0.1,
                                                                                      abs=0.01)


@pytest.mark.parametrize("jitter", [2e-12, 4e-12])
def test_random_jitter_sets_the_walls(samples, jitter):
    # a wall stands where a transition's distance from its crossing, over the jitter, reaches
    # the target's probability among the bits that change
    figures = bathtub.scan(samples, noise=1e-4, jitter=jitter, deterministic=0.0, steps=256,
                           min_bits=1000)
    share = transitions_after(bathtub.far_end(samples, min_bits=1000)[1]) / figures["bits"]
    level = _inverse_q(1e-12 / share)
    distance = EDGE / math.pi * math.atan(math.pi * jitter * level / EDGE)
    assert figures["width_at_target_ui"] == pytest.approx(1 - 2 * distance / UI, abs=0.003)


def _inverse_q(probability):
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if ndtr(-middle) > probability:
            low = middle
        else:
            high = middle
    return middle


# missing and garbled input

def test_missing_samples_fail(tmp_path):
    with pytest.raises(bathtub.BathtubError):
        bathtub.scan(tmp_path / "samples.txt")


def test_garbled_samples_fail(tmp_path):
    path = write_samples(tmp_path / "samples.txt", BITS, nrz(BITS))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-01", "x-01", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bathtub.BathtubError):
        bathtub.scan(path, min_bits=1000)


def test_short_run_fails(samples):
    with pytest.raises(bathtub.BathtubError):
        bathtub.scan(samples, min_bits=5000)


def test_samples_that_do_not_follow_the_bits_fail(tmp_path):
    path = write_samples(tmp_path / "samples.txt", BITS, -nrz(BITS))
    with pytest.raises(bathtub.BathtubError):
        bathtub.scan(path, min_bits=1000)


@pytest.mark.parametrize("noise, jitter, deterministic, target", [
    (0.0, 2e-12, 10e-12, 1e-12), (2e-3, -1e-12, 10e-12, 1e-12), (2e-3, 2e-12, -1e-12, 1e-12),
    (2e-3, 2e-12, 10e-12, 0.0), (2e-3, 2e-12, 10e-12, 0.7),
])
def test_settings_out_of_range_fail(samples, noise, jitter, deterministic, target):
    with pytest.raises(bathtub.BathtubError):
        bathtub.scan(samples, noise=noise, jitter=jitter, deterministic=deterministic,
                     target=target, min_bits=1000)


def test_command_line(samples, tmp_path, capsys):
    png = tmp_path / "bathtub.png"
    assert bathtub.main([str(samples), "--min-bits", "1000", "--png", str(png)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "bathtub_prbs7_opening_max_mv = 200.0" in lines
    assert png.stat().st_size > 1000
    assert bathtub.main([str(tmp_path / "none.txt")]) == 1
