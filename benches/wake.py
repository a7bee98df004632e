#!/usr/bin/env python3
"""Wake bench: the transistor lane from idle to data at the pads, tx_digital co-simulated."""

import os
import subprocess
import sys
import time
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "circuits"))

import lane  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
from driver_netlist import write_driver  # noqa: E402

RTL = ROOT / "rtl"
WRAPPER = ROOT / "benches" / "wake_cosim.sv"
COSIM_TOP = "wake_cosim"
FFE_SETTING = 8
CODE_BITS = 5

# The pads carry one 16-bit window of PRBS7, repeated, with runs of one to four bits of
# either level. Its last period in the run gives every bit's final level.
PATTERN_OFFSET = 24
PATTERN_BITS = stimulus.WORD_BITS

# The logic writes CTRL.idle this long after the first ck0 rise that clocks ckmon out of
# reset, inside that rise's high phase. ckmon is held in reset while ck_en is low, so at wake
# its first edge comes on the first ckq rise whatever the divider held before idle.
REQUEST_DELAY = 0.3e-9

# ck312 rises with the logic in idle on ck312, the last of them taking the wake command
IDLE_RISES = 2

# The reference period starts this long after the command, so a wake of up to 23.6 ns still
# leaves a whole settled pattern period before it and reads as a figure.
WINDOW = 30e-9

# tolerance on each bit's final level
TOLERANCE = 0.05

# a reference level under this share of the largest one is no data level
REFERENCE_MIN = 0.2

# Routed tx_digital at each corner's library with no derate (`make flow logic-delays`): each
# output's rise and fall after the ck312 edge at the block's port that launches it, the fall for
# ck_en and the rise for the rest. wclk takes d8's, since it only loads a capacitor here.
OUTPUT_DELAY = {
    "ss": {"ck_en": (1.2166e-9, 1.2239e-9), "park": (1.1378e-9, 1.1392e-9),
           "d8": (1.0811e-9, 1.0766e-9)},
    "tt": {"ck_en": (0.7567e-9, 0.7633e-9), "park": (0.7099e-9, 0.7116e-9),
           "d8": (0.6765e-9, 0.6762e-9)},
    "ff": {"ck_en": (0.4997e-9, 0.5012e-9), "park": (0.4710e-9, 0.4705e-9),
           "d8": (0.4463e-9, 0.4481e-9)},
}

# The synchroniser takes mon as it stands at the port this long after the ck312 rise there: the
# tree's latency at its first flop, less the input buffer and the flop's setup time (same run).
SAMPLE_DELAY = {
    "ss": 0.6658e-9 - 0.1078e-9 - 0.1931e-9,
    "tt": 0.4177e-9 - 0.0656e-9 - 0.1124e-9,
    "ff": 0.2773e-9 - 0.0433e-9 - 0.0748e-9,
}

# The logic runs on ck312 delayed to that sampling point inside the wrapper, and its outputs
# leave d_cosim this much later and then pass a digital delay of their own to reach their routed
# delays. It must exceed the largest step, so that d_cosim never has to cut back a step that
# ngspice took.
COSIM_DELAY = 100e-12

# Largest time step. At tt, 20 ps and 40 ps gave the same figures to the printed digit, and the
# 40 ps run took 5 % less CPU, because the clock and data edges set most of the steps.
STEP = 40e-12

# the logic's own ck312 edge at the port lies this far at most before what its observed outputs
# show, which lag it by the sampling delay and the co-simulation delay
SNAP = 0.8e-9

IDLE = 7
MISSION = 4

TO_LANE = ["ck_en", "park", "wclk"] + [f"d8_{k}" for k in range(8)]
OBSERVED = ["state_3", "state_2", "state_1", "state_0", "running", "timeout", "handed", "ticks"]
LOGIC_OUTPUTS = TO_LANE + OBSERVED

VECTORS = (["v(pad_p)", "v(pad_n)", "v(ck312)", "v(xlane.ckq_0)", "v(mon)", "v(ck_en)",
            "v(park)", "v(ck0)"]
           + [f"v({name}_logic)" for name in OBSERVED])
NAMES = ["pad_p", "pad_n", "ck312", "ckq_0", "mon", "ck_en", "park", "ck0"] + OBSERVED

FIGURES = ("wake_ns", "wake_clock_ns", "wake_monitor_ns", "wake_park_ns")


