#!/usr/bin/env python3
"""Model bench: block parameters at this corner, then tx_digital on the real-number model."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import cal  # noqa: E402
import calibrate  # noqa: E402
import link  # noqa: E402

MODEL = ROOT / "model"
MODEL_SOURCES = [MODEL / "cal_model.sv", MODEL / "link_model.sv", MODEL / "model_top.sv",
                 MODEL / "model_tb.sv"]
TOP = "model_tb"
PATTERNS = ("prbs7", "prbs15")
MIN_BITS = 10000
SIM_TIMEOUT = 1800

RESULT = re.compile(r"^model_tb\s+(\w+)\s+(\S+)\s*$")
TB_NAMES = ["cal_time_us", "cal_limit_us", "calibrated", "reset_to_cal_us", "cal_done",
            "cal_fail_pu", "cal_fail_pd", "cal_timeout", "code_pu", "code_pd",
            "start_mission_failures", "cal_model_violations", "link_model_violations",
            "after_mission_failures", "failures"]
TB_NAMES += [f"{pattern}_{name}" for pattern in PATTERNS
             for name in ("start_ns", "stop_ns", "bits", "errors", "locked")]

# figures of failed checks, each gated by its own row
GATED = ("start_mission_failures", "after_mission_failures")

# the eye and the rate are of a model with neither noise nor jitter
EYE_NOTE = ("the model's eye has no noise and no jitter (pulse response of driver, pads and "
            "channel, linear superposition), so its error count is an estimate over the bits "
            "simulated, not a rate")


class ModelError(Exception):
    """A step of the model bench that failed, with the figures and notes gathered before it."""

    def __init__(self, message, figures=None, notes=None):
        super().__init__(message)
        self.figures = figures or {}
        self.notes = notes or []


class ModelChecksFailed(ModelError):
    """The run ended, and a gated figure counts failed checks. The model bench prints its
    figures for the rows to judge, and a bench that wants the model's codes stops."""


def rtl_sources():
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv")
                     if not path.name.endswith("_cosim.sv"))
    if not any(path.name == "tx_digital.sv" for path in sources):
        raise ModelError("rtl/tx_digital.sv is missing")
    return sources


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tool(command, workdir, name, timeout=SIM_TIMEOUT):
    """Runs a command in workdir; returns its output and CPU seconds, raises on failure."""
    before = child_cpu()
    try:
        done = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError as error:
        raise ModelError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name} ran past {timeout} s") from error
    text = done.stdout + done.stderr
    (Path(workdir) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise ModelError(f"{name} exited with {done.returncode}, see {Path(workdir) / name}.log")
    return text, child_cpu() - before


def compile_model(workdir):
    """Compiles tx_digital and the model with the parameter includes of workdir."""
    workdir = Path(workdir)
    missing = [str(path) for path in MODEL_SOURCES if not path.exists()]
    if missing:
        raise ModelError(f"missing model sources: {', '.join(missing)}")
    image = workdir / "model.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-I", str(workdir), "-o", str(image)]
    command += [str(path) for path in rtl_sources() + MODEL_SOURCES]
    run_tool(command, workdir, "model_compile")
    return image


def expected_plusargs(params, tables):
    """The codes the search may end at, from the replica tables, as the bench's plusargs."""
    plusargs = []
    for side in cal.SIDES:
        codes = cal.expected_codes(params, tables, side)
        plusargs += [f"+code_{side}_min={min(codes)}", f"+code_{side}_max={max(codes)}"]
    return plusargs


