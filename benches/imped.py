#!/usr/bin/env python3
"""Continuous replica trim with tx_digital co-simulated, then the driver at its codes and at 16.

The driver is measured at DC in a deck of its own that includes the run's header, so it sees the
same corner, temperature and mismatch seed as the trim. Left in the trim's transient, it cost
about a third of every time point.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "circuits"))

import numpy as np  # noqa: E402

import calibrate  # noqa: E402
import driver_netlist  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TX_CAL = ROOT / "circuits" / "tx_cal.sp"
COSIM_TOP = "tx_digital_cosim"

SimulationError = calibrate.SimulationError

FFE_SETTING = 8
PAD_VOLTS = 0.6
TARGET_OHMS = 1200.0
BITS = 5
MID_CODE = 16
TOP_CODE = 31
SIDES = ("pu", "pd")

# ck312, and the logic's schedule (doc/tx_digital.md): two cycles before rstb
# rises, the reset synchroniser, reset, bias, six frames and the code load
PERIOD = 3.2e-9
EDGE = 50e-12
FIRST_EDGE = 1e-9
RELEASE = 5.8e-9
EARLY_CYCLES = 2
SYNC_CYCLES = 2
RESET_CYCLES = 16
BIAS_CYCLES = 313
FRAME_CYCLES = 64
FRAMES = 6
LOAD_CYCLES = 4
CLOCK_CYCLES = (EARLY_CYCLES + SYNC_CYCLES + RESET_CYCLES + BIAS_CYCLES + FRAMES * FRAME_CYCLES
                + LOAD_CYCLES)
TRIM_STOP = FIRST_EDGE + CLOCK_CYCLES * PERIOD + PERIOD / 4

# q and valid are read as the logic's first synchroniser takes them, mid count 61, and the caps
# a nanosecond before cal_clk rises, after win2 has closed and before the comparator kicks them
SAMPLE_DELAY = 4.5 * PERIOD
HELD_BEFORE = 1e-9

# largest time step and relative tolerance of the trim, from doc/notes/imped-step.md and
# doc/notes/imped-cpu.md
DEFAULT_STEP = 2e-9
DEFAULT_RELTOL = 1.5e-3

# After the trim the clock stops and the bench takes over the replica lines and cal_en. Each
# segment holds one replica setting for at least its time, then goes on in chunks until both
# conductances have settled.
SEGMENTS = (("half", 200e-9), ("low", 100e-9), ("high", 100e-9))
SETTLE_WINDOW = 40e-9
SETTLE_LIMIT = 5e-5
CHUNK = 50e-9
MAX_CHUNKS = 40

# driver settings of the DC deck: codes and the side that conducts
DRIVER_SETTINGS = (("trimmed", "pu"), ("trimmed", "pd"), ("untrimmed", "pu"), ("untrimmed", "pd"))

# logic outputs in the wrapper's order; the first seventeen drive tx_cal
OUTPUTS = (["cal_en", "cal_win1", "cal_win2", "cal_clk", "cal_rst"]
           + [f"rep_pub_{k}" for k in range(BITS)] + [f"rep_pd_{k}" for k in range(BITS)]
           + ["rep_halfb", "rep_half"]
           + [f"pub_{k}" for k in range(BITS)] + [f"pd_{k}" for k in range(BITS)]
           + ["cal_done", "cal_fail_pu", "cal_fail_pd", "timeout", "park"])
TO_CAL = OUTPUTS[:17]
STATUS = OUTPUTS[17:]
REPLICA_LINES = TO_CAL[5:]
# lines that the bench can offset after the trim
TAKEN_OVER = ["cal_en"] + REPLICA_LINES
INPUTS = ["ck312", "rstb", "qpu", "qpd", "valid_pu", "valid_pd", "vss", "vss"]

# replica current: the pass cascodes in series with each replica's pad node
REPLICA_CURRENT = {
    "pu": "@n.xcal.xinteg.xmpuq.nsg13_lv_nmos[ids]",
    "pd": "@n.xcal.xinteg.xmpdq.nsg13_lv_pmos[ids]",
}

FIGURES = ("zpu_ohm", "zpd_ohm", "zpu_untrimmed_ohm", "zpd_untrimmed_ohm",
           "code_pu", "code_pd", "residual_pu_lsb", "residual_pd_lsb",
           "cal_fail_pu", "cal_fail_pd", "cal_timeout", "cal_time_us")

FRAME = re.compile(r"^imped_frame\s+(.*)$")
FRAME_FIELDS = (["index", "time", "volts_pu", "volts_pd", "q_pu", "q_pd", "valid_pu", "valid_pd"]
                + REPLICA_LINES)

# a logic level is within this fraction of vdd from its rail
LEVEL_MARGIN = 0.2

# trim trace: the logic's replica and driver lines and flags against time, written by ngspice,
# and the codes at each change, which the bench keeps in the run folder
TRACE_DATA = "cal_trace.data"
TRACE_FILE = "cal_trace.txt"
TRACE_LINES = (REPLICA_LINES + [f"pub_{k}" for k in range(BITS)] + [f"pd_{k}" for k in range(BITS)]
               + ["cal_en", "cal_done", "cal_fail_pu", "cal_fail_pd", "timeout"])
TRACE_FIELDS = ["code_pu", "half_pu", "code_pd", "half_pd", "driver_pu", "driver_pd",
                "cal_en", "cal_done", "cal_fail_pu", "cal_fail_pd", "timeout"]
TRACE_CODES = ["code_pu", "code_pd", "driver_pu", "driver_pd"]

# A value held for less than this is a bus still switching: the lines' 50 ps edges cross
# vdd / 2 at slightly different time points.
TRACE_HOLD = 0.5e-9


def compile_logic(workdir):
    """Icarus build of the co-simulation wrapper in workdir; returns its path."""
    image = Path(workdir) / f"{COSIM_TOP}.vvp"
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise SimulationError(f"no SystemVerilog sources in {RTL}")
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", COSIM_TOP, "-o", str(image), *sources],
                              capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise SimulationError("iverilog is not installed") from error
    if done.returncode != 0 or not image.exists():
        raise SimulationError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def driver_lines(h):
    """The p side of tx_driver at setting h, with the netlister's groups; only pad_p is measured."""
    side = driver_netlist.SIDES["p"]
    banks = " ".join(f"drv_pub_{k}" for k in range(BITS)) + " " + " ".join(
        f"drv_pd_{k}" for k in range(BITS))
    lines = []
    # no pre-cursor groups at h_pre = 0, so every pre-driver's pre input is tied off
    for (cell, cursor), m in driver_netlist.multipliers(h).items():
        group = f"{cursor}" if cell == "slice" else f"half_{cursor}"
        gate = f"drv_in_{group}"
        sel_post, sel_pre = driver_netlist.SELECTS[cursor]
        lines += [
            f"xpredrv_{group} drv_{side['main']} drv_{side['post']} vss {sel_post} {sel_pre} "
            f"{gate} vdd vss predrv m={m}",
            f"xslice_{group} {gate} pad_p {banks} vdd vss {cell} m={m}",
            f"cw_{group} {gate} vss {driver_netlist.GATE_WIRE_FF * m:g}f",
        ]
    lines += [f"cw_drv_{net} drv_{net} vss {driver_netlist.Y_WIRE_FF:g}f"
              for net in (side["main"], side["post"])]
    return lines


