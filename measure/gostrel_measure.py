"""Gostrel output measurements"""

import io
import math

import numpy as np

PWM_HZ = 49.92e6 / 10
WINDOW_S = 26 / PWM_HZ
LOWPASS_HZ = 20e3
SETTLE_BAND_V = 2e-3
FULL_SCALE = 0.8


class RecordError(ValueError):
    """A record that is missing, garbled or too short to measure."""


def read_record(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays: 'time' and each requested column.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            body = stream.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None

    if not header or header[0] != "time":
        raise RecordError(f"{path}: no header line starting with 'time'")
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    if not body.strip():
        raise RecordError(f"{path}: no rows")
    try:
        table = np.loadtxt(io.StringIO(body), ndmin=2, comments=None)
    except ValueError as error:
        raise RecordError(f"{path}: unparsed value or uneven rows ({error})") from None
    if len(table) < 16:
        raise RecordError(f"{path}: only {len(table)} rows")
    if table.shape[1] != len(header):
        raise RecordError(f"{path}: rows do not have {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: value that is not finite")

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")

    record = {"time": time}
    for name in columns:
        record[name] = table[:, header.index(name)]
    return record


def binned(time, value, step):
    """Means of the piecewise-linear record over bins of one step.

    Averaging each bin keeps the PWM carrier from aliasing into the band.
    Returns the bins' end times and their means.
    """
    edges = np.arange(time[0], time[-1] + step / 2, step)
    if len(edges) < 3:
        raise RecordError("record shorter than two bins")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    integral = np.interp(edges, time, area)
    return edges[1:], np.diff(integral) / step


def moving_mean(time, value, window=WINDOW_S, step=None):
    """Trailing mean over window, on a uniform grid.

    Points less than one window after the start have no mean and are NaN.
    """
    step = step or window / 520
    grid, samples = binned(time, value, step)
    length = int(round(window / step))
    if length < 2 or len(samples) <= length:
        raise RecordError("record shorter than one averaging window")
    cumulative = np.concatenate(([0.0], np.cumsum(samples)))
    mean = np.full(len(samples), np.nan)
    mean[length - 1:] = (cumulative[length:] - cumulative[:-length]) / length
    return grid, mean


def window_mean(time, value, end, window=WINDOW_S):
    """Mean of value over the window that ends at end (trapezoid rule)."""
    start = end - window
    if start < time[0] or end > time[-1]:
        raise RecordError(f"window {start:.3e} to {end:.3e} s lies outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / window)


def lowpass(time, value, corner=LOWPASS_HZ, step=None, start=None, initial=None):
    """Second-order Butterworth low-pass, bilinear transform, uniform grid.

    The filter starts at rest at initial (default: the first kept sample) and
    sees only the record from start on (default: its first sample).
    """
    step = step or 1 / (corner * 5000)
    if start is not None:
        if start < time[0] or start >= time[-1]:
            raise RecordError(f"filter start {start:.3e} s lies outside the record")
        first = np.interp(start, time, value)
        kept = time > start
        time = np.concatenate(([start], time[kept]))
        value = np.concatenate(([first], value[kept]))
    grid, samples = binned(time, value, step)
    warped = 2 / step * math.tan(math.pi * corner * step)
    k = warped * step / 2
    q = 1 / math.sqrt(2)
    norm = 1 + k / q + k * k
    b0 = k * k / norm
    b1 = 2 * b0
    b2 = b0
    a1 = 2 * (k * k - 1) / norm
    a2 = (1 - k / q + k * k) / norm

    out = np.empty_like(samples)
    rest = samples[0] if initial is None else initial
    x1 = x2 = y1 = y2 = rest
    for index, x0 in enumerate(samples):
        y0 = b0 * x0 + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2
        out[index] = y0
        x2, x1 = x1, x0
        y2, y1 = y1, y0
    return grid, out


def settle_time(grid, mean, start, final, band=SETTLE_BAND_V):
    """Time after start from which mean stays within band of final.

    Samples before start, and NaN samples, are not judged.
    """
    judged = (grid >= start) & np.isfinite(mean)
    if not np.any(judged):
        raise RecordError("no mean after the start time")
    outside = judged & (np.abs(mean - final) > band)
    if not np.any(outside):
        return 0.0
    last = grid[outside][-1]
    if last >= grid[judged][-1]:
        raise RecordError("the mean never settles within the record")
    return float(last - start)


def pop_peak(grid, filtered, start, final):
    """Largest excursion of the filtered output outside the band from zero to final."""
    judged = grid >= start
    if not np.any(judged):
        raise RecordError("no filtered output after the start time")
    low, high = min(0.0, final), max(0.0, final)
    segment = filtered[judged]
    above = np.max(segment - high)
    below = np.max(low - segment)
    return float(max(above, below, 0.0))


def expected_output(coarse, fine, vdd):
    """Differential output of the transfer formula, 0.8 x code x VDD."""
    code = (2 * coarse - 32) / 32 + (2 * fine - 32) / 256
    return FULL_SCALE * code * vdd


def levels(time, coarse, fine, shortest=100e-9):
    """Segments of constant code as (start, end, m_c, m_f).

    coarse and fine are the ones counts against time, as recorded by the deck.
    Segments shorter than shortest are pin edges caught mid-way and are dropped.
    """
    codes = list(zip(np.rint(coarse).astype(int), np.rint(fine).astype(int)))
    raw = []
    start = time[0]
    for index in range(1, len(codes)):
        if codes[index] != codes[index - 1]:
            raw.append([start, time[index], *codes[index - 1]])
            start = time[index]
    raw.append([start, time[-1], *codes[-1]])

    segments = []
    for segment in raw:
        if segment[1] - segment[0] < shortest:
            continue
        if segments and segments[-1][2:] == segment[2:]:
            segments[-1][1] = segment[1]
        elif segments:
            segments[-1][1] = segment[0]
            segments.append(segment)
        else:
            segments.append(segment)
    if not segments:
        raise RecordError("no code level lasts long enough to measure")
    return [(start, end, min(int(c), 32), min(int(f), 32)) for start, end, c, f in segments]


def release_time(time, pd, vdd):
    """Time at which the power-down pin falls through half the supply."""
    high = pd > vdd / 2
    if not high[0]:
        raise RecordError("power-down is not asserted at the start of the record")
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falling) == 0:
        raise RecordError("power-down is never released")
    index = falling[0]
    fraction = (pd[index] - vdd / 2) / (pd[index] - pd[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def crossings(time, value, threshold, rising=True):
    """Times at which value crosses threshold, rising or falling, interpolated."""
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def reset_release(time, reset, vdd, after):
    """Time at which the logic's reset falls after the power-down release.

    A channel that never leaves reset fails here.
    """
    falls = crossings(time, reset, vdd / 2, rising=False)
    falls = falls[falls > after]
    if len(falls) == 0:
        raise RecordError("reset never falls after the power-down release")
    return float(falls[0])


def code_arrival(frame_starts, change, reset_fall, guard=10e-9):
    """Frame start at which a code set on the pins at change reaches the DAC.

    The logic samples the pins at each frame start and loads idle code through
    reset and at the boundary that releases it, so a live code arrives at the
    first frame start after both the pin change and the reset release.
    """
    later = frame_starts[(frame_starts > change + guard) & (frame_starts > reset_fall + guard)]
    if len(later) == 0:
        raise RecordError(f"no frame start after the code set at {change:.3e} s")
    return float(later[0])


def bridge_activity(time, outp, outn, vdd, end, window=WINDOW_S):
    """Bridge common mode over supply and rising edges of OUTP in the window ending at end.

    A running bridge at idle averages half the supply on each output and switches
    once per PWM period. A muted bridge holds both outputs low.
    """
    common = window_mean(time, (outp + outn) / 2, end, window) / vdd
    edges = crossings(time, outp, vdd / 2)
    count = int(np.count_nonzero((edges > end - window) & (edges <= end)))
    return common, count
