"""Far-end bit comparison, eye and energy measurements of the lane."""

from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    """A waveform that can't be measured."""


class AlignmentError(MeasureError):
    """The received bits don't line up with the bits sent."""


# correlation of the received samples with the sent bits, over the sum of their magnitudes
ALIGN_MIN = 0.5

# share of the supply's energy by which its groups may miss it, the printed figure's rounding
SPLIT_TOLERANCE = 1e-4


@dataclass
class LinkResult:
    bit_errors: int
    bits_compared: int
    eye_height: float
    eye_width_ui: float
    sample_time: float
    correlation: float


def check_waveform(time, value, name="waveform"):
    """Float arrays of a waveform, or MeasureError when it is missing or garbled."""
    if time is None or value is None:
        raise MeasureError(f"{name}: missing")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or len(time) != len(value):
        raise MeasureError(f"{name}: time and value differ in shape")
    if len(time) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return time, value


def rising_edges(time, value, threshold):
    """Times where value crosses threshold upwards, interpolated."""
    time, value = check_waveform(time, value)
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold):
    """Times where value crosses threshold downwards, interpolated."""
    time, value = check_waveform(time, value)
    return rising_edges(time, -value, -threshold)


def _samples(time, value, first, ui, count):
    at = first + ui * np.arange(count)
    if at[0] < time[0] or at[-1] > time[-1]:
        raise MeasureError(f"samples from {at[0]:.4g} s to {at[-1]:.4g} s "
                           f"fall outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return np.interp(at, time, value)


def _eye(samples, ones):
    """Lowest one, highest zero."""
    return samples[ones].min(), samples[~ones].max()


def compare_bits(time, value, sent, ui, first_bit, span, start, count, steps=200):
    """Aligns the far-end differential waveform to the bits sent and measures its eye.

    sent[m] is bit m of the stream and first_bit = (earliest, latest) bounds the time at
    which bit 0 is sampled, which must span less than the pattern's period of span bits.
    The bits start .. start + count - 1 are compared. The eye is
    the inner eye of those bits, taken in the middle of its opening at the 0 V threshold.
    """
    time, value = check_waveform(time, value, "far-end waveform")
    sent = np.asarray(sent)
    if sent.ndim != 1 or not np.all((sent == 0) | (sent == 1)):
        raise MeasureError("sent bits must be a list of 0 and 1")
    if ui <= 0 or steps < 8 or count < 1 or start < 0:
        raise MeasureError("ui, steps, start and count must be positive")
    if start + count > len(sent):
        raise MeasureError(f"bits {start} to {start + count - 1} go beyond the {len(sent)} sent")
    earliest, latest = first_bit
    if latest < earliest:
        raise MeasureError("first_bit bounds are reversed")
    if latest - earliest >= span * ui:
        raise MeasureError("the latency range must be shorter than the pattern's period")
    ones = sent[start:start + count] == 1
    if ones.all() or not ones.any():
        raise MeasureError("the compared bits are all equal")
    signs = np.where(ones, 1.0, -1.0)

    # latency by correlation
    step = ui / steps
    offsets = earliest + step * np.arange(int(np.floor((latest - earliest) / step)) + 1)
    best_offset, best_score = None, -np.inf
    for offset in offsets:
        samples = _samples(time, value, offset + start * ui, ui, count)
        magnitude = np.abs(samples).sum()
        if magnitude == 0:
            continue
        score = float(np.dot(samples, signs) / magnitude)
        if score > best_score:
            best_offset, best_score = offset, score
    if best_offset is None or best_score < ALIGN_MIN:
        raise AlignmentError(f"received bits do not match those sent "
                             f"(best correlation {best_score:.3f}, at least {ALIGN_MIN} needed)")

    # scan a UI either side, since a correlation that is already perfect can peak at the
    # edge of the eye
    phases = step * np.arange(-steps, steps + 1)
    errors = np.empty(len(phases), dtype=int)
    heights = np.empty(len(phases))
    margins = np.empty(len(phases))
    for k, phase in enumerate(phases):
        samples = _samples(time, value, best_offset + phase + start * ui, ui, count)
        low_one, high_zero = _eye(samples, ones)
        heights[k] = low_one - high_zero
        margins[k] = min(low_one, -high_zero)
        errors[k] = np.count_nonzero((samples > 0) != ones)

    if margins.max() > 0:
        # open at 0 V: sample in the middle between the crossings
        widest = int(np.argmax(margins))
        low, high = widest, widest
        while low > 0 and margins[low - 1] > 0:
            low -= 1
        while high < len(phases) - 1 and margins[high + 1] > 0:
            high += 1
        if low == 0 or high == len(phases) - 1:
            raise MeasureError("the eye at 0 V does not close within a UI: not a data signal")
        left = phases[low - 1] + (phases[low] - phases[low - 1]) * (
            -margins[low - 1] / (margins[low] - margins[low - 1]))
        right = phases[high] + (phases[high + 1] - phases[high]) * (
            margins[high] / (margins[high] - margins[high + 1]))
        width = (right - left) / ui
        sample_time = best_offset + (left + right) / 2
    else:
        # closed: fewest errors, then the largest inner eye, in the middle of a flat top
        candidates = np.where(errors == errors.min(), heights, -np.inf)
        best = int(np.argmax(candidates))
        level = heights[best] - 1e-6 * max(abs(heights[best]), 1e-3)
        low, high = best, best
        while low > 0 and candidates[low - 1] >= level:
            low -= 1
        while high < len(phases) - 1 and candidates[high + 1] >= level:
            high += 1
        width = 0.0
        sample_time = best_offset + phases[(low + high) // 2]

    samples = _samples(time, value, sample_time + start * ui, ui, count)
    low_one, high_zero = _eye(samples, ones)
    errors = int(np.count_nonzero((samples > 0) != ones))

    return LinkResult(bit_errors=errors, bits_compared=count,
                      eye_height=float(low_one - high_zero), eye_width_ui=float(width),
                      sample_time=float(sample_time), correlation=best_score)


def energy(time, power, start, stop):
    """Energy in joules of power (watts) from start to stop, trapezoidal."""
    time, power = check_waveform(time, power, "supply power")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"energy window {start:.4g} s to {stop:.4g} s is not inside the "
                           f"waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside],
                        [np.interp(stop, time, power)]))
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t)))


