#!/usr/bin/env python3
"""Writes the results tables of the datasheet and README from a sign-off run."""

import argparse
import csv
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {
    "inseries": ROOT / "signoff" / "inseries.toml",
    "mux4": ROOT / "signoff" / "mux4.toml",
}
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "ss", "ff")

# (h_pre, h_post) settings with both taps on, as the deemph bench prints them
MIXED_PAIRS = ((2, 8), (8, 12), (5, 15))

BEGIN = re.compile(r"^<!-- table (\w+) -->$")
END = "<!-- end table -->"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
SIGMA_WHERE = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|measured)\b")

# what each bench simulates
SOURCES = {
    "lane": "schematic lane, extracted mux4",
    "wake": "schematic, extracted mux4",
    "ckbuf": "schematic, extracted mux4 load",
    "retime": "schematic, extracted mux4 load",
    "mux4": "extracted",
    "model": "model",
    "logic": "model",
    "flow": "routed logic",
}
ROW_SOURCES = {
    "model_eye": "model against the lane",
    "model_eye_corners": "model against the lane",
    "ami_eye": "IBIS-AMI against the lane",
}

# short names of the locked rows
LABELS = {
    "prbs_errors_tt": "PRBS7 bit errors at the far-end pad, typical corner",
    "prbs_bits_tt": "bits compared, typical corner",
    "prbs_errors": "PRBS7 bit errors at the far-end pad",
    "prbs_bits": "bits compared",
    "eye_height": "far-end eye height at 3.5 dB (mVppd)",
    "eye_width": "far-end eye width at 3.5 dB (UI)",
    "eye_width_stretch": "far-end eye width, stretch (UI)",
    "zpu": "pull-up after trim, 10 mismatch samples (Ω)",
    "zpd": "pull-down after trim, 10 mismatch samples (Ω)",
    "zpu_stretch": "pull-up after trim, stretch (Ω)",
    "zpd_stretch": "pull-down after trim, stretch (Ω)",
    "zpu_untrimmed": "pull-up at code 16, untrimmed (Ω)",
    "zpd_untrimmed": "pull-down at code 16, untrimmed (Ω)",
    "deemph_range": "largest de-emphasis setting (dB)",
    "deemph_step": "largest de-emphasis step (dB)",
    "deemph_zero": "de-emphasis at h = 0 (dB)",
    "preshoot_range": "largest pre-shoot setting, h_pre = 8 (dB)",
    "preshoot_step": "largest pre-shoot step (dB)",
    "preshoot_zero": "pre-shoot at h_pre = 0 (dB)",
    "wake": "wake from idle to within 5 % (ns)",
    "reset_cal": "reset to calibrated codes (µs)",
    "energy": "energy per bit at 3.5 dB, clock buffers included (pJ/bit)",
    "model_eye": "model eye height against the lane's (%)",
    "ami_eye": "IBIS-AMI eye height against the lane's (%)",
    "model_eye_corners": "model eye height against the lane's, every corner (%)",
    "logic_failures": "logic bench, failed checks",
    "cal_fail_flagged": "logic bench, 45 % cases that raised cal_fail",
    "reset_unknowns": "outputs unknown after reset, Icarus",
    "setup_slow": "setup slack, slow library, 5 % derate (ns)",
    "hold_slow": "hold slack, slow library, 5 % derate (ns)",
    "setup_fast": "setup slack, fast library, 5 % derate (ns)",
    "hold_fast": "hold slack, fast library, 5 % derate (ns)",
    "route_drc": "detailed-route DRC violations",
    "route_antenna": "antenna violations",
    "flow_period": "clock period in the flow's constraints (ns)",
    "flow_derate": "derate in the slack figures (%)",
    "mux4_skew_extracted": "mux4 y/yb skew, drawn cell alone (ps)",
}

FAULT_SLIPS = {
    "replica_copy_1to4": "cal_integ's pull-down copy drawn 1:4 instead of 1:5",
    "search_wrong_sense": "the calibration search reads the comparator the wrong way round",
    "ckdiv_driver_width": "ckdiv's ck312 driver PMOS typed 1.2 µm instead of 12 µm",
    "precursor_uninverted": "the P side's pre-cursor pre-drivers wired to the pre mux's true output",
    "nor_via": "the via up from the mux4's NOR output to its split-stage row left out of the layout",
}

