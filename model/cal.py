#!/usr/bin/env python3
"""Calibration model parameters from the block circuits at one corner, written as an SV include."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import calibrate  # noqa: E402
from calibrate import SimulationError  # noqa: E402

BITS = calibrate.BITS
CODES = 2**BITS
SIDES = calibrate.SIDES
WINDOW = 24 * calibrate.COUNT
SOURCE_OHMS = calibrate.SOURCE_OHMS

# replica copy ratio and reference ratio of the design, for placing the copy deck's codes
DESIGN_RATIO = 5

# comparator bench, as the cal_cmp block bench: inputs on 13 pF behind 100 ohm
CMP_COMMON_MODE = 0.263
CMP_PERIOD = 20e-9
CMP_HIGH = 3.95e-9
CMP_OVERDRIVE = 1e-3

# Offset by bisection from +-10 mV in ten single decisions (20 uV), each read late in the
# first high phase. The end of the span is never a result.
CMP_SPAN = 10e-3
CMP_STEPS = 10
CMP_SAMPLE = 8.5e-9

# timing run: the input crosses over between clocks and settles for 13 ns, ten time constants
# of 100 ohm and 13 pF, before the next one
CMP_SWITCH = 12e-9
CMP_TIMING_STOP = 50e-9

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LOAD_CELL = "sg13g2_inv_1"

VALUE = re.compile(r"^cal_value\s+(\w+)\s+(\S+)\s*$")
TABLE = re.compile(r"^cal_table\s+(pu|pd)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

TABLE_NAMES = [f"g_{side}_{half}" for side in SIDES for half in ("off", "on")]
INTEGRATOR_NAMES = ["swing_pu", "swing_pd", "reset_pu", "reset_pd"]
COPY_NAMES = [f"{name}_{side}" for name in ("i_window1", "i_window2", "i_replica", "v_replica")
              for side in SIDES]
COMPARATOR_NAMES = ["offset", "bracket", "q_rise_ns", "q_fall_ns", "valid_rise_ns",
                    "valid_again_ns", "valid_clear_ns", "valid_held"]


# deck text

driven = calibrate.driven


def header_lines(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}", ""]


def table_deck(header, netlist):
    """Both replicas against code from one dc sweep each, half leg off then on."""
    lines = header_lines("cal model: replica conductance against code", header, netlist)
    lines += [
        "xreplica pub_0 pub_1 pub_2 pub_3 pub_4 pd_0 pd_1 pd_2 pd_3 pd_4 halfb half xpu xpd "
        "vdd vss cal_replica",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* replica nodes where the op-amps hold them",
        "vxpd xpd 0 {vref}",
        "vxpu xpu 0 {vdd - vref}",
        "vhalfb halfb 0 {vdd}",
        "vhalf half 0 0",
        "",
        "* code as a voltage, decoded into bank bits",
        "vcode code 0 0",
    ]
    for k in range(BITS):
        lines.append(f"bpd{k} pd_{k} 0 v = {{vdd}} * (floor(v(code) / {2**k} + 0.01) "
                     f"- 2 * floor(v(code) / {2**(k + 1)} + 0.005))")
        lines.append(f"bpub{k} pub_{k} 0 v = {{vdd}} - v(pd_{k})")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "let supply = @vsupply[dc]",
    ]
    for half, setting in (("off", None), ("on", "$&supply")):
        if setting is not None:
            lines += ["alter vhalfb dc = 0", f"alter vhalf dc = {setting}"]
        lines += [
            "dc vcode 0 31 1",
            "let g_pu = i(vxpu) / (v(vdd) - v(xpu))",
            "let g_pd = -i(vxpd) / v(xpd)",
            "let bits = v(pd_0) + 2 * v(pd_1) + 4 * v(pd_2) + 8 * v(pd_3) + 16 * v(pd_4)",
            "let code_mismatch = vecmax(abs(bits / v(vdd) - v(code)))",
            f"echo cal_value code_mismatch_{half} $&code_mismatch",
            "let c = 0",
            f"while c < {CODES}",
            "let g = g_pu[c]",
            f"echo cal_table pu {half} $&c $&g",
            "let g = g_pd[c]",
            f"echo cal_table pd {half} $&c $&g",
            "let c = c + 1",
            "end",
        ]
    lines += ["echo cal_done", ".endc", ".end", ""]
    return "\n".join(lines)


def integrator_deck(header, netlist):
    """iref onto both integrating caps over one window, from the reset level.

    The pass devices are off and their nodes held, as in the cal_integ block bench. The
    comparators load the caps as in tx_cal."""
    lines = header_lines("cal model: integrator swing over one window", header, netlist)
    lines += [
        "xinteg iref en win1 win2 rst gpd gpu gvs xpd xpu xvs vpuref ibpd ibpu ibvs "
        "vpd hpd vpu hpu vdd vss cal_integ",
        "xcmppd hpd vpd clk qpd validpd vdd vss cal_cmp",
        "xcmppu hpu vpu clk qpu validpu vdd vss cal_cmp",
        "cw_qpd qpd vss 5f",
        "cw_qpu qpu vss 5f",
        "cw_validpd validpd vss 5f",
        "cw_validpu validpu vss 5f",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "iiref vdd iref {iref}",
        "",
        "* pass devices off, their nodes and the op-amp bias pins where the loops hold them",
        *driven("gpd", "gpd", "{vdd}"),
        *driven("gpu", "gpu", 0),
        *driven("gvs", "gvs", "{vdd}"),
        "vxpd xpd 0 {vref}",
        "vxpu xpu 0 {vdd - vref}",
        "vxvs xvs 0 {vref}",
        "vvpuref vpuref 0 {vdd - vref}",
        "vibpd ibpd 0 0.5",
        "vibpu ibpu 0 0.5",
        "vibvs ibvs 0 0.5",
        "",
        "* first window from reset",
        *driven("en", "en", "{vdd}"),
        *driven("win1", "win1", "pwl(0 0 50p {vdd} 76.8n {vdd} 76.85n 0)"),
        *driven("win2", "win2", 0),
        *driven("clk", "clk", 0),
        *driven("rst", "rst", "pwl(0 {vdd} 50p 0)"),
        "",
        ".control",
        "set num_threads=1",
        "tran 0.1n 80n",
    ]
    for side in ("pd", "pu"):
        lines += [
            f"meas tran start_{side} find v(v{side}) at=0",
            f"meas tran top_{side} find v(v{side}) at=78n",
            f"let swing = top_{side} - start_{side}",
            f"echo cal_value swing_{side} $&swing",
            f"let level = start_{side}",
            f"echo cal_value reset_{side} $&level",
        ]
    lines += ["echo cal_done", ".endc", ".end", ""]
    return "\n".join(lines)


def copy_deck(header, netlist, codes, levels):
    """Both loops closed by their op-amps, operating points with each window on.

    codes maps side to the replica code (half leg off); levels maps side to the voltage the
    integrating and hold caps are held at, where the current into them is read."""
    lines = header_lines("cal model: reference and replica currents into the caps", header,
                         netlist)
    lines += [
        "xreplica rep_pub_0 rep_pub_1 rep_pub_2 rep_pub_3 rep_pub_4 rep_pd_0 rep_pd_1 rep_pd_2 "
        "rep_pd_3 rep_pd_4 rep_halfb rep_half xpu_rep xpd_rep vdd vss cal_replica",
        "",
        "* replica currents",
        "vipd xpd xpd_rep 0",
        "vipu xpu_rep xpu 0",
        "",
        "* op-amps and level shift as in tx_cal",
        "xoppd xpd vref gpd ibpd en vdd vss cal_opamp",
        "xoppu xpu vpuref gpu ibpu en vdd vss cal_opamp",
        "xopvs vsense vref vgate ibvs en vdd vss cal_opamp",
        "xvshift vsense vpuref vdd vss cal_vshift",
        "xinteg iref en win1 win2 rst gpd gpu vgate xpd xpu vsense vpuref ibpd ibpu ibvs "
        "vpd hpd vpu hpu vdd vss cal_integ",
        "",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "iiref vdd iref {iref}",
        *driven("vref", "vref", "{vref}"),
        *driven("en", "en", "{vdd}"),
        *driven("win1", "win1", "{vdd}"),
        *driven("win2", "win2", 0),
        *driven("rst", "rst", 0),
        "",
        "* caps held where the ramp passes its middle",
        f"vcappd vpd 0 {levels['pd']:.6g}",
        f"vholdpd hpd 0 {levels['pd']:.6g}",
        f"vcappu vpu 0 {levels['pu']:.6g}",
        f"vholdpu hpu 0 {levels['pu']:.6g}",
        "",
        "* replica codes, half legs off",
    ]
    for k in range(BITS):
        pub = 0 if codes["pu"] >> k & 1 else "{vdd}"
        pd = "{vdd}" if codes["pd"] >> k & 1 else 0
        lines += driven(f"pub{k}", f"rep_pub_{k}", pub) + driven(f"pd{k}", f"rep_pd_{k}", pd)
    lines += driven("halfb", "rep_halfb", "{vdd}") + driven("half", "rep_half", 0)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let current = i(vcappd)",
        "echo cal_value i_window1_pd $&current",
        "let current = i(vcappu)",
        "echo cal_value i_window1_pu $&current",
        "alter vwin1 dc = 0",
        "let supply = @vsupply[dc]",
        "alter vwin2 dc = $&supply",
        "op",
        "let current = -i(vcappd)",
        "echo cal_value i_window2_pd $&current",
        "let current = -i(vcappu)",
        "echo cal_value i_window2_pu $&current",
        "let current = i(vipd)",
        "echo cal_value i_replica_pd $&current",
        "let current = i(vipu)",
        "echo cal_value i_replica_pu $&current",
        "let volts = v(xpd)",
        "echo cal_value v_replica_pd $&volts",
        "let volts = v(vdd) - v(xpu)",
        "echo cal_value v_replica_pu $&volts",
        "echo cal_done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def kit_cell(name, path):
    """Writes the kit's standard cell name to path, for a deck to include."""
    try:
        text = STDCELLS.read_text()
    except OSError as error:
        raise SimulationError(f"kit standard cells: {error}") from error
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"{name} is not among the kit's standard cells")
    Path(path).write_text(match.group(0) + "\n")
    return path


