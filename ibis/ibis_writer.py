#!/usr/bin/env python3
"""Writes the lane's IBIS file from the IBIS bench's tables at tt, ss and ff."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

FORMAT = 1
COLUMNS = ("typ", "min", "max")
CORNERS = {"typ": "tt", "min": "ss", "max": "ff"}
WAVEFORMS = ("rising_gnd", "falling_gnd", "rising_vdd", "falling_vdd")
ARRAYS = ("pin_volts", "pullup_amps", "pulldown_amps", "power_clamp_amps", "gnd_clamp_amps")

COMPONENT = "inseries"
MODEL = "inseries_tx"
PINS = (("1", "pad_p"), ("2", "pad_n"))
LIBRARY = "inseries_tx.so"
PARAMETERS = "inseries_tx.ami"
PLATFORM = "Linux_gcc_64"

# IBIS limits V/I tables to 100 rows and waveforms to 1000
VI_STEP = 0.02
VI_ROWS = 100
WAVE_STEP = 1e-12
WAVE_ROWS = 250
RAMP_LOAD = 50.0

# a waveform's settled levels against the V/I tables in its fixture, as a share of vdd
LEVEL_TOLERANCE = 0.01


class IbisWriterError(Exception):
    """Bench data that is missing, garbled or inconsistent."""


def _array(data, key, where):
    try:
        values = np.asarray(data[key], dtype=float)
    except KeyError as error:
        raise IbisWriterError(f"{where}: no {key}") from error
    except (TypeError, ValueError) as error:
        raise IbisWriterError(f"{where}: {key} is not a list of numbers") from error
    if values.ndim != 1 or len(values) < 2:
        raise IbisWriterError(f"{where}: {key} is not a list of at least two numbers")
    if not np.all(np.isfinite(values)):
        raise IbisWriterError(f"{where}: {key} holds a value that is not finite")
    return values


def _number(data, key, where):
    try:
        value = float(data[key])
    except KeyError as error:
        raise IbisWriterError(f"{where}: no {key}") from error
    except (TypeError, ValueError) as error:
        raise IbisWriterError(f"{where}: {key} is not a number") from error
    if not math.isfinite(value):
        raise IbisWriterError(f"{where}: {key} is not finite")
    return value


def check_corner(data, where="corner data"):
    """The bench's data of one corner as arrays, or IbisWriterError."""
    if not isinstance(data, dict):
        raise IbisWriterError(f"{where}: not a table")
    if data.get("format") != FORMAT:
        raise IbisWriterError(f"{where}: format {data.get('format')!r}, {FORMAT} expected")
    corner = {"corner": str(data.get("corner", "")),
              "vdd": _number(data, "vdd", where), "temp": _number(data, "temp", where),
              "c_comp": _number(data, "c_comp", where)}
    if not 0.5 < corner["vdd"] < 5:
        raise IbisWriterError(f"{where}: vdd of {corner['vdd']} V")
    if not 0 < corner["c_comp"] < 1e-9:
        raise IbisWriterError(f"{where}: C_comp of {corner['c_comp']} F")

    for key in ARRAYS:
        corner[key] = _array(data, key, where)
    volts = corner["pin_volts"]
    if any(len(corner[key]) != len(volts) for key in ARRAYS):
        raise IbisWriterError(f"{where}: the V/I columns differ in length")
    if np.any(np.diff(volts) <= 0):
        raise IbisWriterError(f"{where}: pin voltages do not increase")

    waveforms = data.get("waveforms")
    if not isinstance(waveforms, dict):
        raise IbisWriterError(f"{where}: no waveforms")
    corner["waveforms"] = {}
    for name in WAVEFORMS:
        if not isinstance(waveforms.get(name), dict):
            raise IbisWriterError(f"{where}: no {name} waveform")
        wave = waveforms[name]
        label = f"{where}, {name}"
        time = _array(wave, "time", label)
        level = _array(wave, "volts", label)
        if len(time) != len(level):
            raise IbisWriterError(f"{label}: time and volts differ in length")
        if time[0] != 0 or np.any(np.diff(time) <= 0):
            raise IbisWriterError(f"{label}: time does not start at 0 and increase")
        fixture = {"ohms": _number(wave, "fixture_ohms", label),
                   "volts": _number(wave, "fixture_volts", label)}
        rail = 0.0 if name.endswith("_gnd") else corner["vdd"]
        if fixture["ohms"] <= 0 or abs(fixture["volts"] - rail) > 1e-9:
            raise IbisWriterError(f"{label}: fixture of {fixture['ohms']} ohm to "
                                  f"{fixture['volts']} V")
        corner["waveforms"][name] = {"time": time, "volts": level, "fixture": fixture}
    check_signs(corner, where)
    check_levels(corner, where)
    return corner


