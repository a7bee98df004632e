"""Lane's compared window: one PRBS7 period after the warm-up, inside the run."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "circuits"))

import lane  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402

UI = stimulus.UI
FILES = ["--cells", "cells.sp", "--header", "header.sp", "--dir", "run"]


def far_end(bits, centre, stop, swing=0.3, edge=100e-12):
    """NRZ far end with bit n centred at centre + n UI, linear edges, from 0 to stop."""
    time = np.arange(0.0, stop, 2e-12)
    boundaries = centre + (np.arange(len(bits)) - 0.5) * UI
    levels = np.where(np.asarray(bits) == 1, swing, -swing)
    edge_times = np.column_stack([boundaries - edge / 2, boundaries + edge / 2]).ravel()
    edge_levels = np.column_stack([np.roll(levels, 1), levels]).ravel()
    edge_levels[0] = -swing
    return time, np.interp(time, edge_times, edge_levels)


def test_one_pattern_period_is_compared():
    args = lane.parse_args(FILES)
    assert args.bits == stimulus.PRBS7_PERIOD == 127


def test_compared_bits_carry_every_prbs7_state():
    args = lane.parse_args(FILES)
    bits, _ = stimulus.stream_bits(args.warmup + args.bits)
    assert args.warmup >= 6
    states = {tuple(bits[n - 6:n + 1]) for n in range(args.warmup, args.warmup + args.bits)}
    assert len(states) == 127
    assert (0,) * 7 not in states


def test_shorter_comparison_is_refused():
    with pytest.raises(SystemExit):
        lane.parse_args(FILES + ["--bits", "126"])


def test_comparison_at_the_latest_latency_fits_in_the_run():
    args = lane.parse_args(FILES)
    timing = stimulus.LaneTiming()
    first = timing.bit_zero_capture()
    stop = lane.run_stop(timing, args.latency_max, args.warmup, args.bits)
    bits, _ = stimulus.stream_bits(args.warmup + args.bits + 40)
    latest = first + args.latency_max
    time, value = far_end(bits, latest, stop)
    result = measure.compare_bits(time, value, bits, UI, (first, latest),
                                  stimulus.PRBS7_PERIOD, args.warmup, args.bits)
    assert (result.bit_errors, result.bits_compared) == (0, 127)
    assert result.sample_time == pytest.approx(latest, abs=0.01 * UI)

    # the run ends a UI after the scan's last sample, so two UI less run off the end
    time, value = far_end(bits, latest, stop - 2 * UI)
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        measure.compare_bits(time, value, bits, UI, (first, latest), stimulus.PRBS7_PERIOD,
                             args.warmup, args.bits)
