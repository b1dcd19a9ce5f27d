"""Gostrel audio measurements"""

import math

import numpy as np

from gostrel_measure import FULL_SCALE, RecordError, read_record

BAND_LOW_HZ = 20.0
BAND_HIGH_HZ = 20e3
TONE_HALF_WIDTH = 6
SHORTEST = 4096


def read_output(path, column="vout"):
    """Read a model record, returning the sample rate and the column's samples.

    The samples must be evenly spaced in time.
    """
    record = read_record(path, [column])
    time = record["time"]
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise RecordError(f"{path}: samples are not evenly spaced")
    return 1.0 / step, record[column]


def a_weighting_db(frequency):
    """IEC 61672-1 A-weighting in dB, 0 dB at 1 kHz."""
    f2 = np.asarray(frequency, dtype=float) ** 2
    with np.errstate(divide="ignore"):
        response = (12194.0 ** 2 * f2 ** 2
                    / ((f2 + 20.6 ** 2) * np.sqrt((f2 + 107.7 ** 2) * (f2 + 737.9 ** 2)) * (f2 + 12194.0 ** 2)))
        return 20 * np.log10(response) + 2.0


def spectrum(samples, rate):
    """One-sided power per bin, Blackman-Harris window, in V^2.

    A tone's bins sum to its mean square and white noise's bins to its variance.
    """
    samples = np.asarray(samples, dtype=float)
    if len(samples) < SHORTEST:
        raise RecordError(f"{len(samples)} samples, fewer than {SHORTEST}")
    index = np.arange(len(samples))
    phase = 2 * np.pi * index / len(samples)
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    transform = np.fft.rfft((samples - np.mean(samples)) * window)
    power = 2 * np.abs(transform) ** 2 / (len(samples) * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(len(samples), 1.0 / rate)
    return frequency, power


def tone_peak(frequency, power, tone_hz):
    """Bin of the largest power within two bins of tone_hz."""
    expected = int(round(tone_hz / frequency[1]))
    return expected - 2 + int(np.argmax(power[expected - 2:expected + 3]))


def band_analysis(samples, rate, tone_hz, weighted):
    """Tone power and the power of everything else in 20 Hz to 20 kHz, in V^2.

    Also returns the unweighted rest and the bandwidth it covers, for a density.
    The tone must stand clear of the rest within two bins of tone_hz.
    """
    frequency, power = spectrum(samples, rate)
    bin_hz = frequency[1]
    if not BAND_LOW_HZ < tone_hz < BAND_HIGH_HZ:
        raise RecordError(f"tone at {tone_hz:.1f} Hz lies outside the band")
    if tone_hz - (TONE_HALF_WIDTH + 1) * bin_hz < BAND_LOW_HZ:
        raise RecordError(f"record too short: bins of {bin_hz:.1f} Hz cannot separate the tone")

    peak = tone_peak(frequency, power, tone_hz)
    band = (frequency >= BAND_LOW_HZ) & (frequency <= BAND_HIGH_HZ)
    tone = np.zeros(len(power), dtype=bool)
    tone[peak - TONE_HALF_WIDTH:peak + TONE_HALF_WIDTH + 1] = True
    rest = band & ~tone
    if power[peak] < 100 * np.median(power[rest]):
        raise RecordError(f"no tone near {tone_hz:.1f} Hz: its peak stands less than 20 dB above the floor")

    weight = 10 ** (a_weighting_db(frequency) / 10) if weighted else np.ones(len(power))
    tone_power = float(np.sum(power[tone] * weight[tone]))
    rest_power = float(np.sum(power[rest] * weight[rest]))
    flat_power = float(np.sum(power[rest]))
    return tone_power, rest_power, flat_power, np.count_nonzero(rest) * bin_hz


def thd_n_db(samples, rate, tone_hz, weighted=False):
    """THD+N in dB: everything in 20 Hz to 20 kHz but the tone, against the tone."""
    tone_power, rest_power, _, _ = band_analysis(samples, rate, tone_hz, weighted)
    return 10 * math.log10(rest_power / tone_power)


def harmonics_db(samples, rate, tone_hz, orders=range(2, 8)):
    """Power of each harmonic against the tone, in dB, each over the tone's own width."""
    frequency, power = spectrum(samples, rate)
    peak = tone_peak(frequency, power, tone_hz)
    tone_power = np.sum(power[peak - TONE_HALF_WIDTH:peak + TONE_HALF_WIDTH + 1])
    levels = []
    for order in orders:
        centre = order * peak
        if frequency[min(centre, len(frequency) - 1)] > BAND_HIGH_HZ:
            raise RecordError(f"harmonic {order} of {tone_hz:.1f} Hz lies above the band")
        harmonic_power = np.sum(power[centre - TONE_HALF_WIDTH:centre + TONE_HALF_WIDTH + 1])
        levels.append(10 * math.log10(harmonic_power / tone_power))
    return levels


def tone_dbfs(samples, rate, tone_hz, vdd):
    """Tone level against full scale, a sine of 0.8 x VDD peak."""
    tone_power, _, _, _ = band_analysis(samples, rate, tone_hz, weighted=False)
    full_scale = (FULL_SCALE * vdd) ** 2 / 2
    return 10 * math.log10(tone_power / full_scale)


def dynamic_range_db(samples, rate, tone_hz, level_dbfs=-60.0):
    """Dynamic range by the -60 dBFS method: A-weighted SNR+D of the tone plus its level below full scale."""
    return -thd_n_db(samples, rate, tone_hz, weighted=True) - level_dbfs


def noise_floor(samples, rate, tone_hz):
    """In-band noise without the tone: A-weighted rms in V and mean unweighted density in V/rtHz."""
    _, rest_power, flat_power, bandwidth = band_analysis(samples, rate, tone_hz, weighted=True)
    return math.sqrt(rest_power), math.sqrt(flat_power / bandwidth)