class BenchError(Exception):
    """A step of the bench that failed."""


def pattern():
    """The repeated bits and their word."""
    bits = stimulus.prbs7(PATTERN_OFFSET + PATTERN_BITS)[PATTERN_OFFSET:]
    return bits, stimulus.pack_words(bits)[0]


def first_after(times, after, what):
    """First of the sorted times later than after."""
    later = np.asarray(times)[np.asarray(times) > after]
    if not len(later):
        raise measure.MeasureError(f"no {what} after {after * 1e9:.3f} ns")
    return float(later[0])


def wake_events(data, vdd, wake_at):
    """Times of the wake command, the first gated clock, the monitor running and park released.

    The command is the first ck312 rise after wake_at, where CTRL takes the logic's wake write.
    The running flag is read from the logic's output and moved back to the ck312 rise that set it.
    """
    half = vdd / 2
    time_axis = data.get("time")
    signals = {}
    for name in ("ck312", "ckq_0", "running", "park"):
        signals[name] = measure.check_waveform(time_axis, data.get(name), name)[1]
    ck312 = measure.rising_edges(time_axis, signals["ck312"], half)
    command = first_after(ck312, wake_at, "ck312 rise after the wake write")
    clock = first_after(measure.rising_edges(time_axis, signals["ckq_0"], half), command,
                        "ckq_0 rise after the wake command")
    shown = first_after(measure.rising_edges(time_axis, signals["running"], half), command,
                        "monitor running after the wake command")
    before = ck312[ck312 <= shown]
    if not len(before) or shown - before[-1] > SNAP:
        raise measure.MeasureError(f"no ck312 rise within {SNAP * 1e9:.1f} ns before the monitor "
                                   f"ran at {shown * 1e9:.3f} ns")
    running = float(before[-1])
    park = first_after(measure.falling_edges(time_axis, signals["park"], half), command,
                       "park release after the wake command")
    events = {"command": command, "clock": clock, "running": running, "park": park}
    order = ["command", "clock", "running", "park"]
    for early, late in zip(order, order[1:]):
        if events[late] <= events[early]:
            raise measure.MeasureError(f"{late} at {events[late] * 1e9:.3f} ns is not after "
                                       f"{early} at {events[early] * 1e9:.3f} ns")
    return events


def sampling_margins(points, event, what):
    """Time from the last sampling point before event to it, and from it to the next one."""
    points = np.sort(np.asarray(points, dtype=float))
    before, after = points[points <= event], points[points > event]
    if not len(before) or not len(after):
        raise measure.MeasureError(f"no {what} on both sides of {event * 1e9:.3f} ns")
    return float(event - before[-1]), float(after[0] - event)


def centre_offset(time_axis, differential, start, stop, ui):
    """Phase of the bit centres within a UI, from the zero crossings between start and stop."""
    time_axis, differential = measure.check_waveform(time_axis, differential, "differential")
    inside = (time_axis >= start) & (time_axis <= stop)
    crossings = np.concatenate([measure.rising_edges(time_axis[inside], differential[inside], 0.0),
                                measure.falling_edges(time_axis[inside], differential[inside], 0.0)])
    if len(crossings) < 2:
        raise measure.MeasureError(f"fewer than two crossings between {start * 1e9:.3f} and "
                                   f"{stop * 1e9:.3f} ns")
    angle = 2 * np.pi * np.mod(crossings, ui) / ui
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return float(np.mod(mean / (2 * np.pi) * ui + ui / 2, ui))


def bit_samples(time_axis, differential, first, ui, count):
    """Sample times and levels of count bits, one UI apart from first."""
    time_axis, differential = measure.check_waveform(time_axis, differential, "differential")
    times = first + ui * np.arange(count)
    if count < 1 or times[0] < time_axis[0] or times[-1] > time_axis[-1]:
        raise measure.MeasureError("bit samples fall outside the waveform")
    return times, np.interp(times, time_axis, differential)


