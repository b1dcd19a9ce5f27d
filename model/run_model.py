#!/usr/bin/env python3
"""Gostrel real-number model run"""

import argparse
import math
import os
import resource
import subprocess
import sys
import time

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
PROGRAM = "gostrel_model"

# Power-down release and held-code run as in the transistor hold deck
RELEASE_S = 200e-9
HOLD_STEPS = 1120
WINDOW_PERIODS = 26
SETTLE_MIN_S = 4e-6

# Tone levels, the harmonics printed with THD+N, and printed digits
LEVELS = {"dr": -60.0, "thdn": -3.0}
HARMONICS = range(2, 8)
DIGITS = {"tone_dbfs": 3, "noise_nv": 1}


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


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_model(build):
    """Build the model in build unless a program newer than every source is there."""
    target = os.path.join(build, PROGRAM)
    sources = [os.path.join(ROOT, name) for name in SOURCES + INCLUDES]
    if os.path.exists(target) and os.path.getmtime(target) >= max(os.path.getmtime(s) for s in sources):
        progress(f"reusing {target}")
        return target
    progress(f"compiling the model into {target}")
    if os.path.exists(target):
        os.remove(target)

    # Keep every variable static and every loop rolled
    # Verilator 5.046 takes the seed of $dist_normal as written before it is read and
    # turns it into a local that starts at 0 in every step, so each step would draw
    # the same noise. Unrolled, the filter's matrix exponential doubles the build time.
    command = ["verilator", "--binary", "--timing", "-fno-localize", "--unroll-count", "1",
               "-I" + os.path.join(ROOT, "model"), "--top-module", "gostrel_model_tb",
               "-Mdir", build, "-o", PROGRAM] + [os.path.join(ROOT, name) for name in SOURCES]
    started = children_cpu_s()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run verilator: {error}") from None
    if result.returncode != 0 or not os.path.exists(target):
        output = (result.stdout + result.stderr)[-4000:]
        raise ModelError(f"verilator failed with code {result.returncode}:\n{output}")
    progress(f"built in {children_cpu_s() - started:.1f} CPU-seconds")
    return target


def simulate(program, parameters, settings, noise):
    """Run the model and return the name = value lines it printed."""
    arguments = [f"+{name}={value!r}" for name, value in parameters.items()]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    if not noise:
        arguments.append("+noise_off")
    started = children_cpu_s()
    try:
        process = subprocess.Popen([program, "+verilator+quiet"] + arguments, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise ModelError(f"cannot run {program}: {error}") from None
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
        raise ModelError(f"the model ended with code {process.returncode} before the run was done:\n{tail}")
    progress(f"model run took {children_cpu_s() - started:.1f} CPU-seconds")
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


def sine_settings(mode, samples, discard_ms):
    """Model settings for a coherent tone near 1 kHz, and the tone's frequency."""
    rate = 1 / MCLK_S
    tone_hz = round(1000 / (rate / samples)) * rate / samples
    discard = int(math.ceil(discard_ms * 1e-3 * rate))
    settings = {"release_s": RELEASE_S, "mode": "sine", "amplitude_dbfs": LEVELS[mode], "tone_hz": repr(tone_hz),
                "stop_s": repr((discard + samples) * MCLK_S)}
    progress(f"{LEVELS[mode]:.0f} dBFS tone at {tone_hz:.2f} Hz, {samples} samples analysed after {discard} discarded")
    return settings, tone_hz


def tone_figures(record, mode, samples, tone_hz, vdd):
    """Dynamic range or THD+N of the record's last samples, with the noise floor.

    The record must hold the output's mean over every MCLK step.
    """
    rate, output = audio.read_output(record)
    if abs(rate * MCLK_S - 1) > 1e-6:
        raise RecordError(f"{record}: samples at {rate / 1e6:.4f} MHz, not one for every MCLK step")
    if len(output) < samples:
        raise RecordError(f"{record}: {len(output)} samples, fewer than the {samples} analysed")
    output = output[-samples:]

    level = LEVELS[mode]
    measured_dbfs = audio.tone_dbfs(output, rate, tone_hz, vdd)
    if abs(measured_dbfs - level) > 1.0:
        raise ModelError(f"tone at {measured_dbfs:.2f} dBFS, more than 1 dB from the {level:.0f} dBFS asked for")
    figures = {}
    if mode == "dr":
        figures["dr_db"] = audio.dynamic_range_db(output, rate, tone_hz, level)
    else:
        figures["thdn_db"] = audio.thd_n_db(output, rate, tone_hz)
        for order, harmonic in zip(HARMONICS, audio.harmonics_db(output, rate, tone_hz, HARMONICS)):
            figures[f"h{order}_db"] = harmonic
    noise_rms, density = audio.noise_floor(output, rate, tone_hz)
    figures["tone_dbfs"] = measured_dbfs
    figures["noise_uv"] = noise_rms * 1e6
    figures["noise_nv"] = density * 1e9
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="block figures, one name = value a line")
    parser.add_argument("--mode", choices=["dr", "thdn", "hold"], required=True)
    parser.add_argument("--workdir", required=True, help="folder of the run's record")
    parser.add_argument("--build", help="folder of the compiled model, which runs can share (default: WORKDIR/build)")
    parser.add_argument("--noise", choices=["on", "off"], default="on")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=655360,
                        help="analysed samples, one per MCLK step (dr, thdn), 655360 is 13.1 ms")
    parser.add_argument("--discard-ms", type=float, default=2.0, help="start-up left out of the analysis")
    parser.add_argument("--coarse", type=int, default=24, help="held m_c")
    parser.add_argument("--fine", type=int, default=16, help="held m_f")
    options = parser.parse_args()

    parameters = read_parameters(options.params)
    os.makedirs(options.workdir, exist_ok=True)
    program = compile_model(options.build or os.path.join(options.workdir, "build"))
    record = os.path.join(options.workdir, f"model_{options.mode}.txt")

    if options.mode == "hold":
        if not (0 <= options.coarse <= 32 and 0 <= options.fine <= 32):
            raise ModelError("held codes must lie from 0 to 32")
        settings = {"release_s": RELEASE_S, "mode": "hold", "coarse": options.coarse, "fine": options.fine,
                    "stop_s": HOLD_STEPS * MCLK_S}
    else:
        settings, tone_hz = sine_settings(options.mode, options.samples, options.discard_ms)
    settings.update(record=record, seed=options.seed)

    progress(f"{options.mode} run at {parameters['vdd']} V, {parameters['temp']} C, noise {options.noise}")
    figures = simulate(program, parameters, settings, options.noise == "on")

    # Figures
    if options.mode == "hold":
        mean, earlier = hold_figures(record, parameters, options.coarse, options.fine)
        print(f"hold_mv = {mean * 1e3:.3f}")
        print(f"hold_earlier_mv = {earlier * 1e3:.3f}")
        print(f"hold_expected_mv = {expected_output(options.coarse, options.fine, parameters['vdd']) * 1e3:.3f}")
    else:
        started = time.process_time()
        results = tone_figures(record, options.mode, options.samples, tone_hz, parameters["vdd"])
        progress(f"record read and analysed in {time.process_time() - started:.1f} CPU-seconds")
        for name, value in results.items():
            print(f"{name} = {value:.{DIGITS.get(name, 2)}f}")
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