def clock_lines():
    """ck312 made in the digital domain, gated off after CLOCK_CYCLES periods.

    Its edges are events, not analog breakpoints, so the transient no longer restarts its step
    at every clock edge (doc/notes/imped-step.md). d_osc rises at (180 - phase) / 360 of a period,
    and its first rise is placed where the old 50 ps source edge crossed vdd / 2.
    """
    phase = 180 - 360 * (FIRST_EDGE + EDGE / 2) / PERIOD
    stop = FIRST_EDGE + (CLOCK_CYCLES - 0.25) * PERIOD
    frequency = f"{1 / PERIOD:.6g}"
    return [
        "vck_control ck_control 0 1",
        f".model ck312_osc d_osc(cntl_array=[0 2] freq_array=[{frequency} {frequency}]"
        f" duty_cycle=0.5 init_phase={phase:.6g} rise_delay=1e-12 fall_delay=1e-12)",
        "ack312_free ck_control d_ck312_free ck312_osc",
        f"vck_run ck_run 0 pwl(0 {{vdd}} {stop:.6g} {{vdd}} {stop + EDGE:.6g} 0)",
        "ack_run [ck_run] [d_ck_run] logic_in",
        ".model ck312_gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        "ack312 [d_ck312_free d_ck_run] d_in0 ck312_gate",
    ]