def settled_index(levels, period, tolerance=TOLERANCE):
    """First bit from which every later compared bit stays within tolerance of its final level.

    levels holds one sample a bit. Its last period samples are the final levels, and each bit
    before them is held against the final level of the same pattern bit. The settled run must
    last at least one period, so that every bit of the pattern was seen settled.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not np.all(np.isfinite(levels)):
        raise measure.MeasureError("bit levels are not one row of finite numbers")
    if period < 1 or len(levels) < 2 * period:
        raise measure.MeasureError(f"{len(levels)} bits hold no reference of {period} and a "
                                   "period before it")
    final = levels[-period:]
    largest = np.max(np.abs(final))
    if largest == 0 or np.min(np.abs(final)) < REFERENCE_MIN * largest \
            or not (np.any(final > 0) and np.any(final < 0)):
        raise measure.MeasureError("the reference period holds no data levels of both signs")
    compared = levels[:-period]
    count = len(compared)
    expected = final[(np.arange(count) - count) % period]
    outside = np.nonzero(np.abs(compared - expected) > tolerance * np.abs(expected))[0]
    first = int(outside[-1]) + 1 if len(outside) else 0
    if count - first < period:
        raise measure.MeasureError(f"only {count - first} bits settled before the reference, "
                                   f"{period} needed")
    return first


def contributions(events, settled):
    """Wake time and its three parts in seconds: clock restart, monitor, and park to settled."""
    if not events["command"] < events["clock"] < events["running"] < settled:
        raise measure.MeasureError("wake events out of order")
    return {
        "wake_ns": settled - events["command"],
        "wake_clock_ns": events["clock"] - events["command"],
        "wake_monitor_ns": events["running"] - events["clock"],
        "wake_park_ns": settled - events["running"],
    }


def measure_wake(data, vdd, wake_at, ui=stimulus.UI, period=PATTERN_BITS, window=WINDOW):
    """Events, the settled bit's time and the figures of one run's waveform."""
    events = wake_events(data, vdd, wake_at)
    differential = measure.check_waveform(data["time"], data.get("pad_p"), "pad_p")[1] \
        - measure.check_waveform(data["time"], data.get("pad_n"), "pad_n")[1]
    reference_start = events["command"] + window
    offset = centre_offset(data["time"], differential, reference_start,
                           reference_start + period * ui, ui)
    first = events["command"] + np.mod(offset - events["command"], ui)
    count = int(np.floor((reference_start - first) / ui)) + 1 + period
    times, levels = bit_samples(data["time"], differential, first, ui, count)
    index = settled_index(levels, period)
    settled = float(times[index])
    return events, settled, contributions(events, settled)


def logic_state(data, at, vdd):
    """Sequencer state, monitor and time-out flags shown by the logic's outputs at time at."""
    bits = {}
    for name in OBSERVED[:-1]:
        volts = float(np.interp(at, data["time"], data[name]))
        if 0.2 * vdd < volts < 0.8 * vdd:
            raise BenchError(f"{name} is {volts:.3f} V at {at * 1e9:.3f} ns, no logic level")
        bits[name] = int(volts > vdd / 2)
    state = sum(bits[f"state_{k}"] << k for k in range(4))
    return state, bits["running"], bits["timeout"], bits["handed"]


def wake_lane(text):
    """tx_lane without its 16:8, and its ports: the words and the 16:8's supply go, and ck312
    and d8 come out.

    The lane's text is reused as it stands, less the ser16to8 instance, whose logic runs in the
    co-simulated tx_digital. ngspice joins no outer line to a node inside a subcircuit, so the
    logic's clock must also be a port.
    """
    lines = text.splitlines()
    statements = []
    k = 0
    while k < len(lines):
        stop = k + 1
        while stop < len(lines) and lines[stop].startswith("+"):
            stop += 1
        statements.append((lines[k:stop], " ".join(line.lstrip("+") for line in lines[k:stop])))
        k = stop
    heads = [k for k, (_, joined) in enumerate(statements)
             if joined.lower().split()[:2] == [".subckt", "tx_lane"]]
    ends = [k for k, (_, joined) in enumerate(statements)
            if joined.lower().split()[:2] == [".ends", "tx_lane"]]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise BenchError("tx_lane.sp holds no single tx_lane subcircuit")
    serializers = [k for k in range(heads[0] + 1, ends[0])
                   if statements[k][1].split()[-1:] == ["ser16to8"]]
    if len(serializers) != 1:
        raise BenchError(f"tx_lane holds {len(serializers)} ser16to8 instances, 1 expected")
    nets = statements[serializers[0]][1].split()[1:-1]
    outputs = ["ck312"] + [f"d8_{k}" for k in range(8)]
    missing = [net for net in outputs + ["wclk"] if net not in nets]
    if missing:
        raise BenchError(f"the 16:8 in tx_lane does not reach {', '.join(missing)}")

    body = [line for k, (group, _) in enumerate(statements)
            if heads[0] < k < ends[0] and k != serializers[0] for line in group]
    named = {token for line in body for token in line.lstrip("+").split()}
    ports = [port for port in statements[heads[0]][1].split()[2:]
             if not port.startswith("word_") and (port in named or not port.startswith("vdd"))]
    ports += outputs
    header = [".subckt tx_lane_wake " + " ".join(ports[:12])]
    header += ["+ " + " ".join(ports[start:start + 12]) for start in range(12, len(ports), 12)]
    text = "\n".join(header + body + [".ends tx_lane_wake"]) + "\n"
    return text, ports


