#!/usr/bin/env python3
"""Phase margin, gain and settling of tx_cal's three op-amp loops, at the codes the trim finds."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import calibrate  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TX_CAL = ROOT / "circuits" / "tx_cal.sp"

SimulationError = calibrate.SimulationError
BITS = calibrate.BITS
TOP_CODE = calibrate.TOP_CODE
MID_CODE = calibrate.MID_CODE

# op-amp line of each loop in tx_cal, inp first; the probe goes between inp and the loop node
LOOPS = ("pd", "pu", "vs")
OPAMP_LINES = {
    "pd": "xoppd xpd vref gpd ibpd en vdd vss cal_opamp",
    "pu": "xoppu xpu vpuref gpu ibpu en vdd vss cal_opamp",
    "vs": "xopvs vsense vref vgate ibvs en vdd vss cal_opamp",
}
LOOP_NODE = {loop: OPAMP_LINES[loop].split()[1] for loop in LOOPS}

# tx_cal's ports, each on the bench net of the same name
PORTS = (["vref", "iref", "en", "win1", "win2", "rst", "clk"]
         + [f"pub_{k}" for k in range(BITS)] + [f"pd_{k}" for k in range(BITS)]
         + ["halfb", "half", "qpu", "qpd", "valid_pu", "valid_pd", "vdd", "vss"])


def deck_node(node):
    """Bench name of a tx_cal net."""
    return node if node in PORTS else f"xcal.{node}"


# op-amp inputs and output of each loop, for its open-loop gain
OPAMP_NETS = {loop: [deck_node(node) for node in OPAMP_LINES[loop].split()[1:4]] for loop in LOOPS}

# integrator outputs: iref sourced in win1, the replica's copy sunk in win2
OUTPUT_DEVICE = {
    "pu": ("@n.xcal.xinteg.xmo1c.nsg13_lv_pmos[ids]", "@n.xcal.xinteg.xmo2c.nsg13_lv_nmos[ids]"),
    "pd": ("@n.xcal.xinteg.xmo3c.nsg13_lv_pmos[ids]", "@n.xcal.xinteg.xmo4c.nsg13_lv_nmos[ids]"),
}
# replica current through the pass cascode, and the 1:5 copy's current
REPLICA_DEVICE = {
    "pu": "@n.xcal.xinteg.xmpuq.nsg13_lv_nmos[ids]",
    "pd": "@n.xcal.xinteg.xmpdq.nsg13_lv_pmos[ids]",
}
COPY_DEVICE = {
    "pu": "@n.xcal.xinteg.xmpcu.nsg13_lv_nmos[ids]",
    "pd": "@n.xcal.xinteg.xmpcq.nsg13_lv_pmos[ids]",
}

# replica step: the smallest step of half legs from the trimmed code, half leg off, that adds
# at least this much conductance
STEP_TARGET = 0.02
STEP_HALVES = (1, 2, 3, 4)
# level-shift step: vref at the bench source
VREF_STEP = 0.02

# settling transient: code step up and down, then vref up and down, one window each
EDGE = calibrate.EDGE
WINDOW = 150e-9
FIRST_STEP = 5e-9
STEPS = {"code_up": 0, "code_down": 1, "vref_up": 2, "vref_down": 3}
STOP = FIRST_STEP + len(STEPS) * WINDOW
# the final value is read this long before the next step
FINAL_BEFORE = 1e-9
LARGEST_STEP = 0.5e-9
TOLERANCE = 1e-3

# AC sweep of each loop
AC_SWEEP = "dec 40 1 10g"

# waveforms of the settling run, each judged in the windows of its own step
WAVES = {
    "pd": ("v(xcal.xpd)", COPY_DEVICE["pd"]),
    "pu": ("v(xcal.xpu)", COPY_DEVICE["pu"]),
    "vs": ("v(xcal.vsense)", "v(xcal.vpuref)"),
}
LOOP_STEPS = {"pd": ("code_up", "code_down"), "pu": ("code_up", "code_down"),
              "vs": ("vref_up", "vref_down")}
# integrator outputs, printed beside the judged copy current
OUTPUT_WAVES = {"pd": OUTPUT_DEVICE["pd"][1], "pu": OUTPUT_DEVICE["pu"][1]}


FIGURES = ("code_pu", "code_pd", "step_pu_pct", "step_pd_pct", "step_vs_pct",
           "pm_pd_deg", "pm_pu_deg", "pm_vs_deg", "fc_pd_mhz", "fc_pu_mhz", "fc_vs_mhz",
           "gain_pd_db", "gain_pu_db", "gain_vs_db", "gain_db",
           "settle_pd_ns", "settle_pu_ns", "settle_vs_ns", "settle_ns",
           "settle_pd_out_ns", "settle_pu_out_ns")


# probed copy of tx_cal

def probed_netlist(text):
    """tx_cal with a probe at the op-amp input of every loop; raises unless each op-amp line is
    found exactly once inside .subckt tx_cal, exactly as expected."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "tx_cal"]]
    if len(starts) != 1:
        raise SimulationError(f"{len(starts)} '.subckt tx_cal' lines, one expected")
    ends = [k for k in range(starts[0], len(lines)) if lines[k].split()[:1] == [".ends"]]
    if not ends:
        raise SimulationError("tx_cal has no .ends")

    at = {}
    for loop in LOOPS:
        name = OPAMP_LINES[loop].split()[0]
        found = [k for k in range(starts[0] + 1, ends[0]) if lines[k].split()[:1] == [name]]
        if len(found) != 1:
            raise SimulationError(f"{len(found)} lines of {name} in tx_cal, one expected")
        k = found[0]
        if lines[k].split() != OPAMP_LINES[loop].split():
            raise SimulationError(f"tx_cal line {k + 1} is {lines[k]!r}, "
                                  f"expected {OPAMP_LINES[loop]!r}")
        if lines[k + 1].lstrip().startswith("+"):
            raise SimulationError(f"tx_cal line {k + 1} continues on the next line")
        at[k] = loop

    out = []
    for k, line in enumerate(lines):
        if k not in at:
            out.append(line)
            continue
        node = LOOP_NODE[at[k]]
        fields = OPAMP_LINES[at[k]].split()
        fields[1] = f"{node}_loop"
        out += [" ".join(fields),
                f"vloop_{at[k]} {node}_loop {node} dc 0 ac 0",
                f"iloop_{at[k]} 0 {node} dc 0 ac 0"]
    return "\n".join(out) + "\n"


