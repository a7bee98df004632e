#!/usr/bin/env python3
"""Link budget: launch swing, channel loss and FFE to a far-end eye estimate."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import link  # noqa: E402
from channel.pulse import pulse_response  # noqa: E402

CHANNEL = link.CHANNEL
UI = link.UI
NYQUIST = 1 / (2 * UI)
LOAD_OHMS = 100.0
SETTINGS = 16
MISSION_SETTING = link.MISSION_SETTING
SAMPLES_PER_UI = 32


class BudgetError(Exception):
    """A budget input that is missing or can't be read."""


# driver

def check_setting(h):
    if isinstance(h, bool) or not isinstance(h, (int, np.integer)) or not 0 <= h < SETTINGS:
        raise BudgetError(f"FFE setting {h!r} is outside 0..{SETTINGS - 1}")
    return int(h)


def slice_conductances(tables, code_pu, code_pd):
    """Pull-up and pull-down conductance of one whole slice and one half-slice at the codes."""
    try:
        link.check_tables(tables)
        code_pu, code_pd = link.check_code(code_pu), link.check_code(code_pd)
    except link.LinkError as error:
        raise BudgetError(str(error)) from error
    return {"whole_up": tables["g_pu"][code_pu], "whole_down": tables["g_pd"][code_pd],
            "half_up": tables["g_pu_half"][code_pu], "half_down": tables["g_pd_half"][code_pd]}


def side(conductance, h, bit, previous):
    """Thevenin voltage per vdd and resistance of one side, for the bit and the bit before.

    h / 2 slices follow the inverted bit before: whole ones for h // 2, a half-slice for h odd.
    """
    post_whole, post_half = h // 2, h % 2
    main_whole = link.WHOLE_SLICES - post_whole
    main_half = link.HALF_SLICES - post_half
    up_whole = main_whole * bit + post_whole * (1 - previous)
    up_half = main_half * bit + post_half * (1 - previous)
    up = up_whole * conductance["whole_up"] + up_half * conductance["half_up"]
    down = ((link.WHOLE_SLICES - up_whole) * conductance["whole_down"]
            + (link.HALF_SLICES - up_half) * conductance["half_down"])
    return up / (up + down), 1 / (up + down)


def launch(tables, code_pu, code_pd, h, bit, previous):
    """Differential Thevenin voltage and source resistance for a bit after the bit before."""
    h = check_setting(h)
    conductance = slice_conductances(tables, code_pu, code_pd)
    level_p, resistance_p = side(conductance, h, bit, previous)
    level_n, resistance_n = side(conductance, h, 1 - bit, 1 - previous)
    return tables["vdd"] * (level_p - level_n), resistance_p + resistance_n


def levels(tables, code_pu, code_pd, h):
    """Thevenin level of a bit after a change and of a repeated bit."""
    transition, _ = launch(tables, code_pu, code_pd, h, 1, 0)
    steady, _ = launch(tables, code_pu, code_pd, h, 1, 1)
    return transition, steady


def taps(transition, steady):
    """Main and post tap on bits of +-1: a_k = main * s_k + post * s_(k-1)."""
    return (transition + steady) / 2, (steady - transition) / 2


def launch_swing(tables, code_pu, code_pd, h, bit, previous, load=LOAD_OHMS):
    """Peak-to-peak differential swing at DC across the load, for a pattern held long."""
    level, resistance = launch(tables, code_pu, code_pd, h, bit, previous)
    return 2 * level * load / (resistance + load)


def side_conductance(tables, code_pu, code_pd):
    """A side's conductance with every slice pulling up, and with every slice pulling down."""
    conductance = slice_conductances(tables, code_pu, code_pd)
    pull_up = (link.WHOLE_SLICES * conductance["whole_up"]
               + link.HALF_SLICES * conductance["half_up"])
    pull_down = (link.WHOLE_SLICES * conductance["whole_down"]
                 + link.HALF_SLICES * conductance["half_down"])
    return pull_up, pull_down


def source_resistance(tables, code_pu, code_pd):
    """Differential source resistance as the channel sees it, from the mean of a side's pull-up
    and pull-down conductance."""
    pull_up, pull_down = side_conductance(tables, code_pu, code_pd)
    return 2 / ((pull_up + pull_down) / 2)


