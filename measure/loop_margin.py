"""Gostrel class-D loop phase margin"""

import argparse
import math
import sys

import numpy as np


class MarginError(Exception):
    """A transfer record that gives no phase margin."""


def read_transfer(path):
    """Frequency and complex transfer from an ngspice wrdata record of real and imaginary parts."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from error
    if lines and not _numeric(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise MarginError(f"{path}: fewer than two frequency points")

    rows = []
    for number, words in enumerate(lines, start=1):
        if len(words) != 3 or not all(_numeric(word) for word in words):
            raise MarginError(f"{path}: data line {number} is not 'frequency real imaginary': {' '.join(words)}")
        rows.append([float(word) for word in words])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MarginError(f"{path}: a value is not finite")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MarginError(f"{path}: frequencies are not positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2]


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def return_ratio(frequency, transfer, pwm_gain, delay_s):
    """Return ratio of the negative-feedback loop, -pwm_gain x transfer x exp(-j w delay)."""
    if not (pwm_gain > 0 and math.isfinite(pwm_gain)):
        raise MarginError(f"PWM gain {pwm_gain} is not positive")
    if not (delay_s >= 0 and math.isfinite(delay_s)):
        raise MarginError(f"loop delay {delay_s} s is not a positive time")
    return -pwm_gain * transfer * np.exp(-2j * np.pi * frequency * delay_s)


def phase_margin(frequency, ratio):
    """Worst phase margin over the downward unity-gain crossings, and its frequency.

    The phase is unwrapped from the lowest frequency, whose phase is taken in
    (-360, 0] degrees, so a loop of the wrong sign reads near -180 degrees worse.
    """
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise MarginError("the return ratio is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * math.ceil(phase[0] / 360)
    log_frequency = np.log(frequency)
    log_magnitude = np.log(magnitude)

    crossings = []
    for index in np.nonzero((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0))[0]:
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        at = math.exp(log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((180 + crossing_phase, at))
    if not crossings:
        raise MarginError(f"the loop gain never falls through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")

    margin, at = min(crossings)
    if not -180 < margin <= 180:
        raise MarginError(f"phase margin {margin:.1f} deg lies outside +-180 deg at {at:g} Hz")
    return margin, at, len(crossings)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata record: frequency, real and imaginary part of (lfp - lfn)/(fbp - fbn)")
    parser.add_argument("--pwm-gain", type=float, required=True, help="vdd / tri_amp_v")
    parser.add_argument("--delay-s", type=float, required=True, help="comparator plus bridge delay")
    options = parser.parse_args()

    try:
        # Read the filter transfer
        print(f"loop_margin: reading {options.record}", file=sys.stderr)
        frequency, transfer = read_transfer(options.record)

        # Close the loop through the PWM gain and delay
        ratio = return_ratio(frequency, transfer, options.pwm_gain, options.delay_s)
        margin, at, count = phase_margin(frequency, ratio)
    except MarginError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1

    print(f"loop_pm_deg = {margin:.3f}")
    print(f"loop_ugf_hz = {at:.6g}")
    print(f"loop_crossings = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