# bench netlist

def code_levels(code, half, vdd):
    """Line levels of both replicas at one code: pub active low, pd active high."""
    levels = {}
    for k in range(BITS):
        bit = code >> k & 1
        levels[f"pub_{k}"] = vdd * (1 - bit)
        levels[f"pd_{k}"] = vdd * bit
    levels["halfb"] = vdd * (1 - half)
    levels["half"] = vdd * half
    return levels


def step_base(code):
    """Code the replica step starts from: the trimmed code, or two below the top."""
    return min(code, TOP_CODE - 2)


def step_source(before, after, first, second):
    """PWL from before to after at first, back at second, with the bench's edges."""
    return (f"pwl(0 {before:.6g} {first:.6g} {before:.6g} {first + EDGE:.6g} {after:.6g}"
            f" {second:.6g} {after:.6g} {second + EDGE:.6g} {before:.6g})")


def replica_lines(vdd, sources=None):
    """Sources of the replica lines, static at mid code unless sources names a PWL."""
    levels = code_levels(MID_CODE, 0, vdd)
    sources = sources or {}
    lines = []
    for name, level in levels.items():
        lines += calibrate.driven(name, name, sources.get(name, f"{level:g}"))
    return lines


def bench_text(vdd, vref_source="{vref}", replica=None):
    """Supplies, references, static phases, replica lines and tx_cal."""
    lines = [
        *calibrate.supply_lines(vref_source),
        "",
        "* phases held: both windows closed, caps held in reset, comparators in reset",
        *calibrate.driven("en", "en", "{vdd}"),
        *calibrate.driven("win1", "win1", 0),
        *calibrate.driven("win2", "win2", 0),
        *calibrate.driven("clk", "clk", 0),
        *calibrate.driven("rst", "rst", "{vdd}"),
        "",
        "* replica codes",
        *replica_lines(vdd, replica),
        "",
        "xcal " + " ".join(PORTS) + " tx_cal",
        "cw_qpu qpu vss 5f",
        "cw_qpd qpd vss 5f",
        "cw_valid_pu valid_pu vss 5f",
        "cw_valid_pd valid_pd vss 5f",
    ]
    return "\n".join(lines)