def comparator_deck(header, netlist, load):
    """Offset by bisection over single decisions, then q and valid timing 1 mV past it.

    load is a file with the kit inverter that loads q and valid, as the logic's input does."""
    lines = header_lines("cal model: comparator offset and timing", header, netlist)
    lines += [
        f".include {load}",
        f".param cm={{{CMP_COMMON_MODE}*vdd}}",
        ".csparam common = {cm}",
        ".csparam supply = {vdd}",
        "xdut inp inn clk q valid vdd vss cal_cmp",
        f"xload qb q vdd vss {LOAD_CELL}",
        f"xloadv validb valid vdd vss {LOAD_CELL}",
        "cw_q q vss 5f",
        "cw_valid valid vss 5f",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* inputs on the caps they see, through the source impedance",
        "vinp inp_source 0 {cm}",
        f"rinp inp_source inp {SOURCE_OHMS}",
        "cinp inp vss 13p",
        "vinn inn_source 0 {cm}",
        f"rinn inn_source inn {SOURCE_OHMS}",
        "cinn inn vss 13p",
        "",
        f"vclk clk_source 0 pulse(0 {{vdd}} 5n 50p 50p {CMP_HIGH:g} {CMP_PERIOD:g})",
        f"rclk clk_source clk {SOURCE_OHMS}",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Every vector the loop changes is made before the first analysis, so that it stays",
        "* visible from each later plot.",
        "let threshold = supply / 2",
        f"let low = -{CMP_SPAN:g}",
        f"let high = {CMP_SPAN:g}",
        "let middle = 0",
        "let level = common",
        "let offset = 0",
        "let bracket = 0",
        "let above = common",
        "let below = common",
        "let step = 0",
        "",
        "* bisection: q high means inp sat above inn by more than the offset",
        f"while step < {CMP_STEPS}",
        "let middle = (low + high) / 2",
        "let level = common + middle",
        "alter vinp dc = $&level",
        f"tran 50p {CMP_SAMPLE:g}",
        f"meas tran q_step find v(q) at={CMP_SAMPLE:g}",
        "if q_step > threshold",
        "let high = middle",
        "else",
        "let low = middle",
        "end",
        "let step = step + 1",
        "end",
        "let offset = (low + high) / 2",
        "let bracket = high - low",
        "echo cal_value offset $&offset",
        "echo cal_value bracket $&bracket",
        "",
        f"* {CMP_OVERDRIVE:g} V below at the first clock, above at the second, below at the third",
        f"let above = common + offset + {CMP_OVERDRIVE:g}",
        f"let below = common + offset - {CMP_OVERDRIVE:g}",
        f"alter vinp pwl = [ 0 $&below {CMP_SWITCH:g} $&below {CMP_SWITCH + 10e-12:g} $&above "
        f"{CMP_SWITCH + CMP_PERIOD:g} $&above {CMP_SWITCH + CMP_PERIOD + 10e-12:g} $&below ]",
        f"tran 10p {CMP_TIMING_STOP:g}",
        "let vh = v(vdd)[0] / 2",
        "meas tran t_clk1 when v(clk)=$&vh rise=2",
        "meas tran t_clk2 when v(clk)=$&vh rise=3",
        f"meas tran t_q1 when v(q)=$&vh rise=1 from={CMP_SWITCH:g}",
        f"meas tran t_q2 when v(q)=$&vh fall=1 from={CMP_SWITCH + CMP_PERIOD:g}",
        f"meas tran t_valid1 when v(valid)=$&vh rise=1 from={CMP_SWITCH:g}",
        f"meas tran t_clear2 when v(valid)=$&vh fall=1 from={CMP_SWITCH + CMP_PERIOD:g}",
        f"meas tran t_valid2 when v(valid)=$&vh rise=1 from={CMP_SWITCH + CMP_PERIOD:g}",
        "let from = t_valid1 + 50p",
        "let to = t_clk2 - 10p",
        "meas tran valid_low_phase min v(valid) from=$&from to=$&to",
        "let q_rise_ns = 1e9 * (t_q1 - t_clk1)",
        "let q_fall_ns = 1e9 * (t_q2 - t_clk2)",
        "let valid_rise_ns = 1e9 * (t_valid1 - t_clk1)",
        "let valid_again_ns = 1e9 * (t_valid2 - t_clk2)",
        "let valid_clear_ns = 1e9 * (t_clear2 - t_clk2)",
        "let valid_held = valid_low_phase / v(vdd)[0]",
        "echo cal_value q_rise_ns $&q_rise_ns",
        "echo cal_value q_fall_ns $&q_fall_ns",
        "echo cal_value valid_rise_ns $&valid_rise_ns",
        "echo cal_value valid_again_ns $&valid_again_ns",
        "echo cal_value valid_clear_ns $&valid_clear_ns",
        "echo cal_value valid_held $&valid_held",
        "echo cal_done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# output parsing

def _number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise SimulationError(f"unreadable value line: {line!r}") from error
    if not math.isfinite(value):
        raise SimulationError(f"value is not finite: {line!r}")
    return value


def parse_values(text, names):
    """The cal_value lines of a run as a dict; every name must be there exactly once."""
    calibrate.check_log(text)
    if "cal_done" not in text.split():
        raise SimulationError("the deck did not run to its end")
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("cal_value"):
            continue
        match = VALUE.match(line)
        if not match:
            raise SimulationError(f"unreadable value line: {line!r}")
        name = match.group(1)
        if name in values:
            raise SimulationError(f"{name} printed twice")
        values[name] = _number(match.group(2), line)
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"missing values: {', '.join(missing)}")
    return values


