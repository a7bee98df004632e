#!/usr/bin/env python3
"""De-emphasis and pre-shoot bench: both sides of the driver at each FFE setting, 100 ohm load."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "circuits", "model"):
    sys.path.insert(0, str(ROOT / folder))

import cal  # noqa: E402
import calibrate  # noqa: E402
import lane  # noqa: E402
from driver_netlist import (CODE_BITS, PRE_SETTINGS, SETTINGS, SIDES, group_name,  # noqa: E402
                            multipliers, write_driver)

# Settings are (h_post, h_pre): every h_post at h_pre = 0, every h_pre at h_post = 0, and a few
# mixed ones, which print both figures.
POST_SWEEP = [(h, 0) for h in SETTINGS]
PRE_SWEEP = [(0, h) for h in PRE_SETTINGS]
MIXED = [(8, 2), (12, 8), (15, 5)]
ALL_SETTINGS = list(dict.fromkeys(POST_SWEEP + PRE_SWEEP + MIXED))

# A level is the DC differential level pad_p - pad_n with the driver's inputs static. Each
# state is named by the bits of the pre, main and post cursors (the next, this and the previous
# bit): steady when all three agree, after a transition when the post bit differs, and before a
# transition when the pre bit differs. The states are listed so that each flips one cursor.
STATES = {
    "high": (1, 1, 1),
    "before_fall": (0, 1, 1),
    "fall": (0, 0, 1),
    "low": (0, 0, 0),
    "before_rise": (1, 0, 0),
    "rise": (1, 1, 0),
}

# One sweep point between neighbouring states, with the flipping inputs a fifth of the way
# over. Newton failed on some full steps and fell back to source stepping, and a point at
# vdd / 2 sat every input stage at its switching threshold and took a third more iterations.
STEP_FRACTION = 0.2

# mux outputs: (cursor, inverted), cursor 0 pre, 1 main, 2 post
INPUTS = {"ym": (1, False), "ymb": (1, True), "yp": (2, False), "ypb": (2, True),
          "yr": (0, False), "yrb": (0, True)}

LEVEL = re.compile(r"^deemph_level\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
DONE = "deemph_done"


class DeemphError(Exception):
    """A step of the bench that failed, or output that could not be read."""


def tag(setting):
    h_post, h_pre = setting
    return f"post{h_post:02d}_pre{h_pre}"


def deck_text(header, cells, driver, setting, code_pu, code_pd, vdd):
    """The driver at one setting with its pads and load, and its level in every state."""
    h_post, h_pre = setting
    title = f"* deemph: tx_driver at h_post = {h_post}, h_pre = {h_pre}, DC levels into 100 ohm"
    lines = [title, "",
             f".include {header}", f".include {cells}", f".include {driver}", "",
             "* supplies: the driver's own, and the far-end pads'",
             "vdriver vdd 0 {vdd}", "vfar vdd_far 0 {vdd}", ""]

    # The states are the points 0 to 5 of a DC sweep of vstate, so each operating point starts
    # from the one before. Separate operating points each start from scratch and cost about
    # twice the iterations.
    lines.append("* mux outputs, one state a sweep point")
    lines.append("vstate state 0 0")
    for net, (cursor, inverted) in INPUTS.items():
        levels = [vdd if bits[cursor] != inverted else 0 for bits in STATES.values()]
        points = []
        for index, level in enumerate(levels):
            points += [f"{index}", f"{level:g}"]
            if index + 1 < len(levels):
                between = level + STEP_FRACTION * (levels[index + 1] - level)
                points += [f"{index + 0.5:g}", f"{between:g}"]
        lines += [f"b{net} {net}_source 0 v = pwl(v(state), {', '.join(points)})",
                  f"r{net} {net}_source {net} {lane.stimulus.SOURCE_OHMS}"]

    lines += ["", "* trimmed codes"]
    codes = []
    for k in range(CODE_BITS):
        codes.append((f"pub_{k}", 0 if (code_pu >> k) & 1 else "{vdd}"))
    for k in range(CODE_BITS):
        codes.append((f"pd_{k}", "{vdd}" if (code_pd >> k) & 1 else 0))
    for name, value in codes:
        lines += driven(name, value)

    lines += ["", "* driver, pads and far-end load",
              f"xdriver {' '.join(INPUTS)} pad_p pad_n",
              f"+ {' '.join(name for name, _ in codes)} vdd 0 tx_driver",
              "xpad_p pad_p vdd 0 pad",
              "xpad_n pad_n vdd 0 pad",
              "xfar_p pad_p vdd_far 0 pad",
              "xfar_n pad_n vdd_far 0 pad",
              "rterm_p pad_p far_cm 50",
              "rterm_n pad_n far_cm 50",
              "cterm far_cm 0 1p"]

    # The first point starts from the logic levels that the first state should give, which
    # takes it from about 220 iterations of source stepping to about 50. Source stepping stays
    # the fallback, because gmin stepping took 1.7 times as many iterations. At ff some points
    # need 100 to 200 iterations, so itl2 is raised from 50 to keep them off the fallback,
    # which took a fifth off the iterations there. A 1 Tohm shunt on every node keeps the off
    # stacks from floating; the levels print the same with 100 Tohm and move by 1 uV with
    # 10 Gohm.
    lines += ["", *nodesets(setting, vdd)]
    lines += ["", ".control", "set num_threads=1", "option rshunt=1e12", "option noopiter",
              "option gminsteps=0", "option itl2=200", f"dc vstate 0 {len(STATES) - 1} 0.5"]
    for index, state in enumerate(STATES):
        point = 2 * index
        lines += [f"let point = v(state)[{point}]",
                  f"let padlevel = v(pad_p)[{point}] - v(pad_n)[{point}]",
                  f"echo deemph_level {h_post} {h_pre} {state} $&point $&padlevel"]
    lines += [f"echo {DONE}", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def nodesets(setting, vdd):
    """Expected levels of the slice gates, the pre-driver stages and the pads in the first state."""
    h_post, h_pre = setting
    bits = dict(zip(("pre", "main", "post"), next(iter(STATES.values()))))
    values = []
    for side in SIDES:
        for cell, cursor in multipliers(h_post, h_pre):
            # the post and pre taps are inverted on the P side, the main tap on the N side
            inverted = (cursor != "main") != (side == "n")
            gate = 0 if bits[cursor] != inverted else vdd
            group = group_name(side, cell, cursor)
            values += [f"v(xdriver.in_{group})={gate:g}",
                       f"v(xdriver.xpredrv_{group}.x)={gate:g}",
                       f"v(xdriver.xpredrv_{group}.xb)={vdd - gate:g}"]
    cursors = {"main": 1, "post": -1, "pre": -1}
    weights = {"main": 48 - h_post - h_pre, "post": h_post, "pre": h_pre}
    level = sum(weights[name] * cursors[name] * (2 * bits[name] - 1) for name in cursors) / 48
    values += [f"v(pad_p)={vdd / 2 + vdd / 4 * level:.4g}",
               f"v(pad_n)={vdd / 2 - vdd / 4 * level:.4g}"]
    return [f".nodeset {value}" for value in values]


def driven(name, value):
    return [f"v{name} {name}_source 0 {value}",
            f"r{name} {name}_source {name} {lane.stimulus.SOURCE_OHMS}"]


def parse_levels(text, settings):
    """Levels by (h_post, h_pre, state) from ngspice's output.

    A missing, garbled or repeated level raises, and so does one taken at another state's point."""
    if not any(line.strip().endswith(DONE) for line in text.splitlines()):
        raise DeemphError("the deck did not run to its end")
    settings = set(settings)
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
        h_post, h_pre, state, point, value = match.groups()
        try:
            setting = (int(h_post), int(h_pre))
            point = float(point)
            volts = float(value)
        except ValueError as error:
            raise DeemphError(f"unreadable level line: {line!r}") from error
        if setting not in settings or state not in STATES or not math.isfinite(volts):
            raise DeemphError(f"unexpected level line: {line!r}")
        # the sweep point must be the state's own, or the sweep lost or gained a point
        if abs(point - list(STATES).index(state)) > 1e-6:
            raise DeemphError(f"level of {state} taken at sweep point {point:g}: {line!r}")
        key = (*setting, state)
        if key in levels:
            raise DeemphError(f"level of h_post = {setting[0]}, h_pre = {setting[1]}, {state} "
                              "printed twice")
        levels[key] = volts
    missing = [f"h_post = {h_post}, h_pre = {h_pre} {state}" for h_post, h_pre in sorted(settings)
               for state in STATES if (h_post, h_pre, state) not in levels]
    if missing:
        raise DeemphError(f"no level for {'; '.join(missing)}")
    return levels