def set_lines(code_pu, code_pd, half_pu, half_pd, vdd):
    """Control lines that set both replicas; codes and halves are control expressions."""
    lines = []
    for k in range(BITS):
        bit_pu = f"(floor(({code_pu}) / {2**k}) - 2 * floor(({code_pu}) / {2**(k + 1)}))"
        bit_pd = f"(floor(({code_pd}) / {2**k}) - 2 * floor(({code_pd}) / {2**(k + 1)}))"
        lines += [f"let level = {vdd} * (1 - {bit_pu})", f"alter vpub_{k} dc = $&level",
                  f"let level = {vdd} * {bit_pd}", f"alter vpd_{k} dc = $&level"]
    lines += [f"let level = {vdd} * (1 - ({half_pu}))", "alter vhalfb dc = $&level",
              f"let level = {vdd} * ({half_pd})", "alter vhalf dc = $&level"]
    return lines


def echo(name, expression):
    return [f"let {name} = {expression}", f"echo cal_loop_value {name} $&{name}"]


# decks

def start_deck(header, netlist, vdd, tx_cal=TX_CAL):
    """Operating point at mid code, written for the other decks' node sets."""
    return "\n".join([
        "* cal_loop: operating point at mid code",
        f".include {header}",
        f".include {netlist}",
        f".include {tx_cal}",
        "",
        bench_text(vdd),
        "",
        ".control",
        "set num_threads=1",
        "op",
        "set filetype=ascii",
        "write cal_loop_start.raw",
        "echo cal_loop_start_done",
        ".endc",
        ".end",
        "",
    ])


def replica_conductance(side, vdd):
    volts = f"({vdd} - v(xcal.xpu))" if side == "pu" else "v(xcal.xpd)"
    return f"{REPLICA_DEVICE[side]} / {volts}"


def loop_deck(header, netlist, vdd, probed, nodesets):
    """The code search, the conductance at each candidate step, and the open loops."""
    saved = [device for pair in OUTPUT_DEVICE.values() for device in pair]
    saved += list(REPLICA_DEVICE.values())
    lines = [
        "* cal_loop: code search and loop gain, probes at the op-amp inputs",
        "* Each loop is opened by Middlebrook's double injection at its op-amp input: a 0 V source",
        "* in series with inp and a 0 A source at the loop node, each driven alone in an AC run.",
        f".include {header}",
        f".include {netlist}",
        f".include {probed}",
        f".include {nodesets}",
        "",
        bench_text(vdd),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save all " + " ".join(saved),
        "",
        "* search, half legs off: a trial bit stays while the replica's copy at the integrator",
        "* is below iref, as the comparator reads it",
        "* Every vector the search keeps is made before the first op, in the constant plot; one",
        "* made later would be lost with the next op's plot.",
        "let code_pu = 0",
        "let code_pd = 0",
        "let bit = 16",
        "let level = 0",
        "let above_pu = 0",
        "let above_pd = 0",
        "while bit ge 1",
        *set_lines("code_pu + bit", "code_pd + bit", 0, 0, vdd),
        "op",
    ]
    for side in ("pu", "pd"):
        source, sink = OUTPUT_DEVICE[side]
        lines += [f"let above_{side} = {sink} gt {source}",
                  f"if above_{side} eq 0", f"let code_{side} = code_{side} + bit", "end"]
    lines += ["let bit = bit / 2", "end"]
    lines += echo("code_pu", "code_pu") + echo("code_pd", "code_pd")

    # conductance at the code and at each candidate step above it
    lines += ["", "* replica conductance at the code and each step of half legs"]
    top = TOP_CODE - 2
    for halves in (0,) + STEP_HALVES:
        base = {side: f"code_{side} - floor(code_{side} / {top + 1}) * (code_{side} - {top})"
                for side in ("pu", "pd")}
        lines += set_lines(f"{base['pu']} + {halves // 2}", f"{base['pd']} + {halves // 2}",
                           halves % 2, halves % 2, vdd)
        lines.append("op")
        for side in ("pu", "pd"):
            lines += echo(f"g_{side}_{halves}", replica_conductance(side, vdd))

    # loops opened one at a time at the search's code
    lines += ["", "* open loops at the code, half legs off"]
    lines += set_lines("code_pu", "code_pd", 0, 0, vdd)
    for loop in LOOPS:
        node = LOOP_NODE[loop]
        lines += [
            f"alter @v.xcal.vloop_{loop}[acmag] = 1",
            f"ac {AC_SWEEP}",
            f"wrdata cal_loop_v_{loop}.data v(xcal.{node}) v(xcal.{node}_loop)"
            f" v({OPAMP_NETS[loop][1]}) v({OPAMP_NETS[loop][2]})",
            f"alter @v.xcal.vloop_{loop}[acmag] = 0",
            f"alter @i.xcal.iloop_{loop}[acmag] = 1",
            f"ac {AC_SWEEP}",
            f"wrdata cal_loop_i_{loop}.data i(v.xcal.vloop_{loop})",
            f"alter @i.xcal.iloop_{loop}[acmag] = 0",
        ]
    lines += ["echo cal_loop_done", ".endc", ".end", ""]
    return "\n".join(lines)


