"""Parameter extraction of the calibration model, its search on the tables, the model itself and
the model bench's parsing."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import cal  # noqa: E402
import calibrate  # noqa: E402
import model  # noqa: E402

TABLE_LOG = (CASES / "model_cal_table.log").read_text()
SWING_LOG = (CASES / "model_cal_swing.log").read_text()
COPY_LOG = (CASES / "model_cal_copy.log").read_text()
CMP_LOG = (CASES / "model_cal_cmp.log").read_text()
TB_LOG = (CASES / "model_tb.log").read_text()
Error = calibrate.SimulationError


def linear_tables(step=0.02, half=0.01):
    """Both replicas at (1 + step (c - 16)) / 1200 S, the half leg adding half / 1200 S."""
    off = [(1 + step * (code - 16)) / 1200 for code in range(cal.CODES)]
    on = [value + half / 1200 for value in off]
    return {"g_pu_off": off, "g_pu_on": on, "g_pd_off": list(off), "g_pd_on": list(on)}


def nominal_params(offset=0.0):
    """Balance at exactly 1200 ohm on both sides."""
    params = {"vdd": 1.2, "vref": 0.6, "iref": 1e-4, "cmp_offset_v": offset,
              "cmp_decision_s": 2e-9, "cmp_valid_s": 2.1e-9, "cmp_clear_s": 0.3e-9,
              "cmp_valid_held": 1}
    for side in cal.SIDES:
        params.update({f"swing_{side}": 0.5, f"reset_{side}": 0.32, f"gain_{side}": 1.0,
                       f"copy_{side}": 5.0, f"vrep_{side}": 0.6})
    return params


# replica tables

def test_table_known_answer():
    tables = cal.parse_table(TABLE_LOG)
    assert sorted(tables) == sorted(cal.TABLE_NAMES)
    assert all(len(column) == cal.CODES for column in tables.values())
    assert tables["g_pd_off"][0] == pytest.approx(0.00063207)
    assert tables["g_pu_off"][1] == pytest.approx(0.000646947)
    # conductance rises with code, and the half leg adds to it
    assert 1 / tables["g_pd_off"][16] == pytest.approx(1208.09, abs=0.01)
    assert tables["g_pu_on"][16] > tables["g_pu_off"][16]
    assert cal.crossing(tables["g_pd_off"], 1 / 1200) == pytest.approx(16.47, abs=0.01)


@pytest.mark.parametrize("old, new", [
    ("cal_table pd off 7 ", "cal_table pd off 7x "),
    ("cal_table pu on 31 ", "cal_table pu on 32 "),
    ("cal_table pu on 31 ", "cal_table pu sideways 31 "),
    ("cal_table pd off 3 0.000669435", "cal_table pd off 3 -0.000669435"),
    ("cal_table pd off 3 0.000669435", "cal_table pd off 3 nan"),
    ("cal_table pd off 3 0.000669435", "cal_table pd off 3"),
    ("cal_table pd off 3 0.000669435", "cal_table pd off 4 0.000669435"),
    ("cal_value code_mismatch_on 3.55271E-15", "cal_value code_mismatch_on 0.5"),
    ("cal_value code_mismatch_on 3.55271E-15", ""),
    ("cal_done", ""),
    ("No. of Data Rows : 32", "Error: no such vector g_pd"),
])
def test_table_rejects_garbled_output(old, new):
    assert old in TABLE_LOG
    with pytest.raises(Error):
        cal.parse_table(TABLE_LOG.replace(old, new, 1))


def test_table_rejects_a_missing_code():
    lines = [line for line in TABLE_LOG.splitlines() if not line.startswith("cal_table pu on 12 ")]
    with pytest.raises(Error):
        cal.parse_table("\n".join(lines))


# integrator

def test_integrator_known_answer():
    swing = cal.parse_values(SWING_LOG, cal.INTEGRATOR_NAMES)
    copy = cal.parse_values(COPY_LOG, cal.COPY_NAMES)
    figures = cal.integrator_figures(swing, copy, 1e-4)
    # copy ratio: replica current over what reaches the cap, near 5 and not 1/5
    assert figures["copy_pd"] == pytest.approx(0.000496447 / 9.96606e-05)
    assert figures["copy_pu"] == pytest.approx(4.9786, abs=1e-3)
    assert figures["gain_pd"] == pytest.approx(1.00362)
    assert figures["swing_pd"] == pytest.approx(0.541056)
    assert figures["reset_pu"] == pytest.approx(0.316037)
    assert figures["vrep_pu"] == pytest.approx(0.598313)
    # balance near the 1200 ohm of the design at tt
    params = dict(nominal_params(), **figures)
    assert 1 / cal.target_conductance(params, "pd") == pytest.approx(1199.65, abs=0.05)
    assert 1 / cal.target_conductance(params, "pu") == pytest.approx(1197.44, abs=0.05)


def test_integrator_rejects_bad_currents_and_swing():
    swing = cal.parse_values(SWING_LOG, cal.INTEGRATOR_NAMES)
    copy = cal.parse_values(COPY_LOG, cal.COPY_NAMES)
    reversed_window = dict(copy, i_window2_pd=-copy["i_window2_pd"])
    with pytest.raises(Error):
        cal.integrator_figures(swing, reversed_window, 1e-4)
    with pytest.raises(Error):
        cal.integrator_figures(dict(swing, swing_pu=0.02), copy, 1e-4)


@pytest.mark.parametrize("old, new", [
    ("cal_value i_window2_pd 9.96606E-05", ""),
    ("cal_value i_window2_pd 9.96606E-05", "cal_value i_window2_pd"),
    ("cal_value i_window2_pd 9.96606E-05", "cal_value i_window2_pd inf"),
    ("cal_value i_window2_pd 9.96606E-05", "cal_value i_window2_pd 9.9e-05\ncal_value i_window2_pd 9.9e-05"),
    ("cal_done", ""),
])
def test_copy_values_reject_garbled_output(old, new):
    assert old in COPY_LOG
    with pytest.raises(Error):
        cal.parse_values(COPY_LOG.replace(old, new), cal.COPY_NAMES)


def test_copy_values_pass_the_kit_warnings():
    assert "OSDI(debug)" in COPY_LOG
    assert cal.parse_values(COPY_LOG, cal.COPY_NAMES)["v_replica_pd"] == pytest.approx(0.599752)


# comparator

def test_comparator_known_answer():
    figures = cal.comparator_figures(cal.parse_values(CMP_LOG, cal.COMPARATOR_NAMES))
    assert figures["cmp_offset_v"] == pytest.approx(0.107422e-3)
    assert figures["cmp_decision_s"] == pytest.approx(1.95444e-9)
    assert figures["cmp_valid_s"] == pytest.approx(2.07113e-9)
    assert figures["cmp_clear_s"] == pytest.approx(0.2688e-9)
    assert figures["cmp_valid_held"] == 1


def comparator_values(**changes):
    values = {"offset": -2e-3, "bracket": 2e-5, "q_rise_ns": 1.9, "q_fall_ns": 2.4,
              "valid_rise_ns": 2.0, "valid_again_ns": 2.5, "valid_clear_ns": 0.3,
              "valid_held": 0.98}
    values.update(changes)
    return values


def test_comparator_takes_the_slower_edge_in_both_orders():
    first = cal.comparator_figures(comparator_values())
    second = cal.comparator_figures(comparator_values(q_rise_ns=2.4, q_fall_ns=1.9,
                                                      valid_rise_ns=2.5, valid_again_ns=2.0))
    assert first["cmp_decision_s"] == second["cmp_decision_s"] == pytest.approx(2.4e-9)
    assert first["cmp_valid_s"] == second["cmp_valid_s"] == pytest.approx(2.5e-9)
    assert first["cmp_offset_v"] == pytest.approx(-2e-3)


def test_comparator_valid_that_drops_in_the_low_phase():
    assert cal.comparator_figures(comparator_values(valid_held=0.01))["cmp_valid_held"] == 0


@pytest.mark.parametrize("changes", [
    {"bracket": 1e-3},
    {"bracket": 0.0},
    {"offset": 9.99e-3},
    {"q_rise_ns": -1.0},
    {"valid_again_ns": 4.5},
    {"valid_clear_ns": 2.6},
    {"valid_held": 1.5},
])
def test_comparator_rejects_bad_figures(changes):
    with pytest.raises(Error):
        cal.comparator_figures(comparator_values(**changes))


def test_comparator_rejects_a_failed_measure():
    text = CMP_LOG.replace("cal_value q_fall_ns 1.94796",
                           "meas tran t_q2 when v(q)=6.000000e-01 fall=1 from=3.2e-08 failed!")
    with pytest.raises(Error):
        cal.comparator_figures(cal.parse_values(text, cal.COMPARATOR_NAMES))


# search on the tables

def test_crossing_known_answer_and_ends():
    column = [1.0 + 0.1 * code for code in range(cal.CODES)]
    assert cal.crossing(column, 2.55) == pytest.approx(15.5)
    assert cal.crossing(column, 0.95) == pytest.approx(-0.5)
    assert cal.crossing(column, 4.2) == pytest.approx(32.0)


def test_search_truncates_and_flags_only_the_ends():
    tables = linear_tables()
    off, on = tables["g_pd_off"], tables["g_pd_on"]
    # between codes 15 and 16 the search keeps 15, below the target, and raises no flag
    assert cal.search(off, on, (off[15] + off[16]) / 2) == (15, 0)
    assert cal.search(off, on, (off[22] + off[23]) / 2) == (22, 0)
    # beyond the ends the search saturates and the end check flags it
    assert cal.search(off, on, off[0] * 0.9) == (0, 1)
    assert cal.search(off, on, on[31] * 1.01) == (31, 1)
    # at 31 the end check uses the half leg: a target between off and on raises no flag
    assert cal.search(off, on, (off[31] + on[31]) / 2) == (31, 0)


def test_search_follows_a_non_monotonic_bank_as_the_logic_does():
    column = linear_tables()["g_pd_off"]
    column[16] = column[14]
    # the MSB trial reads below, so the search keeps 16 though the crossing is near 14.5, and
    # raises no flag, as at every code but 0 and 31
    assert cal.search(column, column, (column[14] + column[15]) / 2) == (16, 0)


def test_expected_codes_follow_the_offset_band():
    tables = linear_tables()

    # the target sits 0.05 % above code 16: the band of a 1 mV offset on 0.5 V reaches 15
    def near_16(offset):
        params = nominal_params(offset)
        params.update(vrep_pu=0.6 / 1.0005, vrep_pd=0.6 / 1.0005)
        return params

    assert cal.expected_codes(near_16(0.0), tables, "pd") == {16: 0}
    assert cal.expected_codes(near_16(1e-3), tables, "pd") == {15: 0, 16: 0}
    assert cal.expected_codes(near_16(-1e-3), tables, "pu") == {15: 0, 16: 0}
    assert cal.expected_codes(near_16(0.1e-3), tables, "pu") == {16: 0}


def test_target_conductance_known_answer():
    params = nominal_params()
    assert 1 / cal.target_conductance(params, "pd") == pytest.approx(1200.0)
    params["copy_pd"] = 4.0
    assert 1 / cal.target_conductance(params, "pd") == pytest.approx(1500.0)
    assert 1 / cal.target_conductance(params, "pu") == pytest.approx(1200.0)


# deck text

def test_copy_deck_codes_and_levels():
    deck = cal.copy_deck("h.spice", "c.spice", {"pu": 17, "pd": 3}, {"pu": 0.6, "pd": 0.55})
    # pull-up code 17 (active low): bits 0 and 4 on
    assert "vpub0 pub0_source 0 0" in deck and "vpub4 pub4_source 0 0" in deck
    assert "vpub1 pub1_source 0 {vdd}" in deck
    # pull-down code 3: bits 0 and 1 on
    assert "vpd0 pd0_source 0 {vdd}" in deck and "vpd1 pd1_source 0 {vdd}" in deck
    assert "vpd2 pd2_source 0 0" in deck
    assert "vcappd vpd 0 0.55" in deck and "vcappu vpu 0 0.6" in deck
    assert ".include h.spice" in deck and "set num_threads=1" in deck


def test_comparator_deck_bisection_and_load():
    deck = cal.comparator_deck("h.spice", "c.spice", "load.sp")
    assert f"while step < {cal.CMP_STEPS}" in deck
    assert "xdut inp inn clk q valid vdd vss cal_cmp" in deck
    assert ".include load.sp" in deck


# include and the model

def test_include_text():
    text = cal.include_text(nominal_params(), linear_tables(), "tt")
    assert "localparam real CAL_COPY_PD = 5.0;" in text
    assert "localparam real CAL_CMP_DECISION_NS = 2.0;" in text
    assert "localparam bit CAL_CMP_VALID_HELD = 1'b1;" in text
    assert text.count("return ") == 4 * cal.CODES + 2
    assert "6'd63: return" in text
    assert cal.sv_real(2) == "2.0" and cal.sv_real(1e-9) == "1e-09" and cal.sv_real(0.25) == "0.25"


def run_model_tb(tmp_path, params, *plusargs):
    (tmp_path / "cal_params.svh").write_text(cal.include_text(params, linear_tables(), "test"))
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "cal_model_tb", "-I", str(tmp_path), "-o",
                    str(image), str(ROOT / "model" / "cal_model.sv"),
                    str(CASES / "cal_model_tb.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True,
                          capture_output=True, text=True)
    lines = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "cal_model_tb":
            lines.setdefault(fields[1], []).append(fields[2:])
    return lines


def test_model_decides_above_and_below(tmp_path):
    above = run_model_tb(tmp_path, nominal_params(), "+code=17")
    below = run_model_tb(tmp_path, nominal_params(), "+code=15")
    # q high: the replica conducts more than the target; valid comes after the decision time
    assert above["decision"][0] == ["1", "1", "1", "1"]
    assert below["decision"][0] == ["0", "0", "1", "1"]
    assert above["early"][0] == ["0", "0"]
    assert above["held"][0] == ["1", "1"]
    assert above["violations"] == [["0"]] and below["violations"] == [["0"]]


def test_model_scale_acts_on_its_own_side(tmp_path):
    result = run_model_tb(tmp_path, nominal_params(), "+code=17", "+rep_scale_pd=0.9")
    assert result["decision"][0] == ["1", "0", "1", "1"]
    result = run_model_tb(tmp_path, nominal_params(), "+code=15", "+rep_scale_pu=1.1")
    assert result["decision"][0] == ["1", "0", "1", "1"]


def test_model_offset_sign(tmp_path):
    # 2 % of conductance is 10 mV on a 0.5 V swing: an offset of 12 mV hides it
    assert run_model_tb(tmp_path, nominal_params(12e-3), "+code=17")["decision"][0][:2] == ["0", "0"]
    assert run_model_tb(tmp_path, nominal_params(-12e-3), "+code=15")["decision"][0][:2] == ["1", "1"]


def test_model_asserts(tmp_path):
    assert run_model_tb(tmp_path, nominal_params(), "+disable")["violations"] != [["0"]]
    assert run_model_tb(tmp_path, nominal_params(), "+unknown")["violations"] != [["0"]]
    assert run_model_tb(tmp_path, nominal_params(), "+rep_scale_pu=-1")["violations"] != [["0"]]


# model bench

def test_bench_output_known_answer():
    values, failures = model.parse_tb(TB_LOG)
    assert values["reset_to_cal_us"] == pytest.approx(2.288)
    assert (values["code_pu"], values["code_pd"]) == (16, 16)
    assert values["calibrated"] == 1 and failures == []
    assert model.reset_to_cal(values) == (pytest.approx(2.288), None)


def test_bench_prints_the_run_length_without_calibrated_codes():
    values, _ = model.parse_tb(TB_LOG.replace("model_tb calibrated 1.000000",
                                              "model_tb calibrated 0.000000")
                               .replace("model_tb cal_fail_pd 0.000000",
                                        "model_tb cal_fail_pd 1.000000"))
    value, note = model.reset_to_cal(values)
    assert value == pytest.approx(20.0)
    assert "cal_fail_pd" in note


def test_bench_prints_the_run_length_after_a_time_out():
    values, _ = model.parse_tb(TB_LOG.replace("model_tb calibrated 1.000000",
                                              "model_tb calibrated 0.000000")
                               .replace("model_tb cal_timeout 0.000000",
                                        "model_tb cal_timeout 1.000000"))
    value, note = model.reset_to_cal(values)
    assert value == pytest.approx(20.0)
    assert "cal_timeout" in note


def test_bench_figure_format():
    assert model.format_figure("code_pu", 16) == "code_pu = 16"
    assert model.format_figure("zpd_model_ohm", 49.97671) == "zpd_model_ohm = 49.9767"


def test_bench_collects_failed_checks():
    text = TB_LOG.replace("model_tb code_pu", "model_tb_failure pd code 3 outside 16 to 16\nmodel_tb code_pu")
    _, failures = model.parse_tb(text)
    assert failures == ["pd code 3 outside 16 to 16"]


@pytest.mark.parametrize("old, new", [
    ("model_tb_done", ""),
    ("model_tb code_pd 16.000000", ""),
    ("model_tb code_pd 16.000000", "model_tb code_pd 16.5"),
    ("model_tb code_pd 16.000000", "model_tb code_pd 32"),
    ("model_tb code_pd 16.000000", "model_tb code_pd sixteen"),
    ("model_tb code_pd 16.000000", "model_tb code_pd 16.000000\nmodel_tb code_pd 16.000000"),
    ("model_tb start_mission_failures 0.000000", "model_tb start_mission_failures"),
    ("model_tb after_mission_failures 0.000000", ""),
    ("model_tb after_mission_failures 0.000000", "model_tb after_mission_failures x"),
])
def test_bench_rejects_garbled_output(old, new):
    assert old in TB_LOG
    with pytest.raises(model.ModelError):
        model.parse_tb(TB_LOG.replace(old, new))


def test_expected_plusargs():
    tables = linear_tables()
    plusargs = model.expected_plusargs(nominal_params(1e-3), tables)
    assert plusargs == ["+code_pu_min=15", "+code_pu_max=16", "+code_pd_min=15", "+code_pd_max=16"]


# checks after mission

def clean_eyes(prbs7=0, prbs15=0):
    return {"prbs7": {"bit_errors": prbs7}, "prbs15": {"bit_errors": prbs15}}


def tb_values(**changes):
    values, _ = model.parse_tb(TB_LOG)
    values.update(changes)
    return values


def test_after_mission_known_answer():
    assert model.after_mission(tb_values(), clean_eyes()) == (0, [])
    failures, reasons = model.after_mission(tb_values(after_mission_failures=2.0),
                                            clean_eyes())
    assert failures == 2
    assert reasons == ["2 failed checks of the bench after mission"]
    # equal counts pass, whatever their size
    assert model.after_mission(tb_values(prbs7_errors=3.0, prbs15_errors=5.0),
                               clean_eyes(prbs7=3, prbs15=5)) == (0, [])


@pytest.mark.parametrize("checker, eye", [(50, 0), (0, 50), (3, 4), (4, 3)])
def test_after_mission_checker_against_eye_both_ways(checker, eye):
    failures, reasons = model.after_mission(tb_values(prbs15_errors=float(checker)),
                                            clean_eyes(prbs15=eye))
    assert failures == 1
    assert reasons == [f"the prbs15 checker counted {checker} errors and the eye {eye}"]


def test_after_mission_adds_the_bench_and_the_eyes():
    failures, _ = model.after_mission(tb_values(after_mission_failures=1.0, prbs7_errors=50.0),
                                      clean_eyes(prbs15=2))
    assert failures == 3


def test_after_mission_compares_only_the_eyes_measured():
    assert model.after_mission(tb_values(prbs15_errors=9.0), {"prbs7": {"bit_errors": 0}}) == (0, [])


@pytest.mark.parametrize("changes, eyes", [
    ({"after_mission_failures": 1.5}, clean_eyes()),
    ({"after_mission_failures": -1.0}, clean_eyes()),
    ({"prbs7_errors": float("nan")}, clean_eyes()),
    ({}, clean_eyes(prbs7=None)),
    ({}, {"prbs7": {}}),
    ({}, {"prbs9": {"bit_errors": 0}}),
])
def test_after_mission_rejects_garbled_counts(changes, eyes):
    with pytest.raises(model.ModelError):
        model.after_mission(tb_values(**changes), eyes)


def test_gate_known_answer():
    assert model.gate_failures({"start_mission_failures": 0, "after_mission_failures": 0}) == []
    assert model.gate_failures({"start_mission_failures": 0, "after_mission_failures": 2}) == [
        "after_mission_failures = 2"]
    assert model.gate_failures({"start_mission_failures": 1, "after_mission_failures": 0}) == [
        "start_mission_failures = 1"]


@pytest.mark.parametrize("figures", [
    {"start_mission_failures": 0},
    {"after_mission_failures": 0},
    {"start_mission_failures": 0, "after_mission_failures": 0.5},
    {"start_mission_failures": "0", "after_mission_failures": 0},
    {"start_mission_failures": 0, "after_mission_failures": True},
])
def test_gate_fails_on_missing_or_garbled_figures(figures):
    assert model.gate_failures(figures) != []


def run_main(monkeypatch, tmp_path, error):
    def failing(*args, **kwargs):
        raise error
    monkeypatch.setattr(model, "run", failing)
    for key in ("VDD", "VREF", "IREF"):
        monkeypatch.setenv(f"SIGNOFF_{key}", "1.0")
    return model.main(["--header", "h.sp", "--netlist", "c.sp", "--workdir", str(tmp_path)])


def test_main_prints_failed_checks_for_the_rows(monkeypatch, tmp_path, capsys):
    error = model.ModelChecksFailed("failed checks: after_mission_failures = 2",
                                    {"code_pu": 16, "after_mission_failures": 2}, ["why"])
    assert run_main(monkeypatch, tmp_path, error) == 0
    out = capsys.readouterr().out.splitlines()
    assert "after_mission_failures = 2" in out and "note: why" in out


def test_main_fails_when_the_run_did_not_end(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, model.ModelError("the model bench did not run to its end")) == 1


# model.run on a small link and a copy of the RTL; the planted checker fault must fail it

def small_link_tables():
    conductance = 1 / 1200
    return {"vdd": 1.2, "g_pu": [conductance] * cal.CODES, "g_pd": [conductance] * cal.CODES,
            "g_pu_half": [conductance / 2] * cal.CODES, "g_pd_half": [conductance / 2] * cal.CODES}


def one_ui_pulse(code_pu, code_pd, phases=4):
    """A channel that passes one UI unchanged, four samples a UI."""
    return {"values": [1.0] * phases, "samples_per_ui": phases, "cursors": 1, "start": 0.0,
            "main_cursor": 0, "main_phase": 1, "edge": 1e-12, "launch_delay": 191e-12,
            "dc_gain": 1.0, "code_pu": code_pu, "code_pd": code_pd}


def small_model_run(tmp_path, monkeypatch, rtl):
    """model.run with the RTL of folder rtl, linear replica tables and a one-UI channel."""
    params = nominal_params()
    params.update(vrep_pu=0.6 / 1.0005, vrep_pd=0.6 / 1.0005)
    tables = linear_tables()

    def write_parameters(path, link_tables, code_pu, code_pd):
        Path(path).write_text(model.link.parameter_text(link_tables, one_ui_pulse(code_pu, code_pd)))

    monkeypatch.setattr(model, "ROOT", rtl.parent)
    monkeypatch.setattr(model.cal, "measure", lambda *args: (params, tables))
    monkeypatch.setattr(model.link, "extract", lambda *args: small_link_tables())
    monkeypatch.setattr(model.link, "write_parameters", write_parameters)
    return model.run("header.sp", "cells.sp", tmp_path / "run", {"vdd": "1.2"}, "test")


def rtl_copy(tmp_path, fault=None):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    if fault:
        with open(FAULTS / fault) as patch:
            done = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, capture_output=True,
                                  text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return copy / "rtl"


def test_small_model_run_passes_its_checks(tmp_path, monkeypatch):
    figures, _ = small_model_run(tmp_path, monkeypatch, rtl_copy(tmp_path))
    assert figures["start_mission_failures"] == 0
    assert figures["after_mission_failures"] == 0
    assert figures["prbs7_checker_errors"] == figures["prbs7_bit_errors"] == 0
    assert figures["prbs15_bits_compared"] >= model.MIN_BITS


def test_checker_fault_fails_the_model_bench(tmp_path, monkeypatch):
    with pytest.raises(model.ModelChecksFailed) as failed:
        small_model_run(tmp_path, monkeypatch, rtl_copy(tmp_path, "prbs_check_counts_fill.patch"))
    figures = failed.value.figures
    assert figures["start_mission_failures"] == 0
    assert figures["prbs7_bit_errors"] == figures["prbs15_bit_errors"] == 0
    assert figures["prbs7_checker_errors"] > 0 and figures["prbs15_checker_errors"] > 0
    assert figures["after_mission_failures"] == 2
    assert model.gate_failures(figures) == ["after_mission_failures = 2"]