# energy groups printed by the lane as energy_<group>_pj_bit
ENERGY_LABELS = {
    "ckbuf": "clock buffers, four gated and the always-on one",
    "clock": "clock buffers, four gated and the always-on one",
    "ckdiv": "ckdiv",
    "ckmon": "ckmon with its and2 and dummies",
    "ser": "16:8 standard cells",
    "ser16to8": "16:8 standard cells",
    "retime": "retime",
    "mux4": "three mux4",
    "mux": "three mux4",
    "driver": "driver, pre-drivers and slices",
}


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    bench: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    stretch: bool
    locked: bool
    config: str


# inputs

def parse(text):
    """A printed figure as a Decimal, so that the tables round what the bench printed."""
    try:
        value = Decimal(text.strip())
    except (InvalidOperation, AttributeError):
        raise TableError(f"{text!r} is not a number")
    if not value.is_finite():
        raise TableError(f"{text!r} is not a finite number")
    return value


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}")


def read_rows(config_name, path):
    """Spec rows of a configuration, the included (locked) file's first."""
    config = read_toml(path)
    parts = []
    if "include" in config:
        parts.append((read_toml(ROOT / config["include"]), True))
    parts.append((config, False))
    corners = tuple(c["name"] for part, _ in parts for c in part.get("corner", [])) or CORNERS
    rows = []
    for part, locked in parts:
        for spec in part.get("spec", []):
            try:
                rows.append(Row(spec["name"], spec.get("about", ""), spec["figure"].split(".")[0],
                                spec.get("min"), spec.get("max"),
                                tuple(spec.get("corners", corners)), bool(spec.get("stretch")),
                                locked, config_name))
            except KeyError as error:
                raise TableError(f"{path}: a [[spec]] row has no {error}")
    return rows


def read_values(run):
    """values.csv of a run: {row: {corner: [values]}} and the netlist each came from."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error}")
    values, netlists = {}, {}
    for line, record in enumerate(records, start=2):
        try:
            name, where, value = record["row"], record["where"], parse(record["value"])
        except (KeyError, TableError):
            raise TableError(f"{path}:{line}: garbled line {record}")
        corner = where
        for pattern in (SAMPLE_WHERE, SIGMA_WHERE):
            match = pattern.match(where)
            if match:
                corner = match.group(1)
        if corner not in CORNERS:
            raise TableError(f"{path}:{line}: unknown place {where!r}")
        sigma = bool(SIGMA_WHERE.match(where))
        values.setdefault(name, {}).setdefault(corner, []).append((value, sigma))
        netlists.setdefault(name, set()).add(record.get("netlist") or "")
    return values, netlists


def read_report(run):
    """A run's verdict, its row statuses {row: (status, pending reason or None)} and faults."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        statuses = {item["name"]: (item["status"], item.get("pending"))
                    for item in spec.get("items", [])}
        notes = [STRETCH_NOTE.match(note) for note in spec.get("notes", [])]
        faults = {item["name"]: (item["status"], item["text"])
                  for item in report["checks"].get("faults", {}).get("items", [])}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise TableError(f"{path}: {error!r}")
    for match in filter(None, notes):
        statuses[match.group(1)] = ("stretch " + match.group(2), None)
    return report.get("verdict"), statuses, faults


def read_pending(path):
    """Keys and reasons of a pending list."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}")
    items = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise TableError(f"{path}: {parts[0]} has no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def read_figures(path):
    """name = number lines of a bench log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = parse(match.group(2))
        except TableError:
            raise TableError(f"{path}: garbled figure line {line!r}")
    return figures


