"""Link side of the model: driver tables, launched edge, pulse response, eye, link_model.sv, and
the lane bench's use of the model bench."""

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import lane  # noqa: E402
import link  # noqa: E402
import stimulus  # noqa: E402
from channel.writer import frequency_grid  # noqa: E402

CONDUCTANCE_LOG = (CASES / "link_conductance.log").read_text()
UI = stimulus.UI
FREQUENCY = frequency_grid()


def flat_tables(conductance=1 / 1200, vdd=1.2, capacitance=1e-18, rise=60e-12, fall=60e-12):
    """Equal pull-up and pull-down at every code, half-slices at half, a driver of capacitance."""
    frequency = np.logspace(6, np.log10(40e9), 50)
    susceptance = 2 * np.pi * frequency * capacitance
    return {
        "format": link.FORMAT, "vdd": vdd, "pad_cap": 1e-18,
        "g_pu": [conductance] * link.CODES, "g_pd": [conductance] * link.CODES,
        "g_pu_half": [conductance / 2] * link.CODES, "g_pd_half": [conductance / 2] * link.CODES,
        "admittance": {"frequency": frequency.tolist(), "pu_real": [0.0] * 50,
                       "pu_imag": susceptance.tolist(), "pd_real": [0.0] * 50,
                       "pd_imag": susceptance.tolist()},
        "launch": {"rise_2080": rise, "fall_2080": fall, "rise_delay": 250e-12,
                   "fall_delay": 250e-12},
    }


def ideal_pulse(code_pu=16, code_pd=16, phases=1):
    """A channel that passes one UI unchanged and nothing else."""
    return {"values": np.ones(phases), "samples_per_ui": phases, "cursors": 1, "start": 0.0,
            "main_cursor": 0, "main_phase": 0, "edge": 1e-12, "launch_delay": 191e-12,
            "dc_gain": 1.0, "code_pu": code_pu, "code_pd": code_pd}


def ramp_edge(time, start, full, before, after):
    return before + (after - before) * np.clip((time - start) / full, 0, 1)


# conductance tables

def test_tables_known_answer():
    tables = link.parse_tables(CONDUCTANCE_LOG)
    assert tables["g_pu"][16] == pytest.approx(0.000833906)
    assert tables["g_pd_half"][0] == pytest.approx(tables["g_pd"][0] / 2, rel=0.01)
    assert tables["g_pu"][31] > tables["g_pu"][0]
    zpu, zpd = link.driver_impedance(tables, 16, 16)
    assert zpu == pytest.approx(49.97, abs=0.01)
    assert zpd == pytest.approx(49.98, abs=0.01)


@pytest.mark.parametrize("code_pu, code_pd", [(3, 7), (7, 3)])
def test_driver_impedance_takes_each_side_its_own_code(code_pu, code_pd):
    tables = flat_tables()
    tables["g_pu"] = [(code + 1) * 1e-4 for code in range(link.CODES)]
    tables["g_pu_half"] = [(code + 1) * 0.5e-4 for code in range(link.CODES)]
    tables["g_pd"] = [(code + 1) * 2e-4 for code in range(link.CODES)]
    tables["g_pd_half"] = [(code + 1) * 1e-4 for code in range(link.CODES)]
    zpu, zpd = link.driver_impedance(tables, code_pu, code_pd)
    assert zpu == pytest.approx(1 / (24 * (code_pu + 1) * 1e-4))
    assert zpd == pytest.approx(1 / (48 * (code_pd + 1) * 1e-4))


@pytest.mark.parametrize("old, new", [
    ("link_table pu 7 ", "link_table pu 7x "),
    ("link_table pd 16 0.000833729", "link_table pd 16 nan"),
    ("link_table pd 16 0.000833729", "link_table pd 16 -0.000833729"),
    ("link_table pd 31 ", "link_table pd 30 "),
    ("link_table pu 3 ", "link_table pu 3 1e-3 "),
    ("link_value done 1", ""),
])
def test_garbled_conductance_log_fails(old, new):
    assert old in CONDUCTANCE_LOG
    with pytest.raises(link.LinkError):
        link.parse_tables(CONDUCTANCE_LOG.replace(old, new, 1))


