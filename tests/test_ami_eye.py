"""Tests of the IBIS-AMI far-end eye."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ami_driver.ibs"
FAST_CASE = ROOT / "tests" / "cases" / "ami_driver_fast.ibs"
sys.path.insert(0, str(ROOT / "ibis"))
sys.path.insert(0, str(ROOT / "benches"))

import ami  # noqa: E402
import ami_eye  # noqa: E402
import stimulus  # noqa: E402

BITS = np.array(stimulus.prbs7(300))
FIRST, COUNT = 16, 144


def driver_folder(folder, text=None):
    """The case .ibs, or text, with the built AMI files beside it, as the .ibs names them."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ami_driver.ibs"
    path.write_text(CASE.read_text() if text is None else text)
    shutil.copy(ami.LIBRARY, folder / "inseries_tx.so")
    shutil.copy(ami.PARAMETERS, folder / "inseries_tx.ami")
    return path


@pytest.fixture(scope="module")
def thru(tmp_path_factory):
    """A 4-port of two ideal lines of zero length, ports inp, inn, outp, outn."""
    frequency = skrf.Frequency(0, 40, 801, unit="ghz")
    s = np.zeros((frequency.npoints, 4, 4), dtype=complex)
    s[:, 2, 0] = s[:, 0, 2] = s[:, 3, 1] = s[:, 1, 3] = 1
    path = tmp_path_factory.mktemp("thru") / "thru.s4p"
    skrf.Network(frequency=frequency, s=s, z0=50).write_touchstone(str(path))
    return path


@pytest.fixture(scope="module")
def fast_driver(tmp_path_factory):
    """A driver of 0.2 pF and a 40 ps edge, whose far end settles well within a UI."""
    return driver_folder(tmp_path_factory.mktemp("fast"), FAST_CASE.read_text())


# reading the driver

def test_driver_columns_in_order(tmp_path):
    path = driver_folder(tmp_path)
    for column, ohms, c_comp, vdd, swing in (("typ", 50, 1.8e-12, 1.2, 0.6),
                                             ("min", 60, 1.9e-12, 1.14, 1.14 * 50 / 110),
                                             ("max", 40, 1.7e-12, 1.26, 0.7)):
        driver = ami_eye.read_driver(path, column)
        assert driver.z_pullup == pytest.approx(ohms, rel=1e-4)
        assert driver.z_pulldown == pytest.approx(ohms, rel=1e-4)
        assert driver.c_comp == pytest.approx(c_comp)
        assert driver.vdd == pytest.approx(vdd)
        assert driver.library == tmp_path / "inseries_tx.so"
        swings = {waveform.kind: waveform.swing for waveform in driver.waveforms}
        assert swings == pytest.approx({"rising_waveform": swing, "falling_waveform": -swing},
                                       rel=1e-4)


def test_source_edge_of_the_vt_tables(tmp_path):
    """Each column's table is a 100 ps ramp behind its own pin pole, so 60 ps from 20 to 80 %."""
    path = driver_folder(tmp_path)
    for column in ami_eye.COLUMNS:
        driver = ami_eye.read_driver(path, column)
        for waveform in driver.waveforms:
            time, edge = waveform.source_step(driver)
            assert ami_eye.edge_2080(time, edge) == pytest.approx(60e-12, abs=1.5e-12)
            assert edge.max() < 1.05
            # the pin's own edge is slower, and so is one with twice C_comp taken out
            assert ami_eye.edge_2080(waveform.time, waveform.step) > 70e-12
            driver.c_comp *= 2
            time, edge = waveform.source_step(driver)
            driver.c_comp /= 2
            assert edge.max() > 1.1


def scaled_table(text, keyword, factor):
    """text with the currents of one I-V table multiplied by factor."""
    start = text.index(keyword)
    stop = text.index("[", start + 1)
    rows = []
    for line in text[start:stop].splitlines():
        fields = line.split()
        if fields and fields[0][0] in "-0123456789":
            line = "  ".join([fields[0]] + [f"{factor * float(value[:-1]):.4f}m"
                                            for value in fields[1:]])
        rows.append(line)
    return text[:start] + "\n".join(rows) + "\n" + text[stop:]