def parse_table(text):
    """Replica conductance tables: {'g_pu_off': [32 values], ...}, each one positive."""
    values = parse_values(text, ["code_mismatch_off", "code_mismatch_on"])
    for half in ("off", "on"):
        if values[f"code_mismatch_{half}"] > 1e-3:
            raise SimulationError(f"code decoder off by {values[f'code_mismatch_{half}']:g}")
    tables = {name: [None] * CODES for name in TABLE_NAMES}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("cal_table"):
            continue
        match = TABLE.match(line)
        if not match or match.group(2) not in ("off", "on"):
            raise SimulationError(f"unreadable table line: {line!r}")
        code = _number(match.group(3), line)
        if code != round(code) or not 0 <= code < CODES:
            raise SimulationError(f"code outside the bank: {line!r}")
        conductance = _number(match.group(4), line)
        if conductance <= 0:
            raise SimulationError(f"conductance is not positive: {line!r}")
        column = tables[f"g_{match.group(1)}_{match.group(2)}"]
        if column[int(code)] is not None:
            raise SimulationError(f"code printed twice: {line!r}")
        column[int(code)] = conductance
    for name, column in tables.items():
        if None in column:
            raise SimulationError(f"{name}: codes {[c for c, g in enumerate(column) if g is None]} missing")
    return tables


