"""Shared pieces of the calibration benches: constants, bench sources, ngspice runs, arguments."""

import argparse
import os
import re
import subprocess
from pathlib import Path

BITS = 5
TOP_CODE = 2**BITS - 1
MID_CODE = 2**(BITS - 1)
SIDES = ("pu", "pd")

# ck312 grid (3.2 ns)
COUNT = 3.2e-9
EDGE = 50e-12
SOURCE_OHMS = 100

# a comparator output between these fractions of vdd is no decision
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8


class SimulationError(RuntimeError):
    """ngspice failed, or its output could not be read."""


def driven(name, node, value):
    """A bench source named after its net, behind the source impedance."""
    return [f"v{name} {name}_source 0 {value}", f"r{name} {name}_source {node} {SOURCE_OHMS}"]


def supply_lines(vref_source="{vref}"):
    """vdd, vss, the 0.6 V reference behind its source impedance and the iref source."""
    return ["* supplies and references", "vsupply vdd 0 {vdd}", "vground vss 0 0",
            *driven("vref", "vref", vref_source), "iiref vdd iref {iref}"]


FAILURES = ("error", "failed", "aborted", "timestep too small", "iteration limit", "no convergence",
            "mismatched xspice/co-simulator", "simulated event is in the past",
            "impossible delay", "requested output in the past")
# Intermediate steps of a convergence aid that go on to succeed. The Icarus shim reports a
# time reversal when ngspice rejects a time point after the logic has run up to it. The shim
# then waits for ngspice, and d_cosim keeps the logic's outputs at their own times; an input
# lost in such a step is reported as a simulated event in the past, which fails.
PASSING = ("stepping failed", "in icarus shim vpi")


def check_log(text):
    """Raises if ngspice reported a failure anywhere in its output."""
    for line in text.splitlines():
        lower = line.lower()
        if any(word in lower for word in PASSING):
            continue
        if any(word in lower for word in FAILURES):
            raise SimulationError(f"ngspice reported: {line.strip()}")


def parse_values(text, prefix):
    """'PREFIX name number' lines as a dict; a line with the prefix that can't be read raises."""
    pattern = re.compile(rf"^{re.escape(prefix)}\s+(\w+)\s+(\S+)\s*$")
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(prefix):
            match = pattern.match(line)
            if not match:
                raise SimulationError(f"unreadable value line: {line!r}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unreadable value line: {line!r}") from error
    return values


def print_figures(result, names):
    """Prints each figure as 'name = value', floats to four decimals."""
    for name in names:
        value = result[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def run_deck(deck, workdir, name="calibrate", timeout=3600):
    """Runs one deck in workdir with one ngspice thread; returns its output."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if spiceinit.exists() and not (workdir / ".spiceinit").exists():
        (workdir / ".spiceinit").write_text(spiceinit.read_text())
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s") from error
    text = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}, see {workdir / name}.log")
    return text


def corner_from_environment():
    params = {}
    for key in ("vdd", "vref", "iref"):
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if value is None:
            raise SystemExit(f"SIGNOFF_{key.upper()} is not set")
        params[key] = float(value)
    return params


def bench_arguments(description, argv=None):
    """Header, cells and run folder of a command bench, from options or signoff's environment."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.workdir):
        parser.error("header, netlist and workdir are needed (or SIGNOFF_HEADER, _NETLIST, _DIR)")
    return args
