#!/usr/bin/env python3
"""Lane bench: PRBS7 through the lane, pads and channel, compared at the far end."""

import argparse
import importlib.util
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

# one thread for numpy's BLAS: the simulators have the cores
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "circuits"))
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
from driver_netlist import write_driver  # noqa: E402

CODE_BITS = 5
MISSION_SETTING = 8
SER16TO8 = ROOT / "build" / "rtl" / "ser16to8.sp"
CHANNEL = ROOT / "build" / "channel" / "channel.sp"
MODEL_BENCH = ROOT / "benches" / "model.py"
AMI_EYE = ROOT / "ibis" / "ami_eye.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

LANE = ROOT / "circuits" / "tx_lane.sp"

LEAVES = ["ckbuf", "ckdiv", "ckmon", "ser16to8", "retime", "mux4", "predrv", "slice",
          "slice_half", "pad"]

# tx_lane's supply ports, vdd_<group>, each fed through its own sense source
SUPPLY_GROUPS = ["ckbuf", "ckdiv", "ckmon", "ser16to8", "retime", "mux4", "driver"]

# far-end vectors written by ngspice, in this order
VECTORS = (["v(far_p)", "v(far_n)", "i(vlane)", "v(xlane.ck312)", "v(wclk)"]
           + [f"i(vsense_{group})" for group in SUPPLY_GROUPS])
NAMES = (["far_p", "far_n", "supply_current", "ck312", "wclk"]
         + [f"supply_{group}" for group in SUPPLY_GROUPS])

# Largest time step. At tt, 30 ps took 11 % fewer iterations than 20 ps and moved the eye by
# 0.9 mV and 0.003 UI.
STEP = 30e-12
STANDIN_TMAX = 5e-12

# The far end has settled from the lane's idle level 14 bits after bit 0: from there on, a
# longer warm-up leaves the eye of one PRBS7 period the same at tt, ss and ff. The 127-bit
# energy window leaves out one UI of the 8-UI ck312 cycle. On the two-tap lane, started at bit
# 14, it left out the UI in which the 16:8 draws most, and the 16:8's figure came out 2 to 3 %
# low at tt and ff. The pre-cursor stage delays every bit by a UI against ck312, so bit 15 now
# starts the window where bit 16 did there, which gave the 16:8 within 0.4 % of bit 15.
WARMUP = 15

# Bit 0 reaches the far end about 8.1 ns (ff) to 8.5 ns (ss) after its capture edge: the
# two-tap lane's 7.7 to 8.1 ns and one UI for the pre-cursor stage.
LATENCY_MAX = 9.2e-9

# The word must stay this far from the capture edge on both sides.
WORD_MARGIN = 1.0e-9


class BenchError(Exception):
    """A step of the bench that failed."""


def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text,
                                                   re.IGNORECASE | re.MULTILINE)}


def subckt_blocks(text):
    """Preamble and each subcircuit's text, by lower-case name."""
    pattern = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$\n?",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    blocks = {match.group(1).lower(): match.group(0) for match in pattern.finditer(text)}
    return pattern.sub("", text), blocks


def instantiated(text):
    """Names of the subcircuits that the X lines of text instantiate."""
    joined = re.sub(r"\n\s*\+", " ", text)
    names = set()
    for line in joined.splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[0][0] in "xX":
            plain = [token for token in tokens[1:] if "=" not in token]
            if plain:
                names.add(plain[-1].lower())
    return names


def stdcell_include(texts, workdir):
    """A file of the kit's standard cells that texts use and don't define, or None."""
    used = set()
    defined = set()
    for text in texts:
        used |= {name for name in instantiated(text) if name.startswith("sg13g2_")}
        defined |= subckt_names(text)
    needed = used - defined
    if not needed:
        return None
    try:
        _, kit = subckt_blocks(STDCELLS.read_text())
    except OSError as error:
        raise BenchError(f"kit standard cells: {error}") from error
    missing = sorted(needed - set(kit))
    if missing:
        raise BenchError(f"kit standard cells not found: {', '.join(missing)}")
    stdcells = workdir / "stdcells.sp"
    stdcells.write_text("".join(kit[name] for name in sorted(needed)))
    return stdcells