def swings(levels, setting):
    """Steady, after-transition and before-transition swings of one setting, high minus low."""
    h_post, h_pre = setting
    steady = levels[(h_post, h_pre, "high")] - levels[(h_post, h_pre, "low")]
    after = levels[(h_post, h_pre, "rise")] - levels[(h_post, h_pre, "fall")]
    before = levels[(h_post, h_pre, "before_fall")] - levels[(h_post, h_pre, "before_rise")]
    if steady <= 0 or after <= 0 or before <= 0:
        raise DeemphError(f"h_post = {h_post}, h_pre = {h_pre}: the pads do not follow the "
                          f"main bit (steady {steady:.4g} V, after a transition {after:.4g} V, "
                          f"before one {before:.4g} V)")
    return steady, after, before


def deemphasis_db(levels, setting):
    """The swing after a transition over the steady swing, in dB."""
    steady, after, _ = swings(levels, setting)
    return 20 * math.log10(after / steady)


def preshoot_db(levels, setting):
    """The swing before a transition over the steady swing, in dB."""
    steady, _, before = swings(levels, setting)
    return 20 * math.log10(before / steady)


def figures(deemph_table, preshoot_table):
    """Top setting, largest neighbouring step and magnitude at zero, of each sweep."""
    if len(deemph_table) != len(SETTINGS):
        raise DeemphError(f"{len(deemph_table)} post-cursor settings, {len(SETTINGS)} expected")
    if len(preshoot_table) != len(PRE_SETTINGS):
        raise DeemphError(f"{len(preshoot_table)} pre-cursor settings, {len(PRE_SETTINGS)} "
                          "expected")
    result = {}
    for name, table in (("deemph", deemph_table), ("preshoot", preshoot_table)):
        steps = [abs(table[k] - table[k - 1]) for k in range(1, len(table))]
        result[f"{name}_max_db"] = table[-1]
        result[f"{name}_step_db"] = max(steps)
        result[f"{name}_zero_db"] = abs(table[0])
    return result


