"""Tests of the Gostrel output measurements"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import gostrel_measure as gm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
WINDOW = gm.WINDOW_S


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in table:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def step_record(final, step_at, length=36e-6, points=20000):
    time = np.linspace(0, length, points)
    vout = np.where(time >= step_at, final, 0.0)
    return time, vout


# Averaging window and moving mean

def test_window_is_four_frames():
    assert WINDOW == pytest.approx(4 * 65 / 49.92e6, rel=1e-9)


def test_moving_mean_reaches_band_one_window_after_step():
    time, vout = step_record(0.1, 5e-6)
    grid, mean = gm.moving_mean(time, vout)
    wake = gm.settle_time(grid, mean, 0.0, 0.1)
    assert wake == pytest.approx(5e-6 + WINDOW * (1 - 0.002 / 0.1), abs=0.03e-6)


def test_moving_mean_cancels_the_carrier():
    time = np.linspace(0, 20e-6, 400001)
    carrier = np.where((time * gm.PWM_HZ) % 1 < 0.7, 1.0, -1.0)
    grid, mean = gm.moving_mean(time, carrier)
    assert np.nanmean(mean[len(mean) // 2:]) == pytest.approx(0.4, abs=2e-3)


def test_window_mean_of_pwm():
    time = np.linspace(0, 12e-6, 600001)
    pwm = np.where((time * gm.PWM_HZ) % 1 < 0.25, 1.8, 0.0)
    assert gm.window_mean(time, pwm, 12e-6) == pytest.approx(0.45, abs=2e-3)


def test_window_outside_record_fails():
    time, vout = step_record(0.1, 1e-6, length=4e-6)
    with pytest.raises(gm.RecordError):
        gm.window_mean(time, vout, 4e-6)


# Settling picks the last excursion, in either order

def test_settle_time_takes_the_later_excursion():
    grid = np.linspace(0, 30e-6, 3001)
    mean = np.zeros_like(grid)
    mean[(grid > 4e-6) & (grid < 5e-6)] = 0.010
    mean[(grid > 9e-6) & (grid < 9.5e-6)] = -0.003
    assert gm.settle_time(grid, mean, 1e-6, 0.0) == pytest.approx(9.5e-6 - 1e-6, abs=0.02e-6)
    mean = np.zeros_like(grid)
    mean[(grid > 4e-6) & (grid < 5e-6)] = -0.003
    mean[(grid > 9e-6) & (grid < 9.5e-6)] = 0.010
    assert gm.settle_time(grid, mean, 1e-6, 0.0) == pytest.approx(9.5e-6 - 1e-6, abs=0.02e-6)


def test_settle_time_ignores_before_release():
    grid = np.linspace(0, 30e-6, 3001)
    mean = np.where(grid < 2e-6, 0.5, 0.0)
    assert gm.settle_time(grid, mean, 3e-6, 0.0) == 0.0


def test_never_settled_fails():
    grid = np.linspace(0, 30e-6, 3001)
    mean = np.where(grid > 29e-6, 0.1, 0.0)
    with pytest.raises(gm.RecordError):
        gm.settle_time(grid, mean, 0.0, 0.0)


# Low-pass and pop

def test_lowpass_step_overshoot_is_butterworth():
    time, vout = step_record(0.1, 50e-6, length=400e-6)
    grid, filtered = gm.lowpass(time, vout)
    overshoot = math.exp(-math.pi)  # second-order Butterworth, 4.32 %
    assert gm.pop_peak(grid, filtered, 0.0, 0.1) == pytest.approx(0.1 * overshoot, rel=0.02)


def test_lowpass_impulse_peak():
    time = np.array([0, 10e-6, 10e-6 + 1e-12, 11e-6, 11e-6 + 1e-12, 200e-6])
    vout = np.array([0, 0, 1.0, 1.0, 0, 0])
    grid, filtered = gm.lowpass(time, vout)
    omega = 2 * math.pi * gm.LOWPASS_HZ
    expected = 1e-6 * omega * math.exp(-math.pi / 4)
    assert gm.pop_peak(grid, filtered, 0.0, 0.0) == pytest.approx(expected, rel=0.02)


def test_lowpass_passes_dc_and_stops_carrier():
    time = np.linspace(0, 200e-6, 2000001)
    carrier = 0.2 + 0.5 * np.sign(np.sin(2 * math.pi * gm.PWM_HZ * time))
    grid, filtered = gm.lowpass(time, carrier)
    tail = filtered[grid > 150e-6]
    assert np.mean(tail) == pytest.approx(0.2, abs=2e-3)
    assert np.ptp(tail) < 1e-3


def test_pop_is_measured_outside_the_band_on_both_sides():
    grid = np.linspace(0, 10e-6, 1001)
    final = 0.05
    above = np.where((grid > 2e-6) & (grid < 3e-6), final + 0.012, final)
    below = np.where((grid > 5e-6) & (grid < 6e-6), -0.004, above)
    assert gm.pop_peak(grid, below, 0.0, final) == pytest.approx(0.012)
    above = np.where((grid > 2e-6) & (grid < 3e-6), final + 0.004, final)
    below = np.where((grid > 5e-6) & (grid < 6e-6), -0.012, above)
    assert gm.pop_peak(grid, below, 0.0, final) == pytest.approx(0.012)


def test_pop_band_follows_a_negative_final():
    grid = np.linspace(0, 10e-6, 1001)
    filtered = np.where(grid > 5e-6, -0.05, 0.0)
    assert gm.pop_peak(grid, filtered, 0.0, -0.05) == 0.0
    assert gm.pop_peak(grid, filtered, 0.0, 0.0) == pytest.approx(0.05)


# Transfer formula and code levels

def test_expected_output():
    assert gm.expected_output(24, 16, 1.8) == pytest.approx(0.72)
    assert gm.expected_output(8, 24, 1.8) == pytest.approx(-0.4375 * 0.8 * 1.8)
    assert gm.expected_output(16, 16, 1.62) == 0.0
    assert gm.expected_output(32, 16, 1.98) == pytest.approx(0.8 * 1.98)


def test_levels_drop_edge_glitches():
    time = np.linspace(0, 30e-6, 30001)
    coarse = np.where(time < 10e-6, 24, np.where(time < 20e-6, 16, 8)).astype(float)
    fine = np.where(time < 20e-6, 16, 24).astype(float)
    coarse[10000] = 0
    segments = gm.levels(time, coarse, fine)
    assert [segment[2:] for segment in segments] == [(24, 16), (16, 16), (8, 24)]
    assert segments[0][1] == pytest.approx(10e-6, abs=2e-9)


def test_release_time_interpolates():
    time = np.array([0, 1e-6, 2e-6, 3e-6])
    pd = np.array([1.8, 1.8, 0.0, 0.0])
    assert gm.release_time(time, pd, 1.8) == pytest.approx(1.5e-6)


def test_release_needs_power_down_at_start():
    with pytest.raises(gm.RecordError):
        gm.release_time(np.array([0, 1e-6]), np.array([0.0, 0.0]), 1.8)


# Records that must fail

def test_missing_record_fails():
    with pytest.raises(gm.RecordError):
        gm.read_record(os.path.join(CASES, "no_such_record.txt"), ["vout"])


def test_garbled_record_fails():
    with pytest.raises(gm.RecordError):
        gm.read_record(os.path.join(CASES, "wake_garbled.txt"), ["vout", "isup", "pd"])


def test_missing_column_fails():
    with pytest.raises(gm.RecordError):
        gm.read_record(os.path.join(CASES, "wake_missing_column.txt"), ["vout", "isup", "pd"])


def test_short_row_fails(tmp_path):
    print("a record with one row a value short")
    rows = [f"{index}e-9 0.1 0.001 1.8" for index in range(20)]
    rows[12] = "12e-9 0.1 0.001"
    path = tmp_path / "record.txt"
    path.write_text("time vout isup pd\n" + "\n".join(rows) + "\n")
    with pytest.raises(gm.RecordError):
        gm.read_record(str(path), ["vout", "isup", "pd"])


def test_header_alone_fails(tmp_path):
    print("a record with a header and no rows")
    path = tmp_path / "record.txt"
    path.write_text("time vout isup pd\n")
    with pytest.raises(gm.RecordError):
        gm.read_record(str(path), ["vout"])


# Post scripts end to end

def run_post(script, record, vdd="1.8", extra=()):
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure", script), "--record", record,
                           "--vdd", vdd, *extra], capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def bridge_outputs(time, running_from, vdd=1.8):
    """Both bridge outputs switching in phase at half duty from running_from, low before."""
    pwm = np.where((time * gm.PWM_HZ) % 1 < 0.5, vdd, 0.0)
    running = time >= running_from
    return np.where(running, pwm, 0.0), np.where(running, pwm, 0.0)


def wake_record(time, vout, release=1e-6, unmute=11e-6, vdd=1.8, running=True):
    outp, outn = bridge_outputs(time, unmute if running else 2 * time[-1], vdd)
    return {"time": time, "vout": vout, "outp": outp, "outn": outn,
            "isup": np.full_like(time, 1.5e-3), "pd": np.where(time < release, vdd, 0.0),
            "reset": np.where(time < unmute, vdd, 0.0)}


def power_report(tmp_path, line="power_w = 1.8e-4"):
    report = tmp_path / "power.txt"
    report.write_text("logic power, tt_025C_1v80, 49.92 MHz, idle activity\n" + line + "\n")
    return ("--logic-power", str(report))


def test_wake_post_on_a_known_wake(tmp_path):
    time = np.linspace(0, 100e-6, 200001)
    vout = np.where(time >= 12e-6, 0.01, 0.0)
    path = tmp_path / "wake.txt"
    write_record(path, wake_record(time, vout))
    result = run_post("wake_post.py", str(path), extra=power_report(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["wake_us"] == pytest.approx(11 + WINDOW * 1e6 * 0.8, abs=0.03)
    assert found["unmute_us"] == pytest.approx(10, abs=0.01)
    assert found["pop_mv"] == pytest.approx(10 * math.exp(-math.pi), rel=0.05)
    assert found["idle_analog_ma"] == pytest.approx(1.5, rel=1e-4)
    assert found["bridge_cm_ratio"] == pytest.approx(0.5, abs=0.01)
    assert found["bridge_edges"] == 26
    assert found["idle_logic_ma"] == pytest.approx(0.1, rel=1e-4)


def test_wake_post_ignores_a_glitch_ahead_of_the_release(tmp_path):
    time = np.linspace(0, 40e-6, 80001)
    vout = np.where(time < 10e-9, 0.087, 0.0)
    path = tmp_path / "wake.txt"
    write_record(path, wake_record(time, vout, release=0.2e-6, unmute=10.6e-6))
    result = run_post("wake_post.py", str(path), extra=power_report(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["pop_mv"] < 0.01
    assert found["muted_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wake_post_fails_when_the_bridge_stays_muted(tmp_path):
    time = np.linspace(0, 40e-6, 80001)
    path = tmp_path / "wake.txt"
    write_record(path, wake_record(time, 0 * time, running=False))
    result = run_post("wake_post.py", str(path), extra=power_report(tmp_path))
    assert result.returncode != 0
    assert "wake_us" not in result.stdout


def test_wake_post_fails_when_reset_never_falls(tmp_path):
    time = np.linspace(0, 40e-6, 80001)
    record = wake_record(time, 0 * time)
    record["reset"] = np.full_like(time, 1.8)
    path = tmp_path / "wake.txt"
    write_record(path, record)
    assert run_post("wake_post.py", str(path), extra=power_report(tmp_path)).returncode != 0


def test_wake_post_adds_the_logic_power(tmp_path):
    time = np.linspace(0, 36e-6, 72001)
    path = tmp_path / "wake.txt"
    record = wake_record(time, 0 * time)
    record["isup"] = np.full_like(time, 2e-3)
    write_record(path, record)
    found = figures(run_post("wake_post.py", str(path), extra=power_report(tmp_path)).stdout)
    assert found["idle_ma"] == pytest.approx(2.1, rel=1e-4)
    found = figures(run_post("wake_post.py", str(path), vdd="1.62",
                             extra=power_report(tmp_path, "power_w = 3.6e-4")).stdout)
    assert found["idle_ma"] == pytest.approx(2.0 + 0.36 / 1.62, rel=1e-4)


def test_wake_post_fails_without_the_logic_power(tmp_path):
    print("a wake record with no flow power report, then with a garbled one")
    time = np.linspace(0, 36e-6, 72001)
    path = tmp_path / "wake.txt"
    write_record(path, wake_record(time, 0 * time))
    result = run_post("wake_post.py", str(path))
    assert result.returncode != 0
    assert "idle_ma" not in result.stdout
    result = run_post("wake_post.py", str(path), extra=("--logic-power", str(tmp_path / "absent.txt")))
    assert result.returncode != 0
    assert "idle_ma" not in result.stdout
    for line in ("power_w = lots", "power_w 1.8e-4", "power_w = -1e-4", "total = 1.8e-4"):
        result = run_post("wake_post.py", str(path), extra=power_report(tmp_path, line))
        assert result.returncode != 0, line
        assert "idle_ma" not in result.stdout


def test_wake_post_fails_on_garbled_record(tmp_path):
    result = run_post("wake_post.py", os.path.join(CASES, "wake_garbled.txt"), extra=power_report(tmp_path))
    assert result.returncode != 0
    assert "wake_us" not in result.stdout


FRAME = 65 / 49.92e6


def staircase_record(levels_after_release, vout_levels, length=43e-6, release=0.2e-6, unmute=10.6e-6):
    """Pins change at the given times; the output follows each code one frame after its pin change."""
    time = np.linspace(0, length, 172001)
    frame_starts = 0.24e-6 + FRAME * np.arange(40)
    frame = np.zeros_like(time)
    for begin in frame_starts:
        frame[(time >= begin) & (time < begin + 20e-9)] = 1.8
    coarse = np.zeros_like(time)
    fine = np.zeros_like(time)
    vout = np.zeros_like(time)
    for (change, code_c, code_f), level in zip(levels_after_release, vout_levels):
        coarse[time >= change] = code_c
        fine[time >= change] = code_f
        arrival = frame_starts[(frame_starts > change) & (frame_starts > unmute + 10e-9)][0]
        vout[time >= arrival] = level
    return {"time": time, "vout": vout, "sump": np.full_like(time, 0.9), "sumn": np.full_like(time, 0.9),
            "mc": coarse, "mf": fine, "pd": np.where(time < release, 1.8, 0.0),
            "reset": np.where(time < unmute, 1.8, 0.0), "frame": frame}


def test_function_post_on_a_known_staircase(tmp_path):
    record = staircase_record([(0, 24, 16), (21.2e-6, 16, 16), (31.6e-6, 8, 24)],
                              [0.72 * 1.01, 0.0036, -0.63 * 0.99])
    record["sump"][(record["time"] > 5e-6) & (record["time"] < 5.1e-6)] += 0.25
    record["sumn"][(record["time"] > 7e-6) & (record["time"] < 7.1e-6)] -= 0.1
    path = tmp_path / "function.txt"
    write_record(path, record)
    result = run_post("function_post.py", str(path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert found["error_pct"] == pytest.approx(0.5, abs=1e-3)
    assert found["window_drift_pct"] == pytest.approx(0.0, abs=1e-3)
    assert found["sum_excursion_mv"] == pytest.approx(250, abs=1)


def test_function_post_prints_a_window_still_moving(tmp_path):
    record = staircase_record([(0, 24, 16), (21.2e-6, 16, 16), (31.6e-6, 8, 24)], [0.72, 0.0, -0.63])
    time = record["time"]
    ramp = (time > 15e-6) & (time < 22.37e-6)
    record["vout"][ramp] += 0.0144 * (time[ramp] - 15e-6) / 7.37e-6
    path = tmp_path / "function.txt"
    write_record(path, record)
    found = figures(run_post("function_post.py", str(path)).stdout)
    assert found["window_drift_pct"] > 0.1


def test_function_post_fails_on_a_window_too_close_to_the_step(tmp_path):
    record = staircase_record([(0, 24, 16), (17.5e-6, 16, 16), (31.6e-6, 8, 24)], [0.72, 0.0, -0.63])
    path = tmp_path / "function.txt"
    write_record(path, record)
    result = run_post("function_post.py", str(path))
    assert result.returncode != 0
    assert "opens" in result.stderr


def test_function_post_fails_when_reset_never_falls(tmp_path):
    record = staircase_record([(0, 24, 16), (21.2e-6, 16, 16), (31.6e-6, 8, 24)], [0.72, 0.0, -0.63])
    record["reset"][:] = 1.8
    path = tmp_path / "function.txt"
    write_record(path, record)
    assert run_post("function_post.py", str(path)).returncode != 0


def test_function_post_needs_the_gain_level(tmp_path):
    record = staircase_record([(0, 16, 16), (21.2e-6, 16, 16), (31.6e-6, 8, 24)], [0.0, 0.0, -0.63])
    path = tmp_path / "function.txt"
    write_record(path, record)
    assert run_post("function_post.py", str(path)).returncode != 0
    found = figures(run_post("function_post.py", str(path), extra=("--gain-level", "none")).stdout)
    assert "gain_error_pct" not in found
    assert found["error_pct"] == pytest.approx(0.63 / 1.44 * 100 - 43.75, abs=0.01)


def test_function_post_gives_the_ccca_levels(tmp_path):
    record = staircase_record([(0, 24, 16), (21.2e-6, 16, 16), (31.6e-6, 8, 24)], [0.72, 0.0, -0.63])
    record["vccca"] = record["vout"] / 1.6
    record["vccca"][record["vout"] > 0.5] = 0.45 * 0.99
    path = tmp_path / "function.txt"
    write_record(path, record)
    found = figures(run_post("function_post.py", str(path), extra=("--ccca",)).stdout)
    assert found["ccca_level_24_16_mv"] == pytest.approx(445.5, abs=0.01)
    assert found["ccca_level_8_24_mv"] == pytest.approx(-393.75, abs=0.01)
    del record["vccca"]
    write_record(path, record)
    result = run_post("function_post.py", str(path), extra=("--ccca",))
    assert result.returncode != 0
    assert "vccca" in result.stderr


# Frame and code arrival

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert gm.crossings(time, value, 1.0) == pytest.approx([0.5])
    assert gm.crossings(time, value, 1.0, rising=False) == pytest.approx([2.5])


def test_code_arrival_waits_for_pins_and_reset_in_either_order():
    starts = np.array([1e-6, 2e-6, 3e-6, 4e-6])
    assert gm.code_arrival(starts, change=0.0, reset_fall=2e-6) == 3e-6
    assert gm.code_arrival(starts, change=2.5e-6, reset_fall=1e-6) == 3e-6
    with pytest.raises(gm.RecordError):
        gm.code_arrival(starts, change=4.5e-6, reset_fall=1e-6)
