#!/usr/bin/env python3
"""Logic bench: tx_digital in Icarus with its loops closed around the real-number model, at tt."""

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import cal  # noqa: E402
import calibrate  # noqa: E402
import link  # noqa: E402

TESTBENCH = ROOT / "benches" / "logic_tb.sv"
MODEL_SOURCES = [ROOT / "model" / "cal_model.sv", ROOT / "model" / "link_model.sv"]
TOP = "logic_tb"

CASES = (
    "power_up", "state_counts", "cal_nominal", "round_sweep", "reach_inside", "reach_outside",
    "verify_reversed", "flag_pu_high", "flag_pu_low", "flag_pd_high", "flag_pd_low",
    "hold_mission", "hold_prbs", "hold_idle",
    "timeout_valid_pu", "timeout_valid_pd", "timeout_idle_entry", "timeout_wake", "timeout_wclk",
    "timeout_prbs", "long_idle",
    "prbs_length_shorter", "prbs_length_longer", "start_during_cal", "idle_park_lead",
    "restart_after_wake",
    "reset_states", "idle_during_cal", "wake", "ffe", "registers",
    "ffe_pairs", "ffe_invalid", "ffe_mission",
    "prbs7_inject", "prbs15_inject", "prbs7_clean", "prbs15_clean", "prbs_saturate",
)
FLAG_CASES = ("flag_pu_high", "flag_pu_low", "flag_pd_high", "flag_pd_low")
RESET_CASE = "power_up"
LONG_CASE = "long_idle"
FIGURES = ("logic_failures", "cal_fail_flagged", "reset_x_outputs")

# The testbench stops a hung case by its own cycle count; these only stop a stuck simulator.
CASE_TIMEOUT = 300
LONG_TIMEOUT = 1800
COMPILE_TIMEOUT = 120

START = re.compile(r"^logic_start (\w+)$")
FAIL = re.compile(r"^logic_fail (\w+) (\S.*)$")
VALUE = re.compile(r"^logic_value (\w+) (\w+) (\S+)$")
NOTE = re.compile(r"^logic_note (\w+) (\S.*)$")
SUMMARY = re.compile(r"^logic_case (\w+) checks (\d+) failed (\d+)$")
BENCH_LINE = re.compile(r"^logic_\w+(\s|$)")
# assertions of the model and of the simulator, each a failed check of its case
ASSERTION = re.compile(r"^(ERROR|FATAL): |^link_model violation")


class LogicError(Exception):
    """A case that could not run, or output that could not be read."""


@dataclass
class CaseResult:
    name: str
    checks: int
    failed: int
    reasons: list = field(default_factory=list)
    values: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def parse_case(name, text):
    """One case's simulator output as a CaseResult; raises unless it ran to its end."""
    started = summary = None
    reasons, assertions, values, notes = [], [], {}, []
    for line in text.splitlines():
        line = line.rstrip()
        if ASSERTION.match(line):
            assertions.append(f"model or simulator assertion: {line}")
            continue
        if not BENCH_LINE.match(line):
            continue
        for pattern in (START, FAIL, VALUE, NOTE, SUMMARY):
            match = pattern.match(line)
            if match:
                break
        else:
            raise LogicError(f"{name}: unreadable line {line!r}")
        if match.group(1) != name:
            raise LogicError(f"{name}: line of another case: {line!r}")
        if pattern is START:
            if started is not None:
                raise LogicError(f"{name}: started twice")
            started = line
        elif pattern is FAIL:
            reasons.append(match.group(2))
        elif pattern is NOTE:
            notes.append(match.group(2))
        elif pattern is VALUE:
            key = match.group(2)
            try:
                number = float(match.group(3))
            except ValueError as error:
                raise LogicError(f"{name}: unreadable value {line!r}") from error
            if not math.isfinite(number) or key in values:
                raise LogicError(f"{name}: value {key} is not finite or printed twice")
            values[key] = number
        else:
            if summary is not None:
                raise LogicError(f"{name}: two summary lines")
            summary = match
    if started is None:
        raise LogicError(f"{name}: the case never started")
    if summary is None:
        raise LogicError(f"{name}: the case did not run to its end")
    checks, failed = int(summary.group(2)), int(summary.group(3))
    if failed != len(reasons) or checks < failed or checks == 0:
        raise LogicError(f"{name}: summary of {checks} checks, {failed} failed, against "
                         f"{len(reasons)} failure lines")
    return CaseResult(name, checks + len(assertions), failed + len(assertions),
                      reasons + assertions, values, notes)


def whole(value, what):
    if value != int(value) or value < 0:
        raise LogicError(f"{what} = {value:g} is not a count")
    return int(value)