def test_unequal_sides_both_ways(tmp_path, monkeypatch):
    # the V/t tables are those of equal sides
    monkeypatch.setattr(ami_eye, "SWING_TOLERANCE", 1.0)
    for weak, strong in (("[Pulldown]", "z_pullup"), ("[Pullup]", "z_pulldown")):
        text = scaled_table(CASE.read_text(), weak, 0.5)
        driver = ami_eye.read_driver(driver_folder(tmp_path / weak[1:-1], text), "typ")
        weak_side = "z_pulldown" if strong == "z_pullup" else "z_pullup"
        assert getattr(driver, weak_side) == pytest.approx(100, rel=1e-4)
        assert getattr(driver, strong) == pytest.approx(50, rel=1e-4)
        assert driver.conductance == pytest.approx((1 / 50 + 1 / 100) / 2)


def test_column_left_out_fails(tmp_path):
    text = CASE.read_text().replace("[Voltage Range] 1.2     1.14    1.26", "[Voltage Range] 1.2 NA NA")
    path = driver_folder(tmp_path, text)
    assert ami_eye.read_driver(path, "typ").vdd == 1.2
    for column in ("min", "max"):
        with pytest.raises(ami_eye.AmiEyeError, match=f"no {column} column"):
            ami_eye.read_driver(path, column)


def test_corner_columns():
    assert ami_eye.corner_column("tt") == "typ"
    assert ami_eye.corner_column("ss") == "min"
    assert ami_eye.corner_column("ff") == "max"
    assert ami_eye.corner_column("ss_cold") == "min"
    with pytest.raises(ami_eye.AmiEyeError):
        ami_eye.corner_column("fast")


# far end of a known channel

def test_ideal_channel_eye(thru, fast_driver):
    for h, height in ((8, 0.8), (0, 1.2), (15, 1.2 * 9 / 24)):
        result, parts = ami_eye.eye(fast_driver, "typ", BITS, FIRST, COUNT, h, thru)
        assert parts["h"] == h
        assert result.bit_errors == 0
        assert result.eye_height == pytest.approx(height, rel=0.01)


def test_ideal_channel_levels_catch_a_swapped_or_doubled_tap(thru, fast_driver):
    driver = ami_eye.read_driver(fast_driver, "typ")
    impulse, start, _ = ami_eye.analog_impulse(driver, thru)
    step = ami_eye.UI / ami_eye.SAMPLES_PER_UI
    equalised = ami.Ffe(ami_eye.UI, step, 8, driver.library, driver.parameters).equalise(impulse)

    def levels(response):
        time, value = ami_eye.far_end_waveform(response, start, BITS)
        centres = (np.arange(FIRST, FIRST + COUNT) + 0.75) * ami_eye.UI
        signs = np.where(BITS[FIRST:FIRST + COUNT] == 1, 1.0, -1.0)
        changed = BITS[FIRST:FIRST + COUNT] != BITS[FIRST - 1:FIRST + COUNT - 1]
        sampled = np.interp(centres, time, value) * signs
        return sampled[changed].mean(), sampled[~changed].mean()

    assert levels(equalised) == pytest.approx((0.6, 0.4), rel=0.01)

    def taps(main, post):
        response = main * impulse
        response[ami_eye.SAMPLES_PER_UI:] += post * impulse[:-ami_eye.SAMPLES_PER_UI]
        return response

    assert np.allclose(taps(5 / 6, -1 / 6), equalised)
    for main, post in ((5 / 6, 1 / 6), (2 / 3, -1 / 3), (5 / 3, -1 / 3)):
        assert levels(taps(main, post)) != pytest.approx((0.6, 0.4), rel=0.05)


def test_swapped_polarity_fails(thru, fast_driver, monkeypatch):
    analog_impulse = ami_eye.analog_impulse

    def swapped(*args, **kwargs):
        impulse, start, edge = analog_impulse(*args, **kwargs)
        return -impulse, start, edge

    monkeypatch.setattr(ami_eye, "analog_impulse", swapped)
    with pytest.raises(ami_eye.AmiEyeError, match="do not match"):
        ami_eye.eye(fast_driver, "typ", BITS, FIRST, COUNT, 8, thru)


def test_lossy_channel_gains_from_the_ffe(fast_driver):
    heights = {h: ami_eye.eye(fast_driver, "typ", BITS, FIRST, COUNT, h)[0].eye_height
               for h in (0, 8)}
    assert heights[8] > heights[0]


