#!/usr/bin/env python3
"""Gostrel real-number model run"""

import argparse
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import audio  # noqa: E402
from gostrel_measure import RecordError, expected_output  # noqa: E402

MCLK_S = 20.032e-9
FRAME_STEPS = 65
TRIANGLE_STEPS = 10

KEYS = ["vdd", "temp", "ccca_k1", "ccca_k2", "ccca_k3", "ccca_tau_s", "cdac_fine_ratio", "ccca_noise_v",
        "rin_ohm", "rfb_ohm", "c1_f", "r2_ohm", "c2_f", "cff_f", "rin_noise_v", "rfb_noise_v",
        "amp1_noise_v", "amp_gain_db", "amp_gbw_hz", "tri_amp_v", "cmp_delay_s", "bridge_delay_s",
        "bridge_ron_ohm"]

SOURCES = ["model/gostrel_model_pkg.sv", "model/coarse_modulator.sv", "model/fine_modulator.sv",
           "model/cdac_ccca.sv", "model/loop_filter.sv", "model/pwm.sv", "model/bridge.sv",
           "model/channel.sv", "model/testbench.sv", "rtl/gostrel_logic.sv"]
INCLUDES = ["model/coarse_ntf.svh"]

# Power-down release and held-code run as in the transistor hold deck
RELEASE_S = 200e-9
HOLD_STEPS = 1120
WINDOW_PERIODS = 26
SETTLE_MIN_S = 4e-6


class ModelError(RuntimeError):
    """A model run that cannot give its figures."""


def progress(message):
    print(f"run_model: {message}", file=sys.stderr, flush=True)


def read_parameters(path):
    """Read name = value lines, failing on a missing, unknown, non-numeric or non-finite key."""
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None

    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name:
            raise ModelError(f"{path}:{number}: not a name = value line: {line.strip()}")
        if name not in KEYS:
            raise ModelError(f"{path}:{number}: unknown key {name}")
        if name in values:
            raise ModelError(f"{path}:{number}: key {name} given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: key {name} is not a number: {value}") from None
        if not math.isfinite(number_value):
            raise ModelError(f"{path}:{number}: key {name} is not finite: {value}")
        values[name] = number_value

    missing = [name for name in KEYS if name not in values]
    if missing:
        raise ModelError(f"{path}: missing key {', '.join(missing)}")
    return values


