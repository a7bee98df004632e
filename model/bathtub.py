#!/usr/bin/env python3
"""Bathtub of the model's far end: eye opening and estimated bit error rate against phase."""

import argparse
import math
import os
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402
from scipy.special import log_ndtr, logsumexp  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches", ROOT / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import link  # noqa: E402
import measure  # noqa: E402

# assumed impairments, none of which the model or the transistor benches hold
NOISE_V = 2e-3
RANDOM_JITTER_S = 2e-12
DETERMINISTIC_JITTER_S = 10e-12

TARGET_BER = 1e-12
LOWEST_PRINTED = -30
STEPS_PER_UI = 64
SCAN_UI = 1.0
MIN_BITS = link.MIN_BITS


class BathtubError(Exception):
    """A samples file or a setting that the scan can't use."""


def far_end(samples_path, pattern="prbs7", min_bits=MIN_BITS):
    """The far-end waveform of the longest PRBS run and the bits whose main cursors it holds.

    Returns the waveform as a spline over time, the main-cursor time of each compared bit,
    and their signs (+1 for a one).
    """
    try:
        data = link.read_samples(samples_path)
        first, stop = link.pattern_stretch(data["bits"], data["park"], pattern)
    except link.LinkError as error:
        raise BathtubError(str(error)) from error
    ui, per_ui, cursors = data["ui"], data["samples_per_ui"], data["cursors"]

    # as in the model's eye: the run's first bits still hold what came before it, and the
    # scan reaches a UI past the last compared bit's main cursor
    warmup = cursors + 2
    last = min(stop, len(data["bits"]) - cursors - 2)
    bits = np.arange(first + warmup, last)
    if bits.size < min_bits:
        raise BathtubError(f"{samples_path}: the longest {pattern} run gives {max(bits.size, 0)} "
                           f"bits, at least {min_bits} needed")

    rows = np.arange(first, len(data["bits"]))
    time = (rows[:, None] * ui + data["start"] + np.arange(per_ui)[None, :] * ui / per_ui).ravel()
    waveform = CubicSpline(time, data["samples"][first:].ravel())
    centres = bits * ui + data["start"] + data["main"]
    signs = np.where(data["bits"][bits] == 1, 1.0, -1.0)

    samples = waveform(centres)
    score = float(np.dot(samples, signs) / max(np.abs(samples).sum(), 1e-30))
    if score < measure.ALIGN_MIN:
        raise BathtubError(f"{samples_path}: the far end does not follow the bits at the main "
                           f"cursor (correlation {score:.3f})")
    return waveform, centres, signs, ui


def opening(waveform, centres, signs, offsets):
    """Inner eye height (lowest one less highest zero) at each offset from the main cursors."""
    heights = np.empty(len(offsets))
    ones = signs > 0
    if ones.all() or not ones.any():
        raise BathtubError("the compared bits are all equal")
    for k, offset in enumerate(offsets):
        values = waveform(centres + offset)
        heights[k] = values[ones].min() - values[~ones].max()
    return heights


def log_error_rate(waveform, centres, signs, offsets, noise, jitter, deterministic):
    """Natural log of the estimated bit error rate at each offset.

    Each bit errs with Q(s v / sigma), sigma the root-sum-square of the noise and the random
    jitter times the waveform's slope there. The deterministic jitter is a dual Dirac: half the
    bits are sampled early by half of it and half late.
    """
    if not noise > 0 or jitter < 0 or deterministic < 0:
        raise BathtubError("noise must be positive, jitter and deterministic jitter not negative")
    slope = waveform.derivative()
    result = np.empty(len(offsets))
    for k, offset in enumerate(offsets):
        terms = []
        for shift in (-deterministic / 2, deterministic / 2):
            at = centres + offset + shift
            sigma = np.hypot(noise, slope(at) * jitter)
            terms.append(log_ndtr(-signs * waveform(at) / sigma))
        terms = np.concatenate(terms)
        result[k] = logsumexp(terms) - math.log(terms.size)
    return result


def crossings(offsets, values, level):
    """The interval around the lowest value where values stay below level, interpolated."""
    values = np.asarray(values, dtype=float)
    best = int(np.argmin(values))
    if not values[best] < level:
        return None
    low, high = best, best
    while low > 0 and values[low - 1] < level:
        low -= 1
    while high < len(values) - 1 and values[high + 1] < level:
        high += 1
    if low == 0 or high == len(values) - 1:
        raise BathtubError("the opening does not close within the scan")

    def between(a, b):
        share = (level - values[a]) / (values[b] - values[a])
        return offsets[a] + (offsets[b] - offsets[a]) * share

    return between(low - 1, low), between(high, high + 1)