def cell_includes(cells, standins, workdir):
    """Files that define every leaf of the lane, and the leaves taken from the stand-ins.

    Each leaf comes from the cell netlist when it defines it. Otherwise ser16to8 comes
    from the rtl build, and what is still missing from the stand-ins, if given.
    """
    texts = [cells.read_text()]
    files = [cells]
    missing = [leaf for leaf in LEAVES if leaf not in subckt_names(texts[0])]
    if "ser16to8" in missing and SER16TO8.exists():
        texts.append(SER16TO8.read_text())
        files.append(SER16TO8)
        missing.remove("ser16to8")
    used = []
    if missing and standins:
        preamble, blocks = subckt_blocks(standins.read_text())
        used = [leaf for leaf in missing if leaf in blocks]
        helpers = [name for name in blocks if name not in LEAVES]
        text = preamble + "".join(blocks[name] for name in helpers + used)
        path = workdir / "standins.sp"
        path.write_text(text)
        texts.append(text)
        files.append(path)
        missing = [leaf for leaf in missing if leaf not in used]
    if missing:
        raise BenchError(f"no subcircuit for {', '.join(missing)}")
    stdcells = stdcell_include(texts + [LANE.read_text()], workdir)
    if stdcells:
        files.insert(1, stdcells)
    return files, used