# missing and garbled inputs

def test_missing_ibis_fails(tmp_path):
    with pytest.raises(ami_eye.AmiEyeError, match="No such file"):
        ami_eye.read_driver(tmp_path / "inseries.ibs", "typ")


def test_garbled_ibis_fails(tmp_path):
    text = CASE.read_text()
    cut = text.index("[Pullup]") + 60
    with pytest.raises(ami_eye.AmiEyeError, match="could not parse"):
        ami_eye.read_driver(driver_folder(tmp_path / "cut", text[:cut] + "\n[End]\n"), "typ")
    with pytest.raises(ami_eye.AmiEyeError, match="could not parse"):
        ami_eye.read_driver(driver_folder(tmp_path / "words", text.replace("0.60 ", "zero ")), "typ")


def test_pullup_current_of_the_wrong_sign_fails(tmp_path):
    text = scaled_table(CASE.read_text(), "[Pullup]", -1)
    with pytest.raises(ami_eye.AmiEyeError, match="pull-up impedance"):
        ami_eye.read_driver(driver_folder(tmp_path, text), "typ")


def test_vt_table_missing_garbled_or_off_the_vi_tables_fails(tmp_path):
    text = CASE.read_text()
    start, stop = text.index("[Falling Waveform]"), text.index("[Algorithmic Model]")
    with pytest.raises(ami_eye.AmiEyeError, match="Falling Waveform"):
        ami_eye.read_driver(driver_folder(tmp_path / "rising", text[:start] + text[stop:]), "typ")
    row = text.index("\n", text.index("[Rising Waveform]") + 200) + 1
    with pytest.raises(ami_eye.AmiEyeError, match="unreadable row|not a number"):
        garbled = text[:row] + "  100p  0.1 0.1 0.1 0.1 0.1\n" + text[row:]
        ami_eye.read_driver(driver_folder(tmp_path / "garbled", garbled), "typ")
    with pytest.raises(ami_eye.AmiEyeError, match="V/I tables give"):
        strong = scaled_table(scaled_table(text, "[Pulldown]", 2), "[Pullup]", 2)
        ami_eye.read_driver(driver_folder(tmp_path / "strong", strong), "typ")
    with pytest.raises(ami_eye.AmiEyeError, match="not a falling edge"):
        swapped = text.replace("[Falling Waveform]", "[Rising Waveform x]", 1)
        swapped = swapped.replace("[Rising Waveform]", "[Falling Waveform]", 1)
        swapped = swapped.replace("[Rising Waveform x]", "[Rising Waveform]", 1)
        ami_eye.read_driver(driver_folder(tmp_path / "swapped", swapped), "typ")


def test_missing_ramp_or_algorithmic_model_fails(tmp_path):
    text = CASE.read_text()
    start, stop = text.index("[Algorithmic Model]"), text.index("|\n[End]")
    with pytest.raises(ami_eye.AmiEyeError, match="Algorithmic Model"):
        ami_eye.read_driver(driver_folder(tmp_path / "no_ami", text[:start] + text[stop:]), "typ")
    start, stop = text.index("[Ramp]"), text.index("| V/t into 50 ohm")
    with pytest.raises(ami_eye.AmiEyeError, match="could not parse"):
        ami_eye.read_driver(driver_folder(tmp_path / "no_ramp", text[:start] + text[stop:]), "typ")


def test_missing_library_fails(tmp_path, thru):
    path = driver_folder(tmp_path)
    (tmp_path / "inseries_tx.so").unlink()
    with pytest.raises(ami_eye.AmiEyeError, match="missing"):
        ami_eye.eye(path, "typ", BITS, FIRST, COUNT, 8, thru)


def test_bad_setting_fails(tmp_path, thru):
    with pytest.raises(ami_eye.AmiEyeError, match="h = 16"):
        ami_eye.eye(driver_folder(tmp_path), "typ", BITS, FIRST, COUNT, 16, thru)


def test_built_ibis_gives_an_eye():
    """The .ibs that the build writes, with the built AMI files, at every column."""
    for column in ami_eye.COLUMNS:
        driver = ami_eye.read_driver(ami_eye.IBIS, column)
        assert 30 < driver.z_pullup < 80 and 30 < driver.z_pulldown < 80
        assert driver.library.is_file() and driver.parameters.is_file()