def netlist_text(vdd, image):
    """Sources, bridges, the co-simulated logic and tx_cal."""
    driven = calibrate.driven
    lines = [
        *calibrate.supply_lines(),
        "",
        "* logic clock and reset",
        *clock_lines(),
        f"vrstb rstb_source 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + EDGE:.6g} {{vdd}})",
        "rrstb rstb_source rstb 100",
        "",
        "* tx_digital on Icarus",
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)",
        f'.model tx_digital d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p',
        "alogic_in [" + " ".join(INPUTS[1:]) + "] ["
        + " ".join(f"d_in{k}" for k in range(1, len(INPUTS))) + "] logic_in",
        "alogic [" + " ".join(f"d_in{k}" for k in range(len(INPUTS))) + "] ["
        + " ".join(f"d_{name}" for name in OUTPUTS) + "] tx_digital",
        "alogic_out [" + " ".join(f"d_{name}" for name in OUTPUTS) + "] ["
        + " ".join(f"{name}_logic" for name in OUTPUTS) + "] logic_out",
        "",
        "* logic to tx_cal through 100 ohm; the bench offsets some lines after the trim",
    ]
    for name in TO_CAL:
        if name in TAKEN_OVER:
            lines += [f"vset_{name} {name}_source {name}_logic 0", f"r{name} {name}_source {name} 100"]
        else:
            lines.append(f"r{name} {name}_logic {name} 100")
    lines += [
        "",
        "xcal vref iref cal_en cal_win1 cal_win2 cal_rst cal_clk "
        + " ".join(f"rep_pub_{k}" for k in range(BITS)) + " "
        + " ".join(f"rep_pd_{k}" for k in range(BITS))
        + " rep_halfb rep_half qpu qpd valid_pu valid_pd vdd vss tx_cal",
        "cw_qpu qpu vss 5f",
        "cw_qpd qpd vss 5f",
        "cw_valid_pu valid_pu vss 5f",
        "cw_valid_pd valid_pd vss 5f",
    ]
    return "\n".join(lines)


def driver_netlist_text():
    """The driver's p side at h = 8 with its inputs from bench sources and its pad held."""
    driven = calibrate.driven
    lines = ["vsupply vdd 0 {vdd}", "vground vss 0 0", ""]
    side = driver_netlist.SIDES["p"]
    for net in (side["main"], side["post"]):
        lines += driven(net, f"drv_{net}", 0)
    for k in range(BITS):
        lines += driven(f"dpub{k}", f"drv_pub_{k}", "{vdd}")
        lines += driven(f"dpd{k}", f"drv_pd_{k}", 0)
    lines += [f"vpadp pad_p 0 {PAD_VOLTS}", *driver_lines(FFE_SETTING)]
    return "\n".join(lines)


def bit_expression(code, k):
    return f"(floor(({code}) / {2**k}) - 2 * floor(({code}) / {2**(k + 1)}))"


def last(expression):
    return f"{expression}[length(time) - 1]"


def echo(name, expression):
    return [f"let {name} = {expression}", f"echo imped_value {name} $&{name}"]


def trim_control(vdd):
    """Control lines run at the end of the trim: frames, timing, flags and the codes in use."""
    half = vdd / 2
    lines = [
        "",
        "* compares: cal_clk rises, integrators against their hold caps, decisions and codes",
        f"let vh = {half}",
        "let tail = length(time) - 1",
        "let over = v(cal_clk) gt vh",
        "let compares = floor(mean((over[1,tail] - over[0,tail - 1]) gt 0.5) * tail + 0.5)",
        "echo imped_value compares $&compares",
        "let volts_pu = v(xcal.vpu) - v(xcal.hpu)",
        "let volts_pd = v(xcal.vpd) - v(xcal.hpd)",
        "let k = 1",
        "while k le compares",
        "meas tran t_compare when v(cal_clk)=$&vh rise=$&k",
        f"let t_sample = t_compare + {SAMPLE_DELAY:.6g}",
        f"let t_held = t_compare - {HELD_BEFORE:.6g}",
        "meas tran frame_volts_pu find volts_pu at=$&t_held",
        "meas tran frame_volts_pd find volts_pd at=$&t_held",
    ]
    fields = ["$&k", "$&t_compare", "$&frame_volts_pu", "$&frame_volts_pd"]
    for net in ("qpu", "qpd", "valid_pu", "valid_pd"):
        lines.append(f"meas tran frame_{net} find v({net}) at=$&t_sample")
        fields.append(f"$&frame_{net}")
    for name in REPLICA_LINES:
        lines.append(f"meas tran frame_{name} find v({name}_logic) at=$&t_compare")
        fields.append(f"$&frame_{name}")
    lines += [
        "echo imped_frame " + " ".join(fields),
        "let k = k + 1",
        "end",
        "",
        "* enable and the end of the verify frame",
        "meas tran t_enable when v(cal_en_logic)=$&vh rise=1",
        "echo imped_value t_enable $&t_enable",
        "let t_done = -1",
        f"if {last('v(cal_done_logic)')} gt vh",
        "meas tran t_done when v(cal_done_logic)=$&vh rise=1",
        "end",
        "echo imped_value t_done $&t_done",
        "let t_trim = time[tail]",
        "echo imped_value t_trim $&t_trim",
    ]
    for name in STATUS:
        lines += echo(f"level_{name}", last(f"v({name}_logic)"))
    return lines


