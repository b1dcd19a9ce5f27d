"""Tests of the real-number model run"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RUNNER = os.path.join(ROOT, "model", "run_model.py")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import audio  # noqa: E402
import run_model  # noqa: E402
from gostrel_measure import RecordError  # noqa: E402

TT = os.path.join(CASES, "model_tt.txt")


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    """One compiled model for every test."""
    folder = tmp_path_factory.mktemp("model_build")
    print(f"compiling the model into {folder}")
    run_model.compile_model(str(folder))
    return folder


def run(params, workdir, *arguments):
    command = [sys.executable, RUNNER, params, "--workdir", str(workdir)] + list(arguments)
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stderr[-2000:])
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def transfer_mv(coarse, fine, parameters):
    """Held output through the CCCA's fitted transfer, at the filter's DC gain of 1.6."""
    code = (2 * coarse - 32) / 32 + (2 * fine - 32) / 256
    cubic = parameters["ccca_k1"] * code + parameters["ccca_k3"] * code ** 3
    return 0.8 * parameters["vdd"] * cubic * 1e3


# Held code against 0.8 x code x VDD
# With noise off the loop leaves only the amplifiers' finite gain, under 0.05 % of
# full scale, so the window must match the CCCA transfer within 0.1 % of full scale
# and the transfer formula within the agreement row's 1 %.

@pytest.mark.parametrize("coarse, fine", [(24, 16), (8, 24)])
def test_held_code(tmp_path, build, coarse, fine):
    print(f"held code m_c {coarse}, m_f {fine}, tt case, noise off")
    parameters = run_model.read_parameters(TT)
    result, figures = run(TT, tmp_path, "--mode", "hold", "--noise", "off", "--build", str(build),
                          "--coarse", str(coarse), "--fine", str(fine))
    assert result.returncode == 0
    full_scale_mv = 0.8 * parameters["vdd"] * 1e3
    expected = 0.8 * ((2 * coarse - 32) / 32 + (2 * fine - 32) / 256) * parameters["vdd"] * 1e3
    print(f"hold {figures['hold_mv']:.3f} mV, expected {expected:.3f} mV, "
          f"transfer {transfer_mv(coarse, fine, parameters):.3f} mV")
    assert figures["hold_expected_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["hold_mv"] == pytest.approx(transfer_mv(coarse, fine, parameters), abs=1e-3 * full_scale_mv)
    assert abs(figures["hold_mv"] - expected) < 0.01 * abs(expected)
    assert abs(figures["hold_mv"] - figures["hold_earlier_mv"]) < 1e-3 * full_scale_mv
    assert figures["fine_clips"] == 0 and figures["coarse_overloads"] == 0


# Naturally sampled 3-level PWM as step means
# The carrier spans ten steps with its vertices on step boundaries, as in the model.
# Natural PWM carries the modulating signal alone in its baseband, so THD+N is the
# -80 dB third harmonic put into it. Means over each carrier period, taken at the
# carrier rate, fold the sidebands onto the harmonics at some phases of the carrier.

PWM_STEPS = 163840
PWM_TONE_HZ = 9 / (PWM_STEPS * run_model.MCLK_S)


def pwm_step_means(shift, vdd=1.8):
    step = run_model.MCLK_S
    period = run_model.TRIANGLE_STEPS * step
    start = (np.arange(-1, PWM_STEPS // run_model.TRIANGLE_STEPS + 2) * run_model.TRIANGLE_STEPS + shift) * step
    amplitude = 0.8 * 10 ** (-3 / 20)

    def signal(moment):
        phase = 2 * np.pi * PWM_TONE_HZ * moment
        return amplitude * (np.sin(phase) + 1e-4 * np.sin(3 * phase))

    # Integrate A - B up to every step boundary
    # Each comparator is on from its crossing of the falling ramp to that of the rising
    # one, found by iteration on the signal at the crossing.
    bounds = np.arange(PWM_STEPS + 1) * step
    current = np.searchsorted(start, bounds, side="right") - 1
    area = np.zeros(PWM_STEPS + 1)
    for sign in (1, -1):
        rise, fall = start + period / 4, start + 3 * period / 4
        for _ in range(4):
            rise = start + period / 4 * (1 - sign * signal(rise))
            fall = start + period / 4 * (3 + sign * signal(fall))
        before = np.concatenate(([0.0], np.cumsum(fall - rise)))
        area += sign * (before[current] + np.clip(bounds - rise[current], 0, (fall - rise)[current]))
    return vdd * np.diff(area) / step


def write_model_record(path, samples, step):
    time = np.arange(1, len(samples) + 1) * step
    table = np.column_stack((time, samples, np.zeros(len(samples))))
    np.savetxt(path, table, fmt=["%.12e", "%.9e", "%.7f"], header="time vout code", comments="")


def test_pwm_record_does_not_fold(tmp_path):
    for shift in (0, 3, 7):
        print(f"step means of natural PWM, carrier {shift} steps late")
        means = pwm_step_means(shift)
        path = tmp_path / f"pwm_{shift}.txt"
        write_model_record(path, means, run_model.MCLK_S)
        figures = run_model.tone_figures(str(path), "thdn", PWM_STEPS, PWM_TONE_HZ, 1.8)
        periods = means.reshape(-1, run_model.TRIANGLE_STEPS).mean(axis=1)
        folded = audio.thd_n_db(periods, 1 / (run_model.TRIANGLE_STEPS * run_model.MCLK_S), PWM_TONE_HZ)
        print(f"THD+N {figures['thdn_db']:.3f} dB, H3 {figures['h3_db']:.3f} dB, "
              f"tone {figures['tone_dbfs']:.3f} dBFS, period means {folded:.2f} dB")
        assert figures["thdn_db"] == pytest.approx(-80.0, abs=0.1)
        assert figures["h3_db"] == pytest.approx(-80.0, abs=0.1)
        assert figures["tone_dbfs"] == pytest.approx(-3.0, abs=0.01)
        if shift == 3:
            assert folded > -74


def test_pwm_rate_record_fails(tmp_path):
    print("a record of means over whole carrier periods")
    periods = pwm_step_means(0).reshape(-1, run_model.TRIANGLE_STEPS).mean(axis=1)
    path = tmp_path / "periods.txt"
    write_model_record(path, periods, run_model.TRIANGLE_STEPS * run_model.MCLK_S)
    with pytest.raises(RecordError):
        run_model.tone_figures(str(path), "thdn", len(periods), PWM_TONE_HZ, 1.8)


# Parameter files that must fail

def test_missing_key_fails(tmp_path):
    print("a parameter file without tri_amp_v")
    result, figures = run(os.path.join(CASES, "model_missing_key.txt"), tmp_path, "--mode", "hold")
    assert result.returncode != 0
    assert "tri_amp_v" in result.stderr
    assert not figures


def test_non_numeric_value_fails(tmp_path):
    print("a parameter file with a unit after a value")
    result, figures = run(os.path.join(CASES, "model_bad_value.txt"), tmp_path, "--mode", "hold")
    assert result.returncode != 0
    assert "bridge_ron_ohm" in result.stderr
    assert not figures


def test_non_finite_value_fails(tmp_path):
    print("a parameter file with an infinite capacitor")
    text = open(TT).read().replace("c1_f = 3.99e-12", "c1_f = inf")
    path = tmp_path / "params.txt"
    path.write_text(text)
    result, figures = run(str(path), tmp_path, "--mode", "hold")
    assert result.returncode != 0
    assert "c1_f" in result.stderr


def test_model_refuses_missing_plusarg(tmp_path, build):
    print("the compiled model run without amp_gbw_hz")
    program = run_model.compile_model(str(build))
    parameters = run_model.read_parameters(TT)
    del parameters["amp_gbw_hz"]
    arguments = [f"+{name}={value!r}" for name, value in parameters.items()]
    arguments += ["+mode=hold", "+coarse=24", "+fine=16", "+stop_s=1e-6",
                  "+release_s=2e-7", f"+record={tmp_path / 'record.txt'}"]
    result = subprocess.run([program] + arguments, capture_output=True, text=True, timeout=60)
    print(result.stdout[-1000:])
    assert result.returncode != 0
    assert "amp_gbw_hz" in result.stdout


# Output noise of the tt case
# By hand the four densities put sqrt((1.6 x 89)^2 + 113^2 + (2.6 x 34)^2 + (1.6 x 7)^2)
# = 202.5 nV/rtHz across the output, and the modulators' shaped floor, the whole
# floor with noise off, adds to it in quadrature. Draws that repeated every step
# would leave that floor alone, and losing a resistor or the amplifier moves it by 9 %
# or more.

def test_noise_floor(tmp_path, build):
    print("dr runs of the tt case with noise off and on")
    _, quiet = run(TT, tmp_path / "off", "--mode", "dr", "--noise", "off", "--build", str(build))
    result, noisy = run(TT, tmp_path / "on", "--mode", "dr", "--build", str(build))
    assert result.returncode == 0
    expected = (202.5 ** 2 + quiet["noise_nv"] ** 2) ** 0.5
    print(f"floor {quiet['noise_nv']:.1f} nV/rtHz, with noise {noisy['noise_nv']:.1f} nV/rtHz, "
          f"expected {expected:.1f} nV/rtHz, dynamic range {noisy['dr_db']:.2f} dB")
    assert 20 < quiet["noise_nv"] < 100
    assert noisy["noise_nv"] == pytest.approx(expected, rel=0.06)
    assert noisy["tone_dbfs"] == pytest.approx(-60.0, abs=0.1)


def test_build_failure_fails(tmp_path, monkeypatch):
    print("a model source that does not parse, over an older program")
    program = tmp_path / run_model.PROGRAM
    program.write_text("stale")
    os.utime(program, (0, 0))
    monkeypatch.setattr(run_model, "SOURCES", run_model.SOURCES + ["tests/cases/model_broken.sv"])
    with pytest.raises(run_model.ModelError) as failure:
        run_model.compile_model(str(tmp_path))
    print(str(failure.value)[-500:])
    assert "verilator failed" in str(failure.value)
    assert "model_broken.sv" in str(failure.value)
    assert not program.exists()