def fixture_level(corner, driven, fixture):
    """Pin voltage where the V/I tables, driven high or low, meet a fixture's resistor."""
    volts = corner["pin_volts"]
    side = corner["pullup_amps"] if driven == "high" else corner["pulldown_amps"]
    into_pin = side + corner["gnd_clamp_amps"] + corner["power_clamp_amps"]
    balance = into_pin - (fixture["volts"] - volts) / fixture["ohms"]
    crossing = np.nonzero((balance[:-1] < 0) & (balance[1:] >= 0))[0]
    if len(crossing) != 1:
        raise IbisWriterError(f"the {driven} V/I table meets a {fixture['ohms']:g} ohm fixture "
                              f"{len(crossing)} times")
    k = crossing[0]
    return float(volts[k] - balance[k] * (volts[k + 1] - volts[k]) / (balance[k + 1] - balance[k]))


def check_levels(corner, where):
    """Each waveform starts and ends where the V/I tables put the pin in its fixture."""
    for name, wave in corner["waveforms"].items():
        first, last = ("low", "high") if name.startswith("rising") else ("high", "low")
        for driven, level in ((first, wave["volts"][0]), (last, wave["volts"][-1])):
            expected = fixture_level(corner, driven, wave["fixture"])
            if abs(level - expected) > LEVEL_TOLERANCE * corner["vdd"]:
                raise IbisWriterError(f"{where}, {name}: the pin sits at {level:.4f} V driven "
                                      f"{driven}, the V/I tables give {expected:.4f} V")


def check_signs(corner, where):
    """Currents into the pin: the pull-down sinks, the pull-up sources, each clamp conducts
    on its own side."""
    vdd = corner["vdd"]
    volts = corner["pin_volts"]
    if volts[0] > -vdd + 1e-9 or volts[-1] < 2 * vdd - 1e-9:
        raise IbisWriterError(f"{where}: the pin sweep from {volts[0]} to {volts[-1]} V does "
                              f"not cover -vdd to 2 vdd")
    at = {key: np.interp([-vdd, vdd / 2, 2 * vdd], volts, corner[key]) for key in ARRAYS[1:]}
    if not at["pulldown_amps"][1] > 0:
        raise IbisWriterError(f"{where}: the pull-down does not take current into the pin at vdd/2")
    if not at["pullup_amps"][1] < 0:
        raise IbisWriterError(f"{where}: the pull-up does not drive current out of the pin at vdd/2")
    if not at["gnd_clamp_amps"][0] < 0:
        raise IbisWriterError(f"{where}: the ground clamp does not conduct out of the pin at -vdd")
    if not at["power_clamp_amps"][2] > 0:
        raise IbisWriterError(f"{where}: the power clamp does not conduct into the pin at 2 vdd")