def scan(samples_path, pattern="prbs7", noise=NOISE_V, jitter=RANDOM_JITTER_S,
         deterministic=DETERMINISTIC_JITTER_S, target=TARGET_BER, steps=STEPS_PER_UI,
         min_bits=MIN_BITS):
    """Opening and log10 BER against the offset from the main cursor, and their figures."""
    if not 0 < target < 0.5:
        raise BathtubError(f"target error rate {target!r} must lie between 0 and 0.5")
    waveform, centres, signs, ui = far_end(samples_path, pattern, min_bits)
    offsets = np.arange(-steps * SCAN_UI, steps * SCAN_UI + 1) * ui / steps
    heights = opening(waveform, centres, signs, offsets)
    log10_ber = log_error_rate(waveform, centres, signs, offsets, noise, jitter,
                               deterministic) / math.log(10)

    figures = {"offsets_ui": offsets / ui, "opening_v": heights, "log10_ber": log10_ber,
               "bits": int(centres.size), "noise_v": noise, "jitter_s": jitter,
               "deterministic_s": deterministic, "target": target}
    closed = crossings(offsets, -heights, 0.0)
    figures["eye_height_v"] = float(heights.max())
    figures["eye_width_ui"] = 0.0 if closed is None else (closed[1] - closed[0]) / ui
    walls = crossings(offsets, log10_ber, math.log10(target))
    if walls is None:
        figures["width_at_target_ui"] = 0.0
        figures["centre_ui"] = float(offsets[int(np.argmin(log10_ber))] / ui)
    else:
        figures["width_at_target_ui"] = (walls[1] - walls[0]) / ui
        figures["centre_ui"] = (walls[0] + walls[1]) / 2 / ui
    centre = figures["centre_ui"] * ui
    figures["log10_ber_centre"] = float(np.interp(centre, offsets, log10_ber))
    figures["opening_centre_v"] = float(np.interp(centre, offsets, heights))
    return figures


def plot(figures, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = figures["offsets_ui"] - figures["centre_ui"]
    shown = np.abs(offsets) <= 0.75
    offsets = offsets[shown]
    floor = -20
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(offsets, np.maximum(figures["log10_ber"][shown], floor), color="tab:blue")
    top.axhline(math.log10(figures["target"]), color="grey", linestyle="--", linewidth=0.8)
    top.set_ylim(floor, 0)
    top.set_ylabel("log10 BER (estimate)")
    top.set_title("Bathtub of the real-number model's far end, PRBS7", fontsize=10)
    top.text(0.5, 0.08,
             f"assumed: Gaussian noise {figures['noise_v'] * 1e3:g} mV rms,\n"
             f"random jitter {figures['jitter_s'] * 1e12:g} ps rms, "
             f"dual Dirac {figures['deterministic_s'] * 1e12:g} ps pp\n"
             f"width at BER {figures['target']:g}: {figures['width_at_target_ui']:.3f} UI",
             transform=top.transAxes, ha="center", va="bottom", fontsize=7)
    top.grid(True, linewidth=0.3)
    bottom.plot(offsets, figures["opening_v"][shown] * 1e3, color="tab:green")
    bottom.axhline(0, color="grey", linewidth=0.8)
    bottom.set_ylabel("inner eye (mVppd)")
    bottom.set_xlabel("sampling phase from the centre (UI)")
    bottom.text(0.5, 0.06,
                f"noiseless: width {figures['eye_width_ui']:.3f} UI, inner eye "
                f"{figures['opening_centre_v'] * 1e3:.1f} mV at the centre, "
                f"{figures['eye_height_v'] * 1e3:.1f} mV at most",
                transform=bottom.transAxes, ha="center", va="bottom", fontsize=7)
    bottom.grid(True, linewidth=0.3)
    figure.text(0.01, 0.005, f"model, {figures['bits']} bits: {label}", fontsize=7, ha="left",
                va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", help="link_samples.txt of a model bench run")
    parser.add_argument("--pattern", choices=sorted(link.PATTERNS), default="prbs7")
    parser.add_argument("--noise-mv", type=float, default=NOISE_V * 1e3, help="rms, differential")
    parser.add_argument("--jitter-ps", type=float, default=RANDOM_JITTER_S * 1e12, help="rms")
    parser.add_argument("--deterministic-ps", type=float, default=DETERMINISTIC_JITTER_S * 1e12,
                        help="peak to peak, dual Dirac")
    parser.add_argument("--target", type=float, default=TARGET_BER)
    parser.add_argument("--min-bits", type=int, default=MIN_BITS)
    parser.add_argument("--png", help="writes the bathtub plot here")
    parser.add_argument("--run", default="", help="names the run on the plot")
    args = parser.parse_args(argv)
    try:
        figures = scan(args.samples, args.pattern, args.noise_mv * 1e-3, args.jitter_ps * 1e-12,
                       args.deterministic_ps * 1e-12, args.target, min_bits=args.min_bits)
    except BathtubError as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 1
    prefix = f"bathtub_{args.pattern}"
    print(f"note: estimate from the model with Gaussian noise {args.noise_mv:g} mV rms, random "
          f"jitter {args.jitter_ps:g} ps rms and {args.deterministic_ps:g} ps pp dual-Dirac "
          f"jitter, "
          f"over {figures['bits']} bits")
    print(f"{prefix}_opening_max_mv = {figures['eye_height_v'] * 1e3:.1f}")
    print(f"{prefix}_opening_centre_mv = {figures['opening_centre_v'] * 1e3:.1f}")
    print(f"{prefix}_eye_width_ui = {figures['eye_width_ui']:.3f}")
    print(f"{prefix}_width_at_target_ui = {figures['width_at_target_ui']:.3f}")
    if figures["log10_ber_centre"] < LOWEST_PRINTED:
        print(f"note: the estimate at the centre is below 1e{LOWEST_PRINTED}")
    else:
        print(f"{prefix}_log10_ber_centre = {figures['log10_ber_centre']:.1f}")
    if args.png:
        plot(figures, args.png, args.run or str(args.samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