def parse_tb(text):
    """The bench's model_tb lines as a dict; the bench must have run to its end."""
    values = {}
    failures = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("model_tb_failure"):
            failures.append(line[len("model_tb_failure"):].strip())
            continue
        if not line.startswith("model_tb "):
            continue
        match = RESULT.match(line)
        if not match:
            raise ModelError(f"unreadable bench line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ModelError(f"unreadable bench line: {line!r}") from error
        if match.group(1) in values:
            raise ModelError(f"{match.group(1)} printed twice")
        values[match.group(1)] = value
    if "model_tb_done" not in text.split():
        raise ModelError("the model bench did not run to its end")
    missing = [name for name in TB_NAMES if name not in values]
    if missing:
        raise ModelError(f"the model bench printed no {', '.join(missing)}")
    for name in ("code_pu", "code_pd"):
        if values[name] != int(values[name]) or not 0 <= values[name] < cal.CODES:
            raise ModelError(f"{name} = {values[name]:g} is no code")
        values[name] = int(values[name])
    return values, failures


def whole(value, what):
    """A count printed by the bench as a number, or ModelError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value \
            or value < 0 or value != int(value):
        raise ModelError(f"{what} = {value!r} is not a count")
    return int(value)


def after_mission(values, eyes):
    """Failed checks after mission and why: the bench's own, then each PRBS checker's count
    against the bit errors of its eye. eyes maps a pattern to the figures of link.eye."""
    failures = whole(values.get("after_mission_failures"), "after_mission_failures")
    reasons = [f"{failures} failed checks of the bench after mission"] if failures else []
    for pattern, eye in eyes.items():
        checker = whole(values.get(f"{pattern}_errors"), f"{pattern} checker errors")
        errors = whole(eye.get("bit_errors"), f"{pattern} eye bit errors")
        if checker != errors:
            failures += 1
            reasons.append(f"the {pattern} checker counted {checker} errors and the eye "
                           f"{errors}")
    return failures, reasons


def gate_failures(figures):
    """Each gated figure that is missing, unreadable or not zero, as a line."""
    problems = []
    for name in GATED:
        if name not in figures:
            problems.append(f"no {name}")
            continue
        try:
            count = whole(figures[name], name)
        except ModelError as error:
            problems.append(str(error))
            continue
        if count:
            problems.append(f"{name} = {count}")
    return problems


def reset_to_cal(values):
    """reset_to_cal_us and a note: the time for calibrated codes, else the run's length."""
    if values["calibrated"] == 1 and values["reset_to_cal_us"] < values["cal_limit_us"]:
        return values["reset_to_cal_us"], None
    flags = [name for name in ("cal_fail_pu", "cal_fail_pd", "cal_timeout") if values[name]]
    why = ", ".join(flags) if flags else f"no calibrated codes within {values['cal_limit_us']:g} us"
    return values["cal_limit_us"], (f"calibration did not end with both codes unflagged "
                                    f"({why}), so reset_to_cal_us is the run's length")


def simulate(image, workdir, plusargs):
    text, cpu = run_tool(["vvp", "-n", str(image), *plusargs], workdir, "model_run")
    values, failures = parse_tb(text)
    return values, failures, cpu


def run(header, netlist, workdir, corner_params, corner="", patterns=PATTERNS):
    """Block parameters, link extraction, the model run and its eyes; returns figures and notes.

    The lane bench calls this in a folder of its own for the codes and the PRBS7 eye. A failed
    check raises ModelChecksFailed with the figures, so no caller takes codes from such a run."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    start = child_cpu()
    notes = []

    params, tables = cal.measure(header, netlist, workdir / "cal", corner_params)
    (workdir / "cal_params.svh").write_text(cal.include_text(params, tables, corner or "this corner"))
    cal_cpu = child_cpu() - start

    link_tables = link.extract(header, netlist, workdir / "link", corner,
                               float(corner_params["vdd"]))
    link_cpu = child_cpu() - start - cal_cpu

    image = compile_model(workdir)
    expected = expected_plusargs(params, tables)
    samples = workdir / "link_samples.txt"

    # The pulse response belongs to a code pair, so the run repeats once if the search ends
    # away from the codes that the tables predict.
    link_params = workdir / "link_params.txt"
    pulse_codes = tuple(min(cal.expected_codes(params, tables, side)) for side in cal.SIDES)
    for attempt in range(2):
        link.write_parameters(link_params, link_tables, *pulse_codes)
        plusargs = expected + [f"+link_params={link_params}", f"+link_samples={samples}"]
        values, failures, sim_cpu = simulate(image, workdir, plusargs)
        found = (values["code_pu"], values["code_pd"])
        if found == pulse_codes:
            break
        if attempt == 1:
            notes.append(f"the pulse response is for codes {pulse_codes}, the search ended at "
                         f"{found}")
        pulse_codes = found

    figures = {}
    figures["reset_to_cal_us"], note = reset_to_cal(values)
    if note:
        notes.append(note)
    figures["code_pu"] = values["code_pu"]
    figures["code_pd"] = values["code_pd"]
    zpu, zpd = link.driver_impedance(link_tables, values["code_pu"], values["code_pd"])
    figures["zpu_model_ohm"] = zpu
    figures["zpd_model_ohm"] = zpd
    figures["start_mission_failures"] = whole(values["start_mission_failures"],
                                              "start_mission_failures")
    if failures:
        notes.append("failed checks: " + "; ".join(failures))
    if values["cal_model_violations"] or values["link_model_violations"]:
        notes.append(f"model assertions over the whole run: {values['cal_model_violations']:g} "
                     f"in cal_model, {values['link_model_violations']:g} in link_model")

    eyes = {}
    for pattern in patterns:
        try:
            eye = link.eye(samples, pattern, sim_cpu, MIN_BITS)
        except link.LinkError as error:
            raise ModelError(f"{pattern} eye: {error}", figures, notes) from error
        eyes[pattern] = eye
        figures[f"{pattern}_eye_height_mv"] = eye["eye_height"] * 1e3
        figures[f"{pattern}_eye_width_ui"] = eye["eye_width_ui"]
        figures[f"{pattern}_bit_errors"] = eye["bit_errors"]
        figures[f"{pattern}_bits_compared"] = eye["bits_compared"]
        figures[f"{pattern}_checker_errors"] = whole(values[f"{pattern}_errors"],
                                                     f"{pattern} checker errors")
        figures["bits_per_cpu_s"] = eye["bits_per_cpu_s"]
    figures["after_mission_failures"], reasons = after_mission(values, eyes)
    if reasons:
        notes.append("after mission: " + "; ".join(reasons))
    notes.append(EYE_NOTE)
    notes.append(f"CPU: block decks {cal_cpu:.1f} s, link extraction {link_cpu:.1f} s, "
                 f"model run {sim_cpu:.1f} s, all {child_cpu() - start:.1f} s")
    problems = gate_failures(figures)
    if problems:
        raise ModelChecksFailed(f"failed checks: {', '.join(problems)}", figures, notes)
    return figures, notes


def format_figure(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}"


def main(argv=None):
    args = calibrate.bench_arguments(__doc__, argv)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    status = 0
    try:
        figures, notes = run(args.header, args.netlist, args.workdir,
                             calibrate.corner_from_environment(), corner)
    except ModelChecksFailed as error:
        # the rows of the gated figures fail on what is printed
        figures, notes = error.figures, error.notes
        print(f"model: {error}", file=sys.stderr)
    except ModelError as error:
        # what was measured before the failure is still printed, and the bench fails
        figures, notes = error.figures, error.notes
        print(f"model failed: {error}", file=sys.stderr)
        status = 1
    except (calibrate.SimulationError, link.LinkError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(format_figure(name, value))
    return status


if __name__ == "__main__":
    sys.exit(main())
