"""Tests of the audio measurements"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import audio  # noqa: E402
from gostrel_measure import RecordError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
RATE = 96e3
LENGTH = 16384
TONE_HZ = 11 * RATE / LENGTH * 16


def tone(amplitude, frequency, length=LENGTH, rate=RATE):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(length) / rate)


def write_record(path, samples, rate=RATE):
    time = np.arange(1, len(samples) + 1) / rate
    with open(path, "w") as stream:
        stream.write("time vout code\n")
        for moment, value in zip(time, samples):
            stream.write(f"{moment:.12e} {value:.9e} 0.0\n")


# A-weighting against IEC 61672-1 table values, at exact base-ten mid-band frequencies

@pytest.mark.parametrize("frequency, expected", [
    (10 ** 1.5, -39.4), (10 ** 1.8, -26.2), (100, -19.1), (1000, 0.0), (10 ** 3.6, 1.0), (10000, -2.5)])
def test_a_weighting_table(frequency, expected):
    print(f"A-weighting at {frequency} Hz")
    assert audio.a_weighting_db(frequency) == pytest.approx(expected, abs=0.1)


# Spectrum scaling

def test_tone_power_is_its_mean_square():
    print("tone power of a 0.5 V sine")
    frequency, power = audio.spectrum(tone(0.5, TONE_HZ), RATE)
    peak = int(np.argmax(power))
    assert np.sum(power[peak - 6:peak + 7]) == pytest.approx(0.125, rel=1e-3)


def test_white_noise_power_is_its_variance():
    print("noise power of white noise, sigma 1 mV")
    samples = np.random.default_rng(3).normal(0, 1e-3, LENGTH)
    _, power = audio.spectrum(samples, RATE)
    assert np.sum(power) == pytest.approx(1e-6, rel=0.05)


# THD+N with a known answer

def test_thd_n_of_harmonic_and_noise():
    print("THD+N of a tone with a -60 dB second harmonic and white noise")
    sigma = 1e-4
    samples = tone(1.0, TONE_HZ) + tone(1e-3, 2 * TONE_HZ)
    samples = samples + np.random.default_rng(5).normal(0, sigma, LENGTH)
    bin_hz = RATE / LENGTH
    rest_hz = (math.floor(20e3 / bin_hz) - math.ceil(20 / bin_hz) + 1 - 13) * bin_hz
    expected = 10 * math.log10((1e-6 / 2 + sigma ** 2 * rest_hz / (RATE / 2)) / 0.5)
    measured = audio.thd_n_db(samples, RATE, TONE_HZ)
    print(f"expected {expected:.2f} dB, measured {measured:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.3)


def test_thd_n_sees_the_harmonic_alone():
    print("THD+N of a tone with a -70 dB third harmonic")
    samples = tone(1.0, TONE_HZ) + tone(10 ** (-70 / 20), 3 * TONE_HZ)
    assert audio.thd_n_db(samples, RATE, TONE_HZ) == pytest.approx(-70.0, abs=0.1)


# Harmonics against the tone

def test_harmonics_of_a_known_tone():
    print("a tone with its third harmonic at -70 dB and its fifth at -85 dB")
    samples = tone(1.0, TONE_HZ) + tone(10 ** (-70 / 20), 3 * TONE_HZ) + tone(10 ** (-85 / 20), 5 * TONE_HZ)
    levels = audio.harmonics_db(samples, RATE, TONE_HZ, [3, 5, 2])
    print(f"H3 {levels[0]:.2f} dB, H5 {levels[1]:.2f} dB, H2 {levels[2]:.2f} dB")
    assert levels[0] == pytest.approx(-70.0, abs=0.1)
    assert levels[1] == pytest.approx(-85.0, abs=0.1)
    assert levels[2] < -150


def test_harmonic_above_the_band_fails():
    print("the twentieth harmonic of a 1 kHz tone")
    with pytest.raises(RecordError):
        audio.harmonics_db(tone(1.0, TONE_HZ), RATE, TONE_HZ, [20])


# A-weighted noise and the dynamic range

def test_weighting_applies_to_the_rest():
    print("a 200 Hz component weighs about 10.9 dB less than the 1 kHz tone")
    length = 65536
    tone_hz = 683 * RATE / length
    low_hz = 137 * RATE / length
    samples = tone(1.0, tone_hz, length) + tone(1e-3, low_hz, length)
    flat = audio.thd_n_db(samples, RATE, tone_hz)
    weighted = audio.thd_n_db(samples, RATE, tone_hz, weighted=True)
    expected = float(audio.a_weighting_db(low_hz)) - float(audio.a_weighting_db(tone_hz))
    print(f"{low_hz:.1f} Hz: flat {flat:.2f} dB, weighted {weighted:.2f} dB, expected difference {expected:.2f} dB")
    assert flat == pytest.approx(-60.0, abs=0.1)
    assert weighted - flat == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(-10.9, abs=0.3)


def test_dynamic_range_of_tone_and_rest():
    print("dynamic range of a -60 dBFS tone with a -100 dBFS component at 1 kHz")
    full_scale = 0.8 * 1.8
    samples = tone(full_scale * 1e-3, TONE_HZ) + tone(full_scale * 1e-5, TONE_HZ * 2)
    expected = 100 - float(audio.a_weighting_db(2 * TONE_HZ)) + float(audio.a_weighting_db(TONE_HZ))
    assert audio.dynamic_range_db(samples, RATE, TONE_HZ) == pytest.approx(expected, abs=0.1)
    assert audio.tone_dbfs(samples, RATE, TONE_HZ, 1.8) == pytest.approx(-60.0, abs=0.01)


def test_noise_floor_density():
    print("noise floor of white noise, 100 nV/rtHz")
    density = 100e-9
    samples = tone(1e-3, TONE_HZ) + np.random.default_rng(9).normal(0, density * math.sqrt(RATE / 2), LENGTH)
    _, measured = audio.noise_floor(samples, RATE, TONE_HZ)
    assert measured == pytest.approx(density, rel=0.05)


# Inputs that must fail

def test_missing_record_fails(tmp_path):
    print("a missing record")
    with pytest.raises(RecordError):
        audio.read_output(str(tmp_path / "none.txt"))


def test_garbled_record_fails():
    print("a record with a value that is not a number")
    with pytest.raises(RecordError):
        audio.read_output(os.path.join(CASES, "model_garbled.txt"))


def test_missing_column_fails(tmp_path):
    print("a record without the asked column")
    path = tmp_path / "record.txt"
    write_record(path, tone(1.0, TONE_HZ, 64))
    with pytest.raises(RecordError):
        audio.read_output(str(path), "lf")


def test_uneven_record_fails(tmp_path):
    print("a record with a gap in time")
    path = tmp_path / "record.txt"
    write_record(path, tone(1.0, TONE_HZ, 64))
    lines = open(path).read().splitlines()
    del lines[20]
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        audio.read_output(str(path))


def test_short_record_fails():
    print("a record too short for a spectrum")
    with pytest.raises(RecordError):
        audio.thd_n_db(tone(1.0, TONE_HZ, 1024), RATE, TONE_HZ)


def test_missing_tone_fails():
    print("noise with no tone")
    samples = np.random.default_rng(1).normal(0, 1e-3, LENGTH)
    with pytest.raises(RecordError):
        audio.thd_n_db(samples, RATE, TONE_HZ)


def test_tone_elsewhere_fails():
    print("a tone far from where it is looked for")
    with pytest.raises(RecordError):
        audio.thd_n_db(tone(1.0, 3 * TONE_HZ), RATE, TONE_HZ)