def comparator_figures(values):
    """Offset (V), decision time and valid timing (s) from the comparator deck."""
    if not 0 < values["bracket"] < 2 * CMP_SPAN / 2**(CMP_STEPS - 1):
        raise SimulationError(f"the offset bisection ended {values['bracket']:g} V wide")
    if abs(values["offset"]) > CMP_SPAN - 2 * values["bracket"]:
        raise SimulationError(f"offset {values['offset'] * 1e3:.2f} mV is at the end of the span")
    timing = {name: values[name] for name in ("q_rise_ns", "q_fall_ns", "valid_rise_ns",
                                              "valid_again_ns", "valid_clear_ns")}
    for name, value in timing.items():
        if not 0 < value < CMP_HIGH * 1e9:
            raise SimulationError(f"{name} = {value:g} ns is not a delay inside the clock's high phase")
    if timing["valid_clear_ns"] >= timing["valid_again_ns"]:
        raise SimulationError("valid clears after it is set again")
    if not 0 <= values["valid_held"] <= 1.05:
        raise SimulationError(f"valid through the low phase at {values['valid_held']:g} of vdd")
    return {
        "cmp_offset_v": values["offset"],
        "cmp_decision_s": 1e-9 * max(timing["q_rise_ns"], timing["q_fall_ns"]),
        "cmp_valid_s": 1e-9 * max(timing["valid_rise_ns"], timing["valid_again_ns"]),
        "cmp_clear_s": 1e-9 * timing["valid_clear_ns"],
        "cmp_valid_held": int(values["valid_held"] > calibrate.HIGH_LEVEL),
    }


