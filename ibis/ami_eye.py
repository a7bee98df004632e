#!/usr/bin/env python3
"""IBIS-AMI far-end eye: IBIS driver, channel and the AMI FFE, measured as the lane is."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# one thread for numpy's BLAS: the simulators have the cores
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
from parsec import ParseError  # noqa: E402
from pyibisami.ibis.parser import number, parse_ibis_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "ibis", ROOT / "model", ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import ami  # noqa: E402
import link  # noqa: E402
import measure  # noqa: E402

IBIS = ROOT / "build" / "ibis" / "inseries.ibs"
COLUMNS = ("typ", "min", "max")
CORNER_COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
DRIVER_TYPES = ("output", "3-state", "i/o")
UI = link.UI
SAMPLES_PER_UI = 32
PRBS7_PERIOD = 127

# The bench receiver of the specification's channel: 100 ohm across the pair and 200 fF of
# pad and ESD on each line.
FAR_END_PAD = 200e-15

# V/t tables
WAVEFORMS = ("rising_waveform", "falling_waveform")
FINE_STEP = 1e-12
MIN_SWING = 0.05
# The V/t swing must agree with the V/I tables' within this share.
SWING_TOLERANCE = 0.1
KEYWORD = re.compile(r"^\[([^\]]+)\](.*)$")


class AmiEyeError(Exception):
    """The IBIS-AMI eye could not be built."""


@dataclass
class Driver:
    """One column of the IBIS driver, as the eye uses it."""

    column: str
    vdd: float
    z_pullup: float
    z_pulldown: float
    c_comp: float
    waveforms: list
    r_package: float
    l_package: float
    c_package: float
    library: Path
    parameters: Path

    @property
    def conductance(self):
        """A side's source conductance, the mean of pulling up and pulling down."""
        return (1 / self.z_pullup + 1 / self.z_pulldown) / 2


@dataclass
class Waveform:
    """One V/t table at one column: its edge from 0 to 1, and its fixture."""

    kind: str
    time: np.ndarray
    step: np.ndarray
    swing: float
    r_fixture: float
    c_fixture: float

    def time_constant(self, driver):
        """The pin's pole in the fixture: C_comp and C_fixture against the driver and R_fixture."""
        return (driver.c_comp + self.c_fixture) / (driver.conductance + 1 / self.r_fixture)

    def source_step(self, driver, step=FINE_STEP):
        """The driver's own edge, 0 to 1, with the pin's pole taken out: s + tau * ds/dt."""
        grid = np.arange(self.time[0], self.time[-1] + step / 2, step)
        edge = np.interp(grid, self.time, self.step)
        return grid, edge + self.time_constant(driver) * np.gradient(edge, step)


# IBIS driver

def column_value(value, column, what):
    """The typ, min or max entry of a parsed IBIS number or typ/min/max list."""
    index = COLUMNS.index(column)
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        values = [float(value)]
    elif isinstance(value, (list, tuple)) and value:
        values = list(value)
    else:
        raise AmiEyeError(f"{what} is missing")
    picked = values[index] if index < len(values) else values[0]
    if picked is None or isinstance(picked, bool) or not isinstance(picked, (int, float)):
        raise AmiEyeError(f"{what} has no {column} value")
    if not math.isfinite(picked):
        raise AmiEyeError(f"{what} {column} is not finite")
    return float(picked)


def chord_impedance(curve, relative, column):
    """Volts over current from the table's rail to `relative` volts off it, current into the pin."""
    voltages = curve.v
    if not voltages[0] <= relative <= voltages[-1]:
        raise AmiEyeError(f"[{curve.keyword}] does not reach {relative:.3f} V")
    current = float(np.interp(relative, voltages, curve.current(column)))
    return relative / current


def ibis_number(text, what):
    try:
        return float(number.parse_strict(text))
    except ParseError as error:
        raise AmiEyeError(f"{what}: {text!r} is not a number") from error


def model_sections(text, name):
    """Keyword, rest of its line and following lines of each keyword inside [Model] name."""
    sections = []
    inside = False
    for line in text.splitlines():
        body = line.split("|", 1)[0].strip()
        match = KEYWORD.match(body)
        if match:
            keyword = re.sub(r"[ _]+", "_", match.group(1).strip()).lower()
            if keyword in ("model", "end", "component", "model_selector", "submodel"):
                inside = keyword == "model" and match.group(2).split()[:1] == [name]
            elif inside:
                sections.append((keyword, []))
        elif inside and sections and body:
            sections[-1][1].append(body)
    return sections