def test_missing_conductance_lines_fail():
    lines = [line for line in CONDUCTANCE_LOG.splitlines() if "link_table pu 12 " not in line]
    with pytest.raises(link.LinkError):
        link.parse_tables("\n".join(lines))


# tables file

def test_tables_file_round_trip(tmp_path):
    path = tmp_path / "link_tables.json"
    path.write_text(json.dumps(flat_tables()))
    assert link.load_tables(path)["g_pu"][5] == pytest.approx(1 / 1200)


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace('"g_pd_half"', '"g_pd_halves"'),
    lambda text: text.replace('"pad_cap": 1e-18', '"pad_cap": -1'),
    lambda text: text.replace('"format": 1', '"format": 2'),
    lambda text: text.replace('"rise_2080": 6e-11', '"rise_2080": NaN'),
    lambda text: text.replace('"pu_real": [0.0, ', '"pu_real": ['),
])
def test_garbled_tables_file_fails(tmp_path, garble):
    path = tmp_path / "link_tables.json"
    text = json.dumps(flat_tables())
    garbled = garble(text)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(link.LinkError):
        link.load_tables(path)


def test_missing_tables_file_fails(tmp_path):
    with pytest.raises(link.LinkError):
        link.load_tables(tmp_path / "link_tables.json")


def deck_sources(deck):
    """Bench voltage sources of a deck: name to its value text."""
    return {line.split()[0]: " ".join(line.split()[3:]) for line in deck.splitlines()
            if line.startswith("v")}


def test_driver_decks_hold_the_pre_mux_with_the_post_mux():
    # every P slice pulls up and every N slice pulls down, whatever its cursor
    admittance = link.admittance_deck("h.sp", "c.sp", "d.sp")
    launch = link.launch_deck("h.sp", "c.sp", "d.sp")
    for deck in (admittance, launch):
        assert "xdriver ym ymb yp ypb yr yrb pad_p pad_n " in deck
        values = deck_sources(deck)
        assert values["vyrb"] == values["vypb"] == "{vdd}"
        assert values["vyr"] == values["vyp"] == "0"
        assert "ryr yr_src yr 100" in deck and "ryrb yrb_src yrb 100" in deck
    assert deck_sources(admittance)["vym"] == "{vdd}"


# launched edge

@pytest.mark.parametrize("rise, fall", [(60e-12, 90e-12), (90e-12, 60e-12)])
def test_launch_figures_follow_each_edge(rise, fall):
    time = np.arange(0, link.LAUNCH_STOP, 1e-12)
    vdd = 1.2
    ym = ramp_edge(time, link.RISE_AT - 25e-12, 50e-12, 0, vdd) - ramp_edge(
        time, link.FALL_AT - 25e-12, 50e-12, 0, vdd)
    rise_start, fall_start = link.RISE_AT + 200e-12, link.FALL_AT + 230e-12
    pads = (ramp_edge(time, rise_start, rise / 0.6, -0.8, 1.2)
            + ramp_edge(time, fall_start, fall / 0.6, 0, -2.0))
    data = {"time": time, "pad_p": pads / 2, "pad_n": -pads / 2, "ym": ym, "ymb": vdd - ym}
    figures = link.launch_figures(data, vdd)
    assert figures["rise_2080"] == pytest.approx(rise, abs=0.5e-12)
    assert figures["fall_2080"] == pytest.approx(fall, abs=0.5e-12)
    assert figures["rise_delay"] == pytest.approx(200e-12 + rise / 1.2, abs=0.5e-12)
    assert figures["fall_delay"] == pytest.approx(230e-12 + fall / 1.2, abs=0.5e-12)


