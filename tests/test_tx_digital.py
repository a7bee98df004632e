"""Tests of tx_digital: synthesis, Icarus builds and the self-checking testbenches."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
SOURCES = [RTL / f"{name}.sv" for name in (
    "ser16to8", "reset_sync", "bit_sync", "toggle_monitor", "cal_frame", "cal_search",
    "prbs_gen", "prbs_check", "tx_registers", "tx_sequencer", "tx_digital")]

CALIBRATIONS = {
    # name: pull-up code, pull-down code, cal_fail_pu, cal_fail_pd
    "reset": (16, 9, 0, 0),
    "middle": (5, 24, 0, 0),
    "top": (31, 0, 0, 0),
    "beyond": (31, 0, 1, 1),
    "low_half": (15, 16, 0, 0),
    "after_halt": (12, 20, 0, 0),
}
PRBS_RUNS = {"prbs7": 4, "prbs15": 3, "saturate": 65535}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd, env=None, timeout=120):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                            env=env)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def simulate(testbench, top, work, extra=()):
    vvp = work / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(vvp), "-s", top, str(testbench), *map(str, extra),
         *map(str, SOURCES)], work)
    return run([tool("vvp"), "-n", str(vvp)], work)


def parse_result(log):
    """Checks and errors from the RESULT line; a log without exactly one fails."""
    results = re.findall(r"^RESULT checks=(\d+) errors=(\d+)$", log, re.MULTILINE)
    if len(results) != 1:
        pytest.fail(f"no single RESULT line in the testbench log:\n{log}")
    return int(results[0][0]), int(results[0][1])


def parse_cases(log):
    cases = {}
    for line in log.splitlines():
        if line.startswith("CASE "):
            fields = line.split()
            values = dict(zip(fields[2::2], (int(value) for value in fields[3::2])))
            if fields[1] in cases or len(fields) % 2:
                pytest.fail(f"garbled CASE line: {line}")
            cases[fields[1]] = values
    return cases


@pytest.fixture(scope="module")
def testbench_log(tmp_path_factory):
    return simulate(CASES / "tx_digital_tb.sv", "tx_digital_tb", tmp_path_factory.mktemp("tb"))


def port_drivers(netlist, net):
    """Cell type and pin of every instance pin on a net, and whether an assign names it."""
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\((.*?)\);", netlist, re.MULTILINE | re.DOTALL)
    if not cells:
        pytest.fail("no kit cells in the netlist")
    pins = []
    for cell, connections in cells:
        for pin, connected in re.findall(r"\.(\w+)\(([^()]*)\)", connections):
            if connected.strip() == net:
                pins.append((cell, pin))
    assigned = re.search(rf"^\s*assign\s+{re.escape(net)}\s*=", netlist, re.MULTILINE)
    return pins, assigned is not None


def check_flop_output(netlist, net, clock):
    """A port that leaves straight from a flop on clock: its net is that Q and nothing else."""
    pins, assigned = port_drivers(netlist, net)
    outputs = [(cell, pin) for cell, pin in pins if pin in ("Q", "Q_N", "X", "Y")]
    if assigned or len(outputs) != 1 or not outputs[0][0].startswith("sg13g2_dfrbp") \
            or outputs[0][1] != "Q":
        pytest.fail(f"{net} is not the Q of one flop: {pins}, assigned {assigned}")
    flop = re.search(rf"(sg13g2_dfrbp\w*)\s+\S+\s*\(([^;]*?\.Q\({re.escape(net)}\)[^;]*?)\);",
                     netlist, re.DOTALL)
    if not flop or not re.search(rf"\.CLK\({clock}\)", flop.group(2)):
        pytest.fail(f"the flop of {net} is not clocked by {clock}")


@pytest.fixture(scope="module")
def synthesis(tmp_path_factory):
    tool("yosys")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    out = tmp_path_factory.mktemp("synthesis")
    env = dict(os.environ, TMPDIR="/tmp")
    run(["sh", str(RTL / "tx_digital_synth.sh"), str(out)], ROOT, env=env, timeout=300)
    return out


def test_synthesis_passes_check(synthesis):
    log = (synthesis / "tx_digital_synth.log").read_text()
    assert "Found and reported 0 problems." in log
    netlist = (synthesis / "tx_digital.v").read_text()
    assert "module tx_digital(" in netlist
    assert "\\$_" not in netlist
    flops = re.search(r"^\s+(\d+)\s+\S+\s+sg13g2_dfrbpq_1$",
                      (synthesis / "tx_digital.stat").read_text(), re.MULTILINE)
    assert flops and 150 < int(flops.group(1)) < 400


def test_d8_leaves_from_flops(synthesis):
    # The retimer takes d8 on the fall of ck312 outside the block's tree, so no gate may follow
    # the flops.
    netlist = (synthesis / "tx_digital.v").read_text()
    for bit in range(8):
        check_flop_output(netlist, f"d8[{bit}]", "ck312")


def test_flop_output_check_rejects_gates_and_garbage():
    netlist = (CASES / "tx_digital_d8_mux.v").read_text()
    check_flop_output(netlist, "d8[0]", "ck312")
    with pytest.raises(pytest.fail.Exception, match="not the Q of one flop"):
        check_flop_output(netlist, "d8[1]", "ck312")
    with pytest.raises(pytest.fail.Exception, match="not the Q of one flop"):
        check_flop_output(netlist, "d8[2]", "ck312")
    with pytest.raises(pytest.fail.Exception, match="not clocked by ck312"):
        check_flop_output(netlist, "d8[3]", "ck312")
    with pytest.raises(pytest.fail.Exception, match="no kit cells"):
        check_flop_output("module tx_digital(d8);\nendmodule\n", "d8[0]", "ck312")


def test_icarus_compiles_top_and_cosim_wrapper(tmp_path):
    iverilog = tool("iverilog")
    run([iverilog, "-g2012", "-o", "top.vvp", "-s", "tx_digital", *map(str, SOURCES)], tmp_path)
    run([iverilog, "-g2012", "-o", "cosim.vvp", "-s", "tx_digital_cosim",
         str(RTL / "tx_digital_cosim.sv"), *map(str, SOURCES)], tmp_path)
    assert (tmp_path / "cosim.vvp").stat().st_size > 0


def test_testbench_passes(testbench_log):
    checks, errors = parse_result(testbench_log)
    assert "FAIL" not in testbench_log, testbench_log
    assert errors == 0
    assert checks >= 90


def test_search_codes_and_verify(testbench_log):
    cases = parse_cases(testbench_log)
    for name, (pu, pd, fail_pu, fail_pd) in CALIBRATIONS.items():
        assert cases[name] == {"pu": pu, "pd": pd, "fail_pu": fail_pu, "fail_pd": fail_pd,
                               "done": 1}, name
    assert "bias cycles 313" in testbench_log


def test_data_bytes_one_cycle_behind_the_serializer(testbench_log):
    assert parse_cases(testbench_log)["data"] == {"bytes": 40, "bad": 0}


def test_time_outs(testbench_log):
    cases = parse_cases(testbench_log)
    assert cases["valid_missing"] == {"state": 9, "timeout": 1, "park": 1}
    assert cases["watchdog"] == {"park": 1, "timeout": 1}
    assert cases["wake_dead"]["state"] == 8 and cases["wake_dead"]["park"] == 1


def test_prbs_counts_each_flipped_bit_once(testbench_log):
    cases = parse_cases(testbench_log)
    for name, errors in PRBS_RUNS.items():
        assert cases[name]["errors"] == errors, name
        assert cases[name]["locked"] == 1 and cases[name]["sent_bad"] == 0, name
    assert cases["prbs7"]["cycles"] == 256
    assert cases["saturate"]["cycles"] == 66 * 128


def test_cosim_bit_order(tmp_path):
    log = simulate(CASES / "tx_digital_cosim_tb.sv", "tx_digital_cosim_tb", tmp_path,
                   extra=[RTL / "tx_digital_cosim.sv"])
    assert "RESULT errors=0" in log, log
    assert "COSIM cal_en 21 park 726 pu 20 pd 7 done 1 fail 00 timeout 0 park 0" in log


def test_parsers_reject_missing_and_garbled_logs():
    with pytest.raises(pytest.fail.Exception):
        parse_result("CASE top pu 31 pd 0\n")
    with pytest.raises(pytest.fail.Exception):
        parse_result("RESULT checks=9 errors=0\nRESULT checks=9 errors=0\n")
    with pytest.raises(pytest.fail.Exception):
        parse_cases("CASE top pu 31 pd\n")
    with pytest.raises(ValueError):
        parse_cases("CASE top pu x1\n")