REPLICA_CODE = {
    "half": "code_{side}",
    "low": f"code_{{side}} - floor(code_{{side}} / {TOP_CODE})",
    "high": f"code_{{side}} - floor(code_{{side}} / {TOP_CODE}) + 1",
}


def segment_control(vdd, label):
    """Control lines that set one post-trim segment's replica codes.

    The half segment has both replicas at the logic's codes with their half legs on; low and
    high are one bank step apart with the half legs off, the step below the code at code 31.
    """
    lines = ["", f"* segment {label}"]
    on = label == "half"
    for side, prefix in (("pu", "rep_pub"), ("pd", "rep_pd")):
        lines.append(f"let replica = {REPLICA_CODE[label].format(side=side)}")
        for k in range(BITS):
            bit = bit_expression("replica", k)
            target = f"{vdd} * (1 - {bit})" if side == "pu" else f"{vdd} * {bit}"
            lines += [f"let level = {target} - base_{prefix}_{k}",
                      f"alter vset_{prefix}_{k} dc = $&level"]
    lines += [f"let level = {0 if on else vdd} - base_rep_halfb",
              "alter vset_rep_halfb dc = $&level",
              f"let level = {vdd if on else 0} - base_rep_half",
              "alter vset_rep_half dc = $&level"]
    return lines


def drift_control(vdd):
    """Control lines that find both replicas' conductances now and their drift over the window."""
    lines = []
    for side in SIDES:
        volts = f"({vdd} - v(xcal.xpu))" if side == "pu" else "v(xcal.xpd)"
        lines += [f"let g_wave = {REPLICA_CURRENT[side]} / {volts}",
                  f"let t_early = time[length(time) - 1] - {SETTLE_WINDOW:.6g}",
                  "meas tran g_early find g_wave at=$&t_early",
                  f"let g_{side} = {last('g_wave')}",
                  f"let drift_{side} = abs(g_{side} - g_early) / g_{side}"]
    return lines


def run_for(duration):
    """Control lines that resume the transient for duration."""
    return [f"let t_stop = time[length(time) - 1] + {duration:.6g}", "delete all",
            "stop when time > $&t_stop", "resume"]


def settle_control(label, vdd):
    """Control lines that run a replica segment on in chunks until both replicas settle."""
    lines = drift_control(vdd)
    lines += ["let chunks = 0",
              f"let waiting = (drift_pu gt {SETTLE_LIMIT:g}) + (drift_pd gt {SETTLE_LIMIT:g})",
              "while waiting gt 0",
              "let chunks = chunks + 1"]
    lines += run_for(CHUNK)
    lines += drift_control(vdd)
    lines += [f"let waiting = (drift_pu gt {SETTLE_LIMIT:g}) + (drift_pd gt {SETTLE_LIMIT:g})",
              f"if chunks ge {MAX_CHUNKS}", "let waiting = 0", "end",
              "end",
              f"echo imped_value chunks_{label} $&chunks"]
    for side in SIDES:
        lines += [f"echo imped_value g_{label}_{side} $&g_{side}",
                  f"echo imped_value drift_{label}_{side} $&drift_{side}"]
    return lines


def saved_vectors():
    """Every vector the control block reads, and no other."""
    nodes = ["cal_clk", "qpu", "qpd", "valid_pu", "valid_pd"]
    nodes += [f"xcal.{name}" for name in ("vpu", "hpu", "vpd", "hpd", "xpu", "xpd")]
    nodes += [f"{name}_logic" for name in dict.fromkeys(TAKEN_OVER + STATUS + TRACE_LINES)]
    return [f"v({node})" for node in nodes] + list(REPLICA_CURRENT.values())