def bench_figures(run, bench):
    """Figures of a command bench at each corner it ran at; a corner not run is left out."""
    figures = {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / bench / corner
        if folder.is_dir():
            figures[corner] = read_figures(folder / "command.log")
    if not figures:
        raise TableError(f"{run}: the {bench} bench ran at no corner")
    return figures


# formatting

def number(value, digits=4):
    """A value as printed, rounded half up to four significant digits where it has more."""
    value = value if isinstance(value, Decimal) else Decimal(str(value))
    if value == value.to_integral_value():
        value = value.to_integral_value()
    else:
        exponent = value.adjusted() - digits + 1
        if value.as_tuple().exponent < exponent:
            value = value.quantize(Decimal(1).scaleb(exponent), rounding=ROUND_HALF_UP)
    return format(value, "f").replace("-", "−")


def fixed(value, decimals):
    value = Decimal(value).quantize(Decimal(1).scaleb(-decimals), rounding=ROUND_HALF_UP)
    return format(value, "f").replace("-", "−")


def spread(entries):
    """One corner's values: a single value, a sample range or a 3-sigma band."""
    values = sorted(value for value, _ in entries)
    if values[0] == values[-1]:
        return number(values[0])
    if all(sigma for _, sigma in entries):
        return f"{number(values[0])} to {number(values[-1])} (mean ± 3σ)"
    return f"{number(values[0])} – {number(values[-1])}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum)} to {number(row.maximum)}"
    elif row.minimum is not None:
        text = f"at least {number(row.minimum)}"
    elif row.maximum is not None:
        text = f"at most {number(row.maximum)}"
    else:
        return "printed"
    return f"{text}, stretch" if row.stretch else text


def status_text(row, values, statuses):
    status, pending = statuses.get(row.name, (None, None))
    if status == "pass":
        return "met"
    if status == "fail":
        text = "missed" if values else "not run"
        return f"{text}, pending" if pending else text
    if status in ("stretch met", "stretch missed"):
        return status.replace("stretch ", "") + " (stretch)"
    if status == "stretch measured":
        return "printed"
    if row.stretch and not values:
        return "not run"
    raise TableError(f"the report gives no status for row {row.name}")


def source_text(row, netlists):
    if row.name in ROW_SOURCES:
        return ROW_SOURCES[row.name]
    if netlists.get(row.name) == {"layout"}:
        return "extracted"
    return SOURCES.get(row.bench, "schematic")


def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


# tables

class Run:
    def __init__(self, runs, name, configs=None, pending=None):
        self.name = name
        self.runs = runs
        self.configs = configs or CONFIGS
        self.pending = pending or PENDING
        self._cache = {}

    def config(self, key):
        if key not in self._cache:
            if key not in self.runs:
                raise TableError(f"no run folder given for {key}")
            rows = read_rows(key, self.configs[key])
            values, netlists = read_values(self.runs[key])
            verdict, statuses, faults = read_report(self.runs[key])
            self._cache[key] = (rows, values, netlists, statuses, faults, verdict)
        return self._cache[key]

    def figures(self, bench):
        key = ("bench", bench)
        if key not in self._cache:
            self._cache[key] = bench_figures(self.runs["inseries"], bench)
        return self._cache[key]


def verdicts(run, keys):
    found = []
    for key in keys:
        verdict = run.config(key)[5]
        if not verdict:
            raise TableError(f"the {key} report has no verdict")
        found.append(f"SIGNOFF {verdict} for `signoff/{key}.toml`")
    return " and ".join(found)


def rows_table(run, locked, keys=("inseries", "mux4")):
    lines = []
    for key in keys:
        rows, values, netlists, statuses = run.config(key)[:4]
        for row in rows:
            if row.locked != locked:
                continue
            found = values.get(row.name, {})
            cells = []
            for corner in CORNERS:
                if corner in found:
                    cells.append(spread(found[corner]))
                elif corner in row.corners and found:
                    cells.append("not run")
                else:
                    cells.append("")
            label = LABELS.get(row.name) or row.about.removeprefix("printed: ")
            lines.append([f"`{row.name}`", label, limit_text(row), *cells,
                          source_text(row, netlists), status_text(row, found, statuses)])
    return [f"From the {run.name}, which ended {verdicts(run, keys)}.", ""] + markdown(
        ["Row", "Figure", "Limit", *CORNERS, "From", "Status"], lines)


def figure_table(run, bench, lines, source):
    """Lines of (label, figure names, decimals, required) from a command bench at each corner."""
    figures = run.figures(bench)
    out = []
    for label, names, decimals, required in lines:
        cells = []
        for corner in CORNERS:
            if corner not in figures:
                cells.append("not run")
                continue
            found = [figures[corner].get(name) for name in names]
            if any(value is None for value in found):
                if required:
                    raise TableError(f"the {bench} bench printed no {names} at {corner}")
                cells.append("not printed")
                continue
            cells.append(" / ".join(fixed(value, decimals) for value in found))
        out.append([label, *cells])
    return [f"From the {run.name} ({source})."] + [""] + markdown(["Figure", *CORNERS], out)


def lane_table(run):
    return figure_table(run, "lane", [
        ("bit errors / bits compared", ("bit_errors", "bits_compared"), 0, True),
        ("far-end eye height (mVppd)", ("eye_height_mv",), 1, True),
        ("far-end eye width (UI)", ("eye_width_ui",), 3, True),
        ("energy, whole lane (pJ/bit)", ("energy_pj_bit",), 3, True),
        ("codes PU / PD, found by the logic on the model", ("code_pu", "code_pd"), 0, True),
        ("model eye height (mVppd)", ("model_eye_height_mv",), 1, True),
        ("model eye height against the lane's (%)", ("model_eye_error_pct",), 2, True),
        ("IBIS-AMI eye height (mVppd)", ("ami_eye_height_mv",), 1, False),
        ("IBIS-AMI eye height against the lane's (%)", ("ami_eye_error_pct",), 2, False),
        ("link budget eye height, from the model's tables (mVppd)", ("budget_eye_mv",), 1, False),
    ], "schematic lane, extracted mux4; model and IBIS-AMI lines as named")


def energy_table(run):
    figures = run.figures("lane")
    groups = []
    for corner_figures in figures.values():
        for name in corner_figures:
            match = re.match(r"^energy_(\w+)_pj_bit$", name)
            if match and match.group(1) not in groups:
                groups.append(match.group(1))
    lines = [(ENERGY_LABELS.get(group, group), (f"energy_{group}_pj_bit",), 3, False)
             for group in groups]
    lines.append(("lane, all groups", ("energy_pj_bit",), 3, True))
    table = figure_table(run, "lane", lines, "schematic lane, extracted mux4, pJ/bit")
    if not groups:
        table += ["", "The run printed the total alone, so the split by block is pending."]
    return table


def model_table(run):
    return figure_table(run, "model", [
        ("reset released to both codes calibrated (µs)", ("reset_to_cal_us",), 3, True),
        ("codes PU / PD found by the logic", ("code_pu", "code_pd"), 0, True),
        ("driver pull-up / pull-down at those codes (Ω)", ("zpu_model_ohm", "zpd_model_ohm"), 2,
         True),
        ("start-to-mission check failures", ("start_mission_failures",), 0, True),
        ("far-end eye height, PRBS7 / PRBS15 (mVppd)",
         ("prbs7_eye_height_mv", "prbs15_eye_height_mv"), 1, True),
        ("far-end eye width, PRBS7 / PRBS15 (UI)",
         ("prbs7_eye_width_ui", "prbs15_eye_width_ui"), 3, True),
        ("bits compared, PRBS7 / PRBS15", ("prbs7_bits_compared", "prbs15_bits_compared"), 0,
         True),
    ], "model")


def wake_table(run):
    return figure_table(run, "wake", [
        ("wake command to settled data (ns)", ("wake_ns",), 2, True),
        ("of which the clock restart, to the first gated edge (ns)", ("wake_clock_ns",), 2, True),
        ("of which the monitor, to the logic's monitor running (ns)", ("wake_monitor_ns",), 2,
         True),
        ("of which park, two settle cycles to settled data (ns)", ("wake_park_ns",), 2, True),
    ], "schematic, extracted mux4")


def sweep_table(run, figure, settings, setting, caption):
    """One row a corner of the deemph bench's figure for each setting of one tap."""
    figures = run.figures("deemph")
    lines = []
    for corner in CORNERS:
        if corner not in figures:
            lines.append([f"{corner} (dB)"] + ["not run"] * settings)
            continue
        cells = []
        for h in range(settings):
            value = figures[corner].get(figure.format(h))
            if value is None:
                raise TableError(f"the deemph bench printed no setting {setting} = {h} at {corner}")
            cells.append(fixed(value, 2))
        lines.append([f"{corner} (dB)", *cells])
    return [f"From the {run.name} (schematic), {caption}."] + [""] + markdown(
        [setting, *(str(h) for h in range(settings))], lines)


def deemph_table(run):
    return sweep_table(run, "deemph_h{:02d}_db", 16, "h_post", "at h_pre = 0")


def preshoot_table(run):
    return sweep_table(run, "preshoot_pre{:02d}_db", 9, "h_pre", "at h_post = 0")


def ffe_pairs_table(run):
    figures = run.figures("deemph")
    lines = []
    for h_pre, h_post in MIXED_PAIRS:
        cells = [f"{h_pre}, {h_post}"]
        for corner in CORNERS:
            if corner not in figures:
                cells += ["not run", "not run"]
                continue
            for name in ("deemph", "preshoot"):
                value = figures[corner].get(f"{name}_pre{h_pre:02d}_h{h_post:02d}_db")
                if value is None:
                    raise TableError(f"the deemph bench printed no {name} for h_pre = {h_pre}, "
                                     f"h_post = {h_post} at {corner}")
                cells.append(fixed(value, 2))
        lines.append(cells)
    header = ["h_pre, h_post"]
    for corner in CORNERS:
        header += [f"de-emphasis at {corner} (dB)", f"pre-shoot at {corner} (dB)"]
    return [f"From the {run.name} (schematic)."] + [""] + markdown(header, lines)


def faults_table(run):
    lines = []
    for key in ("inseries", "mux4"):
        faults = run.config(key)[4]
        for name, (status, text) in faults.items():
            first = text.split(";")[0]
            caught = first.removeprefix("caught by ")
            if status != "pass":
                caught = f"not caught: {first}"
            lines.append([f"`{name}`", FAULT_SLIPS.get(name, ""), caught])
    if not lines:
        raise TableError("the report lists no fault")
    return [f"From the {run.name}."] + [""] + markdown(["Fault", "Slip", "Caught by"], lines)


def pending_table(run):
    lines = [[f"`{key}`", reason] for key, reason in read_pending(run.pending)]
    return ["As `signoff/pending` stood when the tables were written.", ""] + markdown(
        ["Item", "Figure and reason"], lines)


TABLES = {
    "spec": lambda run: rows_table(run, locked=True),
    "own": lambda run: rows_table(run, locked=False),
    "lane": lane_table,
    "energy": energy_table,
    "model": model_table,
    "wake": wake_table,
    "deemph": deemph_table,
    "preshoot": preshoot_table,
    "ffe_pairs": ffe_pairs_table,
    "faults": faults_table,
    "pending": pending_table,
}


# documents

def fill(text, run):
    """Text with every table block rewritten; the text outside the blocks is kept."""
    out, lines, k = [], text.split("\n"), 0
    while k < len(lines):
        match = BEGIN.match(lines[k])
        out.append(lines[k])
        k += 1
        if not match:
            continue
        name = match.group(1)
        if name not in TABLES:
            raise TableError(f"unknown table {name!r}")
        end = next((j for j in range(k, len(lines)) if lines[j] == END), None)
        if end is None or any(BEGIN.match(line) for line in lines[k:end]):
            raise TableError(f"table {name!r} has no end marker")
        out += TABLES[name](run) + [END]
        k = end + 1
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off output folder of signoff/inseries.toml")
    parser.add_argument("--mux4", required=True,
                        help="sign-off output folder of signoff/mux4.toml")
    parser.add_argument("--name", required=True, help='the run, as the tables name it, e.g. '
                        '"CI run of commit ec460e8"')
    parser.add_argument("documents", nargs="+", help="markdown files to update in place")
    args = parser.parse_args(argv)

    run = Run({"inseries": args.run, "mux4": args.mux4}, args.name)
    try:
        texts = {path: fill(Path(path).read_text(), run) for path in args.documents}
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
