#!/usr/bin/env python3
"""De-emphasis bench: pre-drivers and slices of both sides at every FFE setting, 100 ohm load."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "circuits"))

import lane  # noqa: E402
from driver_netlist import CODE_BITS, SETTINGS, write_driver  # noqa: E402

# A level is the DC differential level pad_p - pad_n from an operating point of the driver
# with its inputs static. Each state is named by the main cursor's bit and the post cursor's
# bit (the previous bit): steady when they are equal, transition when they differ.
STATES = {"high": (1, 1), "low": (0, 0), "rise": (1, 0), "fall": (0, 1)}

LEVEL = re.compile(r"^deemph_level\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
DONE = "deemph_done"


class DeemphError(Exception):
    """A step of the bench that failed, or output that could not be read."""


def deck_text(header, cells, driver, h, code_pu, code_pd, vdd):
    """The driver at setting h with its pads and load, and an operating point per state."""
    lines = [f"* deemph: tx_driver at h = {h}, DC levels into 100 ohm", "",
             f".include {header}", f".include {cells}", f".include {driver}", "",
             "* supplies: the driver's own, and the far-end pads'",
             "vdriver vdd 0 {vdd}", "vfar vdd_far 0 {vdd}", ""]

    lines.append("* mux outputs and trimmed codes")
    for net in ("ym", "ymb", "yp", "ypb"):
        lines += driven(net, 0)
    codes = []
    for k in range(CODE_BITS):
        codes.append((f"pub_{k}", 0 if (code_pu >> k) & 1 else "{vdd}"))
    for k in range(CODE_BITS):
        codes.append((f"pd_{k}", "{vdd}" if (code_pd >> k) & 1 else 0))
    for name, value in codes:
        lines += driven(name, value)

    lines += ["", "* driver, pads and far-end load",
              "xdriver ym ymb yp ypb pad_p pad_n",
              f"+ {' '.join(name for name, _ in codes)} vdd 0 tx_driver",
              "xpad_p pad_p vdd 0 pad",
              "xpad_n pad_n vdd 0 pad",
              "xfar_p pad_p vdd_far 0 pad",
              "xfar_n pad_n vdd_far 0 pad",
              "rterm_p pad_p far_cm 50",
              "rterm_n pad_n far_cm 50",
              "cterm far_cm 0 1p"]

    # Each operating point starts from scratch, and without a shunt the second one stays in
    # gmin stepping for minutes, so every node gets 1 Tohm to ground. The levels print the
    # same with 100 Tohm and move by 1 uV with 10 Gohm.
    lines += ["", ".control", "set num_threads=1", "option rshunt=1e12"]
    for state, (main, post) in STATES.items():
        lines += ["", f"* {state}: main bit {main}, previous bit {post}",
                  f"alter vym dc = {vdd * main:g}", f"alter vymb dc = {vdd * (1 - main):g}",
                  f"alter vyp dc = {vdd * post:g}", f"alter vypb dc = {vdd * (1 - post):g}",
                  "op",
                  "let padlevel = v(pad_p) - v(pad_n)",
                  f"echo deemph_level {h} {state} $&padlevel"]
    lines += ["", f"echo {DONE}", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def driven(name, value):
    return [f"v{name} {name}_source 0 {value}",
            f"r{name} {name}_source {name} {lane.stimulus.SOURCE_OHMS}"]


def parse_levels(text, settings):
    """Levels by (setting, state) from ngspice's output; a missing, garbled or repeated one raises."""
    if not any(line.strip().endswith(DONE) for line in text.splitlines()):
        raise DeemphError("the deck did not run to its end")
    levels = {}
    for line in text.splitlines():
        # ngspice's progress lines carry no newline, so a level may follow one
        start = line.find("deemph_level")
        if start < 0:
            continue
        line = line[start:]
        match = LEVEL.match(line)
        if not match:
            raise DeemphError(f"unreadable level line: {line!r}")
        setting, state, value = match.groups()
        try:
            key = (int(setting), state)
            volts = float(value)
        except ValueError as error:
            raise DeemphError(f"unreadable level line: {line!r}") from error
        if key[0] not in settings or state not in STATES or not math.isfinite(volts):
            raise DeemphError(f"unexpected level line: {line!r}")
        if key in levels:
            raise DeemphError(f"level of h = {key[0]}, {state} printed twice")
        levels[key] = volts
    missing = [f"h = {h} {state}" for h in settings for state in STATES if (h, state) not in levels]
    if missing:
        raise DeemphError(f"no level for {', '.join(missing)}")
    return levels


def swings(levels, h):
    """Steady and transition swings of setting h, high level minus low level."""
    steady = levels[(h, "high")] - levels[(h, "low")]
    transition = levels[(h, "rise")] - levels[(h, "fall")]
    if steady <= 0 or transition <= 0:
        raise DeemphError(f"h = {h}: the pads do not follow the main bit (steady {steady:.4g} V, "
                          f"transition {transition:.4g} V)")
    return steady, transition


def deemphasis_db(levels):
    """Each setting's transition swing over its steady swing, in dB, in setting order."""
    table = []
    for h in SETTINGS:
        steady, transition = swings(levels, h)
        table.append(20 * math.log10(transition / steady))
    return table


def figures(table):
    """The largest setting's de-emphasis, the largest neighbouring step and the magnitude at h = 0."""
    if len(table) != len(SETTINGS):
        raise DeemphError(f"{len(table)} settings, {len(SETTINGS)} expected")
    steps = [abs(table[h] - table[h - 1]) for h in range(1, len(table))]
    return {"deemph_max_db": table[-1], "deemph_step_db": max(steps),
            "deemph_zero_db": abs(table[0])}


def parse_args(argv):
    parser = lane.bench_parser(__doc__)
    return lane.bench_args(parser, argv)


def run(args):
    workdir = lane.bench_files(args)

    code_pu, code_pd, code_source, _ = lane.model_codes(args, workdir)
    model_cpu = lane.child_cpu()

    # one deck a setting, each in its own folder
    levels = {}
    for h in SETTINGS:
        folder = workdir / f"h{h:02d}"
        folder.mkdir(exist_ok=True)
        driver = folder / "tx_driver.sp"
        write_driver(str(driver), h)
        deck = folder / "deemph.sp"
        deck.write_text(deck_text(args.header, args.cells, driver, h, code_pu, code_pd, args.vdd))
        lane.run_ngspice(deck, folder)
        levels.update(parse_levels((folder / "ngspice.log").read_text(errors="replace"), [h]))
    deck_cpu = lane.child_cpu() - model_cpu
    table = deemphasis_db(levels)
    result = figures(table)

    print(f"note: codes {code_pu} (pull-up) and {code_pd} (pull-down) from {code_source}")
    print("note: levels are DC operating points of pad_p - pad_n into 100 ohm; "
          "de-emphasis is the transition swing over the steady swing")
    for h in SETTINGS:
        steady, transition = swings(levels, h)
        print(f"note: h = {h}: steady {steady:.4f} Vppd, transition {transition:.4f} Vppd")
    print(f"note: CPU {model_cpu:.1f} s for the model bench, {deck_cpu:.1f} s for the 16 decks")
    for h in SETTINGS:
        print(f"deemph_h{h:02d}_db = {table[h]:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"code_pu = {code_pu}")
    print(f"code_pd = {code_pd}")


def main(argv=None):
    args = parse_args(argv)
    try:
        run(args)
    except (DeemphError, lane.BenchError) as error:
        print(f"deemph: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