def load_corner(path, column):
    """One corner's data from the bench's file, checked to be the corner its column takes."""
    where = str(path)
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise IbisWriterError(f"{where}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise IbisWriterError(f"{where}: not readable ({error})") from error
    corner = check_corner(data, where)
    if corner["corner"] != CORNERS[column]:
        raise IbisWriterError(f"{where}: corner {corner['corner']!r} given as {column}, "
                              f"which takes {CORNERS[column]}")
    return corner


def check_order(corners):
    """Supply and temperature in IBIS's order: min is slow and weak, max fast and strong."""
    if "typ" not in corners:
        raise IbisWriterError("the typical corner is missing")
    for column in ("min", "max"):
        if column not in corners:
            continue
        low, high = (column, "typ") if column == "min" else ("typ", column)
        if not corners[low]["vdd"] < corners[high]["vdd"]:
            raise IbisWriterError(f"{column} supply {corners[column]['vdd']} V against typ "
                                  f"{corners['typ']['vdd']} V")
        if not corners[low]["temp"] > corners[high]["temp"]:
            raise IbisWriterError(f"{column} temperature {corners[column]['temp']} C against typ "
                                  f"{corners['typ']['temp']} C")


def fewest_rows(x, columns, rows):
    """Indices of at most rows points of x that keep the columns' piecewise-linear shape.

    The ends are kept, and then the point farthest from the line through its neighbours,
    in units of each column's range, until rows points are taken.
    """
    columns = [np.asarray(column, dtype=float) for column in columns]
    if len(x) <= rows:
        return np.arange(len(x))
    spans = [max(np.ptp(column), 1e-30) for column in columns]
    keep = [0, len(x) - 1]
    while len(keep) < rows:
        keep.sort()
        worst = np.zeros(len(x))
        for column, span in zip(columns, spans):
            line = np.interp(x, x[keep], column[keep])
            worst = np.maximum(worst, np.abs(column - line) / span)
        worst[keep] = -1
        index = int(np.argmax(worst))
        if worst[index] <= 0:
            break
        keep.append(index)
    return np.array(sorted(keep))


def vi_grid(vdd_max):
    count = int(round(3 * vdd_max / VI_STEP))
    return np.round(-vdd_max + VI_STEP * np.arange(count + 1), 6)


def vi_columns(corners, key, grid, vdd_relative):
    """A V/I table's current columns on grid, for each corner given."""
    columns = {}
    for column, corner in corners.items():
        volts = corner["pin_volts"]
        pin = corner["vdd"] - grid if vdd_relative else grid
        if pin.min() < volts[0] - 1e-9 or pin.max() > volts[-1] + 1e-9:
            raise IbisWriterError(f"{column}: {key} does not reach pin voltages from "
                                  f"{pin.min():.3f} to {pin.max():.3f} V")
        columns[column] = np.interp(pin, volts, corner[key])
    return columns


def wave_columns(corners, name):
    """A waveform's time grid and its voltage columns for each corner given."""
    stop = min(corner["waveforms"][name]["time"][-1] for corner in corners.values())
    grid = WAVE_STEP * np.arange(int(math.floor(stop / WAVE_STEP + 1e-9)) + 1)
    columns = {column: np.interp(grid, corner["waveforms"][name]["time"],
                                 corner["waveforms"][name]["volts"])
               for column, corner in corners.items()}
    return grid, columns


def edge_time(time, volts, low=0.2, high=0.8):
    """20-80 % time of an edge and its swing, from the first and last levels of the window."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    swing = volts[-1] - volts[0]
    if abs(swing) < 1e-3:
        raise IbisWriterError(f"the edge swings only {swing * 1e3:.3f} mV")
    share = (volts - volts[0]) / swing
    crossings = []
    for level in (low, high):
        above = share > level
        index = np.nonzero(~above[:-1] & above[1:])[0]
        if len(index) == 0:
            raise IbisWriterError(f"the edge does not cross {level:.0%} of its swing")
        # the last crossing, so a step back at the start does not count
        k = index[-1]
        crossings.append(time[k] + (level - share[k]) * (time[k + 1] - time[k])
                         / (share[k + 1] - share[k]))
    return float(crossings[1] - crossings[0]), float(swing)


def ramp(corners):
    """dV and dt of the rising edge into 50 ohm to ground and the falling edge into 50 ohm to
    vdd, by corner."""
    result = {}
    for edge, name in (("r", "rising_gnd"), ("f", "falling_vdd")):
        for column, corner in corners.items():
            wave = corner["waveforms"][name]
            if abs(wave["fixture"]["ohms"] - RAMP_LOAD) > 1e-9:
                raise IbisWriterError(f"{column}: {name} is not into {RAMP_LOAD:g} ohm")
            dt, swing = edge_time(wave["time"], wave["volts"])
            if (swing > 0) != (edge == "r"):
                raise IbisWriterError(f"{column}: {name} moves the wrong way")
            result[(edge, column)] = (0.6 * abs(swing), dt)
    return result


def number(value):
    """A value in IBIS's notation, with a scale suffix."""
    if value == 0:
        return "0"
    for scale, suffix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
                          (1e-15, "f")):
        if abs(value) >= scale:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6e}"