def test_launch_figures_fail_when_the_pads_do_not_follow():
    time = np.arange(0, link.LAUNCH_STOP, 1e-12)
    ym = ramp_edge(time, link.RISE_AT, 50e-12, 0, 1.2)
    flat = np.zeros_like(time)
    with pytest.raises(link.LinkError):
        link.launch_figures({"time": time, "pad_p": flat, "pad_n": flat, "ym": ym,
                             "ymb": 1.2 - ym}, 1.2)


def test_source_edge_is_the_measured_edge_without_a_pad_pole():
    tables = flat_tables(rise=60e-12, fall=60e-12)
    edge, delay = link.source_edge(tables, FREQUENCY)
    assert edge == pytest.approx(100e-12, abs=1e-12)
    assert delay == pytest.approx(250e-12 - 50e-12, abs=1e-12)


def test_source_edge_takes_the_pad_pole_out():
    # 2 pF behind 50 ohm and a 50 ohm load: a 50 ps pole, 69 ps of 20-80 % on its own
    tables = flat_tables(conductance=1 / 1200, capacitance=2e-12, rise=100e-12, fall=100e-12)
    edge, _ = link.source_edge(tables, FREQUENCY)
    response = link.launch_transfer(tables, FREQUENCY, link.source_conductance(tables, 16, 16))
    assert link.network_edge(FREQUENCY, response, edge)[0] == pytest.approx(100e-12, abs=0.2e-12)
    assert 40e-12 < edge < 100e-12 / 0.6 - 20e-12


def test_source_edge_faster_than_the_pad_pole_fails():
    tables = flat_tables(capacitance=2e-12, rise=50e-12, fall=50e-12)
    with pytest.raises(link.LinkError):
        link.source_edge(tables, FREQUENCY)


# channel

@pytest.mark.parametrize("conductance, expected", [(1 / 50, 0.5), (1 / 25, 2 / 3)])
def test_transfer_through_a_short_channel(conductance, expected):
    tables = flat_tables()
    abcd = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    response = link.transfer(tables, 16, 16, FREQUENCY, abcd, conductance)
    assert np.allclose(response[FREQUENCY <= 5e9], expected, rtol=1e-4)


def test_source_conductance_is_the_mean_of_the_two_sides():
    tables = flat_tables()
    tables["g_pd"] = [2 / 1200] * link.CODES
    tables["g_pd_half"] = [1 / 1200] * link.CODES
    assert link.source_conductance(tables, 16, 16) == pytest.approx(1.5 * 24 / 1200)


def test_pulse_window_keeps_the_pulse_and_its_tail():
    per_ui = 4
    values = np.zeros(400)
    values[40:44] = 1.0
    values[44:200] = 0.05 * np.exp(-np.arange(156) / 8)
    start, cursors = link.pulse_window(values, per_ui)
    assert start == 36
    tail = [np.abs(values[start + cursors * per_ui:])[phase::per_ui].sum() for phase in range(4)]
    assert max(tail) <= link.TAIL_FRACTION
    shorter = [np.abs(values[start + (cursors - 1) * per_ui:])[phase::per_ui].sum()
               for phase in range(4)]
    assert max(shorter) > link.TAIL_FRACTION


def test_parameter_text_holds_every_table_and_sample():
    text = link.parameter_text(flat_tables(), ideal_pulse(phases=4))
    lines = text.splitlines()
    assert lines[-1] == "end"
    assert sum(line.startswith("g_") for line in lines) == 4 * link.CODES
    assert sum(line.startswith("pulse ") for line in lines) == 4
    assert "launch_delay_ps 191" in lines


# samples and eye

def levels(bits, main=20, post=4, swing=1.2):
    """Launched levels of an ideal driver with main and post units of 24."""
    bits = np.asarray(bits)
    now = 2 * bits - 1
    before = np.concatenate(([now[0]], now[:-1]))
    return swing * (main * now - post * before) / (main + post)