def compile_model(workdir):
    """Compile the model into workdir unless a build newer than every source is there."""
    target = os.path.join(workdir, "gostrel_model.vvp")
    sources = [os.path.join(ROOT, name) for name in SOURCES + INCLUDES]
    if os.path.exists(target) and os.path.getmtime(target) >= max(os.path.getmtime(s) for s in sources):
        progress(f"reusing {target}")
        return target
    progress(f"compiling the model into {target}")
    command = ["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "model"), "-s", "gostrel_model_tb",
               "-o", target] + [os.path.join(ROOT, name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def simulate(program, parameters, settings, noise):
    """Run vvp and return the name = value lines it printed."""
    arguments = [f"+{name}={value!r}" for name, value in parameters.items()]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    if not noise:
        arguments.append("+noise_off")
    process = subprocess.Popen(["vvp", "-n", program] + arguments, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    figures, done, output = {}, False, []
    for line in process.stdout:
        line = line.rstrip()
        output.append(line)
        if line.startswith("model:"):
            progress(line)
            done = done or line == "model: done"
        elif " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    process.wait()
    if process.returncode != 0 or not done:
        tail = "\n".join(output[-10:])
        raise ModelError(f"vvp ended with code {process.returncode} before the run was done:\n{tail}")
    return figures


def hold_figures(record, parameters, coarse, fine):
    """Window mean at the end of a held-code run, and the window one frame earlier."""
    rate, vout = audio.read_output(record)
    _, code = audio.read_output(record, "code")
    samples_per_period = int(round(rate * TRIANGLE_STEPS * MCLK_S))
    window = WINDOW_PERIODS * samples_per_period
    frame = int(round(rate * FRAME_STEPS * MCLK_S))
    if abs(frame - rate * FRAME_STEPS * MCLK_S) > 1e-6 or abs(samples_per_period - rate * TRIANGLE_STEPS * MCLK_S) > 1e-6:
        raise RecordError(f"{record}: samples do not divide a frame and a PWM period")

    # Arrival of the held code at the DAC, taken at the end of the first sample that shows it
    dac_code = (2 * coarse - 32) / 32 + parameters["cdac_fine_ratio"] * (2 * fine - 32) / 256
    showing = [index for index, value in enumerate(code) if abs(value - dac_code) < 1e-5]
    if not showing:
        raise RecordError(f"{record}: the held code {dac_code:.6f} never reaches the DAC")
    arrival = (showing[0] + 1) / rate
    start = (len(vout) - window) / rate
    if start - arrival < SETTLE_MIN_S:
        raise RecordError(f"{record}: window opens {(start - arrival) * 1e6:.2f} us after the code arrives, "
                          f"under {SETTLE_MIN_S * 1e6:.0f} us")
    mean = float(vout[-window:].mean())
    earlier = float(vout[-window - frame:-frame].mean())
    progress(f"code arrives by {arrival * 1e6:.2f} us, window {start * 1e6:.2f} to {len(vout) / rate * 1e6:.2f} us")
    return mean, earlier


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="block figures, one name = value a line")
    parser.add_argument("--mode", choices=["dr", "thdn", "hold"], required=True)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--noise", choices=["on", "off"], default="on")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=65536,
                        help="analysed samples at the PWM rate (dr, thdn), 65536 is 13.1 ms")
    parser.add_argument("--discard-ms", type=float, default=2.0, help="start-up left out of the analysis")
    parser.add_argument("--coarse", type=int, default=24, help="held m_c")
    parser.add_argument("--fine", type=int, default=16, help="held m_f")
    options = parser.parse_args()

    parameters = read_parameters(options.params)
    os.makedirs(options.workdir, exist_ok=True)
    program = compile_model(options.workdir)
    record = os.path.join(options.workdir, f"model_{options.mode}.txt")
    settings = {"release_s": RELEASE_S, "record": record, "seed": options.seed}

    if options.mode == "hold":
        if not (0 <= options.coarse <= 32 and 0 <= options.fine <= 32):
            raise ModelError("held codes must lie from 0 to 32")
        settings.update(mode="hold", coarse=options.coarse, fine=options.fine, record_steps=TRIANGLE_STEPS // 2,
                        stop_s=HOLD_STEPS * MCLK_S)
    else:
        # Coherent tone near 1 kHz on the PWM-rate record
        rate = 1 / (TRIANGLE_STEPS * MCLK_S)
        tone_bin = round(1000 / (rate / options.samples))
        tone_hz = tone_bin * rate / options.samples
        discard = int(math.ceil(options.discard_ms * 1e-3 * rate))
        level = -60.0 if options.mode == "dr" else -3.0
        settings.update(mode="sine", amplitude_dbfs=level, tone_hz=repr(tone_hz), record_steps=TRIANGLE_STEPS,
                        stop_s=repr((discard + options.samples) * TRIANGLE_STEPS * MCLK_S))
        progress(f"{level:.0f} dBFS tone at {tone_hz:.2f} Hz, {options.samples} samples analysed after "
                 f"{discard} discarded")

    progress(f"{options.mode} run at {parameters['vdd']} V, {parameters['temp']} C, noise {options.noise}")
    figures = simulate(program, parameters, settings, options.noise == "on")

    # Figures
    if options.mode == "hold":
        mean, earlier = hold_figures(record, parameters, options.coarse, options.fine)
        print(f"hold_mv = {mean * 1e3:.3f}")
        print(f"hold_earlier_mv = {earlier * 1e3:.3f}")
        print(f"hold_expected_mv = {expected_output(options.coarse, options.fine, parameters['vdd']) * 1e3:.3f}")
    else:
        rate, vout = audio.read_output(record)
        if len(vout) < options.samples:
            raise RecordError(f"{record}: {len(vout)} samples, fewer than the {options.samples} analysed")
        samples = vout[-options.samples:]
        measured_dbfs = audio.tone_dbfs(samples, rate, tone_hz, parameters["vdd"])
        if abs(measured_dbfs - level) > 1.0:
            raise ModelError(f"tone at {measured_dbfs:.2f} dBFS, more than 1 dB from the {level:.0f} dBFS asked for")
        if options.mode == "dr":
            print(f"dr_db = {audio.dynamic_range_db(samples, rate, tone_hz, level):.2f}")
        else:
            print(f"thdn_db = {audio.thd_n_db(samples, rate, tone_hz):.2f}")
        noise_rms, density = audio.noise_floor(samples, rate, tone_hz)
        print(f"tone_dbfs = {measured_dbfs:.3f}")
        print(f"noise_uv = {noise_rms * 1e6:.2f}")
        print(f"noise_nv = {density * 1e9:.1f}")
    for name in ("coarse_overloads", "fine_clips", "coarse_residue_peak"):
        if name not in figures:
            raise ModelError(f"the model printed no {name}")
        print(f"{name} = {figures[name]:g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, RecordError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)