def row(first, columns):
    cells = [number(first)] + [number(columns[c]) if c in columns else "NA" for c in COLUMNS]
    return "  ".join(f"{cell:>14}" for cell in cells)


def vi_table(keyword, reference, grid, columns):
    keep = fewest_rows(grid, list(columns.values()), VI_ROWS)
    lines = [f"[{keyword}]", f"| {reference}", f"| {'voltage':>12}  {'I(typ)':>14}  {'I(min)':>14}  "
             f"{'I(max)':>14}"]
    for k in keep:
        lines.append(row(grid[k], {c: values[k] for c, values in columns.items()}))
    return lines


def wave_table(keyword, name, corners):
    grid, columns = wave_columns(corners, name)
    keep = fewest_rows(grid, list(columns.values()), WAVE_ROWS)
    fixture = {c: corner["waveforms"][name]["fixture"] for c, corner in corners.items()}
    lines = [f"[{keyword}]", f"R_fixture = {number(fixture['typ']['ohms'])}",
             f"V_fixture = {number(fixture['typ']['volts'])}"]
    for column in ("min", "max"):
        if column in fixture:
            lines.append(f"V_fixture_{column} = {number(fixture[column]['volts'])}")
    lines.append(f"| {'time':>12}  {'V(typ)':>14}  {'V(min)':>14}  {'V(max)':>14}")
    for k in keep:
        lines.append(row(grid[k], {c: values[k] for c, values in columns.items()}))
    return lines


def typ_min_max(values, text=number):
    return "  ".join(text(values[c]) if c in values else "NA" for c in COLUMNS)


