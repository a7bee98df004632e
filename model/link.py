#!/usr/bin/env python3
"""Link side of the real-number model: driver tables, launched edge, pulse response and eye."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

# one thread for numpy's BLAS: the simulators have the cores
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import skrf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches", ROOT / "circuits"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import measure  # noqa: E402
import stimulus  # noqa: E402
from channel.pulse import pulse_response, read_wrdata  # noqa: E402
from channel.writer import differential  # noqa: E402
from driver_netlist import HALF_SLICES, WHOLE_SLICES, write_driver  # noqa: E402

CHANNEL = ROOT / "build" / "channel" / "channel.s4p"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

FORMAT = 1
CODE_BITS = 5
CODES = 2**CODE_BITS
NOMINAL_CODE = 16
MISSION_SETTING = 8
PAD_VOLTS = 0.6
LOAD_OHMS = 50.0
UI = stimulus.UI
EDGE = stimulus.EDGE
SOURCE_OHMS = stimulus.SOURCE_OHMS
SIDES = ("pu", "pd")
TABLES = ("g_pu", "g_pd", "g_pu_half", "g_pd_half")

# driver admittance sweep
AC_START = 1e6
AC_STOP = 40e9
AC_PER_DECADE = 20

# launch bench: ym rises and falls once, with time to settle after each edge
RISE_AT = 0.5e-9
FALL_AT = 2.5e-9
LAUNCH_STOP = 4.5e-9
LEVEL_SPAN = 0.3e-9
LAUNCH_STEP = 5e-12

# source edge fit, full linear ramp
EDGE_RANGE = (1e-12, 400e-12)
EDGE_TOLERANCE = 0.05e-12

# pulse response window
SAMPLES_PER_UI = 16
START_FRACTION = 1e-3
TAIL_FRACTION = 5e-3
MAX_CURSORS = 64
MAX_SAMPLES_PER_UI = 32

# eye runs
MIN_BITS = 10000
PATTERNS = {"prbs7": (7, 6), "prbs15": (15, 14)}
PERIODS = {"prbs7": 127, "prbs15": 32767}

VALUE = re.compile(r"^link_(table|value)\s+(.*)$")
FAILURE = re.compile(r"\berror\b|doAnalyses|simulation\(s\) aborted|timestep too small",
                     re.IGNORECASE)


class LinkError(Exception):
    """A link model step that failed."""


# ngspice

def run_ngspice(text, workdir, name):
    """Runs one deck in workdir on one thread; returns its output and the CPU seconds."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if SPICEINIT.exists():
        shutil.copy(SPICEINIT, workdir / ".spiceinit")
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LinkError("ngspice is not installed") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(output)
    problems = [line for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or problems:
        detail = "\n".join(problems[:5]) or output[-1500:]
        raise LinkError(f"ngspice failed on {deck} (exit {done.returncode}):\n{detail}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return output, cpu


def static(name, node, level):
    return [f"v{name} {node}_src 0 {level}", f"r{name} {node}_src {node} {SOURCE_OHMS}"]


def code_sources(code_pu, code_pd):
    """Static driver code pins behind the source impedance; pub is active low."""
    lines = []
    for k in range(CODE_BITS):
        lines += static(f"pub{k}", f"pub_{k}", "0" if (code_pu >> k) & 1 else "{vdd}")
    for k in range(CODE_BITS):
        lines += static(f"pd{k}", f"pd_{k}", "{vdd}" if (code_pd >> k) & 1 else "0")
    return lines


def banks():
    return " ".join([f"pub_{k}" for k in range(CODE_BITS)] + [f"pd_{k}" for k in range(CODE_BITS)])


def includes(title, header, netlist, extra=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return lines + [""]


# decks

# The driver's operating point goes straight to source stepping. Since the pre-drivers have
# three inputs, both kinds of gmin stepping fail on it first, which took the admittance deck
# from 2 s to 9 s of CPU at tt.
SOURCE_STEPPING = ["option noopiter", "option gminsteps=0"]


def conductance_deck(header, netlist):
    """Slice and half-slice against code, pad at 0.6 V, pull-up then pull-down."""
    lines = includes("link model: slice and half-slice conductance against code, pad at 0.6 V",
                     header, netlist)
    lines += [
        f"xslice in pad_whole {banks()} vdd vss slice",
        f"xhalf in pad_half {banks()} vdd vss slice_half",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vdata data 0 0",
        f"rdata data in {SOURCE_OHMS}",
        "",
        "* code as a voltage, decoded into bank bits behind the source impedance",
        "vcode code 0 0",
    ]
    for k in range(CODE_BITS):
        bit = f"(floor(v(code) / {2**k} + 0.01) - 2 * floor(v(code) / {2**(k + 1)} + 0.01))"
        lines += [f"bpub{k} pub_{k}_src 0 v = {{vdd}} * (1 - {bit})",
                  f"rpub{k} pub_{k}_src pub_{k} {SOURCE_OHMS}",
                  f"bpd{k} pd_{k}_src 0 v = {{vdd}} * {bit}",
                  f"rpd{k} pd_{k}_src pd_{k} {SOURCE_OHMS}"]
    lines += [
        "",
        "* pad and a current sense for each cell",
        f"vpad pad 0 {PAD_VOLTS}",
        "vwhole pad pad_whole 0",
        "vhalf pad pad_half 0",
        "",
        ".control",
        "set num_threads=1",
        "let supply = @vsupply[dc]",
        "",
        "* pull-up, data low",
        "alter vdata dc = 0",
        f"dc vcode 0 {CODES - 1} 1",
        f"let g_whole = -i(vwhole) / (supply - {PAD_VOLTS})",
        f"let g_half = -i(vhalf) / (supply - {PAD_VOLTS})",
        *table_echo("pu"),
        "",
        "* pull-down, data high",
        "alter vdata dc = $&supply",
        f"dc vcode 0 {CODES - 1} 1",
        f"let g_whole = i(vwhole) / {PAD_VOLTS}",
        f"let g_half = i(vhalf) / {PAD_VOLTS}",
        *table_echo("pd"),
        "echo link_value done 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table_echo(side):
    return ["let index = 0",
            f"while index < {CODES}",
            "let whole = g_whole[index]",
            "let half = g_half[index]",
            f"echo link_table {side} $&index $&whole $&half",
            "let index = index + 1",
            "end"]


def admittance_deck(header, netlist, driver):
    """tx_driver at h = 8 and code 16 with static inputs, and the pad cell, both by AC."""
    lines = includes("link model: driver and pad admittance, h = 8, code 16, pads at 0.6 V",
                     header, netlist, [driver])
    lines += [
        f"xdriver ym ymb yp ypb yr yrb pad_p pad_n {banks()} vdd vss tx_driver",
        "xpad pad_cell vdd vss pad",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* mux outputs held so that every P slice pulls up and every N slice pulls down",
        *static("ym", "ym", "{vdd}"),
        *static("ypb", "ypb", "{vdd}"),
        *static("yrb", "yrb", "{vdd}"),
        *static("ymb", "ymb", "0"),
        *static("yp", "yp", "0"),
        *static("yr", "yr", "0"),
        *code_sources(NOMINAL_CODE, NOMINAL_CODE),
        "",
        f"vpadp pad_p 0 dc {PAD_VOLTS} ac 1",
        f"vpadn pad_n 0 dc {PAD_VOLTS} ac 0",
        f"vpadcell pad_cell 0 dc {PAD_VOLTS} ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        *SOURCE_STEPPING,
        f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "wrdata admittance_pu.data i(vpadp) i(vpadcell)",
        "alter vpadp acmag = 0",
        "alter vpadn acmag = 1",
        f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "wrdata admittance_pd.data i(vpadn)",
        "echo link_value done 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def launch_deck(header, netlist, driver):
    """tx_driver at h = 8 and code 16 into the pad cells and 50 ohm a line; main edges only."""
    lines = includes("link model: launched edge, h = 8, code 16, pads and 50 ohm a line",
                     header, netlist, [driver])
    main = stimulus.pwl_points([(RISE_AT, True), (FALL_AT, False)], False)
    main_bar = stimulus.pwl_points([(RISE_AT, False), (FALL_AT, True)], True)
    lines += [
        f"xdriver ym ymb yp ypb yr yrb pad_p pad_n {banks()} vdd vss tx_driver",
        "xpad_p pad_p vdd vss pad",
        "xpad_n pad_n vdd vss pad",
        f"rload_p pad_p load_cm {LOAD_OHMS:g}",
        f"rload_n pad_n load_cm {LOAD_OHMS:g}",
        "cload load_cm 0 1p",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* main mux outputs switch once each way, post and pre mux outputs held",
        *stimulus.source("ym", "ym", main),
        *stimulus.source("ymb", "ymb", main_bar),
        *static("ypb", "ypb", "{vdd}"),
        *static("yp", "yp", "0"),
        *static("yrb", "yrb", "{vdd}"),
        *static("yr", "yr", "0"),
        *code_sources(NOMINAL_CODE, NOMINAL_CODE),
        "",
        ".control",
        "set num_threads=1",
        "* KLU factors this deck seven times faster than Sparse, with the same edges",
        "option klu",
        *SOURCE_STEPPING,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"tran {LAUNCH_STEP * 1e12:g}p {LAUNCH_STOP * 1e9:g}n 0 {LAUNCH_STEP * 1e12:g}p",
        "wrdata launch.data v(pad_p) v(pad_n) v(ym) v(ymb)",
        "echo link_value done 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# parsing

def parse_tables(text):
    """Conductance tables from the link_table lines of the conductance deck."""
    if "link_value done 1" not in text:
        raise LinkError("the conductance deck did not run to its end")
    tables = {name: [None] * CODES for name in TABLES}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match or match.group(1) != "table":
            continue
        fields = match.group(2).split()
        try:
            side, code, whole, half = fields[0], float(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError) as error:
            raise LinkError(f"unreadable table line {line.strip()!r}") from error
        if len(fields) != 4 or side not in SIDES or code != round(code) or not 0 <= code < CODES:
            raise LinkError(f"unreadable table line {line.strip()!r}")
        for name, value in ((f"g_{side}", whole), (f"g_{side}_half", half)):
            if tables[name][int(code)] is not None:
                raise LinkError(f"{name} at code {int(code)} appears twice")
            tables[name][int(code)] = value
    for name, column in tables.items():
        if any(value is None for value in column):
            raise LinkError(f"{name} is missing codes")
    check_tables(tables)
    return tables


def check_tables(tables):
    for name in TABLES:
        column = tables.get(name)
        if not isinstance(column, list) or len(column) != CODES:
            raise LinkError(f"table {name} must hold {CODES} values")
        for code, value in enumerate(column):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LinkError(f"{name} at code {code} is {value!r}, not a number")
            if not math.isfinite(value) or value <= 0:
                raise LinkError(f"{name} at code {code} is {value!r}, not a conductance")


def read_admittance(path, columns):
    """Frequency and admittance (current out of the pad source, negated) of wrdata columns."""
    try:
        vectors = read_wrdata(path)
    except (OSError, ValueError) as error:
        raise LinkError(f"{path}: {error}") from error
    frequency = np.real(vectors.get("frequency", np.array([])))
    result = {}
    for column in columns:
        if column not in vectors or not np.iscomplexobj(vectors[column]):
            raise LinkError(f"{path}: no complex column {column}")
        result[column] = -vectors[column]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise LinkError(f"{path}: no increasing frequency column")
    return frequency, result


def step_edges(time, value, start, before, after):
    """20 %, 50 % and 80 % crossing times of the first edge after start, from level before to after."""
    time, value = measure.check_waveform(time, value, "launch waveform")
    if before == after:
        raise LinkError("the launch waveform does not step")
    crossings = []
    for fraction in (0.2, 0.5, 0.8):
        level = before + fraction * (after - before)
        if after > before:
            found = measure.rising_edges(time, value, level)
        else:
            found = measure.falling_edges(time, value, level)
        found = found[found > start]
        if not found.size:
            raise LinkError(f"the launch waveform never crosses {100 * fraction:.0f} % "
                            f"after {start * 1e9:.3f} ns")
        crossings.append(float(found[0]))
    return crossings


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise LinkError(f"no points from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.mean(value[inside]))


def launch_figures(data, vdd):
    """Rise and fall of the differential pad voltage: 20-80 % times, and delays from ym."""
    time = data["time"]
    pads = data["pad_p"] - data["pad_n"]
    low = window_mean(time, pads, RISE_AT - LEVEL_SPAN, RISE_AT)
    high = window_mean(time, pads, FALL_AT - LEVEL_SPAN, FALL_AT)
    final = window_mean(time, pads, LAUNCH_STOP - LEVEL_SPAN, LAUNCH_STOP)
    if not high > max(low, final):
        raise LinkError(f"the pads do not follow ym (levels {low:.3f}, {high:.3f}, "
                        f"{final:.3f} V)")
    figures = {}
    for name, start, before, after in (("rise", RISE_AT - EDGE, low, high),
                                       ("fall", FALL_AT - EDGE, high, final)):
        t20, t50, t80 = step_edges(time, pads, start, before, after)
        crossing = (measure.rising_edges if name == "rise" else measure.falling_edges)(
            time, data["ym"], vdd / 2)
        crossing = crossing[crossing > start]
        if not crossing.size:
            raise LinkError(f"ym has no {name} in the launch run")
        figures[f"{name}_2080"] = t80 - t20
        figures[f"{name}_delay"] = t50 - float(crossing[0])
        figures[f"{name}_step"] = after - before
    return figures


# extraction

def extract(header, netlist, workdir, corner="", vdd=1.2):
    """Runs the three decks in workdir; returns the tables and writes link_tables.json."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path, what in ((header, "header"), (netlist, "cell netlist")):
        if not path.exists():
            raise LinkError(f"{what} {path} is missing")
    driver = workdir / "tx_driver_h8.sp"
    write_driver(str(driver), MISSION_SETTING)

    cpu = {}
    text, cpu["conductance"] = run_ngspice(conductance_deck(header, netlist), workdir,
                                           "link_conductance")
    tables = parse_tables(text)

    text, cpu["admittance"] = run_ngspice(admittance_deck(header, netlist, driver), workdir,
                                          "link_admittance")
    if "link_value done 1" not in text:
        raise LinkError("the admittance deck did not run to its end")
    frequency, pull_up = read_admittance(workdir / "admittance_pu.data", ["i(vpadp)", "i(vpadcell)"])
    frequency_pd, pull_down = read_admittance(workdir / "admittance_pd.data", ["i(vpadn)"])
    if frequency.shape != frequency_pd.shape or not np.allclose(frequency, frequency_pd):
        raise LinkError("the two admittance sweeps differ in frequency")
    pad = pull_up["i(vpadcell)"]
    nyquist = int(np.argmin(np.abs(frequency - 1.25e9)))
    tables["pad_cap"] = float(pad[nyquist].imag / (2 * np.pi * frequency[nyquist]))
    tables["admittance"] = {
        "frequency": frequency.tolist(),
        "pu_real": pull_up["i(vpadp)"].real.tolist(),
        "pu_imag": pull_up["i(vpadp)"].imag.tolist(),
        "pd_real": pull_down["i(vpadn)"].real.tolist(),
        "pd_imag": pull_down["i(vpadn)"].imag.tolist(),
    }

    text, cpu["launch"] = run_ngspice(launch_deck(header, netlist, driver), workdir, "link_launch")
    if "link_value done 1" not in text:
        raise LinkError("the launch deck did not run to its end")
    try:
        data = measure.read_wrdata(workdir / "launch.data", ["pad_p", "pad_n", "ym", "ymb"])
    except measure.MeasureError as error:
        raise LinkError(str(error)) from error
    tables["launch"] = launch_figures(data, vdd)

    tables.update(format=FORMAT, corner=corner, vdd=float(vdd), pad_volts=PAD_VOLTS,
                  launch_code=NOMINAL_CODE, launch_h=MISSION_SETTING, cpu_seconds=cpu)
    check_extraction(tables)
    (workdir / "link_tables.json").write_text(json.dumps(tables, indent=1) + "\n")
    return tables


def check_extraction(tables):
    """Raises LinkError unless tables holds every part that the model needs."""
    if not isinstance(tables, dict):
        raise LinkError("link tables must be a mapping")
    if tables.get("format") != FORMAT:
        raise LinkError(f"link tables of format {tables.get('format')!r}, {FORMAT} expected")
    check_tables(tables)
    for name in ("vdd", "pad_cap"):
        value = tables.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LinkError(f"{name} is {value!r}, not a positive number")
    admittance = tables.get("admittance")
    keys = ("frequency", "pu_real", "pu_imag", "pd_real", "pd_imag")
    if not isinstance(admittance, dict) or any(key not in admittance for key in keys):
        raise LinkError("the driver admittance is missing")
    try:
        columns = [np.asarray(admittance[key], dtype=float) for key in keys]
    except (TypeError, ValueError) as error:
        raise LinkError("the driver admittance holds a value that is not a number") from error
    if any(column.ndim != 1 or column.shape != columns[0].shape for column in columns):
        raise LinkError("the driver admittance columns differ in length")
    if columns[0].size < 2 or not np.all(np.isfinite(np.concatenate(columns))):
        raise LinkError("the driver admittance is short or not finite")
    if columns[0][0] <= 0 or np.any(np.diff(columns[0]) <= 0):
        raise LinkError("the driver admittance frequencies must be positive and increasing")
    launch = tables.get("launch")
    names = ("rise_2080", "fall_2080", "rise_delay", "fall_delay")
    if not isinstance(launch, dict) or any(name not in launch for name in names):
        raise LinkError("the launched edge is missing")
    for name in names:
        value = launch[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 2e-9:
            raise LinkError(f"launch {name} is {value!r}, outside 0 to 2 ns")


def load_tables(path):
    """Reads and checks link_tables.json."""
    try:
        tables = json.loads(Path(path).read_text())
    except OSError as error:
        raise LinkError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise LinkError(f"{path}: {error}") from error
    check_extraction(tables)
    return tables


# driver

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise LinkError(f"code {code!r} is outside 0..{CODES - 1}")
    return int(code)


def side_conductance(tables, code_pu, code_pd):
    """Conductance of a whole side with every slice pulling up, and with every slice pulling down."""
    check_tables(tables)
    code_pu, code_pd = check_code(code_pu), check_code(code_pd)
    pull_up = WHOLE_SLICES * tables["g_pu"][code_pu] + HALF_SLICES * tables["g_pu_half"][code_pu]
    pull_down = WHOLE_SLICES * tables["g_pd"][code_pd] + HALF_SLICES * tables["g_pd_half"][code_pd]
    return pull_up, pull_down


def driver_impedance(tables, code_pu, code_pd):
    """Pull-up and pull-down impedance of the driver at a code pair, pad at 0.6 V."""
    pull_up, pull_down = side_conductance(tables, code_pu, code_pd)
    return 1.0 / pull_up, 1.0 / pull_down


def driver_admittance(tables, frequency):
    """The driver's pad admittance above its conductance, from the AC run at code 16.

    It holds the capacitance of the slices and the frequency dependence of their legs. The
    mean of the pulled-up and pulled-down pads is taken, since data moves every slice between
    the two.
    """
    admittance = tables["admittance"]
    known = np.asarray(admittance["frequency"], dtype=float)
    real = (np.asarray(admittance["pu_real"]) + np.asarray(admittance["pd_real"])) / 2
    imag = (np.asarray(admittance["pu_imag"]) + np.asarray(admittance["pd_imag"])) / 2
    frequency = np.asarray(frequency, dtype=float)
    if frequency.max() > known[-1] * (1 + 1e-9):
        raise LinkError(f"the driver admittance stops at {known[-1]:.4g} Hz, below "
                        f"{frequency.max():.4g} Hz")
    # interpolated on log frequency, conductance and capacitance separately
    where = np.log10(np.maximum(frequency, known[0]))
    conductance = np.interp(where, np.log10(known), real - real[0])
    capacitance = np.interp(where, np.log10(known), imag / (2 * np.pi * known))
    return conductance + 2j * np.pi * frequency * capacitance


def source_conductance(tables, code_pu, code_pd):
    """Conductance of one side as the channel sees it: the mean of pulling up and down."""
    pull_up, pull_down = side_conductance(tables, code_pu, code_pd)
    return (pull_up + pull_down) / 2


# channel

def load_channel(path=CHANNEL):
    """ABCD of the differential channel on its frequency grid."""
    try:
        four_port = skrf.Network(str(path))
    except (OSError, ValueError, NotImplementedError) as error:
        raise LinkError(f"{path}: {error}") from error
    if four_port.nports != 4:
        raise LinkError(f"{path} has {four_port.nports} ports, not 4")
    two_port = differential(four_port)
    return two_port.f, two_port.a


def transfer(tables, code_pu, code_pd, frequency, abcd, conductance=None):
    """Far-end differential voltage per volt of differential Thevenin source voltage.

    Each side is a Norton source, G times its Thevenin voltage, into the driver's admittance
    and the pad. The far end is a pad on each line and 100 ohm between them.
    """
    conductance = source_conductance(tables, code_pu, code_pd) if conductance is None else conductance
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    near = conductance + driver_admittance(tables, frequency) + 1j * omega * tables["pad_cap"]
    far = 1.0 / LOAD_OHMS + 1j * omega * tables["pad_cap"]

    # differential half circuit: a shunt Y on each line is Y / 2 across the pair
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    load = far / 2
    return (conductance / 2) / (near / 2 * (a + b * load) + (c + d * load))


def launch_transfer(tables, frequency, conductance):
    """Pad voltage per volt of Thevenin voltage in the launch bench, one side."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    near = (conductance + driver_admittance(tables, frequency) + 1j * omega * tables["pad_cap"]
            + 1.0 / LOAD_OHMS)
    return conductance / near


def ramp_response(frequency, response, edge, time_step):
    """Response to a ramp of 0 to 1 over edge, starting at 0, on a time_step grid.

    The ramp starts a nanosecond into the period, so that ringing from the band limit before
    the edge does not wrap around to the end of it.
    """
    lead = 1e-9
    width = 0.25 / (frequency[1] - frequency[0])
    t, v = pulse_response(frequency, response, 1.0, width, edge, lead, time_step)
    keep = t < width
    return t[keep] - lead, v[keep]


def network_edge(frequency, response, edge, time_step=1e-12):
    """20-80 % time of a ramp of full time edge through response, and its 50 % time."""
    t, v = ramp_response(frequency, response, edge, time_step)
    final = window_mean(t, v, t[-1] / 2, t[-1])
    t20, t50, t80 = step_edges(t, v, t[0], 0.0, final)
    return t80 - t20, t50


def source_edge(tables, frequency, code_pu=NOMINAL_CODE, code_pd=NOMINAL_CODE):
    """Full ramp time and start of the source that give the launch bench's pad edge.

    The measured 20-80 % time holds the pad's own pole behind the driver, so the ramp is the
    one that reproduces it through the launch bench's network. The delay is from ym's 50 %
    crossing to the start of the ramp.
    """
    launch = tables["launch"]
    measured = (launch["rise_2080"] + launch["fall_2080"]) / 2
    delay = (launch["rise_delay"] + launch["fall_delay"]) / 2
    response = launch_transfer(tables, frequency, source_conductance(tables, code_pu, code_pd))
    low, high = EDGE_RANGE
    fastest, _ = network_edge(frequency, response, low)
    if measured <= fastest:
        raise LinkError(f"the measured edge ({measured * 1e12:.1f} ps) is faster than the "
                        f"pad network alone ({fastest * 1e12:.1f} ps)")
    if network_edge(frequency, response, high)[0] < measured:
        raise LinkError(f"the measured edge ({measured * 1e12:.1f} ps) is slower than a "
                        f"{high * 1e12:.0f} ps ramp")
    while high - low > EDGE_TOLERANCE:
        middle = (low + high) / 2
        if network_edge(frequency, response, middle)[0] < measured:
            low = middle
        else:
            high = middle
    edge = (low + high) / 2
    _, half = network_edge(frequency, response, edge)
    return edge, delay - half


# pulse response

def pulse_window(values, samples_per_ui):
    """First retained sample and the number of cursors, from the start and tail criteria."""
    peak = np.max(np.abs(values))
    if not peak > 0:
        raise LinkError("the pulse response is zero")
    first = int(np.argmax(np.abs(values) >= START_FRACTION * peak))
    start = max(first - samples_per_ui, 0)
    for cursors in range(2, MAX_CURSORS + 1):
        stop = start + cursors * samples_per_ui
        tail = np.abs(values[stop:])
        phases = [tail[phase::samples_per_ui].sum() for phase in range(samples_per_ui)]
        if max(phases) <= TAIL_FRACTION * peak:
            return start, cursors
    raise LinkError(f"the pulse response is still above {TAIL_FRACTION:.2%} of its peak "
                    f"after {MAX_CURSORS} UI")


def link_pulse(tables, code_pu, code_pd, channel=CHANNEL, samples_per_ui=SAMPLES_PER_UI):
    """The pulse response of one UI through driver, pads and channel, and where it starts."""
    if not 1 <= samples_per_ui <= MAX_SAMPLES_PER_UI:
        raise LinkError(f"samples a UI must be 1 to {MAX_SAMPLES_PER_UI}")
    frequency, abcd = load_channel(channel)
    edge, delay = source_edge(tables, frequency)
    response = transfer(tables, code_pu, code_pd, frequency, abcd)
    step = UI / samples_per_ui
    t, v = pulse_response(frequency, response, 1.0, UI, edge, 0.0, step)
    grid = np.arange(int(np.floor(t[-1] / step)) + 1) * step
    values = np.interp(grid, t, v)
    start, cursors = pulse_window(values, samples_per_ui)
    window = values[start:start + cursors * samples_per_ui]
    peak = int(np.argmax(window))
    return {
        "values": window,
        "samples_per_ui": samples_per_ui,
        "cursors": cursors,
        "start": start * step,
        "main_cursor": peak // samples_per_ui,
        "main_phase": peak % samples_per_ui,
        "edge": edge,
        "launch_delay": delay,
        "dc_gain": float(abs(response[0])),
        "code_pu": code_pu,
        "code_pd": code_pd,
    }


def parameter_text(tables, pulse):
    """Text of the parameter file that link_model.sv reads (+link_params=FILE)."""
    # A whole number of UI would put the launches on ck312's edges.
    delay = round(pulse["launch_delay"] * 1e12)
    if delay % round(UI * 1e12) == 0:
        delay += 1
    lines = [
        f"# link_model parameters at {tables.get('corner') or 'an unnamed corner'}, "
        "written by model/link.py",
        f"# source edge {pulse['edge'] * 1e12:.1f} ps (full ramp), DC gain {pulse['dc_gain']:.4f}",
        f"format {FORMAT}",
        f"vdd {tables['vdd']:.6g}",
        f"ui_ps {UI * 1e12:.0f}",
        f"samples_per_ui {pulse['samples_per_ui']}",
        f"cursors {pulse['cursors']}",
        f"main_cursor {pulse['main_cursor']}",
        f"main_phase {pulse['main_phase']}",
        f"start_ps {pulse['start'] * 1e12:.3f}",
        f"launch_delay_ps {delay}",
        f"pulse_code_pu {pulse['code_pu']}",
        f"pulse_code_pd {pulse['code_pd']}",
    ]
    for name in TABLES:
        lines += [f"{name} {code} {value:.8e}" for code, value in enumerate(tables[name])]
    lines += [f"pulse {index} {value:.8e}" for index, value in enumerate(pulse["values"])]
    lines.append("end")
    return "\n".join(lines) + "\n"


def write_parameters(path, tables, code_pu, code_pd, channel=CHANNEL,
                     samples_per_ui=SAMPLES_PER_UI):
    """Writes the model's parameter file for the codes found; returns the pulse response."""
    check_extraction(tables)
    pulse = link_pulse(tables, code_pu, code_pd, channel, samples_per_ui)
    Path(path).write_text(parameter_text(tables, pulse))
    return pulse


# eye

SAMPLE_SETTINGS = ("ui_ps", "samples_per_ui", "start_ps", "cursors", "main_cursor", "main_phase")


def read_samples(path):
    """Settings and rows of a link_model samples file: UI, park, bit and the far-end samples."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LinkError(f"{path}: {error.strerror}") from error
    settings = {}
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in SAMPLE_SETTINGS:
            try:
                if len(fields) != 2 or fields[0] in settings:
                    raise ValueError
                settings[fields[0]] = float(fields[1])
            except ValueError as error:
                raise LinkError(f"{path}:{number}: unreadable setting {line!r}") from error
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise LinkError(f"{path}:{number}: unreadable row") from error
    for name in SAMPLE_SETTINGS:
        if name not in settings:
            raise LinkError(f"{path}: no {name} line")
    per_ui, cursors = settings["samples_per_ui"], settings["cursors"]
    if per_ui != round(per_ui) or per_ui < 1 or cursors != round(cursors) or cursors < 1:
        raise LinkError(f"{path}: samples_per_ui and cursors must be positive whole numbers")
    main = settings["main_cursor"] * per_ui + settings["main_phase"]
    if main != round(main) or not 0 <= main < cursors * per_ui:
        raise LinkError(f"{path}: the main cursor lies outside the pulse response")
    if not settings["ui_ps"] > 0:
        raise LinkError(f"{path}: ui_ps must be positive")
    per_ui = int(per_ui)
    if not rows:
        raise LinkError(f"{path}: no samples")
    if any(len(row) != per_ui + 3 for row in rows):
        raise LinkError(f"{path}: a row does not hold {per_ui} samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LinkError(f"{path}: a sample is not finite")
    if np.any(np.diff(table[:, 0]) != 1):
        raise LinkError(f"{path}: UI indices are not consecutive")
    flags = table[:, 1:3]
    if not np.all((flags == 0) | (flags == 1)):
        raise LinkError(f"{path}: park and bit must be 0 or 1")
    return {
        "ui": settings["ui_ps"] * 1e-12,
        "samples_per_ui": per_ui,
        "start": settings["start_ps"] * 1e-12,
        "cursors": int(cursors),
        "main": (settings["main_cursor"] + settings["main_phase"] / per_ui) * settings["ui_ps"] * 1e-12,
        "park": table[:, 1].astype(bool),
        "bits": table[:, 2].astype(int),
        "samples": table[:, 3:],
    }


def pattern_stretch(bits, park, pattern):
    """First and last + 1 row of the longest unparked run of bits that follows the pattern.

    A run starts with the bits that seed the recurrence. A PRBS read backwards follows the
    reciprocal polynomial, so that is accepted too.
    """
    if pattern not in PATTERNS:
        raise LinkError(f"unknown pattern {pattern!r}")
    length, tap = PATTERNS[pattern]
    bits = np.asarray(bits, dtype=int)
    park = np.asarray(park, dtype=bool)
    best = (0, 0)
    for other in (tap, length - tap):
        follows = np.zeros(len(bits), dtype=bool)
        follows[length:] = (bits[length:] == bits[:-length] ^ bits[length - other:len(bits) - other])
        follows[length:] &= ~park[length:]
        row = 0
        while row < len(bits):
            if not follows[row]:
                row += 1
                continue
            end = row
            while end < len(bits) and follows[end]:
                end += 1
            first = row - length
            if not park[first:row].any() and end - first > best[1] - best[0]:
                best = (first, end)
            row = end
    return best


def eye(samples_path, pattern="prbs7", cpu_seconds=None, min_bits=MIN_BITS):
    """Far-end eye of the longest PRBS run in a samples file, by the lane's own measurement.

    cpu_seconds, when given, is the CPU time of the simulation that wrote the file, for its
    bits per CPU second.
    """
    data = read_samples(samples_path)
    ui, per_ui, cursors = data["ui"], data["samples_per_ui"], data["cursors"]
    rows = len(data["bits"])
    first, stop = pattern_stretch(data["bits"], data["park"], pattern)

    # The first bits of the run still carry what came before it, and the phase scan reaches
    # two UI before the first compared bit and one after the response of the last.
    warmup = cursors + 2
    count = min(stop - first - warmup, rows - first - warmup - cursors - 2)
    if count < min_bits:
        raise LinkError(f"{samples_path}: the longest {pattern} run gives {max(count, 0)} bits "
                        f"to compare, at least {min_bits} needed")

    # bit 0 of the run is searched for a UI either side of its main cursor
    time = (np.arange(rows)[:, None] * ui + data["start"]
            + np.arange(per_ui)[None, :] * ui / per_ui).ravel()
    expected = first * ui + data["start"] + data["main"]
    try:
        result = measure.compare_bits(time, data["samples"].ravel(), data["bits"][first:stop], ui,
                                      (expected - ui, expected + ui), PERIODS[pattern],
                                      warmup, count)
    except measure.MeasureError as error:
        raise LinkError(f"{samples_path}: {error}") from error
    figures = {
        "eye_height": result.eye_height,
        "eye_width_ui": result.eye_width_ui,
        "bit_errors": result.bit_errors,
        "bits_compared": result.bits_compared,
        "bits_simulated": rows,
        "pattern": pattern,
    }
    if cpu_seconds is not None:
        if isinstance(cpu_seconds, bool) or not cpu_seconds > 0:
            raise LinkError(f"CPU seconds must be positive, got {cpu_seconds!r}")
        figures["bits_per_cpu_s"] = rows / cpu_seconds
    return figures


# command line

def extract_command(args):
    environ = os.environ
    header = args.header or environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or environ.get("SIGNOFF_NETLIST")
    workdir = args.dir or environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        raise LinkError("--header, --netlist and --dir (or their SIGNOFF_ variables) are needed")
    corner = args.corner or environ.get("SIGNOFF_CORNER", "")
    vdd = args.vdd if args.vdd is not None else float(environ.get("SIGNOFF_VDD", 1.2))
    tables = extract(header, netlist, workdir, corner, vdd)
    zpu, zpd = driver_impedance(tables, NOMINAL_CODE, NOMINAL_CODE)
    launch = tables["launch"]
    print(f"link_zpu_code16_ohm = {zpu:.2f}")
    print(f"link_zpd_code16_ohm = {zpd:.2f}")
    print(f"link_pad_cap_ff = {tables['pad_cap'] * 1e15:.1f}")
    for name in ("rise_2080", "fall_2080", "rise_delay", "fall_delay"):
        print(f"link_{name}_ps = {launch[name] * 1e12:.1f}")
    print(f"link_cpu_s = {sum(tables['cpu_seconds'].values()):.1f}")


def params_command(args):
    tables = load_tables(args.tables)
    pulse = write_parameters(args.output, tables, args.codes[0], args.codes[1], args.channel,
                             args.samples_per_ui)
    print(f"link_cursors = {pulse['cursors']}")
    print(f"link_source_edge_ps = {pulse['edge'] * 1e12:.1f}")
    print(f"link_launch_delay_ps = {pulse['launch_delay'] * 1e12:.1f}")
    print(f"link_main_cursor_mv = {pulse['values'].max() * 1e3:.2f}")


def eye_command(args):
    figures = eye(args.samples, args.pattern, args.cpu, args.min_bits)
    prefix = f"model_{args.pattern}"
    print(f"{prefix}_eye_height_mv = {figures['eye_height'] * 1e3:.1f}")
    print(f"{prefix}_eye_width_ui = {figures['eye_width_ui']:.3f}")
    print(f"{prefix}_bit_errors = {figures['bit_errors']}")
    print(f"{prefix}_bits_compared = {figures['bits_compared']}")
    if "bits_per_cpu_s" in figures:
        print(f"{prefix}_bits_per_cpu_s = {figures['bits_per_cpu_s']:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    extract_parser = commands.add_parser("extract", help="driver tables and launched edge")
    extract_parser.add_argument("--header")
    extract_parser.add_argument("--netlist")
    extract_parser.add_argument("--dir")
    extract_parser.add_argument("--corner")
    extract_parser.add_argument("--vdd", type=float)
    extract_parser.set_defaults(run=extract_command)

    params_parser = commands.add_parser("params", help="parameter file for link_model.sv")
    params_parser.add_argument("tables", help="link_tables.json")
    params_parser.add_argument("--codes", type=int, nargs=2, metavar=("PU", "PD"), required=True)
    params_parser.add_argument("--channel", default=str(CHANNEL))
    params_parser.add_argument("--samples-per-ui", type=int, default=SAMPLES_PER_UI)
    params_parser.add_argument("-o", "--output", required=True)
    params_parser.set_defaults(run=params_command)

    eye_parser = commands.add_parser("eye", help="eye of a samples file")
    eye_parser.add_argument("samples")
    eye_parser.add_argument("--pattern", choices=sorted(PATTERNS), default="prbs7")
    eye_parser.add_argument("--cpu", type=float, help="CPU seconds of the run that wrote it")
    eye_parser.add_argument("--min-bits", type=int, default=MIN_BITS)
    eye_parser.set_defaults(run=eye_command)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except LinkError as error:
        print(f"link: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