def compile_logic(workdir, word, idle_at, wake_at, clock_delay):
    """Icarus image of the wrapper and tx_digital in workdir, sending word, idle and wake at, on
    ck312 delayed by clock_delay."""
    image = Path(workdir) / f"{COSIM_TOP}.vvp"
    sources = sorted(str(path) for path in RTL.glob("*.sv")) + [str(WRAPPER)]
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", COSIM_TOP,
                               f"-P{COSIM_TOP}.WORD={word}",
                               f"-P{COSIM_TOP}.IDLE_AT={idle_at * 1e9:.6f}",
                               f"-P{COSIM_TOP}.WAKE_AT={wake_at * 1e9:.6f}",
                               f"-P{COSIM_TOP}.CLOCK_DELAY={clock_delay * 1e9:.6f}",
                               "-o", str(image), *sources],
                              capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise BenchError("iverilog is not installed") from error
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def schedule(timing):
    """Times of the logic's idle and wake writes and the run's end, in seconds.

    The wake write is due half a cycle before the ck312 rise that is meant to take it.
    """
    first_ckmon_rise = timing.first_rise + (timing.reset_cycles + 1) * timing.clock_period
    idle_at = first_ckmon_rise + REQUEST_DELAY
    command = timing.first_ck312_rise + IDLE_RISES * 2 * timing.clock_period
    wake_at = command - timing.clock_period
    stop = command + WINDOW + (PATTERN_BITS + 2) * stimulus.UI
    return idle_at, wake_at, stop


def output_group(name):
    """The routed delay that an output to the lane takes: its own, or d8's for d8 and wclk."""
    return name if name in ("ck_en", "park") else "d8"


def output_lag(delay, sample):
    """Digital delay in ps after d_cosim that brings an output to its routed delay."""
    lag = delay - sample - COSIM_DELAY
    if lag <= 0:
        raise BenchError(f"a routed delay of {delay * 1e12:.1f} ps is under the logic's clock "
                         f"and co-simulation delays")
    return lag * 1e12