def ibis_text(corners, file_name):
    """Text of the .ibs file for the corners given by column (typ, and min and max if given)."""
    if not file_name.endswith(".ibs") or file_name != file_name.lower() or len(file_name) > 40:
        raise IbisWriterError(f"IBIS needs a lower-case .ibs file name, not {file_name!r}")
    check_order(corners)
    vdd = {c: corner["vdd"] for c, corner in corners.items()}
    temp = {c: corner["temp"] for c, corner in corners.items()}
    grid = vi_grid(max(vdd.values()))

    # C_comp's min and max are its smallest and largest value, not the slow and fast corner's.
    c_comp = {"typ": corners["typ"]["c_comp"]}
    if len(corners) > 1:
        c_comp["min"] = min(corner["c_comp"] for corner in corners.values())
        c_comp["max"] = max(corner["c_comp"] for corner in corners.values())

    edges = ramp(corners)
    names = ", ".join(f"{c} {corner['corner']}" for c, corner in corners.items())
    lines = ["[IBIS Ver]       7.0",
             f"[File Name]      {file_name}",
             "[File Rev]       1.0",
             "[Source]",
             "ngspice transistor benches of the inseries lane's driver, schematic, in",
             "IHP SG13G2 1.2 V CMOS: ibis/ibis_bench.py at each corner, written by",
             "ibis/ibis_writer.py.",
             "[Notes]",
             "One pin of the SST driver at FFE setting h = 0, with the codes that the",
             f"logic finds on the model at each corner ({names}). The driver",
             "has no high-impedance state, so the clamp tables are the pad cell's ESD",
             "diodes alone and the pull-up and pull-down tables hold the rest of the",
             "pin current. C_comp is the pad cell and the driver at 1.25 GHz, the",
             "mean of the driven-high and driven-low pin. There is no package: the",
             "channel model starts at the pad.",
             "",
             f"[Component]      {COMPONENT}",
             "[Manufacturer]   inseries project",
             "[Package]",
             "| variable      typ      min      max",
             "R_pkg           0        NA       NA",
             "L_pkg           0        NA       NA",
             "C_pkg           0        NA       NA",
             "[Pin]  signal_name  model_name"]
    lines += [f"{pin:<6} {signal:<12} {MODEL}" for pin, signal in PINS]
    lines += ["3      vdd          POWER", "4      vss          GND",
              "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
              f"{PINS[0][0]:<11} {PINS[1][0]:<8} 0V     0ns         NA          NA", "",
              f"[Model]          {MODEL}",
              "Model_type       Output",
              "| variable      typ  min  max",
              f"C_comp          {typ_min_max(c_comp)}",
              f"[Temperature Range]  {typ_min_max(temp, lambda v: f'{v:g}')}",
              f"[Voltage Range]      {typ_min_max(vdd, lambda v: f'{v:g}')}", ""]

    # the pull-up and power clamp tables count from vdd
    for keyword, key, from_vdd in (("Pulldown", "pulldown_amps", False),
                                   ("Pullup", "pullup_amps", True),
                                   ("GND Clamp", "gnd_clamp_amps", False),
                                   ("POWER Clamp", "power_clamp_amps", True)):
        reference = "vdd minus pin voltage" if from_vdd else "pin voltage"
        lines += vi_table(keyword, f"{reference}; current into the pin", grid,
                          vi_columns(corners, key, grid, from_vdd))
        lines.append("")

    lines += ["[Ramp]", "| variable      typ  min  max"]
    for edge in ("r", "f"):
        cells = []
        for column in COLUMNS:
            if (edge, column) in edges:
                dv, dt = edges[(edge, column)]
                cells.append(f"{dv:.4f}/{number(dt)}")
            else:
                cells.append("NA")
        lines.append(f"dV/dt_{edge}        {'  '.join(cells)}")
    lines += [f"R_load = {number(RAMP_LOAD)}", ""]

    for keyword, name in (("Rising Waveform", "rising_gnd"), ("Falling Waveform", "falling_gnd"),
                          ("Rising Waveform", "rising_vdd"), ("Falling Waveform", "falling_vdd")):
        lines += wave_table(keyword, name, corners)
        lines.append("")

    lines += ["[Algorithmic Model]",
              f"Executable  {PLATFORM}  {LIBRARY}  {PARAMETERS}",
              "[End Algorithmic Model]", "", "[End]"]
    return "\n".join(lines) + "\n"


def write_ibis(paths, output):
    """Writes output from the bench files in paths, by column; returns the corners used."""
    corners = {column: load_corner(path, column) for column, path in paths.items() if path}
    output = Path(output)
    text = ibis_text(corners, output.name)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typ", required=True, help="bench tables at tt")
    parser.add_argument("--min", help="bench tables at ss")
    parser.add_argument("--max", help="bench tables at ff")
    parser.add_argument("-o", "--output", required=True, help=".ibs file to write")
    args = parser.parse_args(argv)
    try:
        corners = write_ibis({"typ": args.typ, "min": args.min, "max": args.max}, args.output)
    except IbisWriterError as error:
        print(f"ibis_writer: {error}", file=sys.stderr)
        return 1
    used = ", ".join(f"{column} {corner['corner']}" for column, corner in corners.items())
    print(f"ibis_writer: {args.output} from {used}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