def integrator_figures(swing, copy, iref):
    """Swing, reference gain k and copy ratio N of each loop."""
    result = {}
    for side in SIDES:
        if not 0.1 < swing[f"swing_{side}"] < 1.0:
            raise SimulationError(f"{side} swing {swing[f'swing_{side}']:g} V is not a ramp")
        window1 = copy[f"i_window1_{side}"]
        window2 = copy[f"i_window2_{side}"]
        replica = copy[f"i_replica_{side}"]
        if window1 <= 0 or window2 <= 0 or replica <= 0:
            raise SimulationError(f"{side}: a window or replica current is not positive "
                                  f"({window1:g}, {window2:g}, {replica:g} A)")
        result[f"swing_{side}"] = swing[f"swing_{side}"]
        result[f"reset_{side}"] = swing[f"reset_{side}"]
        result[f"gain_{side}"] = window1 / iref
        result[f"copy_{side}"] = replica / window2
        result[f"vrep_{side}"] = copy[f"v_replica_{side}"]
    return result


# search on the tables

def crossing(column, target):
    """Fractional code where a conductance column first passes target, extrapolated at the ends."""
    if target <= column[0]:
        return (target - column[0]) / (column[1] - column[0])
    for code in range(CODES - 1):
        if column[code] <= target < column[code + 1]:
            return code + (target - column[code]) / (column[code + 1] - column[code])
    return CODES - 1 + (target - column[-1]) / (column[-1] - column[-2])