def write_samples(path, bits, park=None, per_ui=4, values=None):
    park = np.zeros(len(bits), dtype=int) if park is None else np.asarray(park, dtype=int)
    values = levels(bits) * (1 - park) if values is None else values
    lines = ["# link_model far-end samples: UI, park, bit, samples", "ui_ps 400",
             f"samples_per_ui {per_ui}", "start_ps 0.000", "cursors 1", "main_cursor 0",
             "main_phase 0"]
    for row, (bit, parked, value) in enumerate(zip(bits, park, values)):
        lines.append(f"{row} {parked} {bit} " + " ".join([f"{value:.6e}"] * per_ui))
    Path(path).write_text("\n".join(lines) + "\n")


def test_eye_known_height(tmp_path):
    bits = stimulus.prbs7(127 * 10)
    path = tmp_path / "samples.txt"
    write_samples(path, bits)
    figures = link.eye(path, "prbs7", cpu_seconds=2.0, min_bits=1200)
    # lowest one at 16/24 of 1.2 V, highest zero the same below
    assert figures["eye_height"] == pytest.approx(1.6, abs=1e-6)
    assert figures["bit_errors"] == 0
    assert figures["eye_width_ui"] > 0.7
    assert figures["bits_per_cpu_s"] == pytest.approx(len(bits) / 2.0)


@pytest.mark.parametrize("first, second", [(1400, 1700), (1700, 1400)])
def test_eye_takes_the_longest_run(tmp_path, first, second):
    junk = [1, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1, 0] * 4
    bits = list(stimulus.prbs7(first)) + junk + list(stimulus.prbs7(second, state=0x35))
    park = [0] * first + [1] * len(junk) + [0] * second
    path = tmp_path / "samples.txt"
    write_samples(path, bits, park)
    figures = link.eye(path, "prbs7", min_bits=1000)
    # three bits of warm-up, and at the end of the file the response and the phase scan
    assert figures["bits_compared"] == (1697 if first > second else 1694)
    assert figures["bit_errors"] == 0


def test_pattern_stretch_accepts_a_reversed_prbs():
    bits = np.array(stimulus.prbs7(600))[::-1]
    first, stop = link.pattern_stretch(bits, np.zeros(600, dtype=bool), "prbs7")
    assert (first, stop) == (0, 600)
    assert link.pattern_stretch(bits, np.zeros(600, dtype=bool), "prbs15") != (0, 600)


def test_eye_of_prbs15(tmp_path):
    state = 0x7FFF
    bits = []
    for _ in range(1500):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits.append(new)
    path = tmp_path / "samples.txt"
    write_samples(path, bits)
    assert link.eye(path, "prbs15", min_bits=1400)["eye_height"] == pytest.approx(1.6, abs=1e-6)
    with pytest.raises(link.LinkError):
        link.eye(path, "prbs7", min_bits=1400)


def test_eye_of_too_short_a_run_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write_samples(path, stimulus.prbs7(800))
    with pytest.raises(link.LinkError):
        link.eye(path, "prbs7", min_bits=1000)


@pytest.mark.parametrize("garble", [
    lambda lines: [line for line in lines if not line.startswith("start_ps")],
    lambda lines: lines[:20] + [lines[20] + " 0.1"] + lines[21:],
    lambda lines: lines[:20] + lines[21:],
    lambda lines: lines[:20] + [lines[20].replace("e-01", "x-01").replace("e+00", "x+00")]
    + lines[21:],
    lambda lines: lines[:20] + ["13 2 1 " + lines[20].split(" ", 3)[3]] + lines[21:],
    lambda lines: lines[:7],
])
def test_garbled_samples_fail(tmp_path, garble):
    path = tmp_path / "samples.txt"
    write_samples(path, stimulus.prbs7(1500))
    lines = path.read_text().splitlines()
    garbled = garble(lines)
    assert garbled != lines
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(link.LinkError):
        link.eye(path, "prbs7", min_bits=1000)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(link.LinkError):
        link.eye(tmp_path / "samples.txt", "prbs7")


