"""imped: deck text, and the reading of the co-simulated trim and the driver measurements."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import imped  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "imped_run.log").read_text()
DRIVER = (ROOT / "tests" / "cases" / "imped_driver.log").read_text()
Error = imped.SimulationError


def replaced(old, new, text=LOG):
    assert old in text
    return text.replace(old, new)


# figures

def test_known_answer():
    result, _ = imped.parse_run(LOG, DRIVER, 1.2)
    assert result["zpu_ohm"] == pytest.approx(50.0)
    assert result["zpd_ohm"] == pytest.approx(48.0)
    assert result["zpu_untrimmed_ohm"] == pytest.approx(0.6 / 0.0135)
    assert result["zpd_untrimmed_ohm"] == pytest.approx(0.6 / 0.0108)
    assert (result["code_pu"], result["code_pd"]) == (22, 9)
    assert result["residual_pu_lsb"] == pytest.approx(-0.0428, abs=1e-3)
    assert result["residual_pd_lsb"] == pytest.approx(1 / 3, abs=1e-3)
    assert result["cal_time_us"] == pytest.approx(2.230469, abs=1e-6)
    assert (result["cal_fail_pu"], result["cal_fail_pd"], result["cal_timeout"]) == (0, 0, 0)


def test_pull_up_uses_the_supply():
    result, _ = imped.parse_run(LOG, DRIVER, 1.26)
    assert result["zpu_ohm"] == pytest.approx(55.0)
    assert result["zpd_ohm"] == pytest.approx(48.0)


def test_codes_are_read_with_their_polarity():
    # pub is active low and pd active high; the same levels read the other way give other codes
    text = replaced("imped_value level_pub_1 0\n", "imped_value level_pub_1 1.2\n")
    text = replaced("imped_value level_pd_4 0\n", "imped_value level_pd_4 1.2\n", text)
    result, _ = imped.parse_run(text, DRIVER, 1.2)
    assert (result["code_pu"], result["code_pd"]) == (20, 25)


def test_fail_flags_each_alone():
    result, _ = imped.parse_run(replaced("level_cal_fail_pd 0", "level_cal_fail_pd 1.2"), DRIVER, 1.2)
    assert (result["cal_fail_pu"], result["cal_fail_pd"]) == (0, 1)
    result, _ = imped.parse_run(replaced("level_cal_fail_pu 0", "level_cal_fail_pu 1.14"), DRIVER, 1.14)
    assert (result["cal_fail_pu"], result["cal_fail_pd"]) == (1, 0)


def test_no_verify_end_is_a_timeout_with_the_run_length():
    result, _ = imped.parse_run(replaced("level_cal_done 1.2", "level_cal_done 0"), DRIVER, 1.2)
    assert result["cal_timeout"] == 1
    assert result["cal_time_us"] == pytest.approx(2.30906 - 0.061871, abs=1e-6)


def test_logic_timeout_flag():
    result, _ = imped.parse_run(replaced("level_timeout 0", "level_timeout 1.2"), DRIVER, 1.2)
    assert result["cal_timeout"] == 1


def test_residual_sign():
    # a replica conducting less than 1/1200 S sits above 1200 ohm: positive
    assert imped.residual_lsb(1 / 1200 - 5e-6, 8.2e-4, 8.3e-4) == pytest.approx(0.5)
    assert imped.residual_lsb(1 / 1200 + 5e-6, 8.2e-4, 8.3e-4) == pytest.approx(-0.5)
    with pytest.raises(Error):
        imped.residual_lsb(8.3e-4, 8.3e-4, 8.2e-4)


# compares

def test_frames_known_answer():
    _, frames = imped.parse_run(LOG, DRIVER, 1.2)
    assert [f["code_pu"] for f in frames] == [16, 24, 20, 22, 23, 23]
    assert [f["code_pd"] for f in frames] == [16, 8, 12, 10, 9, 9]
    assert [f["above_pu"] for f in frames] == [0, 1, 0, 0, 1, 1]
    assert [f["above_pd"] for f in frames] == [1, 0, 1, 1, 0, 0]
    assert frames[0]["volts_pu"] == pytest.approx(4.23751e-3)
    assert frames[0]["volts_pd"] == pytest.approx(-31.3328e-3)
    assert frames[5]["time"] == pytest.approx(2.26994e-6)
    assert all(f["half_pu"] == 0 and f["half_pd"] == 0 for f in frames)


def test_frame_report_lines():
    _, frames = imped.parse_run(LOG, DRIVER, 1.2)
    lines = imped.frame_report(frames)
    assert len(lines) == 6
    assert "pu code 24 half 0 -55.935 mV above" in lines[1]
    assert "pd code 8 half 0 +28.126 mV below" in lines[1]


# missing or garbled runs

@pytest.mark.parametrize("old, new", [
    ("imped_value i_pd_untrimmed 0.0108\n", ""),
    ("imped_value i_pu_trimmed 0.012", "imped_value i_pu_trimmed twelve"),
    ("imped_value i_pu_trimmed 0.012", "imped_value i_pu_trimmed -0.012"),
    ("imped_driver_done\n", ""),
    ("imped_driver_done\n", "Error: no such vector i_pd_trimmed\nimped_driver_done\n"),
    ("imped_value i_pd_trimmed 0.0125\n", "imped_value i_pd_trimmed 0.0125\nimped_value compares 6\n"),
])
def test_garbled_driver_run_fails(old, new):
    with pytest.raises(Error):
        imped.parse_run(LOG, replaced(old, new, DRIVER), 1.2)


@pytest.mark.parametrize("old, new", [
    ("imped_value g_high_pd 0.000835000", "imped_value g_high_pd 0.000820000"),
    ("imped_value drift_half_pu 1.67175E-06", "imped_value drift_half_pu 0.003"),
    ("imped_value drift_low_pd 1.12505E-07\n", ""),
    ("imped_value level_pub_2 0", "imped_value level_pub_2 0.6"),
    ("imped_value level_cal_done 1.2\n", ""),
    ("imped_value t_done 2.29234E-06", "imped_value t_done 5E-08"),
    ("imped_value compares 6", "imped_value compares 7"),
    ("imped_frame 3 1.65547E-06 0.0255275 -0.0272141 4.2E-08", "imped_frame 3 1.65547E-06 0.0255275 -0.0272141 0.55"),
    ("imped_frame 4 1.86027E-06 0.0105997", "imped_frame 4 1.86027E-06"),
    ("imped_frame 2 ", "imped_frame 7 "),
    ("imped_done\n", ""),
    ("imped_value compares 6\n", "Error: no such vector t_compare\nimped_value compares 6\n"),
    ("imped_value compares 6\n", " meas tran t_done when v(cal_done_logic)=0.6 rise=1 failed!\nimped_value compares 6\n"),
    ("imped_value compares 6\n", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\nimped_value compares 6\n"),
    ("imped_value compares 6\n", "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator "
     "input counts: 8/0.\nimped_value compares 6\n"),
    ("imped_value compares 6\n", "Instance: alogic   Message: Warning simulated event is in the past:\n"
     "imped_value compares 6\n"),
])
def test_garbled_run_fails(old, new):
    with pytest.raises(Error):
        imped.parse_run(replaced(old, new), DRIVER, 1.2)


def test_shim_time_reversal_is_no_failure():
    line = "Error: time reversal (1.450625e-06->1.450391817e-06) in Icarus Shim VPI!\n"
    result, _ = imped.parse_run(replaced("imped_done\n", line + "imped_done\n"), DRIVER, 1.2)
    assert (result["code_pu"], result["code_pd"]) == (22, 9)


def test_empty_run_fails():
    with pytest.raises(Error):
        imped.parse_run("", DRIVER, 1.2)
    with pytest.raises(Error):
        imped.parse_run(LOG, "", 1.2)


# deck text

def test_deck_runs_the_logic_on_icarus():
    deck = imped.build_deck("header.spice", "cells.spice", {"vdd": 1.2, "vref": 0.6, "iref": 1e-4},
                            Path("tx_digital_cosim.vvp"), step=0.5e-9)
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert f".include {imped.TX_CAL}" in deck
    assert 'd_cosim simulation="ivlng" sim_args=["tx_digital_cosim.vvp"]' in deck
    assert "t_rise=50p t_fall=50p" in deck
    assert "set num_threads=1" in deck
    end = imped.TRIM_STOP + 400e-9 + 3 * imped.MAX_CHUNKS * imped.CHUNK
    assert f"tran 0.1n {end:.6g} 0 5e-10" in deck
    logic = next(line for line in deck.splitlines() if line.startswith("alogic "))
    inputs, outputs = (part.split("]")[0].split() for part in logic.split("[")[1:])
    assert (len(inputs), len(outputs)) == (8, 32)
    assert outputs[3] == "d_cal_clk" and outputs[-1] == "d_park"
    assert "ack312 [d_ck312_free d_ck_run] d_in0 ck312_gate" in deck
    bridge = next(line for line in deck.splitlines() if line.startswith("alogic_in "))
    assert bridge.split("] [")[1].split()[0] == "d_in1"
    assert "xslice" not in deck and "vpadp" not in deck


def test_deck_saves_every_vector_it_reads_and_no_other():
    deck = imped.build_deck("h", "c", {"vdd": 1.2}, Path("/x.vvp"))
    control = deck.split(".control")[1]
    saves = [line for line in control.splitlines() if line.startswith("save ")]
    assert len(saves) == 1 and "save all" not in control
    saved = set(saves[0].split()[1:])
    read = set(re.findall(r"v\([\w.]+\)|@[\w.]+\[ids\]", control.replace(saves[0], "")))
    assert {"v(cal_clk)", "v(xcal.vpu)", "v(xcal.xpd)", "v(cal_done_logic)"} <= read
    assert read == saved


def test_trim_step_and_tolerance():
    deck = imped.build_deck("h", "c", {"vdd": 1.2}, Path("/x.vvp"))
    assert "option reltol=0.0015" in deck
    assert re.search(r"^tran 0.1n \S+ 0 2e-09$", deck, re.MULTILINE)
    deck = imped.build_deck("h", "c", {"vdd": 1.2}, Path("/x.vvp"), step=1e-9, reltol=1e-3)
    assert "option reltol=0.001" in deck and "option reltol=0.0015" not in deck
    assert re.search(r"^tran 0.1n \S+ 0 1e-09$", deck, re.MULTILINE)


def test_driver_deck_sets_the_trimmed_codes_then_16():
    deck = imped.build_driver_deck("header.spice", "cells.spice", {"vdd": 1.2}, {"pu": 22, "pd": 9})
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert "d_cosim" not in deck and "tx_cal" not in deck
    assert "vpadp pad_p 0 0.6" in deck
    assert deck.index("option klu") < deck.index("\nop\n")
    blocks = deck.split("\nop\n")
    assert len(blocks) == 5

    def levels(block, name):
        return [float(line.split("=")[1]) for line in block.splitlines()
                if line.startswith(f"alter v{name}")]

    # pub active low: 22 is 10110, so pub_1, pub_2 and pub_4 low; pd 9 is 01001
    assert levels(blocks[0], "dpub") == [1.2, 0, 0, 1.2, 0]
    assert levels(blocks[0], "dpd") == [1.2, 0, 0, 1.2, 0]
    assert levels(blocks[2], "dpub") == [1.2, 1.2, 1.2, 1.2, 0]
    assert levels(blocks[2], "dpd") == [0, 0, 0, 0, 1.2]

    # pull-up with both slice inputs high, pull-down with both low
    assert levels(blocks[0], "ym") == [1.2] and levels(blocks[1], "ym") == [0]
    assert "let i_pu_trimmed = i(vpadp)" in blocks[1]
    assert "let i_pd_untrimmed = -i(vpadp)" in blocks[4]


def test_clock_phase_and_stop():
    lines = imped.clock_lines()
    model = next(line for line in lines if line.startswith(".model ck312_osc"))
    phase = float(model.split("init_phase=")[1].split()[0])
    assert "freq_array=[3.125e+08 3.125e+08]" in model

    # d_osc rises at (180 - phase) / 360 of a period: the first rise at 1.025 ns
    assert (180 - phase) / 360 * 3.2e-9 == pytest.approx(1.025e-9)

    # the gate closes between the last falling edge and the rise that would follow it
    run = next(line for line in lines if line.startswith("vck_run"))
    stop = float(run.split("pwl(")[1].split()[2])
    last_fall = 1.025e-9 + (imped.CLOCK_CYCLES - 1) * 3.2e-9 + 1.6e-9
    assert last_fall < stop < last_fall + 1.6e-9
    assert stop < imped.TRIM_STOP


def test_deck_takes_over_only_cal_en_and_the_replica_lines():
    deck = imped.build_deck("h", "c", {"vdd": 1.2}, Path("/x.vvp"))
    taken = sorted(line.split()[0] for line in deck.splitlines() if line.startswith("vset_"))
    assert taken == sorted(f"vset_{name}" for name in ["cal_en"] + imped.REPLICA_LINES)
    assert "rcal_clk cal_clk_logic cal_clk 100" in deck


def test_driver_is_the_p_side_at_h8():
    lines = imped.driver_lines(8)
    slices = [line for line in lines if line.startswith("xslice_")]
    assert [line.split()[-1] for line in slices] == ["m=19", "m=4", "m=2"]
    assert all(" pad_p " in line for line in slices)
    assert not any("pad_n" in line for line in lines)


def test_trim_stop_follows_the_verify_frame():
    # rstb is released in the first cycle; the trim stops after two synchroniser edges, reset,
    # bias, six frames and the code load
    verify_end = imped.FIRST_EDGE + (1 + 2 + 16 + 313 + 6 * 64) * imped.PERIOD
    assert verify_end < imped.TRIM_STOP < verify_end + 8 * imped.PERIOD
