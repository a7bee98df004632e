#!/usr/bin/env python3
"""IBIS bench: V/I, clamp, C_comp and V/t data of the driver's pad_p at one corner."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "circuits"))

import lane  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
from driver_netlist import CODE_BITS, write_driver  # noqa: E402

sys.path.insert(0, str(ROOT / "ibis"))
import ibis_writer  # noqa: E402

TABLES_FILE = "ibis_tables.json"
FORMAT = ibis_writer.FORMAT
SETTING = 0

# The pin sweep covers -vdd to 2 vdd of every table for supplies from 1.14 to 1.26 V, in the
# pin's own reference and in the pull-up's (vdd - pin), so the writer never extrapolates.
SWEEP_START = -1.4
SWEEP_STOP = 2.6
SWEEP_STEP = 0.02

AC_HERTZ = 1.25e9

# one input edge each way, each settled long before the next
RISE_AT = 0.2e-9
FALL_AT = 2.7e-9
WINDOW = 2.4e-9
STOP = FALL_AT + WINDOW
# 5 ps moves the 20-80 % times by 0.1 ps from a 2 ps step, in 40 % of the CPU time
TMAX = 5e-12

# ngspice can fail its last step when the stop time falls on the last point kept, so the
# transient runs a little past it.
STOP_MARGIN = 0.1e-9
FIXTURE_OHMS = 50.0

# impedance figures at this pin voltage
Z_VOLTS = 0.6

WAVEFORMS = ibis_writer.WAVEFORMS
DC_DONE = "ibis_dc_done"


class IbisBenchError(Exception):
    """A step of the bench that failed, or output that could not be read."""


def sweep_points():
    count = int(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP)) + 1
    return SWEEP_START + SWEEP_STEP * np.arange(count)


def driven(name, value):
    return [f"v{name} {name}_source 0 {value}",
            f"r{name} {name}_source {name} {stimulus.SOURCE_OHMS}"]


def code_lines(code_pu, code_pd):
    """Code sources through the bench's source resistance, and the port names in order."""
    lines = []
    names = []
    for k in range(CODE_BITS):
        names.append(f"pub_{k}")
        lines += driven(f"pub_{k}", 0 if (code_pu >> k) & 1 else "{vdd}")
    for k in range(CODE_BITS):
        names.append(f"pd_{k}")
        lines += driven(f"pd_{k}", "{vdd}" if (code_pd >> k) & 1 else 0)
    return lines, names


def driver_lines(names):
    return ["xdriver ym ymb yp ypb yr yrb pad_p pad_n",
            f"+ {' '.join(names)} vdd 0 tx_driver",
            "xpad_p pad_p vdd 0 pad",
            "xpad_n pad_n vdd 0 pad"]