def read_waveform(kind, lines, column, what):
    """One [Rising Waveform] or [Falling Waveform] table at one column.

    pyibis-ami skips these tables, so they are read here, with its number syntax.
    """
    settings = {}
    rows = []
    for line in lines:
        if "=" in line:
            key, _, value = line.partition("=")
            fields = value.split()
            if len(fields) != 1:
                raise AmiEyeError(f"{what}: unreadable line {line!r}")
            settings[key.strip().lower()] = fields[0]
            continue
        fields = line.split()
        if not 2 <= len(fields) <= 4:
            raise AmiEyeError(f"{what}: unreadable row {line!r}")
        index = min(COLUMNS.index(column) + 1, len(fields) - 1)
        value = fields[index] if fields[index].upper() != "NA" else fields[1]
        rows.append((ibis_number(fields[0], what), ibis_number(value, what)))

    for name in ("l_fixture", "r_dut", "l_dut", "c_dut"):
        if name in settings and ibis_number(settings[name], what) != 0:
            raise AmiEyeError(f"{what}: {name} is not handled")
    if "r_fixture" not in settings:
        raise AmiEyeError(f"{what}: no R_fixture")
    r_fixture = ibis_number(settings["r_fixture"], what)
    c_fixture = ibis_number(settings.get("c_fixture", "0"), what)
    fixture_key = {"typ": "v_fixture", "min": "v_fixture_min", "max": "v_fixture_max"}[column]
    fixture = settings.get(fixture_key, settings.get("v_fixture"))
    if fixture is None:
        raise AmiEyeError(f"{what}: no V_fixture")
    if not r_fixture > 0 or c_fixture < 0:
        raise AmiEyeError(f"{what}: R_fixture must be positive and C_fixture not negative")

    if len(rows) < 3:
        raise AmiEyeError(f"{what}: fewer than 3 rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise AmiEyeError(f"{what}: time does not increase or a value is not finite")
    volts = table[:, 1]
    swing = float(volts[-1] - volts[0])
    if (swing > 0) != (kind == "rising_waveform") or abs(swing) < MIN_SWING:
        raise AmiEyeError(f"{what}: a swing of {swing:.3f} V is not a {kind.split('_')[0]} edge")
    return Waveform(kind, table[:, 0] - table[0, 0], (volts - volts[0]) / swing, swing,
                    r_fixture, c_fixture), ibis_number(fixture, what)


def expected_swing(kind, vdd, z_pullup, z_pulldown, r_fixture, v_fixture):
    """Swing at the pin from the V/I tables' chords, from one side's pull to the other's."""
    def level(conductance, rail):
        return (conductance * rail + v_fixture / r_fixture) / (conductance + 1 / r_fixture)
    high, low = level(1 / z_pullup, vdd), level(1 / z_pulldown, 0.0)
    return high - low if kind == "rising_waveform" else low - high


def read_driver(path, column):
    """The driver of the one [Model] with an [Algorithmic Model] in an .ibs, at one column."""
    if column not in COLUMNS:
        raise AmiEyeError(f"IBIS column {column!r} is not one of {', '.join(COLUMNS)}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AmiEyeError(f"{path}: {error.strerror}") from error
    status, contents = parse_ibis_file(text)
    if not contents:
        raise AmiEyeError(f"{path}: pyibis-ami could not parse it ({status})")

    models = [(name, model) for name, model in contents["models"].items()
              if model.ami_executables]
    if len(models) != 1:
        raise AmiEyeError(f"{path}: {len(models)} models with an [Algorithmic Model], one expected")
    name, model = models[0]
    if str(model.mtype).lower() not in DRIVER_TYPES:
        raise AmiEyeError(f"{path}: [Model] {name} is of type {model.mtype}, not a driver")
    if model.iv_data is None or not {"pullup", "pulldown"} <= set(model.iv_data.curves):
        raise AmiEyeError(f"{path}: [Model] {name} lacks its [Pullup] or [Pulldown] table")
    if model.iv_data.refs.given:
        raise AmiEyeError(f"{path}: [Model] {name} gives its own table references, which the "
                          "eye does not handle")

    # A table's NA takes the typical value, as IBIS says, but a column that [Voltage Range]
    # leaves out is a corner the file does not hold.
    if column != "typ" and not (isinstance(model.vrange, list) and len(model.vrange) == 3):
        raise AmiEyeError(f"{path}: [Voltage Range] gives no {column} column")
    vdd = column_value(model.vrange, column, f"[Model] {name} [Voltage Range]")
    if not vdd > 0:
        raise AmiEyeError(f"{path}: [Voltage Range] {column} is not positive")

    # Chords from each rail to mid-supply, where the pads sit on average. [Pullup] is
    # tabulated against vdd - Vpin with the current into the pin, so it is negative there.
    middle = vdd / 2
    z_pulldown = chord_impedance(model.iv_data.curves["pulldown"], middle, column)
    z_pullup = -chord_impedance(model.iv_data.curves["pullup"], middle, column)
    for side, value in (("pull-up", z_pullup), ("pull-down", z_pulldown)):
        if not 0 < value < 1e4:
            raise AmiEyeError(f"{path}: the {side} impedance at {middle:.3f} V is {value:.4g} ohm; "
                              "the table's current is not into the pin or not a driver's")

    c_comp = column_value(model.ccomp, column, f"[Model] {name} C_comp")
    if not 0 < c_comp < 100e-12:
        raise AmiEyeError(f"{path}: C_comp {column} = {c_comp:.4g} F is not a pad capacitance")

    waveforms = []
    for keyword, lines in model_sections(text, name):
        if keyword not in WAVEFORMS:
            continue
        what = f"{path}: [Model] {name} [{keyword.replace('_', ' ').title()}] {column}"
        waveform, v_fixture = read_waveform(keyword, lines, column, what)
        expected = expected_swing(keyword, vdd, z_pullup, z_pulldown, waveform.r_fixture, v_fixture)
        if abs(waveform.swing - expected) > SWING_TOLERANCE * abs(expected):
            raise AmiEyeError(f"{what}: swings {waveform.swing:.3f} V, the V/I tables give "
                              f"{expected:.3f} V into its fixture")
        waveforms.append(waveform)
    kinds = {waveform.kind for waveform in waveforms}
    if kinds != set(WAVEFORMS):
        raise AmiEyeError(f"{path}: [Model] {name} needs a [Rising Waveform] and a "
                          "[Falling Waveform]")

    # pyibis-ami keeps [Package] only in a private attribute
    component = next(iter(contents["components"].values()), None)
    package = getattr(component, "_pkg", None) or {}
    parasitics = [column_value(package[key], column, f"[Package] {key}") if key in package else 0.0
                  for key in ("r_pkg", "l_pkg", "c_pkg")]
    if any(value < 0 for value in parasitics):
        raise AmiEyeError(f"{path}: a [Package] value is negative")

    library = path.parent / model.dll_file
    parameters = path.parent / model.ami_file
    if not model.dll_file or not model.ami_file:
        raise AmiEyeError(f"{path}: no Linux 64-bit executable in the [Algorithmic Model]")
    return Driver(column, vdd, z_pullup, z_pulldown, c_comp, waveforms, *parasitics, library,
                  parameters)


# analog channel

def package_abcd(driver, frequency):
    """Differential ABCD of the package: R and L in series, then C_pkg, on each line."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    series = np.zeros((omega.size, 2, 2), dtype=complex)
    series[:, 0, 0] = series[:, 1, 1] = 1
    series[:, 0, 1] = 2 * (driver.r_package + 1j * omega * driver.l_package)
    shunt = np.zeros_like(series)
    shunt[:, 0, 0] = shunt[:, 1, 1] = 1
    shunt[:, 1, 0] = 1j * omega * driver.c_package / 2
    return series @ shunt


def link_tables(driver, frequency):
    """The driver and far end in the form model/link.py's transfer takes.

    Its near end is G + Y_drv + jwC_pad and its far end 1/50 + jwC_pad, so the driver
    admittance is C_comp less the far-end pad.
    """
    frequency = np.asarray(frequency, dtype=float)
    known = frequency[frequency > 0]
    susceptance = 2 * np.pi * known * (driver.c_comp - FAR_END_PAD)
    zeros = np.zeros_like(known)
    return {"admittance": {"frequency": known.tolist(), "pu_real": zeros.tolist(),
                           "pd_real": zeros.tolist(), "pu_imag": susceptance.tolist(),
                           "pd_imag": susceptance.tolist()},
            "pad_cap": FAR_END_PAD}


def edge_2080(time, edge):
    """20-80 % time of an edge from 0 to 1."""
    crossings = []
    for level in (0.2, 0.8):
        found = measure.rising_edges(time, edge, level)
        if not found.size:
            raise AmiEyeError(f"the source edge never crosses {level:.0%}")
        crossings.append(found[0])
    return crossings[1] - crossings[0]


def source_samples(waveform, driver, step):
    """The source edge of a V/t table every step, each sample the mean over the step before it."""
    grid, edge = waveform.source_step(driver)
    width = max(int(round(step / FINE_STEP)), 1)
    smooth = np.convolve(edge, np.ones(width) / width)[:edge.size]
    count = int(np.ceil(grid[-1] / step)) + 1
    return np.interp(np.arange(count) * step, grid, smooth)


def analog_impulse(driver, channel=link.CHANNEL, samples_per_ui=SAMPLES_PER_UI):
    """Impulse response (V/s) of driver, package, channel and far end for the driver's full swing.

    An input step of 1 is a differential Thevenin step from -vdd to +vdd, so the AMI input
    runs from -0.5 to +0.5. The source's edge is that of the V/t tables with the pin's own pole
    taken out, the mean of every table. Returns the impulse response, the time of its first
    sample and the source edges' mean 20-80 % time.
    """
    frequency, abcd = link.load_channel(channel)
    abcd = package_abcd(driver, frequency) @ abcd
    response = link.transfer(link_tables(driver, frequency), None, None, frequency, abcd,
                             conductance=driver.conductance)
    step = UI / samples_per_ui
    time, channel_step = link.ramp_response(frequency, response, step, step)

    total = np.zeros(channel_step.size)
    for waveform in driver.waveforms:
        source = source_samples(waveform, driver, step)
        increments = np.diff(np.concatenate(([0.0], source, [1.0])))
        total += np.convolve(increments, channel_step)[:channel_step.size]
    total /= len(driver.waveforms)
    rise = np.mean([edge_2080(*waveform.source_step(driver)) for waveform in driver.waveforms])
    return 2 * driver.vdd * np.diff(total) / step, float(time[1]), float(rise)


# far end

def far_end_waveform(equalised, start, sent, samples_per_ui=SAMPLES_PER_UI):
    """Far-end differential waveform of the bits sent, bit 0 launched at time 0."""
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size < 2 or not np.all((sent == 0) | (sent == 1)):
        raise AmiEyeError("the bits sent must be a list of 0 and 1")
    step = UI / samples_per_ui
    stimulus = np.repeat(sent - 0.5, samples_per_ui)
    value = np.convolve(stimulus, equalised)[:stimulus.size] * step
    return start + step * np.arange(value.size), value


def eye(ibs, column, sent, first, count, h=8, channel=link.CHANNEL):
    """IBIS-AMI far-end eye of the bits sent, compared from bit first for count bits.

    Returns the lane measurement's result and a dictionary of what went into it.
    """
    driver = read_driver(ibs, column)
    impulse, start, edge = analog_impulse(driver, channel)
    try:
        ffe = ami.Ffe(UI, UI / SAMPLES_PER_UI, h, driver.library, driver.parameters)
        equalised = ffe.equalise(impulse)
    except ami.AmiError as error:
        raise AmiEyeError(str(error)) from error

    time, value = far_end_waveform(equalised, start, sent)

    # bit 0 is searched for a UI either side of the peak of the single-bit response
    pulse = np.convolve(np.ones(SAMPLES_PER_UI), equalised)[:equalised.size]
    peak = start + int(np.argmax(np.abs(pulse))) * UI / SAMPLES_PER_UI
    try:
        result = measure.compare_bits(time, value, sent, UI, (peak - UI, peak + UI),
                                      PRBS7_PERIOD, first, count)
    except measure.MeasureError as error:
        raise AmiEyeError(f"far-end waveform: {error}") from error
    return result, {"driver": driver, "edge": edge, "h": ffe.h}


def corner_column(corner):
    """The IBIS column of a corner: typ at tt, min at ss, max at ff, or its process's."""
    if corner in CORNER_COLUMNS:
        return CORNER_COLUMNS[corner]
    process = corner.split("_")[0]
    if process in CORNER_COLUMNS:
        return CORNER_COLUMNS[process]
    raise AmiEyeError(f"corner {corner!r} has no IBIS column")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("far_end", help="far_end.npz of a lane run, for the bits it sent")
    parser.add_argument("--ibis", default=str(IBIS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--h", type=int, default=8)
    parser.add_argument("--channel", default=str(link.CHANNEL))
    args = parser.parse_args(argv)
    try:
        try:
            run = np.load(args.far_end)
            sent, first, count = run["sent"], int(run["first_bit"]), int(run["bits"])
        except (OSError, KeyError, ValueError) as error:
            raise AmiEyeError(f"{args.far_end}: {error}") from error
        result, parts = eye(args.ibis, corner_column(args.corner), sent, first, count, args.h,
                            args.channel)
    except (AmiEyeError, link.LinkError) as error:
        print(f"ami_eye: {error}", file=sys.stderr)
        return 1
    driver = parts["driver"]
    print(f"note: IBIS {driver.column}: pull-up {driver.z_pullup:.2f} ohm, pull-down "
          f"{driver.z_pulldown:.2f} ohm, C_comp {driver.c_comp * 1e12:.3f} pF, source edge "
          f"{parts['edge'] * 1e12:.1f} ps 20-80 % from {len(driver.waveforms)} V/t tables")
    print(f"ami_eye_height_mv = {result.eye_height * 1e3:.1f}")
    print(f"ami_eye_width_ui = {result.eye_width_ui:.3f}")
    print(f"ami_bit_errors = {result.bit_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
