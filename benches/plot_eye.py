#!/usr/bin/env python3
"""Far-end eye of a saved lane waveform, as a PNG."""

import argparse
import io
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402


def load(path):
    try:
        saved = np.load(path)
        data = {key: saved[key] for key in ("time", "differential", "sample_time", "ui",
                                            "first_bit", "bits")}
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"plot_eye: {path}: {error}")
    return data


def plot(data, output, title):
    time, value = data["time"], data["differential"]
    ui, sample_time = float(data["ui"]), float(data["sample_time"])
    first, count = int(data["first_bit"]), int(data["bits"])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)

    # one trace of two UI around each compared bit
    for m in range(first, first + count):
        centre = sample_time + m * ui
        inside = (time >= centre - ui) & (time <= centre + ui)
        axes.plot((time[inside] - centre) / ui, value[inside] * 1e3, color="tab:blue",
                  linewidth=0.5, alpha=0.4)

    axes.axhline(0, color="gray", linewidth=0.8)
    axes.axvline(0, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title or f"far-end eye, {count} bits")
    axes.grid(alpha=0.3)
    figure.tight_layout()

    # A palette of 128 colours keeps the many faint traces under 100 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=128, method=Image.Quantize.FASTOCTREE).save(output, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="far_end.npz written by benches/lane.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    plot(load(args.data), args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