# channel

def load_channel(path=CHANNEL):
    """Frequency grid and differential ABCD of the channel's S-parameters."""
    if not Path(path).is_file():
        raise BudgetError(f"{path}: no such file")
    try:
        frequency, abcd = link.load_channel(path)
    except link.LinkError as error:
        raise BudgetError(str(error)) from error
    except (IndexError, KeyError, TypeError) as error:
        raise BudgetError(f"{path}: unreadable S-parameters ({error})") from error
    try:
        return check_channel(frequency, abcd)
    except BudgetError as error:
        raise BudgetError(f"{path}: {error}") from error


def check_channel(frequency, abcd):
    frequency = np.asarray(frequency, dtype=float)
    abcd = np.asarray(abcd, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or abcd.shape != (frequency.size, 2, 2):
        raise BudgetError("the channel needs a frequency grid and a 2 by 2 ABCD at each point")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(abcd))):
        raise BudgetError("the channel holds a value that is not finite")
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), frequency[1], rtol=1e-6):
        raise BudgetError("the channel's grid must start at 0 Hz and be evenly spaced")
    if frequency[-1] < 2 * NYQUIST:
        raise BudgetError(f"the channel stops at {frequency[-1]:.4g} Hz, below twice Nyquist")
    return frequency, abcd


def sdd21(frequency, abcd, at, reference=LOAD_OHMS):
    """SDD21 in dB at one frequency, from the ABCD between matched 100 ohm ends."""
    frequency, abcd = check_channel(frequency, abcd)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    gain = np.abs(2 / (a + b / reference + c * reference + d))
    return 20 * math.log10(float(np.interp(at, frequency, gain)))


def transfer(frequency, abcd, resistance, near_cap, far_cap, driver=0.0, load=LOAD_OHMS):
    """Far-end differential voltage per volt of differential Thevenin voltage.

    The source is a Norton current V / R into R, the near-end capacitance and the driver's own
    admittance, the load is 100 ohm beside the far-end capacitance. What sits on each line
    counts half across the pair.
    """
    frequency, abcd = check_channel(frequency, abcd)
    omega = 2 * np.pi * frequency
    near = 1 / resistance + (1j * omega * near_cap + driver) / 2
    far = 1 / load + 1j * omega * far_cap / 2
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return (1 / resistance) / (near * (a + b * far) + (c + d * far))


def pulse_cursors(frequency, response, edge=None, samples_per_ui=SAMPLES_PER_UI):
    """Response to one UI of 1 V, as cursors (rows) by phase (columns).

    The edges are linear ramps. By default each lasts one period of the grid's last frequency,
    the fastest that its band holds without ringing, so a wide-band channel passes the pulse
    flat.
    """
    edge = 1 / frequency[-1] if edge is None else edge
    _, values = pulse_response(frequency, response, 1.0, UI, edge, 0.0, UI / samples_per_ui)
    cursors = values.size // samples_per_ui
    return values[:cursors * samples_per_ui].reshape(cursors, samples_per_ui)


def equalize(cursors, main, post):
    """Far-end response to one +1 bit through the FFE: q_j = main p_j + post p_(j-1)."""
    cursors = np.asarray(cursors, dtype=float)
    before = np.concatenate(([0.0], cursors[:-1]))
    return main * cursors + post * before


def eye_height(equalized, main):
    """Inner eye in volts peak to peak: the main cursor less every other cursor's magnitude."""
    equalized = np.asarray(equalized, dtype=float)
    isi = np.abs(equalized).sum() - abs(equalized[main])
    return 2 * (equalized[main] - isi)


def eye(cursors_by_phase, main_tap, post_tap):
    """Eye height, main cursor, phase and equalized cursors, at the phase of the largest eye.

    The main cursor of a phase is its largest equalized cursor.
    """
    cursors_by_phase = np.asarray(cursors_by_phase, dtype=float)
    best = None
    for phase in range(cursors_by_phase.shape[1]):
        equalized = equalize(cursors_by_phase[:, phase], main_tap, post_tap)
        cursor = int(np.argmax(equalized))
        height = eye_height(equalized, cursor)
        if best is None or height > best[0]:
            best = (height, cursor, phase, equalized)
    return best