def wake_deck(args, timing, ports, includes, codes, image, datafile):
    """Text of the wake deck."""
    idle_at, wake_at, stop = schedule(timing)
    lines = ["* inseries wake: idle to data at the pads, tx_digital co-simulated", ""]
    lines += [f".include {path}" for path in includes]
    lines += ["", "vlane vdd 0 {vdd}", ""]

    lines += ["* quarter-rate clock phases, 625 MHz"]
    for phase, name in enumerate(stimulus.PHASES):
        lines += stimulus.source(name, name, stimulus.pwl_points(
            stimulus.clock_changes(phase, timing, stop), False))
    lines += ["", "* reset"]
    lines += stimulus.source("rstb", "rstb", stimulus.pwl_points([(timing.reset_release, True)],
                                                                False))

    lines += ["", "* trimmed codes held"]
    for k in range(CODE_BITS):
        lines += lane.static_source(f"pub_{k}", not (codes[0] >> k) & 1)
    for k in range(CODE_BITS):
        lines += lane.static_source(f"pd_{k}", (codes[1] >> k) & 1)

    sample = SAMPLE_DELAY[args.corner]
    lines += ["", "* tx_digital on Icarus, on the lane's ck312 once in idle",
              ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p "
              "fall_delay=1p)",
              ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p "
              "t_fall=50p)",
              f'.model wake_logic d_cosim simulation="ivlng" sim_args=["{image}"] '
              f'delay={COSIM_DELAY * 1e12:g}p',
              "alogic_in [ck312 mon] [d_ck312 d_mon] logic_in",
              "alogic [d_ck312 d_mon] ["
              + " ".join(f"d_{name}" for name in LOGIC_OUTPUTS) + "] wake_logic"]
    lines += ["* each output to the lane reaches its routed delay"]
    for name in TO_LANE:
        rise, fall = OUTPUT_DELAY[args.corner][output_group(name)]
        lines += [f".model late_{name} d_buffer(rise_delay={output_lag(rise, sample):.1f}p "
                  f"fall_delay={output_lag(fall, sample):.1f}p)",
                  f"alate_{name} d_{name} d_{name}_late late_{name}"]
    sent = [f"d_{name}_late" for name in TO_LANE] + [f"d_{name}" for name in OBSERVED]
    lines += ["alogic_out [" + " ".join(sent) + "] ["
              + " ".join(f"{name}_logic" for name in LOGIC_OUTPUTS) + "] logic_out"]
    lines += [f"r{name} {name}_logic {name} {stimulus.SOURCE_OHMS}" for name in TO_LANE]

    # every supply group of the lane from the one supply
    rails = {"vss": "0", **{f"vdd_{group}": "vdd" for group in lane.SUPPLY_GROUPS}}
    unfed = [port for port in ports if port.startswith("vdd") and port not in rails]
    if unfed:
        raise BenchError(f"no supply for the lane's {', '.join(unfed)}")
    nodes = [rails.get(port, port) for port in ports]
    lines += ["", "* lane, its 16:8 in the logic", "xlane " + " ".join(nodes[:12])]
    lines += ["+ " + " ".join(nodes[start:start + 12]) for start in range(12, len(nodes), 12)]
    lines[-1] += " tx_lane_wake"
    lines += ["cwclk wclk 0 10f",
              "* the 16:8's clock pins, 17 flops at 2.9 fF in the kit's Liberty, and its 17 fF wire",
              "cw_ser_ck312 ck312 0 66f"]

    lines += ["", "* 100 ohm load at the pads",
              "rterm_p pad_p pad_cm 50",
              "rterm_n pad_n pad_cm 50",
              "cterm pad_cm 0 1p"]

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", "option klu",
              # Three times the default charge tolerance takes a quarter fewer iterations. At
              # ss the four figures stay within 0.6 ps of a run at a 20 ps step, and 1e-13
              # moved the monitor's by 1.5 ps.
              "option chgtol=3e-14",
              f"save {' '.join(VECTORS)}",
              f"tran 1p {stop * 1e9:.4f}n 0 {args.tmax * 1e12:.3f}p",
              f"wrdata {datafile} {' '.join(VECTORS)}",
              "rusage all", "quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def parse_args(argv):
    parser = lane.bench_parser(__doc__)
    parser.add_argument("--tmax", type=float, default=STEP, help="largest time step, seconds")
    args = lane.bench_args(parser, argv)
    if args.corner not in OUTPUT_DELAY:
        parser.error(f"corner {args.corner} has no logic delay; {', '.join(OUTPUT_DELAY)} have")
    if not 0 < args.tmax < COSIM_DELAY:
        parser.error("the largest step must be positive and under the co-simulation delay")
    return args


