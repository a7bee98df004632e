#!/usr/bin/env python3
"""Flow bench: tx_digital through the kit's stock OpenROAD flow, timed at the slow and fast libraries."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
if str(FLOW) not in sys.path:
    sys.path.insert(0, str(FLOW))

import flow_reports as reports  # noqa: E402

CONFIG = FLOW / "config.mk"
TIMING_SCRIPT = FLOW / "time_routed.tcl"
SDC = FLOW / "tx_digital.sdc"
CLOCK = "ck312"
SECTIONS = ("checks", "clocks", "setup", "hold", "constraints", "antennas", "end")

# The extraction rules have one, nominal corner, so the wires' R and C are moved 11 % with
# each library. The 11 % is this bench's own margin.
RC_SCALE = {"slow": 1.11, "fast": 0.89}

FLOW_TIMEOUT = 1800
TIMING_TIMEOUT = 600


class FlowError(Exception):
    """A flow step that failed or left no result."""


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    return Path(home)


def make_command(work):
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=2"]


def flow_environment():
    environment = dict(os.environ)
    # Yosys's abc hangs where TMPDIR is long.
    environment["TMPDIR"] = "/tmp"
    return environment


def flow_variables(work, names):
    """Values of the flow's own variables, so that paths and libraries are written once."""
    result = subprocess.run(make_command(work) + [f"print-{name}" for name in names],
                            capture_output=True, text=True, env=flow_environment(), timeout=120)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def run_flow(work, log):
    with open(log, "w") as output:
        result = subprocess.run(make_command(work) + ["route"], stdout=output,
                                stderr=subprocess.STDOUT, env=flow_environment(),
                                timeout=FLOW_TIMEOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")


def time_routed(out, odb, library, corner, rules):
    environment = flow_environment()
    environment.update({
        "FLOW_ODB": str(odb),
        "FLOW_LIBERTY": library,
        "FLOW_SDC": str(SDC),
        "FLOW_RCX_RULES": rules,
        "FLOW_RC_SCALE": str(RC_SCALE[corner]),
        "FLOW_SPEF": str(out / f"routed_{corner}.spef"),
        "FLOW_SDC_OUT": str(out / f"constraints_{corner}.sdc"),
    })
    log = out / f"timing_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(TIMING_SCRIPT)], stdout=output, stderr=subprocess.STDOUT,
                                env=environment, cwd=out, timeout=TIMING_TIMEOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} library stopped with exit code "
                        f"{result.returncode}, see {log}")
    text = log.read_text()
    parts = reports.sections(text, SECTIONS)
    reports.constraint_checks(parts["checks"])
    constraints = (out / f"constraints_{corner}.sdc").read_text()
    return {
        "setup": reports.worst_slack(parts["setup"]),
        "hold": reports.worst_slack(parts["hold"]),
        "period": reports.clock_period(parts["clocks"], CLOCK),
        "derate": reports.derate_pct(constraints),
        "antennas": reports.antenna_violations(parts["antennas"]),
    }


def check_sdc(text):
    """The derate is the bench's own; one in the SDC could override it unseen in write_sdc."""
    for line in text.splitlines():
        if line.strip().startswith("set_timing_derate"):
            raise FlowError(f"{SDC.name} sets a derate of its own: {line.strip()}")


def figures(out):
    check_sdc(SDC.read_text())
    # Every run starts from the RTL, so no step is taken from an earlier run.
    work = out / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.time()
    run_flow(work, out / "flow.log")
    flow_seconds = time.time() - start

    paths = flow_variables(work, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES",
                                  "FAST_LIB_FILES", "RCX_RULES"])
    odb = Path(paths["RESULTS_DIR"]) / "5_route.odb"
    route_log = Path(paths["LOG_DIR"]) / "5_2_route.log"
    drc_report = Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt"
    for path in (odb, route_log, drc_report):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    drc = reports.drc_violations(route_log.read_text(), drc_report.read_text())

    corners = {}
    for corner in ("slow", "fast"):
        libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one {corner} Liberty, found {len(libraries)}")
        corners[corner] = time_routed(out, odb, libraries[0], corner, paths["RCX_RULES"])

    periods = {corner: values["period"] for corner, values in corners.items()}
    derates = {corner: values["derate"] for corner, values in corners.items()}
    antennas = {corner: values["antennas"] for corner, values in corners.items()}
    for name, values in (("period", periods), ("derate", derates), ("antenna count", antennas)):
        if len(set(values.values())) != 1:
            raise FlowError(f"the two sessions disagree on the {name}: {values}")

    print(f"note: flow {flow_seconds:.0f} s wall to the routed design, "
          f"{time.time() - start:.0f} s wall and {child_cpu():.0f} s CPU in all")
    return {
        "setup_slack_slow_ns": corners["slow"]["setup"],
        "hold_slack_slow_ns": corners["slow"]["hold"],
        "setup_slack_fast_ns": corners["fast"]["setup"],
        "hold_slack_fast_ns": corners["fast"]["hold"],
        "drc_violations": drc,
        "antenna_violations": antennas["slow"],
        "clock_period_ns": periods["slow"],
        "derate_pct": derates["slow"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flow"),
                        help="run folder (default: SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    try:
        values = figures(out)
    except (FlowError, reports.ReportError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