# budget

def budget(tables, code_pu, code_pd, h=MISSION_SETTING, channel=None, with_driver=False):
    """Every line of the budget at one corner, in volts, ohms, farads and dB."""
    h = check_setting(h)
    frequency, abcd = load_channel() if channel is None else channel
    try:
        link.check_extraction(tables)
    except link.LinkError as error:
        raise BudgetError(str(error)) from error
    lines = {"corner": tables.get("corner") or "", "code_pu": code_pu, "code_pd": code_pd, "h": h}

    # driver
    pull_up, pull_down = side_conductance(tables, code_pu, code_pd)
    lines["pull_up_ohm"], lines["pull_down_ohm"] = 1 / pull_up, 1 / pull_down
    resistance = source_resistance(tables, code_pu, code_pd)
    lines["source_ohm"] = resistance / 2
    lines["divider"] = LOAD_OHMS / (resistance + LOAD_OHMS)
    lines["launch_transition_vpp"] = launch_swing(tables, code_pu, code_pd, h, 1, 0)
    lines["launch_steady_vpp"] = launch_swing(tables, code_pu, code_pd, h, 1, 1)
    transition, steady = levels(tables, code_pu, code_pd, h)
    lines["deemphasis_db"] = 20 * math.log10(transition / steady)
    main, post = taps(transition, steady)
    lines["main_tap_v"], lines["post_tap_v"] = main, post

    # channel
    lines["sdd21_dc_db"] = sdd21(frequency, abcd, 0.0)
    lines["sdd21_nyquist_db"] = sdd21(frequency, abcd, NYQUIST)
    pad = tables["pad_cap"]
    lines["pad_cap_f"] = pad
    cursors = pulse_cursors(frequency, transfer(frequency, abcd, resistance, pad, pad))

    # eye
    height, cursor, phase, equalized = eye(cursors, main, post)
    pulse = cursors[:, phase]
    lines["pulse_main_v"] = transition * pulse[cursor]
    lines["pulse_post_v"] = transition * pulse[cursor + 1]
    lines["equalized_main_v"] = equalized[cursor]
    lines["residual_isi_v"] = np.abs(equalized).sum() - abs(equalized[cursor])
    lines["eye_vpp"] = height

    if with_driver:
        lines.update(driver_lines(tables, code_pu, code_pd, frequency, abcd, resistance,
                                  main, post))
    return lines


def driver_lines(tables, code_pu, code_pd, frequency, abcd, resistance, main, post):
    """The same eye with the driver's measured admittance, then with the model's source edge too.

    These lines show what the plain budget leaves out. The admittance comes from the model's
    AC run at code 16, and the edge is the ramp that the model fits to its launch bench, so the
    last line is the model's own pulse response.
    """
    try:
        admittance = link.driver_admittance(tables, frequency)
        edge, _ = link.source_edge(tables, frequency)
    except link.LinkError as error:
        raise BudgetError(str(error)) from error
    lines = {"source_edge_s": edge}
    at = int(np.argmin(np.abs(frequency - NYQUIST)))
    lines["driver_cap_f"] = float(admittance[at].imag / (2 * np.pi * frequency[at]))
    lines["driver_conductance_s"] = float(admittance[at].real)

    pad = tables["pad_cap"]
    loaded = transfer(frequency, abcd, resistance, pad, pad, admittance)
    lines["eye_with_driver_vpp"] = eye(pulse_cursors(frequency, loaded), main, post)[0]
    lines["eye_with_edge_vpp"] = eye(pulse_cursors(frequency, loaded, edge), main, post)[0]
    return lines


def far_end_eye(tables, code_pu, code_pd, h=MISSION_SETTING, channel=None):
    """The budget's far-end eye height in volts peak to peak."""
    return budget(tables, code_pu, code_pd, h, channel)["eye_vpp"]


def load_tables(path):
    try:
        return link.load_tables(path)
    except link.LinkError as error:
        raise BudgetError(str(error)) from error


# table