def search(column_off, column_on, target):
    """Code and fail flag of the logic's search on a table: MSB first, a bit kept while the
    replica does not exceed the target (the comparator reads "above" only past it), then the
    end check, which flags a replica still above at code 0 or still below at code 31 with the
    half leg on."""
    code = 0
    for k in range(BITS - 1, -1, -1):
        trial = code | 1 << k
        if column_off[trial] <= target:
            code = trial
    if code == 0:
        failed = column_off[0] > target
    elif code == CODES - 1:
        failed = column_on[CODES - 1] <= target
    else:
        failed = False
    return code, int(failed)


def target_conductance(params, side):
    """Replica conductance at which the window charges balance."""
    return (params[f"copy_{side}"] * params[f"gain_{side}"] * params["iref"]
            / params[f"vrep_{side}"])


def expected_codes(params, tables, side):
    """Codes the search may end at, and whether its end check flags each.

    The comparator's offset moves the balance by offset / swing; every code found for a target
    inside that band is accepted."""
    target = target_conductance(params, side)
    band = abs(params["cmp_offset_v"]) / params[f"swing_{side}"]
    codes = {}
    for scale in (1 - band, 1.0, 1 + band):
        code, failed = search(tables[f"g_{side}_off"], tables[f"g_{side}_on"], target * scale)
        codes[code] = codes.get(code, 0) | failed
    return dict(sorted(codes.items()))


# include

def sv_real(value):
    return f"{value:.9g}" if "e" in f"{value:.9g}" or "." in f"{value:.9g}" else f"{value:.9g}.0"


def include_text(params, tables, corner):
    lines = [
        f"// Calibration model parameters at {corner}, generated by model/cal.py from the block",
        "// circuits at that corner.",
        "",
        f"localparam real CAL_VDD = {sv_real(params['vdd'])};",
        f"localparam real CAL_VREF = {sv_real(params['vref'])};",
        f"localparam real CAL_IREF = {sv_real(params['iref'])};",
        f"localparam real CAL_WINDOW_NS = {sv_real(WINDOW * 1e9)};",
    ]
    for side in SIDES:
        upper = side.upper()
        lines += [
            f"localparam real CAL_SWING_{upper} = {sv_real(params[f'swing_{side}'])};",
            f"localparam real CAL_RESET_{upper} = {sv_real(params[f'reset_{side}'])};",
            f"localparam real CAL_GAIN_{upper} = {sv_real(params[f'gain_{side}'])};",
            f"localparam real CAL_COPY_{upper} = {sv_real(params[f'copy_{side}'])};",
            f"localparam real CAL_VREP_{upper} = {sv_real(params[f'vrep_{side}'])};",
        ]
    lines += [
        f"localparam real CAL_CMP_OFFSET = {sv_real(params['cmp_offset_v'])};",
        f"localparam real CAL_CMP_DECISION_NS = {sv_real(params['cmp_decision_s'] * 1e9)};",
        f"localparam real CAL_CMP_VALID_NS = {sv_real(params['cmp_valid_s'] * 1e9)};",
        f"localparam real CAL_CMP_CLEAR_NS = {sv_real(params['cmp_clear_s'] * 1e9)};",
        f"localparam bit CAL_CMP_VALID_HELD = 1'b{params['cmp_valid_held']};",
    ]
    for side in SIDES:
        lines += ["", f"function automatic real replica_table_{side}(input logic [4:0] code, "
                  "input logic half);",
                  "    case ({half, code})"]
        for half_bit, half in ((0, "off"), (1, "on")):
            for code, value in enumerate(tables[f"g_{side}_{half}"]):
                lines.append(f"        6'd{half_bit * CODES + code}: return {sv_real(value)};")
        lines += ["        default: return 0.0;", "    endcase", "endfunction"]
    return "\n".join(lines) + "\n"