def dc_deck(header, cells, driver, code_pu, code_pd, vdd):
    """Pin sweeps of pad_p driven high and driven low, and C_comp in each state."""
    codes, names = code_lines(code_pu, code_pd)
    lines = [f"* ibis_dc: tx_driver at h = {SETTING}, pad_p swept", "",
             f".include {header}", f".include {cells}", f".include {driver}", "",
             "vdriver vdd 0 {vdd}", ""]

    lines.append("* mux outputs, steady: pre, main and post bit equal")
    for net in ("ym", "ymb", "yp", "ypb", "yr", "yrb"):
        lines += driven(net, 0)
    lines.append("")
    lines.append("* codes from the logic")
    lines += codes

    lines += ["", "* driver with both pad cells, pad_p on the sweep source"]
    lines += driver_lines(names)
    lines.append("vpin pad_p 0 dc 0 ac 1")

    sweep = f"{SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}"
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8"]
    for state, level in (("high", 1), ("low", 0)):
        lines += ["", f"* output {state}",
                  f"alter vym dc = {vdd * level:g}", f"alter vymb dc = {vdd * (1 - level):g}",
                  f"alter vyp dc = {vdd * level:g}", f"alter vypb dc = {vdd * (1 - level):g}",
                  f"alter vyr dc = {vdd * level:g}", f"alter vyrb dc = {vdd * (1 - level):g}",
                  f"dc vpin {sweep}",
                  f"wrdata vi_{state}.data i(vpin)",
                  f"alter vpin dc = {vdd / 2:g}",
                  f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}",
                  "let ccomp = real(-imag(i(vpin)) / (2 * pi * frequency))",
                  f"echo ibis_ccomp_{state} $&ccomp",
                  "alter vpin dc = 0"]
    lines += ["", f"echo {DC_DONE}", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def clamp_deck(header, cells):
    """The pad cell alone, swept; its rails have their own sources, so its current splits
    into the power and ground clamps."""
    sweep = f"{SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}"
    lines = ["* ibis_clamp: pad cell alone, pin swept", "",
             f".include {header}", f".include {cells}", "",
             "xclamp pin clamp_vdd clamp_vss pad",
             "vclamp_vdd clamp_vdd 0 {vdd}",
             "vclamp_vss clamp_vss 0 0",
             "vclamp pin 0 dc 0",
             "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=8",
             f"dc vclamp {sweep}",
             "wrdata vi_clamp.data i(vclamp) i(vclamp_vdd) i(vclamp_vss)",
             "quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def edge_points(level_before, edges):
    """PWL points of a logic input: edges is a list of (centre time, new level), 50 ps each."""
    return stimulus.pwl_points([(time, bool(level)) for time, level in edges], bool(level_before))


def wave_deck(header, cells, driver, code_pu, code_pd, fixture):
    """One rising and one falling edge of the driver into 50 ohm to ground or to vdd."""
    codes, names = code_lines(code_pu, code_pd)
    rail = "0" if fixture == "gnd" else "{vdd}"
    lines = [f"* ibis_wave: tx_driver at h = {SETTING}, 50 ohm to {fixture}", "",
             f".include {header}", f".include {cells}", f".include {driver}", "",
             "vdriver vdd 0 {vdd}", f"vfixture fixture 0 {rail}", ""]

    # The main mux output carries the edge, the post mux the same bit one UI later and the pre
    # mux one UI earlier, as in the lane. At h = 0 every slice is on the main cursor. The pre
    # mux's first edge falls before the deck starts, so its output starts at the new level.
    lines.append("* mux outputs, 50 ps edges through the source resistance")
    main = [(RISE_AT, 1), (FALL_AT, 0)]
    post = [(time + stimulus.UI, level) for time, level in main]
    pre = [(time - stimulus.UI, level) for time, level in main]
    for net, edges, inverted in (("ym", main, False), ("ymb", main, True),
                                 ("yp", post, False), ("ypb", post, True),
                                 ("yr", pre, False), ("yrb", pre, True)):
        start = 0
        while edges and edges[0][0] - stimulus.EDGE / 2 <= 0:
            start = edges[0][1]
            edges = edges[1:]
        if inverted:
            start = 1 - start
            edges = [(time, 1 - level) for time, level in edges]
        lines += stimulus.source(net, net, edge_points(start, edges))
    lines.append("")
    lines.append("* codes from the logic")
    lines += codes

    lines += ["", "* driver with both pad cells, each pad into its fixture"]
    lines += driver_lines(names)
    lines += [f"rfixture_p pad_p fixture {FIXTURE_OHMS:g}", f"rfixture_n pad_n fixture {FIXTURE_OHMS:g}"]

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8",
              f"tran 1p {(STOP + STOP_MARGIN) * 1e9:.4f}n 0 {TMAX * 1e12:.3f}p",
              f"wrdata wave_{fixture}.data v(pad_p)",
              "quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def into_pin(source_amps):
    """Current into the pin from the current through a source on the pin (ngspice's sign).

    ngspice counts a source's current from its positive node through the source, so current
    that leaves the component into the source is positive there.
    """
    return -np.asarray(source_amps, dtype=float)


def read_dc(driver_dir, clamp_dir):
    """Pin voltages and currents into the pin: driven high, driven low, and the two clamps."""
    high = measure.read_wrdata(driver_dir / "vi_high.data", ["pin"])
    low = measure.read_wrdata(driver_dir / "vi_low.data", ["pin"])
    clamp = measure.read_wrdata(clamp_dir / "vi_clamp.data", ["pin", "vdd", "vss"])
    volts = sweep_points()
    for name, table in (("high", high), ("low", low), ("clamp", clamp)):
        if len(table["time"]) != len(volts) or not np.allclose(table["time"], volts, atol=1e-6):
            raise IbisBenchError(f"the {name} sweep does not run from {SWEEP_START} to "
                                 f"{SWEEP_STOP} V in {SWEEP_STEP} V steps")
    # The clamp rails take what enters the pin.
    power = clamp["vdd"]
    ground = clamp["vss"]
    total = into_pin(clamp["pin"])
    scale = max(np.abs(total).max(), 1e-9)
    if np.abs(power + ground - total).max() > 1e-6 * scale:
        raise IbisBenchError("the pad cell's rail currents do not add up to its pin current")
    return {"pin_volts": volts, "high_amps": into_pin(high["pin"]),
            "low_amps": into_pin(low["pin"]), "power_clamp_amps": power,
            "gnd_clamp_amps": ground}


def parse_ccomp(text):
    """C_comp of pad_p driven high and driven low, from the deck's echo lines."""
    if not any(line.strip().endswith(DC_DONE) for line in text.splitlines()):
        raise IbisBenchError("the DC deck did not run to its end")
    found = {}
    for line in text.splitlines():
        start = line.find("ibis_ccomp_")
        if start < 0:
            continue
        fields = line[start:].split()
        if len(fields) != 2 or fields[0] not in ("ibis_ccomp_high", "ibis_ccomp_low"):
            raise IbisBenchError(f"unreadable C_comp line: {line!r}")
        state = fields[0].rsplit("_", 1)[1]
        try:
            farads = float(fields[1])
        except ValueError as error:
            raise IbisBenchError(f"unreadable C_comp line: {line!r}") from error
        if state in found:
            raise IbisBenchError(f"C_comp {state} printed twice")
        if not (math.isfinite(farads) and 0 < farads < 1e-9):
            raise IbisBenchError(f"C_comp {state} of {farads:g} F is not a pad capacitance")
        found[state] = farads
    missing = [state for state in ("high", "low") if state not in found]
    if missing:
        raise IbisBenchError(f"no C_comp for {', '.join(missing)}")
    return found


def split_edges(time, volts):
    """The rising and falling windows of one transient, each from its input edge's start."""
    time, volts = measure.check_waveform(time, volts, "pad_p")
    if time[-1] < STOP - 1e-12:
        raise IbisBenchError(f"the transient ends at {time[-1]:.4g} s, before {STOP:.4g} s")
    step = 1e-12
    grid = np.arange(int(round(WINDOW / step)) + 1) * step
    windows = {}
    for name, at in (("rising", RISE_AT), ("falling", FALL_AT)):
        start = at - stimulus.EDGE / 2
        windows[name] = (grid, np.interp(start + grid, time, volts))
    return windows


def impedances(tables, vdd):
    """Pull-up and pull-down resistance at Z_VOLTS on the pin, from the whole pin current."""
    volts = tables["pin_volts"]
    high = np.interp(Z_VOLTS, volts, tables["high_amps"])
    low = np.interp(Z_VOLTS, volts, tables["low_amps"])
    if not high < 0 < low:
        raise IbisBenchError(f"at {Z_VOLTS} V the pin takes {high:.4g} A driven high and "
                             f"{low:.4g} A driven low; the driver does not drive")
    return (vdd - Z_VOLTS) / -high, Z_VOLTS / low


def parse_args(argv):
    parser = lane.bench_parser(__doc__)
    parser.add_argument("--temp", type=float,
                        default=float(os.environ.get("SIGNOFF_TEMP", 25)))
    return lane.bench_args(parser, argv)


def run(args):
    workdir = lane.bench_files(args)

    code_pu, code_pd, code_source, _ = lane.model_codes(args, workdir)
    model_cpu = lane.child_cpu()

    driver = workdir / "tx_driver.sp"
    write_driver(str(driver), SETTING)

    # V/I and C_comp
    folder = workdir / "dc"
    folder.mkdir(exist_ok=True)
    deck = folder / "ibis_dc.sp"
    deck.write_text(dc_deck(args.header, args.cells, driver, code_pu, code_pd, args.vdd))
    lane.run_ngspice(deck, folder)
    ccomp = parse_ccomp((folder / "ngspice.log").read_text(errors="replace"))
    clamp_folder = workdir / "clamp"
    clamp_folder.mkdir(exist_ok=True)
    clamp = clamp_folder / "ibis_clamp.sp"
    clamp.write_text(clamp_deck(args.header, args.cells))
    lane.run_ngspice(clamp, clamp_folder)
    tables = read_dc(folder, clamp_folder)
    dc_cpu = lane.child_cpu() - model_cpu

    # V/t into both fixtures
    waveforms = {}
    for fixture in ("gnd", "vdd"):
        folder = workdir / f"wave_{fixture}"
        folder.mkdir(exist_ok=True)
        deck = folder / "ibis_wave.sp"
        deck.write_text(wave_deck(args.header, args.cells, driver, code_pu, code_pd, fixture))
        lane.run_ngspice(deck, folder)
        data = measure.read_wrdata(folder / f"wave_{fixture}.data", ["pad"])
        for edge, (time, volts) in split_edges(data["time"], data["pad"]).items():
            waveforms[f"{edge}_{fixture}"] = {
                "fixture_ohms": FIXTURE_OHMS, "fixture_volts": 0.0 if fixture == "gnd" else args.vdd,
                "time": time.tolist(), "volts": volts.tolist()}
    wave_cpu = lane.child_cpu() - model_cpu - dc_cpu

    # pull-up and pull-down without the clamps, which the IBIS simulator adds in both states
    clamps = tables["power_clamp_amps"] + tables["gnd_clamp_amps"]
    zpu, zpd = impedances(tables, args.vdd)
    edges = {name: ibis_writer.edge_time(waveforms[name]["time"], waveforms[name]["volts"])
             for name in WAVEFORMS}

    data = {
        "format": FORMAT, "corner": args.corner, "vdd": args.vdd, "temp": args.temp,
        "setting": SETTING, "code_pu": code_pu, "code_pd": code_pd,
        "pin_volts": tables["pin_volts"].tolist(),
        "pullup_amps": (tables["high_amps"] - clamps).tolist(),
        "pulldown_amps": (tables["low_amps"] - clamps).tolist(),
        "power_clamp_amps": tables["power_clamp_amps"].tolist(),
        "gnd_clamp_amps": tables["gnd_clamp_amps"].tolist(),
        "c_comp": (ccomp["high"] + ccomp["low"]) / 2,
        "waveforms": waveforms,
    }
    ibis_writer.check_corner(data, "the bench's tables")
    (workdir / TABLES_FILE).write_text(json.dumps(data))

    print(f"note: codes {code_pu} (pull-up) and {code_pd} (pull-down) from {code_source}")
    print(f"note: tables in {workdir / TABLES_FILE}")
    print(f"note: CPU {model_cpu:.1f} s for the model bench, {dc_cpu:.1f} s for the sweeps, "
          f"{wave_cpu:.1f} s for the transients")
    for name in WAVEFORMS:
        print(f"note: {name}: swing {edges[name][1]:.4f} V")
    print(f"ibis_zpu_ohm = {zpu:.3f}")
    print(f"ibis_zpd_ohm = {zpd:.3f}")
    print(f"ibis_c_comp_high_ff = {ccomp['high'] * 1e15:.2f}")
    print(f"ibis_c_comp_low_ff = {ccomp['low'] * 1e15:.2f}")
    for name in WAVEFORMS:
        print(f"ibis_{name}_ps = {edges[name][0] * 1e12:.2f}")
    print(f"ibis_cpu_s = {lane.child_cpu():.1f}")
    print(f"code_pu = {code_pu}")
    print(f"code_pd = {code_pd}")


def main(argv=None):
    args = parse_args(argv)
    try:
        run(args)
    except (IbisBenchError, ibis_writer.IbisWriterError, lane.BenchError,
            measure.MeasureError) as error:
        print(f"ibis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
