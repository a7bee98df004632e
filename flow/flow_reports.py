"""Readers of the OpenROAD reports that the flow bench judges."""

import re

SECTION = re.compile(r"^flow_section (\w+)$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
STARTPOINT = re.compile(r"^Startpoint: ", re.MULTILINE)
CLOCK_ROW = re.compile(r"^(\S+)\s+(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)(\s.*)?$")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(\d+(?:\.\d+)?)\s*$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                              re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.", re.MULTILINE)
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", re.MULTILINE)
CHECK_WARNING = re.compile(r"^Warning: There (?:are|is) (\d+) (.+?)\.$")

# check_setup findings that may stand, each for these objects only. The forwarded clocks
# leave as clocks, so they have no output delay and end no timed path.
ALLOWED_CHECKS = {
    "output ports missing set_output_delay": {"cal_clk", "wclk"},
    "output port missing set_output_delay": {"cal_clk", "wclk"},
    "unconstrained endpoints": {"cal_clk", "wclk"},
    "unconstrained endpoint": {"cal_clk", "wclk"},
}


class ReportError(Exception):
    """A report that is missing, incomplete or can't be read."""


def sections(text, names):
    """Split a timing log at its 'flow_section NAME' lines; every name must be there, once."""
    marks = list(SECTION.finditer(text))
    found = {}
    for index, mark in enumerate(marks):
        name = mark.group(1)
        if name in found:
            raise ReportError(f"section {name} appears twice")
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        found[name] = text[mark.end():end]
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"missing sections: {', '.join(missing)}")
    return found


def worst_slack(report):
    """Worst slack in ns of a report_checks section, each path's sign checked against its word."""
    paths = len(STARTPOINT.findall(report))
    slacks = SLACK.findall(report)
    if not slacks:
        raise ReportError("no slack in the timing report")
    if len(slacks) != paths:
        raise ReportError(f"{paths} paths but {len(slacks)} slack lines")
    values = []
    for number, word in slacks:
        value = float(number)
        if (word == "VIOLATED") != (value < 0):
            raise ReportError(f"slack {number} marked {word}")
        values.append(value)
    return min(values)


def clock_period(report, clock):
    """Period in ns of one clock in a report_clock_properties section."""
    periods = []
    for line in report.splitlines():
        match = CLOCK_ROW.match(line.strip())
        if match and match.group(1) == clock:
            periods.append(float(match.group(2)))
    if len(periods) != 1:
        raise ReportError(f"clock {clock} found {len(periods)} times in the clock report")
    return periods[0]


def derate_pct(sdc):
    """Smallest derate in % among early and late, cell and net delays, in an SDC as written.

    write_sdc leaves out -cell_delay and -net_delay where one factor covers both.
    """
    lines = [line.strip() for line in sdc.splitlines()
             if line.strip().startswith("set_timing_derate")]
    parsed = [match.group(0).strip() for match in DERATE.finditer(sdc)]
    unread = [line for line in lines if line not in parsed]
    if unread:
        raise ReportError(f"derate line not read: {unread[0]}")
    found = {}
    for options, number in DERATE.findall(sdc):
        flags = options.split()
        unknown = set(flags) - {"-early", "-late", "-cell_delay", "-net_delay"}
        if unknown:
            raise ReportError(f"derate on part of the paths or objects: set_timing_derate "
                              f"{options} {number}")
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        if len(sides) != 1:
            raise ReportError(f"derate line not read: set_timing_derate {options} {number}")
        value = float(number)
        pct = (1 - value) * 100 if sides[0] == "early" else (value - 1) * 100
        for kind in kinds:
            key = (sides[0], kind)
            found[key] = min(pct, found.get(key, pct))
    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell", "net")
               if (side, kind) not in found]
    if missing:
        raise ReportError(f"no derate for {', '.join(missing)}")
    return round(min(found.values()), 6)


def drc_violations(route_log, drc_report):
    """Detailed-route violations: the router's last count, which its report must agree with."""
    counts = ROUTE_VIOLATIONS.findall(route_log)
    if not counts:
        raise ReportError("no violation count in the detailed-route log")
    count = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != count:
        raise ReportError(f"router counted {count} violations, its report lists {listed}")
    return count


def antenna_violations(report):
    """Nets that break the antenna rule, from one check_antennas run."""
    nets = ANTENNA_NETS.findall(report)
    pins = ANTENNA_PINS.findall(report)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("check_antennas summary not found exactly once")
    net_count, pin_count = int(nets[0]), int(pins[0])
    if (net_count == 0) != (pin_count == 0):
        raise ReportError(f"{net_count} nets but {pin_count} pins in violation")
    return net_count


def constraint_checks(report, allowed=ALLOWED_CHECKS):
    """check_setup -verbose: every finding must be an allowed kind on allowed objects only."""
    kind = None
    expected = listed = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        match = CHECK_WARNING.match(line.strip())
        if match:
            if kind is not None and listed != expected:
                raise ReportError(f"check_setup: {expected} {kind} but {listed} listed")
            expected, kind, listed = int(match.group(1)), match.group(2), 0
            if kind not in allowed:
                raise ReportError(f"check_setup: {line.strip()}")
        elif line.startswith((" ", "\t")) and kind is not None:
            name = line.strip()
            if name not in allowed[kind]:
                raise ReportError(f"check_setup: {kind}: {name}")
            listed += 1
        else:
            raise ReportError(f"check_setup line not read: {line.strip()}")
    if kind is not None and listed != expected:
        raise ReportError(f"check_setup: {expected} {kind} but {listed} listed")
