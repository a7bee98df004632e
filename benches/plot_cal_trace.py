#!/usr/bin/env python3
"""Replica and driver codes against time from an imped run's trim trace, as a PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import imped  # noqa: E402


def rises(time, flag):
    """Times at which a 0/1 column of the trace goes to 1."""
    flag = np.asarray(flag)
    return time[1:][(flag[1:] == 1) & (flag[:-1] == 0)]


def spans(time, flag):
    """(start, stop) of each run of a 0/1 column at 1, the last one to the trace's end."""
    edges = np.flatnonzero(np.diff(np.concatenate(([0], np.asarray(flag), [0]))))
    return [(time[first], time[min(last, len(time) - 1)])
            for first, last in zip(edges[::2], edges[1::2])]


def plot(title, time, columns, output, run):
    micro = time * 1e6
    figure, panels = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    sides = (("pu", "pull-up", "tab:red"), ("pd", "pull-down", "tab:blue"))
    for axes, (side, label, colour) in zip(panels, sides):
        for start, stop in spans(micro, columns["cal_en"]):
            axes.axvspan(start, stop, color="0.93", zorder=0)

        # the replica's trial code, its half leg as half a code
        setting = columns[f"code_{side}"] + 0.5 * columns[f"half_{side}"]
        axes.step(micro, setting, where="post", color=colour, linewidth=1.4,
                  label=f"{label} replica")
        axes.step(micro, columns[f"driver_{side}"], where="post", color="0.2", linewidth=1.0,
                  linestyle="--", label=f"driver code, {columns[f'driver_{side}'][-1]} at the end")
        for done in rises(micro, columns["cal_done"]):
            axes.axvline(done, color="0.3", linestyle=":", linewidth=0.8)
        failed = columns[f"cal_fail_{side}"][-1]

        axes.set_ylim(-0.5, 32)
        axes.set_yticks(range(0, 33, 8))
        axes.set_ylabel("code")
        axes.grid(alpha=0.3)
        axes.legend(loc="lower right", fontsize=7,
                    title=f"{label}{', cal_fail' if failed else ''}", title_fontsize=7)

    corner = title.split(",")[1].strip() if "," in title else title
    panels[0].set_title(f"Calibration trace at {corner}: schematic, transistor trim", fontsize=10)
    panels[1].set_xlim(micro[0], micro[-1])
    panels[1].set_xlabel("time (µs); cal_en high in grey, cal_done dotted, half leg as 0.5")
    figure.text(0.01, 0.01, f"{title}. Run: {run}", fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help=f"{imped.TRACE_FILE} from an imped run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", default="", help="the run that made the trace, for the label")
    args = parser.parse_args(argv)
    try:
        title, time, columns = imped.read_trace(args.trace)
    except imped.SimulationError as error:
        print(f"plot_cal_trace: {error}", file=sys.stderr)
        return 1
    plot(title, time, columns, args.output, args.run or str(Path(args.trace).parent))
    return 0


if __name__ == "__main__":
    sys.exit(main())