def settle_deck(header, netlist, vdd, vref, codes, steps, nodesets, tx_cal=TX_CAL):
    """Closed loops on tx_cal as drawn: the replica step up and down, then vref up and down."""
    first = FIRST_STEP
    times = {name: first + index * WINDOW for name, index in STEPS.items()}
    replica = {}
    for side, prefix in (("pu", "pub"), ("pd", "pd")):
        code, halves = step_base(codes[side]), steps[side]
        base = code_levels(code, 0, vdd)
        stepped = code_levels(code + halves // 2, halves % 2, vdd)
        names = [f"{prefix}_{k}" for k in range(BITS)] + [("halfb" if side == "pu" else "half")]
        for name in names:
            if base[name] != stepped[name]:
                replica[name] = step_source(base[name], stepped[name], times["code_up"],
                                            times["code_down"])
            else:
                replica[name] = f"{base[name]:g}"
    vref_source = step_source(vref, vref * (1 + VREF_STEP), times["vref_up"], times["vref_down"])
    waves = [wave for loop in LOOPS for wave in WAVES[loop]] + list(OUTPUT_WAVES.values())
    lines = [
        "* cal_loop: settling of the closed loops",
        f".include {header}",
        f".include {netlist}",
        f".include {tx_cal}",
        f".include {nodesets}",
        "",
        bench_text(vdd, vref_source, replica),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(waves),
        f"tran 10p {STOP:.6g} 0 {LARGEST_STEP:.6g}",
        "wrdata cal_loop_settle.data " + " ".join(waves),
        "echo cal_loop_settle_done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), times


# reading ngspice's output

def parse_values(text):
    return calibrate.parse_values(text, "cal_loop_value")


def nodesets(raw_text):
    """.nodeset lines for every circuit node of an ascii operating-point raw file."""
    lines = raw_text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError("operating point file without variables and values") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3:
            raise SimulationError(f"unreadable variable line: {line!r}")
        names.append((fields[1], fields[2]))
    values = lines[values_at:values_at + count]
    if len(values) != count:
        raise SimulationError(f"{len(values)} values for {count} variables")
    try:
        numbers = [float(line.split()[-1]) for line in values]
    except (ValueError, IndexError) as error:
        raise SimulationError("unreadable operating-point value") from error
    if not np.all(np.isfinite(numbers)):
        raise SimulationError("operating point holds a value that is not finite")
    out = []
    for (name, kind), number in zip(names, numbers):
        # device-internal nodes of the compact models are left to the solver
        if kind == "voltage" and "#" not in name:
            out.append(f".nodeset {name}={number:.10g}")
    if not out:
        raise SimulationError("operating point file holds no node voltages")
    return out


def read_complex(path, count):
    """Frequency and count complex columns of a wrdata file of an AC run."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[1] != 1 + 2 * count or len(data) < 2:
        raise SimulationError(f"{path}: {data.shape[1]} columns, {1 + 2 * count} expected")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


# measurements

def loop_gain(v_return, v_forward, i_forward):
    """Middlebrook's double injection: loop gain from the voltage and the current run.

    v_return and v_forward are the loop node and the op-amp input for a unit voltage in
    series; i_forward is the current into the op-amp input side for a unit current injected
    at the loop node.
    """
    voltage_ratio = -v_return / v_forward
    current_ratio = (1 - i_forward) / i_forward
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, gain):
    """Lowest phase margin over the unity-gain crossings and its frequency, in degrees and Hz."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape or len(freq) < 2:
        raise measure.MeasureError("loop gain: frequency and gain differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("loop gain: values that are not finite, or frequency not rising")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise measure.MeasureError(f"loop gain {magnitude[0]:.3g} at {freq[0]:g} Hz: no loop")
    if abs(phase[0]) > 45:
        raise measure.MeasureError(f"loop gain phase {phase[0]:.1f} deg at {freq[0]:g} Hz: "
                                   "not negative feedback")
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise measure.MeasureError("loop gain never falls through unity")
    worst = None
    for k in crossings:
        x0, x1 = np.log(freq[k]), np.log(freq[k + 1])
        y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
        share = -y0 / (y1 - y0)
        crossing = float(np.exp(x0 + share * (x1 - x0)))
        margin = float(180 + phase[k] + share * (phase[k + 1] - phase[k]))
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    return worst


def gain_db(out, plus, minus):
    """Op-amp gain in dB from its output and its two inputs, phasors at one frequency."""
    difference = plus - minus
    if difference == 0 or not np.isfinite(out) or not np.isfinite(difference):
        raise SimulationError(f"op-amp input difference {difference} or output {out}: no gain")
    return float(20 * np.log10(abs(out / difference)))


def settling_time(time, value, start, end, tolerance=TOLERANCE):
    """Time from start until value stays within tolerance of its value at end, relative."""
    time, value = measure.check_waveform(time, value, "settling waveform")
    if not time[0] <= start < end <= time[-1]:
        raise measure.MeasureError(f"window {start:.4g} s to {end:.4g} s outside the waveform")
    final = float(np.interp(end, time, value))
    if final == 0:
        raise measure.MeasureError("final value is zero")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [final]))
    error = np.abs(v - final) / abs(final)
    out = np.nonzero(error > tolerance)[0]
    if len(out) == 0:
        raise measure.MeasureError("the step never left the band: no step seen")
    k = out[-1]
    crossing = t[k] + (error[k] - tolerance) / (error[k] - error[k + 1]) * (t[k + 1] - t[k])
    if crossing > start + 0.8 * (end - start):
        raise measure.MeasureError(f"still outside the band {(crossing - start) * 1e9:.1f} ns "
                                   "into its window")
    return float(crossing - start)


def pick_step(conductances, target=STEP_TARGET):
    """Smallest step of half legs whose conductance step reaches target, and that step.

    conductances maps 0 and each of STEP_HALVES to the replica's conductance there.
    """
    base = conductances.get(0)
    if base is None or base <= 0:
        raise SimulationError(f"replica conductance at its code is {base}")
    for halves in STEP_HALVES:
        value = conductances.get(halves)
        if value is None:
            raise SimulationError(f"no conductance {halves} half legs above the code")
        step = value / base - 1
        if step >= target:
            return halves, step
    raise SimulationError(f"{STEP_HALVES[-1]} half legs add only {step:.2%}")


def worst(first, second):
    return max(first, second)


def loop_figures(workdir):
    """Phase margin and crossover of each loop from the AC runs' files."""
    result = {}
    for loop in LOOPS:
        freq, (v_return, v_forward, v_minus, v_out) = read_complex(
            Path(workdir) / f"cal_loop_v_{loop}.data", 4)
        freq_i, (i_probe,) = read_complex(Path(workdir) / f"cal_loop_i_{loop}.data", 1)
        if len(freq) != len(freq_i) or np.any(freq != freq_i):
            raise SimulationError(f"loop {loop}: the two AC runs differ in frequency")
        try:
            # the probe's current runs from the op-amp's side to the loop node
            margin, crossing = phase_margin(freq, loop_gain(v_return, v_forward, -i_probe))
        except measure.MeasureError as error:
            raise SimulationError(f"loop {loop}: {error}") from error
        result[f"pm_{loop}_deg"] = margin
        result[f"fc_{loop}_mhz"] = crossing / 1e6
        result[f"gain_{loop}_db"] = gain_db(v_out[0], v_forward[0], v_minus[0])
    result["gain_db"] = min(result[f"gain_{loop}_db"] for loop in LOOPS)
    return result


def settle_figures(data, times, vdd):
    """Settling of each loop, the worse of its two steps and of its node and current."""
    windows = {name: (at, at + WINDOW - FINAL_BEFORE) for name, at in times.items()}
    result = {}
    try:
        for loop in LOOPS:
            node, current = WAVES[loop]
            signals = [data[node], vdd - data[current] if loop == "vs" else data[current]]
            result[f"settle_{loop}_ns"] = max(
                settling_time(data["time"], signal, *windows[step])
                for signal in signals for step in LOOP_STEPS[loop]) * 1e9
        for side, wave in OUTPUT_WAVES.items():
            result[f"settle_{side}_out_ns"] = max(
                settling_time(data["time"], data[wave], *windows[step])
                for step in LOOP_STEPS[side]) * 1e9
        start, end = windows["vref_up"]
        before = np.interp(start, data["time"], data["v(xcal.vsense)"])
        after = np.interp(end, data["time"], data["v(xcal.vsense)"])
    except measure.MeasureError as error:
        raise SimulationError(f"settling: {error}") from error
    result["step_vs_pct"] = (after / before - 1) * 100
    result["settle_ns"] = worst(result["settle_pd_ns"], result["settle_pu_ns"])
    return result


def step_figures(values):
    """Codes and the chosen replica steps from the loop deck's values."""
    missing = [name for name in ["code_pu", "code_pd"]
               + [f"g_{side}_{h}" for side in ("pu", "pd") for h in (0,) + STEP_HALVES]
               if name not in values]
    if missing:
        raise SimulationError(f"missing values: {', '.join(missing)}")
    result, steps = {}, {}
    for side in ("pu", "pd"):
        code = values[f"code_{side}"]
        if code != round(code) or not 0 <= code <= TOP_CODE:
            raise SimulationError(f"code_{side} = {code} is not a code")
        result[f"code_{side}"] = int(code)
        halves, step = pick_step({h: values[f"g_{side}_{h}"] for h in (0,) + STEP_HALVES})
        steps[side] = halves
        result[f"step_{side}_pct"] = step * 100
    return result, steps


# run

def run(header, netlist, workdir, corner_params, tx_cal=TX_CAL):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd, vref = float(corner_params["vdd"]), float(corner_params["vref"])
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    tx_cal = Path(tx_cal).resolve()
    # tx_cal's operating point needs about 1,200 iterations of gmin stepping from zero, and
    # converges in a few from this one, so every later analysis starts from its node sets
    text = calibrate.run_deck(start_deck(header, netlist, vdd, tx_cal), workdir,
                              name="cal_loop_start")
    calibrate.check_log(text)
    if "cal_loop_start_done" not in text:
        raise SimulationError("the operating-point deck did not run to its end")
    raw = workdir / "cal_loop_start.raw"
    try:
        nodeset_lines = nodesets(raw.read_text())
    except OSError as error:
        raise SimulationError(f"{raw}: {error.strerror}") from error
    nodeset_file = workdir / "cal_loop_nodesets.sp"
    nodeset_file.write_text("\n".join(nodeset_lines) + "\n")

    probed = workdir / "tx_cal_probed.sp"
    probed.write_text(probed_netlist(tx_cal.read_text()))
    text = calibrate.run_deck(loop_deck(header, netlist, vdd, probed.name, nodeset_file.name),
                              workdir, name="cal_loop_ac")
    calibrate.check_log(text)
    if "cal_loop_done" not in text:
        raise SimulationError("the loop deck did not run to its end")
    result, steps = step_figures(parse_values(text))
    result.update(loop_figures(workdir))

    codes = {side: result[f"code_{side}"] for side in ("pu", "pd")}
    deck, times = settle_deck(header, netlist, vdd, vref, codes, steps, nodeset_file.name, tx_cal)
    text = calibrate.run_deck(deck, workdir, name="cal_loop_settle")
    calibrate.check_log(text)
    if "cal_loop_settle_done" not in text:
        raise SimulationError("the settling deck did not run to its end")
    waves = [wave for loop in LOOPS for wave in WAVES[loop]] + list(OUTPUT_WAVES.values())
    try:
        data = measure.read_wrdata(workdir / "cal_loop_settle.data", waves)
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from error
    result.update(settle_figures(data, times, vdd))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tx-cal", default=str(TX_CAL), help="tx_cal netlist, for a variant")
    args, rest = parser.parse_known_args(argv)
    bench = calibrate.bench_arguments(__doc__, rest)
    try:
        result, cpu = run(bench.header, bench.netlist, bench.workdir,
                          calibrate.corner_from_environment(), args.tx_cal)
    except SimulationError as error:
        print(f"cal_loop failed: {error}", file=sys.stderr)
        return 1
    print(f"note: ngspice took {cpu:.1f} CPU seconds")
    calibrate.print_figures(result, FIGURES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