def parse_args(argv):
    parser = lane.bench_parser(__doc__)
    return lane.bench_args(parser, argv)


def trimmed_codes(args, workdir):
    """PU and PD codes of the calibration at this corner, and where they came from.

    The model's block decks give the replica tables, and the logic's search on them ends at one
    code a side unless the comparator's offset band spans a code step. Only then, or when the
    end check would flag the code, is the model run, for the code that the logic finds on it.
    """
    if args.codes:
        return args.codes[0], args.codes[1], "set on the command line"
    params = {"vdd": args.vdd, "vref": args.vref, "iref": args.iref}
    try:
        params, tables = cal.measure(args.header, args.cells, workdir / "cal", params)
    except calibrate.SimulationError as error:
        raise DeemphError(f"the calibration block decks failed: {error}") from error
    found = {side: cal.expected_codes(params, tables, side) for side in cal.SIDES}
    if all(len(codes) == 1 and not any(codes.values()) for codes in found.values()):
        (code_pu,), (code_pd,) = found["pu"], found["pd"]
        return code_pu, code_pd, "the search on the replica tables, one code a side"
    choices = ", ".join(f"{side} {sorted(codes)}" for side, codes in found.items())
    print(f"note: the replica tables leave a choice ({choices}), so the model bench runs")
    code_pu, code_pd, source, _ = lane.model_codes(args, workdir)
    return code_pu, code_pd, source


def run(args):
    workdir = lane.bench_files(args)

    code_pu, code_pd, code_source = trimmed_codes(args, workdir)
    code_cpu = lane.child_cpu()

    # one deck a setting, each in its own folder
    levels = {}
    for setting in ALL_SETTINGS:
        folder = workdir / tag(setting)
        folder.mkdir(exist_ok=True)
        driver = folder / "tx_driver.sp"
        write_driver(str(driver), *setting)
        deck = folder / "deemph.sp"
        deck.write_text(deck_text(args.header, args.cells, driver, setting, code_pu, code_pd,
                                  args.vdd))
        lane.run_ngspice(deck, folder)
        levels.update(parse_levels((folder / "ngspice.log").read_text(errors="replace"), [setting]))
    deck_cpu = lane.child_cpu() - code_cpu

    deemph_table = [deemphasis_db(levels, setting) for setting in POST_SWEEP]
    preshoot_table = [preshoot_db(levels, setting) for setting in PRE_SWEEP]
    result = figures(deemph_table, preshoot_table)

    print(f"note: codes {code_pu} (pull-up) and {code_pd} (pull-down) from {code_source}")
    print("note: levels are DC operating points of pad_p - pad_n into 100 ohm; de-emphasis is "
          "the swing after a transition and pre-shoot the swing before one, each over the "
          "steady swing")
    for setting in ALL_SETTINGS:
        steady, after, before = swings(levels, setting)
        print(f"note: h_post = {setting[0]}, h_pre = {setting[1]}: steady {steady:.4f} Vppd, "
              f"after a transition {after:.4f} Vppd, before one {before:.4f} Vppd")
    print(f"note: CPU {code_cpu:.1f} s for the codes, {deck_cpu:.1f} s for the "
          f"{len(ALL_SETTINGS)} decks")
    for (h_post, _), value in zip(POST_SWEEP, deemph_table):
        print(f"deemph_h{h_post:02d}_db = {value:.4f}")
    for (_, h_pre), value in zip(PRE_SWEEP, preshoot_table):
        print(f"preshoot_pre{h_pre:02d}_db = {value:.4f}")
    for setting in MIXED:
        h_post, h_pre = setting
        print(f"deemph_pre{h_pre:02d}_h{h_post:02d}_db = {deemphasis_db(levels, setting):.4f}")
        print(f"preshoot_pre{h_pre:02d}_h{h_post:02d}_db = {preshoot_db(levels, setting):.4f}")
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
