"""Tests of the real-number model run"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RUNNER = os.path.join(ROOT, "model", "run_model.py")
sys.path.insert(0, os.path.join(ROOT, "model"))

import run_model  # noqa: E402

TT = os.path.join(CASES, "model_tt.txt")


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
def test_held_code(tmp_path, coarse, fine):
    print(f"held code m_c {coarse}, m_f {fine}, tt case, noise off")
    parameters = run_model.read_parameters(TT)
    result, figures = run(TT, tmp_path, "--mode", "hold", "--noise", "off",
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


def test_model_refuses_missing_plusarg(tmp_path):
    print("the compiled model run without amp_gbw_hz")
    program = run_model.compile_model(str(tmp_path))
    parameters = run_model.read_parameters(TT)
    del parameters["amp_gbw_hz"]
    arguments = [f"+{name}={value!r}" for name, value in parameters.items()]
    arguments += ["+mode=hold", "+coarse=24", "+fine=16", "+record_steps=5", "+stop_s=1e-6",
                  "+release_s=2e-7", f"+record={tmp_path / 'record.txt'}"]
    result = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True, timeout=60)
    print(result.stdout[-1000:])
    assert result.returncode != 0
    assert "amp_gbw_hz" in result.stdout