def control(vdd, step, reltol):
    """The whole .control block: the trim, then the post-trim segments."""
    end = TRIM_STOP + sum(duration for _, duration in SEGMENTS) + len(SEGMENTS) * MAX_CHUNKS * CHUNK
    lines = [
        ".control",
        "set num_threads=1",
        # KLU gives the same time points and moves no compare by more than 3 uV, in 12 % less time
        "option klu",
        f"option reltol={reltol:g}",
        "save " + " ".join(saved_vectors()),
        f"stop when time > {TRIM_STOP:.6g}",
        f"tran 0.1n {end:.6g} 0 {step:.6g}",
    ]
    lines += trim_control(vdd)
    lines += ["", "* the logic's codes and flags against time", "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {TRACE_DATA} " + " ".join(f"v({name}_logic)" for name in TRACE_LINES)]

    # codes in use, pub active low
    lines += ["", "* the logic's codes, and the levels it leaves on the lines the bench takes over",
              "let code_pu = 0", "let code_pd = 0"]
    for k in range(BITS):
        lines += [f"let code_pu = code_pu + {2**k} * (level_pub_{k} lt vh)",
                  f"let code_pd = code_pd + {2**k} * (level_pd_{k} gt vh)"]
    for name in TAKEN_OVER:
        lines.append(f"let base_{name} = {last(f'v({name}_logic)')}")
    lines += [f"let level = {vdd} - base_cal_en", "alter vset_cal_en dc = $&level"]

    for label, duration in SEGMENTS:
        lines += segment_control(vdd, label)
        lines += run_for(duration)
        lines += ["", f"* end of segment {label}"]
        lines += settle_control(label, vdd)
    lines += ["rusage all", "echo imped_done", ".endc"]
    return lines


def driver_control(vdd, codes):
    """Operating points of the driver at the trimmed codes and at code 16, each side."""
    side = driver_netlist.SIDES["p"]
    # KLU: at tt the default solver fell back to source stepping for every pull-down point, at
    # three times the CPU, and in one ss sample it left 1.1 uA in an off leg of slice_half
    lines = [".control", "set num_threads=1", "option klu"]
    for label, conducting in DRIVER_SETTINGS:
        code = codes if label == "trimmed" else {"pu": MID_CODE, "pd": MID_CODE}
        lines += ["", f"* {label} codes, {conducting} conducting"]
        for k in range(BITS):
            lines += [f"alter vdpub{k} dc = {vdd * (1 - (code['pu'] >> k & 1)):g}",
                      f"alter vdpd{k} dc = {vdd * (code['pd'] >> k & 1):g}"]

        # pull-up: main y high and post yb high, so every p-side slice input is low
        level = vdd if conducting == "pu" else 0
        lines += [f"alter v{side['main']} dc = {level:g}", f"alter v{side['post']} dc = {level:g}",
                  "op"]
        current = "i(vpadp)" if conducting == "pu" else "-i(vpadp)"
        lines += echo(f"i_{conducting}_{label}", current)
    lines += ["echo imped_driver_done", ".endc"]
    return lines


def build_deck(header, netlist, corner_params, image, step=DEFAULT_STEP, reltol=DEFAULT_RELTOL):
    """Trim deck: header, cells, tx_cal, the logic and the control block."""
    vdd = float(corner_params["vdd"])
    lines = [
        "* imped: replica trim with tx_digital co-simulated",
        f".include {header}",
        f".include {netlist}",
        f".include {TX_CAL}",
        "",
        netlist_text(vdd, image),
    ]
    lines += control(vdd, step, reltol)
    lines += [".end", ""]
    return "\n".join(lines)


