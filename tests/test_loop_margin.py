"""Tests of the class-D loop margin"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import loop_margin as lm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "measure", "loop_margin.py")
FREQUENCY = np.logspace(3, 8, 401)


def double_integrator(crossing_hz, zero_hz, frequency=FREQUENCY):
    """Return ratio K (1 + s/wz) / s^2 whose magnitude is 1 at crossing_hz."""
    s = 2j * np.pi * frequency
    wz = 2 * np.pi * zero_hz
    wc = 2 * np.pi * crossing_hz
    gain = wc ** 2 / math.hypot(1, wc / wz)
    return gain * (1 + s / wz) / s ** 2


def filter_transfer(ratio, pwm_gain):
    """The filter transfer that closes into ratio through the PWM gain."""
    return -ratio / pwm_gain


def write_transfer(path, frequency, transfer):
    with open(path, "w") as stream:
        stream.write(" frequency h_re h_im\n")
        for f, h in zip(frequency, transfer):
            stream.write(f" {f:.10e} {h.real:.10e} {h.imag:.10e}\n")


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


# Known answers

def test_double_integrator_with_zero():
    print("margin of K (1 + s/wz)/s^2, crossing at 3 x the zero")
    ratio = double_integrator(750e3, 250e3)
    transfer = filter_transfer(ratio, 2.0)
    margin, at, count = lm.phase_margin(FREQUENCY, lm.return_ratio(FREQUENCY, transfer, 2.0, 0.0))
    assert margin == pytest.approx(math.degrees(math.atan(3.0)), abs=0.05)
    assert at == pytest.approx(750e3, rel=2e-3)
    assert count == 1


def test_zero_near_crossing_gives_less_margin():
    print("margin with the zero moved to the crossing")
    ratio = double_integrator(750e3, 750e3)
    margin, _, _ = lm.phase_margin(FREQUENCY, ratio)
    assert margin == pytest.approx(45.0, abs=0.05)


def test_pwm_gain_of_two_moves_the_crossing():
    print("the same filter with the PWM gain doubled")
    ratio = double_integrator(750e3, 250e3)
    transfer = filter_transfer(ratio, 1.0)
    margin_one, at_one, _ = lm.phase_margin(FREQUENCY, lm.return_ratio(FREQUENCY, transfer, 1.0, 0.0))
    margin_two, at_two, _ = lm.phase_margin(FREQUENCY, lm.return_ratio(FREQUENCY, transfer, 2.0, 0.0))
    # Above the zero |T| falls as 1/f, so doubling the gain nearly doubles the crossing.
    wz = 250e3
    expected = math.degrees(math.atan(at_two / wz))
    assert at_one == pytest.approx(750e3, rel=2e-3)
    assert at_two > 1.8 * at_one
    assert margin_two == pytest.approx(expected, abs=0.05)
    assert margin_two > margin_one + 5


def test_delay_removes_its_phase():
    print("a 100 ns delay at a 750 kHz crossing removes 27 degrees")
    ratio = double_integrator(750e3, 250e3)
    transfer = filter_transfer(ratio, 2.0)
    plain, at, _ = lm.phase_margin(FREQUENCY, lm.return_ratio(FREQUENCY, transfer, 2.0, 0.0))
    delayed, at_delayed, _ = lm.phase_margin(FREQUENCY, lm.return_ratio(FREQUENCY, transfer, 2.0, 100e-9))
    assert at_delayed == pytest.approx(at, rel=1e-9)
    assert plain - delayed == pytest.approx(360 * at * 100e-9, abs=0.05)


def test_wrong_sign_reads_180_degrees_worse():
    print("the same loop with its feedback sign swapped")
    ratio = double_integrator(750e3, 250e3)
    good, _, _ = lm.phase_margin(FREQUENCY, ratio)
    bad, _, _ = lm.phase_margin(FREQUENCY, -ratio)
    assert bad == pytest.approx(good - 180, abs=0.05)
    assert bad < 0


def test_sign_convention_of_the_filter():
    print("a filter transfer of the product's sign closes into negative feedback")
    ratio = double_integrator(750e3, 250e3)
    low = filter_transfer(ratio, 2.0)[0]
    # Two inverting integrators in a row give a positive real transfer at low frequency.
    assert low.real > 0
    margin, _, _ = lm.phase_margin(FREQUENCY, lm.return_ratio(FREQUENCY, filter_transfer(ratio, 2.0), 2.0, 0.0))
    assert margin > 0


# Worst of several crossings, in both orders

def crossing_record(first_phase, second_phase):
    """Return ratio falling through 1 twice, at 100 kHz and at 1 MHz."""
    frequency = np.array([1e4, 5e4, 2e5, 5e5, 2e6, 5e6])
    magnitude = np.array([10.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    phase = np.array([-170.0, first_phase, first_phase, second_phase, second_phase, -200.0])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_worst_crossing_second():
    frequency, ratio = crossing_record(-120.0, -150.0)
    margin, at, count = lm.phase_margin(frequency, ratio)
    assert count == 2
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert at > 5e5


def test_worst_crossing_first():
    frequency, ratio = crossing_record(-150.0, -120.0)
    margin, at, count = lm.phase_margin(frequency, ratio)
    assert count == 2
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert at < 5e5


# Records that give no margin

def test_no_crossing_fails():
    ratio = double_integrator(750e3, 250e3) * 1e-9
    with pytest.raises(lm.MarginError, match="never falls through 1"):
        lm.phase_margin(FREQUENCY, ratio)


def test_gain_above_one_everywhere_fails():
    ratio = double_integrator(750e3, 250e3) * 1e9
    with pytest.raises(lm.MarginError, match="never falls through 1"):
        lm.phase_margin(FREQUENCY, ratio)


def test_margin_beyond_180_fails():
    ratio = double_integrator(750e3, 250e3)
    with pytest.raises(lm.MarginError, match="outside"):
        lm.phase_margin(FREQUENCY, lm.return_ratio(FREQUENCY, -ratio / 2.0, 2.0, 1.5e-6))


@pytest.mark.parametrize("case, message", [
    ("loop_transfer_garbled.txt", "not 'frequency real imaginary'"),
    ("loop_transfer_missing_column.txt", "not 'frequency real imaginary'"),
    ("loop_transfer_nan.txt", "not finite"),
    ("loop_transfer_unsorted.txt", "not positive and rising"),
])
def test_bad_record_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(lm.MarginError, match=message):
        lm.read_transfer(os.path.join(CASES, case))


def test_missing_record_fails():
    with pytest.raises(lm.MarginError):
        lm.read_transfer(os.path.join(CASES, "no_such_transfer.txt"))


def test_bad_gain_and_delay_fail():
    transfer = filter_transfer(double_integrator(750e3, 250e3), 2.0)
    with pytest.raises(lm.MarginError):
        lm.return_ratio(FREQUENCY, transfer, 0.0, 0.0)
    with pytest.raises(lm.MarginError):
        lm.return_ratio(FREQUENCY, transfer, 2.0, -1e-9)


# Command line

def test_script_prints_the_margin(tmp_path):
    print("loop_margin.py on a written record")
    path = tmp_path / "transfer.txt"
    write_transfer(path, FREQUENCY, filter_transfer(double_integrator(750e3, 250e3), 2.0))
    result = run_script(str(path), "--pwm-gain", "2", "--delay-s", "0")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["loop_pm_deg"]) == pytest.approx(math.degrees(math.atan(3.0)), abs=0.05)
    assert float(lines["loop_ugf_hz"]) == pytest.approx(750e3, rel=2e-3)


def test_script_fails_on_a_garbled_record():
    result = run_script(os.path.join(CASES, "loop_transfer_garbled.txt"), "--pwm-gain", "2", "--delay-s", "0")
    assert result.returncode != 0
    assert "loop_pm_deg" not in result.stdout