# runs

def balance_codes(tables, params):
    """Replica codes near each balance of the design's ratio, for the copy deck."""
    target = DESIGN_RATIO * params["iref"] / params["vref"]
    codes = {}
    for side in SIDES:
        code = int(round(crossing(tables[f"g_{side}_off"], target)))
        codes[side] = min(max(code, 0), CODES - 1)
    return codes


def measure(header, netlist, workdir, corner_params):
    """Runs the four decks in workdir; returns the parameters and the replica tables."""
    workdir = Path(workdir).resolve()
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    params = {key: float(corner_params[key]) for key in ("vdd", "vref", "iref")}

    text = calibrate.run_deck(table_deck(header, netlist), workdir, name="cal_table")
    tables = parse_table(text)

    text = calibrate.run_deck(integrator_deck(header, netlist), workdir, name="cal_swing")
    swing = parse_values(text, INTEGRATOR_NAMES)

    codes = balance_codes(tables, params)
    levels = {side: swing[f"reset_{side}"] + swing[f"swing_{side}"] / 2 for side in SIDES}
    text = calibrate.run_deck(copy_deck(header, netlist, codes, levels), workdir, name="cal_copy")
    copy = parse_values(text, COPY_NAMES)
    params.update(integrator_figures(swing, copy, params["iref"]))

    load = kit_cell(LOAD_CELL, workdir / "load_cell.sp")
    text = calibrate.run_deck(comparator_deck(header, netlist, load), workdir, name="cal_cmp")
    params.update(comparator_figures(parse_values(text, COMPARATOR_NAMES)))
    return params, tables


def summary(params, tables):
    """Figures worth printing: the parameters and the expected codes."""
    lines = []
    for side in SIDES:
        expected = expected_codes(params, tables, side)
        lines += [
            f"copy_ratio_{side} = {params[f'copy_{side}']:.5f}",
            f"iref_gain_{side} = {params[f'gain_{side}']:.5f}",
            f"swing_{side}_v = {params[f'swing_{side}']:.4f}",
            f"replica_v_{side} = {params[f'vrep_{side}']:.5f}",
            f"balance_{side}_ohm = {1 / target_conductance(params, side):.2f}",
            f"crossing_{side} = {crossing(tables[f'g_{side}_off'], target_conductance(params, side)):.3f}",
            f"expected_code_{side} = {min(expected)}",
        ]
    lines += [
        f"cmp_offset_mv = {params['cmp_offset_v'] * 1e3:.3f}",
        f"cmp_decision_ns = {params['cmp_decision_s'] * 1e9:.3f}",
        f"cmp_valid_ns = {params['cmp_valid_s'] * 1e9:.3f}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
    parser.add_argument("--out", help="include file to write (default: WORKDIR/cal_params.svh)")
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.workdir):
        parser.error("header, netlist and workdir are needed (or SIGNOFF_HEADER, _NETLIST, _DIR)")
    try:
        params, tables = measure(args.header, args.netlist, args.workdir,
                                 calibrate.corner_from_environment())
    except SimulationError as error:
        print(f"cal model failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else Path(args.workdir) / "cal_params.svh"
    out.write_text(include_text(params, tables, args.corner))
    print("\n".join(summary(params, tables)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