def model_codes(args, workdir):
    """PU and PD codes that tx_digital finds on the model at this corner, and the model's figures.

    The model bench runs in its own subfolder on the same header and cells. --codes skips it,
    and then there is no model figure to compare.
    """
    if args.codes:
        return args.codes[0], args.codes[1], "set on the command line", None
    if not MODEL_BENCH.exists():
        raise BenchError(f"{MODEL_BENCH} is missing, so there are no codes")
    spec = importlib.util.spec_from_file_location("model_bench", MODEL_BENCH)
    model = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model)
    params = {"corner": args.corner, "vdd": args.vdd, "vref": args.vref, "iref": args.iref}
    try:
        figures, notes = model.run(str(args.header), str(args.cells), str(workdir / "model"),
                                   params, args.corner, patterns=("prbs7",))
    except (model.ModelError, model.calibrate.SimulationError, model.link.LinkError) as error:
        raise BenchError(f"model bench failed: {error}") from error
    for note in notes:
        print(f"note: model: {note}")
    try:
        code_pu, code_pd = int(figures["code_pu"]), int(figures["code_pd"])
        float(figures["prbs7_eye_height_mv"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the model bench returned no codes or eye: {error}") from error
    for code in (code_pu, code_pd):
        if not 0 <= code < 2 ** CODE_BITS:
            raise BenchError(f"the model bench returned code {code}, outside 0..31")
    return code_pu, code_pd, "the logic on the model", figures


def static_source(name, high):
    level = "{vdd}" if high else "0"
    return [f"v{name} {name}_src 0 {level}",
            f"r{name} {name}_src {name} {stimulus.SOURCE_OHMS}"]


def lane_deck(args, timing, words, includes, code_pu, code_pd, stop, datafile):
    """Text of the lane deck."""
    ports = ([f"word_{k}" for k in range(stimulus.WORD_BITS)] + list(stimulus.PHASES)
             + ["rstb", "ck_en", "park"]
             + [f"pub_{k}" for k in range(CODE_BITS)] + [f"pd_{k}" for k in range(CODE_BITS)]
             + ["pad_p", "pad_n", "wclk", "mon"]
             + [f"vdd_{group}" for group in SUPPLY_GROUPS] + ["0"])
    lines = ["* inseries lane, PRBS7 through pads and channel", ""]
    lines += [f".include {path}" for path in includes]

    lines += ["", "* supplies: the lane's own, and the far-end pads'",
              "vlane vdd_source 0 {vdd}", "vfar vdd_far 0 {vdd}"]
    # The node between vlane and the sense sources joins only voltage sources, and at ff the
    # transient then crawled at 0.1 ps steps. 1 mohm in series gives the node a conductance and
    # drops 15 uV at the lane's mean current.
    lines += ["rlane vdd_source vdd 1m", ""]
    lines += ["* the lane's supply groups, each through its own sense source"]
    lines += [f"vsense_{group} vdd vdd_{group} 0" for group in SUPPLY_GROUPS]
    lines += [""]
    lines += stimulus.bench_sources(timing, words, stop)

    lines += ["", "* mission: clocks on, driver out of park, trimmed codes"]
    lines += static_source("ck_en", True)
    lines += static_source("park", False)
    for k in range(CODE_BITS):
        lines += static_source(f"pub_{k}", not (code_pu >> k) & 1)
    for k in range(CODE_BITS):
        lines += static_source(f"pd_{k}", (code_pd >> k) & 1)

    lines += ["", "* lane", "xlane " + " ".join(ports[:18]),
              "+ " + " ".join(ports[18:]) + " tx_lane", "cwclk wclk 0 10f"]

    lines += ["", "* channel and far end",
              "xchannel pad_p pad_n far_p far_n channel",
              "xfar_p far_p vdd_far 0 pad",
              "xfar_n far_n vdd_far 0 pad",
              "rterm_p far_p far_cm 50",
              "rterm_n far_n far_cm 50",
              "cterm far_cm 0 1p"]

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8",
              # KLU takes the same time points as Sparse and factors the lane's 10k
              # equations about four times faster.
              "option klu",
              # Ten times the default charge tolerance takes 14 % fewer iterations and moves
              # the eye and the energy by 0.05 %.
              "option chgtol=1e-13",
              f"save {' '.join(VECTORS)}",
              f"tran 1p {stop * 1e9:.4f}n 0 {args.tmax * 1e12:.3f}p",
              f"wrdata {datafile} {' '.join(VECTORS)}",
              "rusage all", "quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def run_stop(timing, latency_max, warmup, bits):
    """End of the transient, a UI after the last sample that the bit comparison can take.

    That sample is the last compared bit at the latest latency searched, a UI late at the end
    of the phase scan.
    """
    return timing.bit_zero_capture() + latency_max + (warmup + bits + 1) * stimulus.UI


def run_ngspice(deck, workdir):
    """Runs ngspice on deck in workdir, single-threaded; returns the CPU seconds."""
    if SPICEINIT.exists():
        shutil.copy(SPICEINIT, workdir / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = workdir / "ngspice.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|doAnalyses|simulation\(s\) aborted|timestep too small",
                             line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:10]) or text[-2000:]
        raise BenchError(f"ngspice failed (exit {result.returncode}), see {log}:\n{detail}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def word_margin(data, timing, vdd):
    """Smallest distance from a word change to a capture edge of ck312, and its first rise."""
    ck312 = measure.rising_edges(data["time"], data["ck312"], vdd / 2)
    wclk_falls = measure.falling_edges(data["time"], data["wclk"], vdd / 2)
    if len(wclk_falls) < 2 or len(ck312) < 4:
        raise BenchError("ck312 or wclk does not toggle")
    captures = np.array([ck312[ck312 < fall].max() for fall in wclk_falls
                         if np.any(ck312 < fall)])
    changes = np.array([timing.word_change(k) for k in range(1, timing.words)])
    distance = np.abs(captures[:, None] - changes[None, :]).min()
    return float(distance), float(ck312[0])


def bench_parser(description):
    """A parser with the options that a command bench takes from signoff's environment."""
    environ = os.environ
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--cells", default=environ.get("SIGNOFF_NETLIST"),
                        help="leaf cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and parameters (default $SIGNOFF_HEADER)")
    parser.add_argument("--dir", default=environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float, default=float(environ.get("SIGNOFF_VDD", 1.2)))
    parser.add_argument("--vref", type=float, default=float(environ.get("SIGNOFF_VREF", 0.6)))
    parser.add_argument("--iref", type=float, default=float(environ.get("SIGNOFF_IREF", 100e-6)))
    parser.add_argument("--codes", type=int, nargs=2, metavar=("PU", "PD"),
                        help="use these codes instead of the model's")
    return parser


def bench_args(parser, argv):
    """Parsed arguments, with the cells, header and work folder given one way or the other."""
    args = parser.parse_args(argv)
    for name in ("cells", "header", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")
    return args


def parse_args(argv):
    parser = bench_parser(__doc__)
    parser.add_argument("--standins",
                        help="behavioural cells for the leaves that --cells does not define")
    parser.add_argument("--channel", default=str(CHANNEL), help="channel subcircuit")
    parser.add_argument("--h", type=int, default=MISSION_SETTING, help="FFE setting")
    parser.add_argument("--warmup", type=int, default=WARMUP, help="bits left out at the start")
    parser.add_argument("--bits", type=int, default=stimulus.PRBS7_PERIOD, help="bits compared")
    parser.add_argument("--latency-max", type=float, default=LATENCY_MAX,
                        help="longest time from bit 0's capture edge to the far end, seconds")
    parser.add_argument("--tmax", type=float, default=STEP, help="largest time step, seconds")
    args = bench_args(parser, argv)
    if args.bits < stimulus.PRBS7_PERIOD:
        parser.error(f"at least {stimulus.PRBS7_PERIOD} bits must be compared")
    return args


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_files(args, *extra):
    """The run folder, made, with the cells and header files (and any extra ones) resolved."""
    workdir = Path(args.dir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    args.cells = Path(args.cells).resolve()
    args.header = Path(args.header).resolve()
    for path, what in [(args.cells, "cells"), (args.header, "header")] + list(extra):
        if not Path(path).exists():
            raise BenchError(f"{what} file {Path(path).resolve()} is missing")
    return workdir


def run(args):
    workdir = bench_files(args, (args.channel, "channel"))
    channel = Path(args.channel).resolve()
    standins = Path(args.standins).resolve() if args.standins else None
    if standins and not standins.exists():
        raise BenchError(f"stand-in file {standins} is missing")

    code_pu, code_pd, code_source, model_figures = model_codes(args, workdir)

    driver = workdir / "tx_driver.sp"
    write_driver(str(driver), args.h)

    timing = stimulus.LaneTiming()
    first_capture = timing.bit_zero_capture()
    stop = run_stop(timing, args.latency_max, args.warmup, args.bits)
    timing.words = int(np.ceil((stop - timing.first_ck312_rise) / timing.word_period)) + 1
    bits, words = stimulus.stream_bits(timing.words * stimulus.WORD_BITS)

    cell_files, standin_cells = cell_includes(args.cells, standins, workdir)
    if standin_cells:
        print(f"note: behavioural stand-ins for {', '.join(standin_cells)}")
    includes = [args.header] + cell_files
    includes += [LANE, driver, channel]

    # XSPICE bridges add up to a time step of jitter, so stand-ins get a finer step.
    if any("adc_bridge" in Path(path).read_text() for path in cell_files):
        args.tmax = min(args.tmax, STANDIN_TMAX)

    datafile = "lane.data"
    deck = workdir / "lane.sp"
    deck.write_text(lane_deck(args, timing, words, includes, code_pu, code_pd, stop, datafile))

    start = time.monotonic()
    cpu = run_ngspice(deck, workdir)
    wall = time.monotonic() - start

    data = measure.read_wrdata(workdir / datafile, NAMES)
    margin, first_ck312 = word_margin(data, timing, args.vdd)
    if margin < WORD_MARGIN:
        raise BenchError(f"a word changes {margin * 1e9:.2f} ns from its capture edge "
                         f"(at least {WORD_MARGIN * 1e9:.1f} ns needed)")

    differential = data["far_p"] - data["far_n"]
    result = measure.compare_bits(
        data["time"], differential, bits, stimulus.UI,
        (first_capture, first_capture + args.latency_max), stimulus.PRBS7_PERIOD,
        args.warmup, args.bits)

    window_start = result.sample_time + (args.warmup - 0.5) * stimulus.UI
    window_stop = window_start + args.bits * stimulus.UI
    per_bit, group_per_bit = measure.energy_split(
        data["time"], -data["supply_current"],
        {group: data[f"supply_{group}"] for group in SUPPLY_GROUPS},
        args.vdd, window_start, window_stop, args.bits)

    np.savez_compressed(workdir / "far_end.npz", time=data["time"], differential=differential,
                        sample_time=result.sample_time, ui=stimulus.UI, first_bit=args.warmup,
                        bits=args.bits, sent=np.array(bits))

    latency = result.sample_time - first_capture
    print(f"note: codes from {code_source}; first ck312 rise at {first_ck312 * 1e9:.3f} ns, "
          f"word capture margin {margin * 1e9:.2f} ns")
    print(f"note: bit 0 sampled {latency * 1e9:.3f} ns after its capture edge, correlation "
          f"{result.correlation:.3f}; {stop / stimulus.UI:.0f} bits simulated in "
          f"{cpu:.1f} s CPU ({wall:.1f} s wall)")
    print(f"bit_errors = {result.bit_errors}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"eye_height_mv = {result.eye_height * 1e3:.1f}")
    print(f"eye_width_ui = {result.eye_width_ui:.3f}")
    print("note: energy from the lane's supply over the compared bits, split by tx_lane's "
          "supply ports. tx_cal is not in tx_lane and is powered down in mission, so the "
          "calibration is in none of these figures")
    print(f"energy_pj_bit = {per_bit * 1e12:.3f}")
    for group in SUPPLY_GROUPS:
        print(f"energy_{group}_pj_bit = {group_per_bit[group] * 1e12:.3f}")
    print(f"code_pu = {code_pu}")
    print(f"code_pd = {code_pd}")
    print(f"h = {args.h}")
    model_comparison(model_figures, result.eye_height, args.h)
    ami_comparison(args.corner, bits, args.warmup, args.bits, result.eye_height, args.h)
    budget_comparison(model_figures, workdir / "model", code_pu, code_pd, args.h)


def budget_comparison(model_figures, model_dir, code_pu, code_pd, h):
    """Prints the link budget's eye from the model's driver tables, at the lane's codes and h."""
    if model_figures is None:
        print("note: no model run, so no budget_eye_mv")
        return
    try:
        tables = budget.load_tables(model_dir / "link" / "link_tables.json")
        eye = budget.far_end_eye(tables, code_pu, code_pd, h)
    except budget.BudgetError as error:
        raise BenchError(f"link budget: {error}") from error
    print(f"budget_eye_mv = {eye * 1e3:.1f}")


def ami_comparison(corner, bits, first, count, eye_height, h):
    """Prints the IBIS-AMI eye height of the bits sent and its error against the lane's."""
    spec = importlib.util.spec_from_file_location("ami_eye", AMI_EYE)
    ami_eye = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ami_eye)
    try:
        column = ami_eye.corner_column(corner)
        ami_result, _ = ami_eye.eye(ami_eye.IBIS, column, bits, first, count, h)
    except (ami_eye.AmiEyeError, ami_eye.link.LinkError) as error:
        raise BenchError(f"IBIS-AMI eye: {error}") from error
    print(f"note: IBIS-AMI eye from {ami_eye.IBIS.name} ({column}) and the AMI FFE at h = {h}")
    print(f"ami_eye_height_mv = {ami_result.eye_height * 1e3:.1f}")
    if eye_height <= 0:
        print("note: the lane's eye is closed, so no ami_eye_error_pct")
        return
    print(f"ami_eye_error_pct = {100 * abs(ami_result.eye_height - eye_height) / eye_height:.2f}")


def model_comparison(model_figures, eye_height, h):
    """Prints the model's PRBS7 eye height and its error against the lane's, both at h = 8."""
    if model_figures is None:
        print("note: no model run, so no model_eye_error_pct")
        return
    if h != MISSION_SETTING:
        print(f"note: the model runs at h = {MISSION_SETTING}, so no model_eye_error_pct at h = {h}")
        return
    model_eye = float(model_figures["prbs7_eye_height_mv"]) * 1e-3
    print(f"model_eye_height_mv = {model_eye * 1e3:.1f}")
    if eye_height <= 0:
        print("note: the lane's eye is closed, so no model_eye_error_pct")
        return
    print(f"model_eye_error_pct = {100 * abs(model_eye - eye_height) / eye_height:.2f}")


def main(argv=None):
    args = parse_args(argv)
    try:
        run(args)
    except (BenchError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
