"""Tests of the transmit FFE's IBIS-AMI model and its pyibis-ami wrapper."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ibis"))

import ami  # noqa: E402

UI = 400e-12
PER_UI = 16
STEP = UI / PER_UI


def impulse(size=80, at=5):
    response = np.zeros(size)
    response[at] = 1.0 / STEP
    return response


# library and parameter file

def test_parameters_through_pyibis_ami():
    configurator = ami.read_parameters()
    setting = configurator.fetch_param(["Model_Specific", "h"])
    assert (setting.pmin, setting.pmax, setting.pvalue) == (0, 15, 8)
    assert configurator.input_ami_params == {"root_name": "inseries_tx", "h": 8}


def test_impulse_gives_the_taps_at_h8():
    output = ami.Ffe(UI, STEP, 8).equalise(impulse()) * STEP
    expected = np.zeros(80)
    expected[5] = 1 - 8 / 48
    expected[5 + PER_UI] = -8 / 48
    assert np.allclose(output, expected, atol=1e-12)
    # transition level 1, steady level (24 - h) / 24
    assert output[5] - output[5 + PER_UI] == pytest.approx(1.0)
    assert output.sum() == pytest.approx(16 / 24)


def test_default_setting_is_8():
    output = ami.Ffe(UI, STEP).equalise(impulse()) * STEP
    assert output[5 + PER_UI] == pytest.approx(-1 / 6)


def test_h0_leaves_the_impulse_unchanged():
    response = np.sin(np.arange(80) / 7.0)
    assert np.array_equal(ami.Ffe(UI, STEP, 0).equalise(response), response)


def test_h15_taps():
    output = ami.Ffe(UI, STEP, 15).equalise(impulse()) * STEP
    assert output[5] == pytest.approx(33 / 48)
    assert output[5 + PER_UI] == pytest.approx(-15 / 48)


def test_get_wave_levels_of_a_bit_pattern():
    bits = np.array([0, 1, 1, 1, 0, 0, 1, 0, 1, 1])
    ffe = ami.Ffe(UI, STEP, 8)
    ffe.equalise(impulse())
    # two bits a call, so the post tap reaches into the call before
    output = ffe.get_wave(np.repeat(bits - 0.5, PER_UI), bits_per_call=2)
    levels = output[PER_UI // 2::PER_UI]
    previous = np.concatenate(([0], bits[:-1] - 0.5))
    expected = (5 / 6) * (bits - 0.5) - (1 / 6) * previous
    assert np.allclose(levels, expected)
    # after a change the level is 0.5, after a repeat 1/3
    assert np.allclose(levels[1:4], [0.5, 1 / 3, 1 / 3])
    assert np.allclose(levels[4:6], [-0.5, -1 / 3])


def test_h16_is_refused_by_the_parameter_file():
    with pytest.raises(ami.AmiError, match="h = 16"):
        ami.Ffe(UI, STEP, 16)


def test_h16_is_refused_by_the_library():
    ffe = ami.Ffe(UI, STEP, 8)
    with pytest.raises(ami.AmiError, match="outside 0 to 15"):
        ffe.initialise(impulse(), {"root_name": "inseries_tx", "h": 16})
    with pytest.raises(ami.AmiError, match="whole number"):
        ffe.initialise(impulse(), {"root_name": "inseries_tx", "h": 2.5})


def test_bit_time_must_be_whole_samples():
    with pytest.raises(ami.AmiError, match="whole number of sample intervals"):
        ami.Ffe(UI, UI / 15.5, 8).equalise(impulse())


def test_missing_library_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="missing"):
        ami.Ffe(UI, STEP, 8, library=tmp_path / "inseries_tx.so")


def test_library_that_is_not_one_fails(tmp_path):
    fake = tmp_path / "inseries_tx.so"
    fake.write_text("not a shared library\n")
    with pytest.raises(ami.AmiError):
        ami.Ffe(UI, STEP, 8, library=fake)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="No such file"):
        ami.read_parameters(tmp_path / "inseries_tx.ami")
    garbled = tmp_path / "garbled.ami"
    garbled.write_text(ami.PARAMETERS.read_text().replace("(Model_Specific", "(Model_Specific ((", 1))
    with pytest.raises(ami.AmiError):
        ami.read_parameters(garbled)
    no_getwave = tmp_path / "no_getwave.ami"
    no_getwave.write_text(ami.PARAMETERS.read_text().replace(
        "(GetWave_Exists (Usage Info) (Type Boolean) (Value True)",
        "(GetWave_Exists (Usage Info) (Type Boolean) (Value False)"))
    with pytest.raises(ami.AmiError, match="GetWave_Exists"):
        ami.read_parameters(no_getwave)


def test_parameter_file_matches_its_source():
    assert ami.PARAMETERS.read_text() == (ROOT / "ibis" / "inseries_tx.ami").read_text()