# link_model.sv on an ideal channel

def compile_model(workdir, model_source):
    image = workdir / "link_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model_source),
                           str(ROOT / "model" / "link_tb.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return image


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("link_model"), ROOT / "model" / "link_model.sv")


def run_model(image, workdir, tables, pulse, *plusargs):
    params = workdir / "params.txt"
    params.write_text(link.parameter_text(tables, pulse))
    samples = workdir / "samples.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+link_params={params}",
                           f"+link_samples={samples}", "+bytes=40", *plusargs],
                          capture_output=True, text=True)
    results = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "link_tb":
            results[fields[1]] = float(fields[2])
    return done, results, samples


def launched(samples):
    """Far-end sample, bit and bit before of each unparked UI after the first."""
    data = link.read_samples(samples)
    rows = np.nonzero(~data["park"])[0][1:]
    return data["samples"][rows, 0], data["bits"][rows], data["bits"][rows - 1], data


def check_levels(samples, main, post, swing=1.2, tolerance=1e-6):
    value, now, before, _ = launched(samples)
    sign = 2 * now - 1
    transition = now != before
    assert np.allclose(value[transition], sign[transition] * swing, atol=tolerance)
    assert np.allclose(value[~transition], sign[~transition] * swing * (main - post) / 24,
                       atol=tolerance)


@pytest.mark.parametrize("h", [0, 8, 9, 14])
def test_ideal_channel_gives_the_launch_levels(model_image, tmp_path, h):
    done, results, samples = run_model(model_image, tmp_path, flat_tables(), ideal_pulse(),
                                       f"+h={h}")
    assert done.returncode == 0, done.stdout + done.stderr
    check_levels(samples, 24 - h / 2, h / 2)
    assert results["bit_errors"] == 0
    assert results["bits_checked"] == 256
    assert results["violations"] == 0


def test_deemphasis_at_h8_with_the_measured_tables(model_image, tmp_path):
    tables = flat_tables()
    tables.update(link.parse_tables(CONDUCTANCE_LOG))
    done, _, samples = run_model(model_image, tmp_path, tables, ideal_pulse(), "+h=8")
    assert done.returncode == 0, done.stdout + done.stderr
    value, now, before, _ = launched(samples)
    transition = np.abs(value[now != before]).mean()
    repeated = np.abs(value[now == before]).mean()
    assert 20 * math.log10(transition / repeated) == pytest.approx(20 * math.log10(24 / 16),
                                                                     abs=0.05)
    assert transition == pytest.approx(1.2, abs=0.01)


def test_parked_driver_sends_nothing(model_image, tmp_path):
    done, _, samples = run_model(model_image, tmp_path, flat_tables(), ideal_pulse(phases=4))
    assert done.returncode == 0, done.stdout + done.stderr
    data = link.read_samples(samples)
    assert data["park"][:40].all()
    assert not data["samples"][data["park"]].any()
    assert np.abs(data["samples"][~data["park"]]).min() > 0.7


def test_swapped_post_sign_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(ROOT / "model" / "link_model.sv", copy / "model")
    with open(FAULTS / "link_post_sign.patch") as patch:
        done = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, capture_output=True,
                              text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    image = compile_model(tmp_path, copy / "model" / "link_model.sv")
    done, _, samples = run_model(image, tmp_path, flat_tables(), ideal_pulse(), "+h=8")
    assert done.returncode == 0, done.stdout + done.stderr
    with pytest.raises(AssertionError):
        check_levels(samples, 20, 4)