def build_driver_deck(header, netlist, corner_params, codes):
    """Driver deck: the same header and cells, the driver's p side and its operating points."""
    vdd = float(corner_params["vdd"])
    lines = [
        f"* imped: driver at h = {FFE_SETTING}, p side, pad at {PAD_VOLTS} V",
        f".include {header}",
        f".include {netlist}",
        "",
        driver_netlist_text(),
        "",
        *driver_control(vdd, codes),
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_values(text):
    return calibrate.parse_values(text, "imped_value")


def logic_level(volts, vdd, what):
    """0 or 1 from a line's voltage; a voltage between the levels raises."""
    if volts <= LEVEL_MARGIN * vdd:
        return 0
    if volts >= (1 - LEVEL_MARGIN) * vdd:
        return 1
    raise SimulationError(f"{what} is {volts:.3f} V, no logic level at vdd {vdd} V")


def parse_frames(text, vdd):
    """One dict a compare: its time, both integrator voltages, decisions, valid flags, trial codes."""
    frames = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("imped_frame"):
            continue
        fields = FRAME.match(line).group(1).split()
        if len(fields) != len(FRAME_FIELDS):
            raise SimulationError(f"unreadable frame line: {line!r}")
        try:
            raw = dict(zip(FRAME_FIELDS, map(float, fields)))
        except ValueError as error:
            raise SimulationError(f"unreadable frame line: {line!r}") from error
        frame = {"index": int(raw["index"]), "time": raw["time"]}
        for side in SIDES:
            frame[f"volts_{side}"] = raw[f"volts_{side}"]
            frame[f"above_{side}"] = logic_level(raw[f"q_{side}"], vdd,
                                                 f"q_{side} in frame {frame['index']}")
            frame[f"valid_{side}"] = logic_level(raw[f"valid_{side}"], vdd,
                                                 f"valid_{side} in frame {frame['index']}")
        bits = {name: logic_level(raw[name], vdd, f"{name} in frame {frame['index']}")
                for name in REPLICA_LINES}
        frame["code_pu"] = sum((1 - bits[f"rep_pub_{k}"]) << k for k in range(BITS))
        frame["code_pd"] = sum(bits[f"rep_pd_{k}"] << k for k in range(BITS))
        frame["half_pu"] = 1 - bits["rep_halfb"]
        frame["half_pd"] = bits["rep_half"]
        frames.append(frame)
    if [frame["index"] for frame in frames] != list(range(1, len(frames) + 1)):
        raise SimulationError(f"frames out of order: {[frame['index'] for frame in frames]}")
    return frames


def logic_result(values, vdd):
    """Codes, flags and calibration time from the logic's outputs at the end of the trim."""
    needed = ["t_enable", "t_done", "t_trim", "compares"] + [f"level_{name}" for name in STATUS]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SimulationError(f"missing logic values: {', '.join(missing)}")
    level = {name: logic_level(values[f"level_{name}"], vdd, name) for name in STATUS}
    done = level["cal_done"]
    timeout = level["timeout"]
    if done and values["t_done"] <= values["t_enable"]:
        raise SimulationError(f"cal_done rose at {values['t_done']:g} s, before cal_en")
    end = values["t_done"] if done else values["t_trim"]
    return {
        "code_pu": sum((1 - level[f"pub_{k}"]) << k for k in range(BITS)),
        "code_pd": sum(level[f"pd_{k}"] << k for k in range(BITS)),
        "cal_fail_pu": level["cal_fail_pu"],
        "cal_fail_pd": level["cal_fail_pd"],
        "cal_timeout": int(timeout or not done),
        "cal_time_us": (end - values["t_enable"]) * 1e6,
        "compares": int(values["compares"]),
    }


def residual_lsb(g_half, g_low, g_high):
    """Distance of the replica from 1200 ohm in bank steps, positive when its resistance is above."""
    step = g_high - g_low
    if step <= 0:
        raise SimulationError(f"bank step {step:g} S is not positive")
    return (1.0 / TARGET_OHMS - g_half) / step


def figures(values, vdd):
    """The printed figures from the measured values."""
    result = logic_result(values, vdd)
    needed = ["i_pu_trimmed", "i_pd_trimmed", "i_pu_untrimmed", "i_pd_untrimmed"]
    conductances = [f"g_{base}_{side}" for base in ("half", "low", "high") for side in SIDES]
    missing = [name for name in needed + conductances if name not in values]
    if missing:
        raise SimulationError(f"missing measurements: {', '.join(missing)}")
    for name in needed + conductances:
        if values[name] <= 0:
            raise SimulationError(f"{name} = {values[name]:g} is not positive")
    for name in conductances:
        drift = values.get(name.replace("g_", "drift_"))
        if drift is None or drift > SETTLE_LIMIT:
            raise SimulationError(f"{name} still moved by {drift} over its last "
                                  f"{SETTLE_WINDOW * 1e9:.0f} ns")
    result.update({
        "zpu_ohm": (vdd - PAD_VOLTS) / values["i_pu_trimmed"],
        "zpd_ohm": PAD_VOLTS / values["i_pd_trimmed"],
        "zpu_untrimmed_ohm": (vdd - PAD_VOLTS) / values["i_pu_untrimmed"],
        "zpd_untrimmed_ohm": PAD_VOLTS / values["i_pd_untrimmed"],
    })
    for side in SIDES:
        result[f"residual_{side}_lsb"] = residual_lsb(
            values[f"g_half_{side}"], values[f"g_low_{side}"], values[f"g_high_{side}"])
    return result


def parse_trim(text, vdd):
    """Values, frames and the logic's result of a finished trim; a failed or cut-short run raises."""
    calibrate.check_log(text)
    if "imped_done" not in text:
        raise SimulationError("the trim deck did not run to its end")
    values = parse_values(text)
    frames = parse_frames(text, vdd)
    result = logic_result(values, vdd)
    if len(frames) != result["compares"]:
        raise SimulationError(f"{result['compares']} compares but {len(frames)} frame lines")
    return values, frames, result


def parse_driver(text):
    """The driver deck's currents; a failed or cut-short run raises."""
    calibrate.check_log(text)
    if "imped_driver_done" not in text:
        raise SimulationError("the driver deck did not run to its end")
    return parse_values(text)


def parse_run(text, driver_text, vdd):
    """Figures and frames from the trim's and the driver's output."""
    values, frames, _ = parse_trim(text, vdd)
    driver = parse_driver(driver_text)
    shared = sorted(set(values) & set(driver))
    if shared:
        raise SimulationError(f"both decks printed {', '.join(shared)}")
    return figures({**values, **driver}, vdd), frames


def run(header, netlist, workdir, corner_params, step=DEFAULT_STEP, reltol=DEFAULT_RELTOL):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(corner_params["vdd"])
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    image = compile_logic(workdir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ngspice lowercases the model's sim_args, so the image is named relative to the run
    # folder, where ngspice runs, and never by a path that may hold capitals.
    deck = build_deck(header, netlist, corner_params, Path(image.name), step, reltol)
    text = calibrate.run_deck(deck, workdir, name="imped")
    _, frames, trim = parse_trim(text, vdd)
    keep_trace(workdir, vdd)
    points = re.search(r"^Transient timepoints\s*=\s*(\d+)", text, re.MULTILINE)

    codes = {"pu": trim["code_pu"], "pd": trim["code_pd"]}
    driver_text = calibrate.run_deck(build_driver_deck(header, netlist, corner_params, codes),
                                     workdir, name="imped_driver")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    result, frames = parse_run(text, driver_text, vdd)
    return result, frames, cpu, int(points.group(1)) if points else None


def decode_trace(data, vdd):
    """Replica and driver codes, half legs and flags at each change of the logic's lines and
    at the last time point, as (time, values) pairs.

    data holds the time and each of TRACE_LINES in volts. Each line is read against vdd / 2.
    A value held for less than TRACE_HOLD is left out, except the last.
    """
    time = data.get("time")
    if time is None:
        raise SimulationError("trace: no time")
    bits = {}
    for name in TRACE_LINES:
        try:
            _, volts = measure.check_waveform(time, data.get(name), f"trace line {name}")
        except measure.MeasureError as error:
            raise SimulationError(str(error)) from error
        bits[name] = (volts > vdd / 2).astype(int)
    columns = {
        "code_pu": sum((1 - bits[f"rep_pub_{k}"]) << k for k in range(BITS)),
        "half_pu": 1 - bits["rep_halfb"],
        "code_pd": sum(bits[f"rep_pd_{k}"] << k for k in range(BITS)),
        "half_pd": bits["rep_half"],
        "driver_pu": sum((1 - bits[f"pub_{k}"]) << k for k in range(BITS)),
        "driver_pd": sum(bits[f"pd_{k}"] << k for k in range(BITS)),
    }
    columns.update({name: bits[name] for name in TRACE_FIELDS[6:]})
    rows = np.stack([columns[name] for name in TRACE_FIELDS], axis=1)
    time = np.asarray(time, dtype=float)

    starts = np.concatenate(([0], np.nonzero(np.any(rows[1:] != rows[:-1], axis=1))[0] + 1))
    ends = np.append(time[starts[1:]], time[-1])
    kept = [k for k, start in enumerate(starts)
            if k == len(starts) - 1 or ends[k] - time[start] >= TRACE_HOLD]
    changes = []
    for k in kept:
        values = tuple(int(value) for value in rows[starts[k]])
        if not changes or changes[-1][1] != values:
            changes.append((float(time[starts[k]]), values))
    if changes[-1][0] < time[-1]:
        changes.append((float(time[-1]), changes[-1][1]))
    return changes


def write_trace(path, changes, title):
    """The trace as text: a title line, the field names, then one line a change."""
    lines = [f"# {title}", "time_us " + " ".join(TRACE_FIELDS)]
    lines += [f"{time * 1e6:.6f} " + " ".join(str(value) for value in values)
              for time, values in changes]
    Path(path).write_text("\n".join(lines) + "\n")


def read_trace(path):
    """Title, times in seconds and a column of values for each field of a written trace."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    if len(lines) < 3 or not lines[0].startswith("# ") \
            or lines[1].split() != ["time_us"] + TRACE_FIELDS:
        raise SimulationError(f"{path}: no title, field names and changes")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[2:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable change ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(TRACE_FIELDS) + 1:
        raise SimulationError(f"{path}: changes of unequal length")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError(f"{path}: times that are not finite and increasing")
    codes = [TRACE_FIELDS.index(name) + 1 for name in TRACE_CODES]
    flags = [k + 1 for k, name in enumerate(TRACE_FIELDS) if name not in TRACE_CODES]
    if np.any(table[:, 1:] != np.round(table[:, 1:])) or np.any(table[:, 1:] < 0) \
            or np.any(table[:, codes] > TOP_CODE) or np.any(table[:, flags] > 1):
        raise SimulationError(f"{path}: a code outside 0..{TOP_CODE} or a flag other than 0 or 1")
    columns = {name: table[:, k + 1].astype(int) for k, name in enumerate(TRACE_FIELDS)}
    return lines[0][2:], table[:, 0] * 1e-6, columns


def keep_trace(workdir, vdd):
    """Reads ngspice's trace of the trim and writes its changes into the run folder."""
    try:
        data = measure.read_wrdata(Path(workdir) / TRACE_DATA, TRACE_LINES)
    except measure.MeasureError as error:
        raise SimulationError(f"trace: {error}") from error
    changes = decode_trace(data, vdd)
    corner = os.environ.get("SIGNOFF_CORNER") or "unknown corner"
    seed = os.environ.get("SIGNOFF_SEED")
    title = (f"imped trim, {corner}, vdd {vdd:g} V, temperature "
             f"{os.environ.get('SIGNOFF_TEMP') or 'unknown'} C, "
             + (f"mismatch seed {seed}" if seed else "no mismatch"))
    write_trace(Path(workdir) / TRACE_FILE, changes, title)
    (Path(workdir) / TRACE_DATA).unlink()
    return changes


def frame_report(frames):
    """One line a compare, for the log and the step study."""
    lines = []
    for frame in frames:
        lines.append(
            f"compare {frame['index']} at {frame['time'] * 1e9:.2f} ns:"
            f" pu code {frame['code_pu']} half {frame['half_pu']}"
            f" {frame['volts_pu'] * 1e3:+.3f} mV {'above' if frame['above_pu'] else 'below'}"
            f" valid {frame['valid_pu']},"
            f" pd code {frame['code_pd']} half {frame['half_pd']}"
            f" {frame['volts_pd'] * 1e3:+.3f} mV {'above' if frame['above_pd'] else 'below'}"
            f" valid {frame['valid_pd']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, default=DEFAULT_STEP, help="largest time step, seconds")
    parser.add_argument("--reltol", type=float, default=DEFAULT_RELTOL,
                        help="relative tolerance of the trim")
    args, rest = parser.parse_known_args(argv)
    bench = calibrate.bench_arguments(__doc__, rest)
    try:
        result, frames, cpu, points = run(bench.header, bench.netlist, bench.workdir,
                                          calibrate.corner_from_environment(), args.step,
                                          args.reltol)
    except SimulationError as error:
        print(f"imped failed: {error}", file=sys.stderr)
        return 1
    for line in frame_report(frames):
        print(line)
    print(f"note: ngspice took {cpu:.1f} CPU seconds and {points} time points with the largest "
          f"step at {args.step * 1e9:g} ns and reltol {args.reltol:g}")
    calibrate.print_figures(result, FIGURES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