def energy_per_bit(time, current, voltage, start, stop, bits):
    """Supply energy per bit in joules: current (amperes, out of the supply) times voltage."""
    if bits <= 0:
        raise MeasureError("energy per bit needs a positive bit count")
    time, current = check_waveform(time, current, "supply current")
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), current.shape)
    return energy(time, current * voltage, start, stop) / bits


def energy_split(time, total, groups, voltage, start, stop, bits, tolerance=SPLIT_TOLERANCE):
    """Energy per bit of a supply and of each group it feeds, in joules.

    total and each group's current are in amperes out of the supply. The groups must add up to
    the supply within tolerance of its energy, or a load sits outside the sense sources.
    """
    if not groups:
        raise MeasureError("energy split needs at least one group")
    whole = energy_per_bit(time, total, voltage, start, stop, bits)
    if not whole > 0:
        raise MeasureError(f"supply energy {whole:.4g} J per bit is not positive")
    parts = {name: energy_per_bit(time, current, voltage, start, stop, bits)
             for name, current in groups.items()}
    mismatch = sum(parts.values()) - whole
    if abs(mismatch) > tolerance * whole:
        raise MeasureError(f"the groups add up to {sum(parts.values()):.6g} J per bit, the supply "
                           f"gave {whole:.6g} J per bit ({100 * mismatch / whole:+.3f} %)")
    return whole, parts


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path}: header has {len(header)} columns, {len(names) + 1} expected")
    if not rows:
        raise MeasureError(f"{path}: no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable data ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: rows of unequal length")
    # ngspice repeats a time point at breakpoints; keep the last of each
    keep = np.append(np.diff(table[:, 0]) != 0, True)
    table = table[keep]
    columns = {"time": table[:, 0]}
    for k, name in enumerate(names):
        columns[name] = table[:, k + 1]
    check_waveform(columns["time"], columns[names[0]], path)
    return columns