def figures(results, cases=CASES):
    """The bench's figures from every case's result."""
    missing = [name for name in cases if name not in results]
    if missing:
        raise LogicError(f"no result for {', '.join(missing)}")
    flagged = 0
    for name in FLAG_CASES:
        if name in cases:
            if "flagged" not in results[name].values:
                raise LogicError(f"{name} printed no flagged value")
            flagged += whole(results[name].values["flagged"], f"{name} flagged")
    if RESET_CASE not in cases or "x_outputs" not in results[RESET_CASE].values:
        raise LogicError("the reset test printed no x_outputs value")
    return {
        "logic_failures": sum(results[name].failed for name in cases),
        "cal_fail_flagged": flagged,
        "reset_x_outputs": whole(results[RESET_CASE].values["x_outputs"], "x_outputs"),
    }


def case_line(result):
    if result.failed == 0:
        return f"case {result.name} pass"
    more = f" (and {len(result.reasons) - 1} more)" if len(result.reasons) > 1 else ""
    return f"case {result.name} FAIL: {result.reasons[0]}{more}"


# runs

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tool(command, workdir, name, timeout):
    """Runs a command in workdir and keeps its log; returns the output, raises on failure."""
    try:
        done = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{name} ran past {timeout} s") from error
    text = done.stdout + done.stderr
    (Path(workdir) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        lines = [line for line in text.splitlines() if line.strip()]
        telling = [line for line in lines if ASSERTION.match(line)] or lines[-1:]
        raise LogicError(f"{name} exited with {done.returncode}: {telling[0] if telling else ''}")
    return text


def sources():
    rtl = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))
    every = [TESTBENCH, *rtl, *MODEL_SOURCES]
    missing = [str(path) for path in [TESTBENCH, ROOT / "rtl" / "tx_digital.sv", *MODEL_SOURCES]
               if not path.exists()]
    if missing:
        raise LogicError(f"missing sources: {', '.join(missing)}")
    return every


def model_parameters(header, netlist, workdir, corner_params, corner):
    """The calibration include and the link parameters at this corner, in workdir."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        cal_run = pool.submit(cal.measure, header, netlist, workdir / "cal", corner_params)
        link_run = pool.submit(link.extract, header, netlist, workdir / "link", corner,
                               float(corner_params["vdd"]))
        params, tables = cal_run.result()
        link_tables = link_run.result()
    (workdir / "cal_params.svh").write_text(cal.include_text(params, tables, corner or "tt"))
    codes = [min(cal.expected_codes(params, tables, side)) for side in cal.SIDES]
    link_params = workdir / "link_params.txt"
    link.write_parameters(link_params, link_tables, *codes)
    return link_params


def run_case(image, workdir, name, link_params):
    timeout = LONG_TIMEOUT if name == LONG_CASE else CASE_TIMEOUT
    text = run_tool(["vvp", "-n", str(image), f"+case={name}", f"+link_params={link_params}"],
                    workdir, f"case_{name}", timeout)
    return parse_case(name, text)


def run(header, netlist, workdir, corner_params, corner="tt"):
    """Parameters, compile and every case; returns results, cases that could not run, notes."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    start = child_cpu()
    link_params = model_parameters(Path(header).resolve(), Path(netlist).resolve(), workdir,
                                   corner_params, corner)
    extraction_cpu = child_cpu() - start

    # The long idle has an image of its own, without the link model.
    images = {}
    for name, defines in (("logic", []), ("logic_long_idle", ["-DLONG_IDLE"])):
        images[name] = workdir / f"{name}.vvp"
        run_tool(["iverilog", "-g2012", *defines, "-s", TOP, "-I", str(workdir),
                  "-o", str(images[name]), *[str(path) for path in sources()]],
                 workdir, f"compile_{name}", COMPILE_TIMEOUT)

    # The long idle runs beside the other cases, two simulators at a time.
    results, broken = {}, {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        long_run = pool.submit(run_case, images["logic_long_idle"], workdir, LONG_CASE,
                               link_params)
        for name in CASES:
            if name == LONG_CASE:
                continue
            try:
                results[name] = run_case(images["logic"], workdir, name, link_params)
            except LogicError as error:
                broken[name] = str(error)
        try:
            results[LONG_CASE] = long_run.result()
        except LogicError as error:
            broken[LONG_CASE] = str(error)
    notes = [f"CPU: block decks and link extraction {extraction_cpu:.1f} s, logic simulation "
             f"{child_cpu() - start - extraction_cpu:.1f} s"]
    return results, broken, notes


def main(argv=None):
    args = calibrate.bench_arguments(__doc__, argv)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        results, broken, notes = run(args.header, args.netlist, args.workdir,
                                     calibrate.corner_from_environment(), corner)
    except (LogicError, calibrate.SimulationError, link.LinkError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1

    for name in CASES:
        if name in broken:
            print(f"case {name} FAIL: could not run: {broken[name]}")
        else:
            print(case_line(results[name]))
    for note in notes:
        print(f"note: {note}")
    if broken:
        print(f"logic failed: {len(broken)} cases could not run", file=sys.stderr)
        return 1
    try:
        values = figures(results)
    except LogicError as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