ROWS = [
    ("codes pu, pd", lambda b: f"{b['code_pu']}, {b['code_pd']}"),
    ("FFE setting h", lambda b: f"{b['h']}"),
    ("side pulling up, down (ohm)", lambda b: f"{b['pull_up_ohm']:.2f}, {b['pull_down_ohm']:.2f}"),
    ("source, mean of a side (ohm)", lambda b: f"{b['source_ohm']:.2f}"),
    ("divider into 100 ohm", lambda b: f"{b['divider']:.4f}"),
    ("launch at DC, after a change (mVppd)", lambda b: f"{1e3 * b['launch_transition_vpp']:.1f}"),
    ("launch at DC, repeated bit (mVppd)", lambda b: f"{1e3 * b['launch_steady_vpp']:.1f}"),
    ("de-emphasis (dB)", lambda b: f"{b['deemphasis_db']:.2f}"),
    ("main, post tap (V)", lambda b: f"{b['main_tap_v']:.4f}, {b['post_tap_v']:.4f}"),
    ("channel SDD21 at DC (dB)", lambda b: f"{b['sdd21_dc_db']:.2f}"),
    ("channel SDD21 at 1.25 GHz (dB)", lambda b: f"{b['sdd21_nyquist_db']:.2f}"),
    ("pad capacitance, each end (fF)", lambda b: f"{1e15 * b['pad_cap_f']:.1f}"),
    ("pulse main cursor, no FFE (mV)", lambda b: f"{1e3 * b['pulse_main_v']:.1f}"),
    ("pulse first post-cursor (mV)", lambda b: f"{1e3 * b['pulse_post_v']:.1f}"),
    ("post over main cursor (%)", lambda b: f"{100 * b['pulse_post_v'] / b['pulse_main_v']:.1f}"),
    ("main cursor with FFE (mV)", lambda b: f"{1e3 * b['equalized_main_v']:.1f}"),
    ("residual ISI, sum of magnitudes (mV)", lambda b: f"{1e3 * b['residual_isi_v']:.1f}"),
    ("far-end eye height (mVppd)", lambda b: f"{1e3 * b['eye_vpp']:.1f}"),
]

DRIVER_ROWS = [
    ("driver capacitance at 1.25 GHz (pF)", lambda b: f"{1e12 * b['driver_cap_f']:.3f}"),
    ("driver conductance rise at 1.25 GHz (mS)",
     lambda b: f"{1e3 * b['driver_conductance_s']:.2f}"),
    ("eye with the driver's admittance (mVppd)", lambda b: f"{1e3 * b['eye_with_driver_vpp']:.1f}"),
    ("model's source edge, full ramp (ps)", lambda b: f"{1e12 * b['source_edge_s']:.1f}"),
    ("eye with the admittance and that edge (mVppd)",
     lambda b: f"{1e3 * b['eye_with_edge_vpp']:.1f}"),
]


def table_text(columns):
    """A markdown table with a column for each corner's budget."""
    rows = ROWS + (DRIVER_ROWS if all("driver_cap_f" in column for column in columns) else [])
    names = [column["corner"] or f"run {k + 1}" for k, column in enumerate(columns)]
    lines = ["| Line | " + " | ".join(names) + " |",
             "|---|" + "---|" * len(columns)]
    for label, cell in rows:
        lines.append(f"| {label} | " + " | ".join(cell(column) for column in columns) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("TABLES", "PU", "PD"),
                        help="the model's link_tables.json and the codes it found; once a corner")
    parser.add_argument("--h", type=int, default=MISSION_SETTING, help="FFE setting")
    parser.add_argument("--channel", default=str(CHANNEL), help="channel S-parameters (.s4p)")
    parser.add_argument("--driver", action="store_true",
                        help="add the eye with the driver's admittance and the model's edge")
    args = parser.parse_args(argv)
    try:
        channel = load_channel(args.channel)
        columns = []
        for path, code_pu, code_pd in args.run:
            try:
                codes = int(code_pu), int(code_pd)
            except ValueError as error:
                raise BudgetError(f"codes {code_pu} {code_pd} are not whole numbers") from error
            columns.append(budget(load_tables(path), *codes, args.h, channel, args.driver))
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(table_text(columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