def test_codes_away_from_the_pulse_response_warn(model_image, tmp_path):
    done, results, _ = run_model(model_image, tmp_path, flat_tables(), ideal_pulse(10, 12))
    assert done.returncode == 0, done.stdout + done.stderr
    assert results["code_warnings"] > 0
    assert "the pulse response is for 10/12" in done.stdout


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("\nend\n", "\n"),
    lambda text: text.replace("g_pd 7 ", "g_pd 7x "),
    lambda text: text.replace("vdd 1.2\n", "vdd 1.2 1.3\n"),
    lambda text: text.replace("cursors 1\n", "cursors 2\n"),
    lambda text: text.replace("g_pu_half 31 ", "g_pu_half 32 "),
    lambda text: text.replace("main_phase 0\n", "main_phase 0\nsamples 3\n"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("g_pd 3 ")),
])
def test_garbled_parameter_file_fails(model_image, tmp_path, garble):
    text = link.parameter_text(flat_tables(), ideal_pulse())
    garbled = garble(text)
    assert garbled != text
    params = tmp_path / "params.txt"
    params.write_text(garbled)
    done = subprocess.run(["vvp", "-n", str(model_image), f"+link_params={params}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "link_model" in done.stdout + done.stderr


def test_missing_parameter_file_fails(model_image, tmp_path):
    done = subprocess.run(["vvp", "-n", str(model_image), f"+link_params={tmp_path / 'none'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run(["vvp", "-n", str(model_image)], capture_output=True, text=True)
    assert done.returncode != 0


# lane bench and the model bench

@pytest.mark.parametrize("model_mv, lane_v", [(400.0, 0.38), (360.0, 0.38)])
def test_model_eye_error_is_a_magnitude(capsys, model_mv, lane_v):
    lane.model_comparison({"prbs7_eye_height_mv": model_mv}, lane_v, 8)
    lines = capsys.readouterr().out.splitlines()
    assert f"model_eye_height_mv = {model_mv:.1f}" in lines
    assert "model_eye_error_pct = 5.26" in lines


@pytest.mark.parametrize("figures, eye_height, h", [
    (None, 0.38, 8),
    ({"prbs7_eye_height_mv": 400.0}, 0.38, 6),
    ({"prbs7_eye_height_mv": 400.0}, -0.01, 8),
])
def test_no_model_eye_error_without_a_comparison(capsys, figures, eye_height, h):
    lane.model_comparison(figures, eye_height, h)
    lines = capsys.readouterr().out.splitlines()
    assert not any(line.startswith("model_eye_error_pct") for line in lines)


STUB = '''
import types

class ModelError(Exception):
    pass

calibrate = types.SimpleNamespace(SimulationError=type("SimulationError", (Exception,), {}))
link = types.SimpleNamespace(LinkError=type("LinkError", (Exception,), {}))

def run(header, netlist, workdir, params, corner, patterns):
    if corner == "bad":
        raise ModelError("the search timed out")
    return {"code_pu": 21, "code_pd": 19, "prbs7_eye_height_mv": 371.5}, ["stub"]
'''


def lane_args(corner, codes=None):
    return lane.parse_args(["--cells", "cells.sp", "--header", "header.sp", "--dir", "run",
                            "--corner", corner] + (["--codes", *codes] if codes else []))


def test_lane_takes_the_codes_of_the_model_bench(tmp_path, monkeypatch):
    stub = tmp_path / "model.py"
    stub.write_text(STUB)
    monkeypatch.setattr(lane, "MODEL_BENCH", stub)
    code_pu, code_pd, source, figures = lane.model_codes(lane_args("tt"), tmp_path)
    assert (code_pu, code_pd) == (21, 19)
    assert figures["prbs7_eye_height_mv"] == 371.5
    with pytest.raises(lane.BenchError):
        lane.model_codes(lane_args("bad"), tmp_path)


def test_lane_without_a_model_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "MODEL_BENCH", tmp_path / "model.py")
    with pytest.raises(lane.BenchError):
        lane.model_codes(lane_args("tt"), tmp_path)


def test_lane_codes_from_the_command_line_skip_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "MODEL_BENCH", tmp_path / "model.py")
    assert lane.model_codes(lane_args("tt", ["9", "10"]), tmp_path) == (
        9, 10, "set on the command line", None)