def run(args):
    workdir = lane.bench_files(args)

    code_pu, code_pd, code_source, _ = lane.model_codes(args, workdir)
    driver = workdir / "tx_driver.sp"
    write_driver(str(driver), FFE_SETTING)
    cell_files, _ = lane.cell_includes(args.cells, None, workdir)
    lane_text, ports = wake_lane((ROOT / "circuits" / "tx_lane.sp").read_text())
    lane_file = workdir / "tx_lane_wake.sp"
    lane_file.write_text(lane_text)
    includes = [args.header] + cell_files + [lane_file, driver]
    timing = stimulus.LaneTiming()
    idle_at, wake_at, stop = schedule(timing)
    bits, word = pattern()
    image = compile_logic(workdir, word, idle_at, wake_at, SAMPLE_DELAY[args.corner])

    # ngspice lowercases sim_args, so the image is named relative to the run folder.
    datafile = "wake.data"
    deck = workdir / "wake.sp"
    deck.write_text(wake_deck(args, timing, ports, includes, (code_pu, code_pd), image.name,
                              datafile))
    start = time.monotonic()
    cpu = lane.run_ngspice(deck, workdir)
    wall = time.monotonic() - start

    # a logic that loads without its ports only warns
    log = (workdir / "ngspice.log").read_text(errors="replace")
    if "mismatched XSPICE/co-simulator" in log:
        raise BenchError(f"the logic's ports do not match the deck's, see {workdir / 'ngspice.log'}")

    data = measure.read_wrdata(workdir / datafile, NAMES)
    events, settled, figures = measure_wake(data, args.vdd, wake_at)

    # the logic in idle on ck312 at the command, and in mission at the end
    state, running, timeout, handed = logic_state(data, events["command"] - 0.1e-9, args.vdd)
    if (state, running, timeout, handed) != (IDLE, 0, 0, 1):
        raise BenchError(f"before the command the logic shows state {state}, running {running}, "
                         f"time-out {timeout}, on ck312 {handed}; idle, 0, 0, 1 expected")
    state, running, timeout, _ = logic_state(data, data["time"][-1], args.vdd)
    if (state, running, timeout) != (MISSION, 1, 0):
        raise BenchError(f"at the end the logic shows state {state}, running {running}, "
                         f"time-out {timeout}; mission, 1, 0 expected")

    # every ck312 rise after the switch reached the logic
    half = args.vdd / 2
    delay = SAMPLE_DELAY[args.corner] + COSIM_DELAY
    last = data["time"][-1] - 0.5e-9
    switch = first_after(measure.rising_edges(data["time"], data["handed"], half), 0.0,
                         "switch to ck312") - delay
    ticks = np.concatenate([measure.rising_edges(data["time"], data["ticks"], half),
                            measure.falling_edges(data["time"], data["ticks"], half)])
    ck312 = measure.rising_edges(data["time"], data["ck312"], half)
    taken = int(np.sum(ticks < last))
    sent = int(np.sum((ck312 > switch) & (ck312 < last - delay)))
    if taken != sent:
        raise BenchError(f"the logic took {taken} ck312 rises after the switch, the lane made {sent}")

    ckq = measure.rising_edges(data["time"], data["ckq_0"], half)
    mon_edges = np.sort(np.concatenate([measure.rising_edges(data["time"], data["mon"], half),
                                        measure.falling_edges(data["time"], data["mon"], half)]))
    mon_edge = first_after(mon_edges, events["clock"], "mon edge after the restart")
    restart_rises = int(np.sum((ckq >= events["clock"]) & (ckq < mon_edge)))

    # ck_en against the ck0 falls, where ckbuf's resync latch closes, and mon against the
    # synchroniser's sampling points
    enable = first_after(measure.rising_edges(data["time"], data["ck_en"], half),
                         events["command"], "ck_en rise after the wake command")
    enable_margins = sampling_margins(measure.falling_edges(data["time"], data["ck0"], half),
                                      enable, "ck0 fall")
    mon_margins = sampling_margins(ck312 + SAMPLE_DELAY[args.corner], mon_edge,
                                   "synchroniser sampling point")

    print(f"note: codes {code_pu} and {code_pd} from {code_source}; pattern "
          f"{''.join(map(str, bits))} repeated, h = {FFE_SETTING}")
    print(f"note: command {events['command'] * 1e9:.3f} ns, ck_en at the lane "
          f"{enable * 1e9:.3f} ns ({enable_margins[0] * 1e9:.3f} ns after a ck0 fall and "
          f"{enable_margins[1] * 1e9:.3f} ns before the next), first ckq_0 "
          f"{events['clock'] * 1e9:.3f} ns, mon edge {mon_edge * 1e9:.3f} ns after "
          f"{restart_rises} ckq rises ({mon_margins[0] * 1e9:.3f} ns after the synchroniser's "
          f"sampling point and {mon_margins[1] * 1e9:.3f} ns before the one that takes it), "
          f"monitor running {events['running'] * 1e9:.3f} ns, park released "
          f"{events['park'] * 1e9:.3f} ns, settled {settled * 1e9:.3f} ns "
          f"({(settled - events['park']) * 1e9:.3f} ns after park)")
    print(f"note: {stop * 1e9:.1f} ns simulated in {cpu:.1f} s CPU ({wall:.1f} s wall), largest "
          f"step {args.tmax * 1e12:g} ps")
    for name in FIGURES:
        print(f"{name} = {figures[name] * 1e9:.3f}")
    print(f"code_pu = {code_pu}")
    print(f"code_pd = {code_pd}")


def main(argv=None):
    args = parse_args(argv)
    try:
        run(args)
    except (BenchError, lane.BenchError, measure.MeasureError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
