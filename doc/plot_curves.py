#!/usr/bin/env python3
"""Gostrel datasheet curves"""

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import audio  # noqa: E402
import loop_margin  # noqa: E402
from gostrel_measure import (FULL_SCALE, PWM_HZ, RecordError, binned, expected_output, levels,  # noqa: E402
                             lowpass, moving_mean, read_record, release_time)

SIZE = (6.4, 3.4)
DPI = 100
ANALYSED = 655360


def progress(message):
    print(f"plot_curves: {message}", file=sys.stderr, flush=True)


def save(figure, path, source):
    # Name the generator and the run in the PNG itself, because the file is committed
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plot_curves.py", "Description": source})
    plt.close(figure)
    progress(f"wrote {path}")


def read_parameters(path):
    values = {}
    with open(path) as stream:
        for line in stream:
            text = line.split("#", 1)[0].strip()
            if "=" in text:
                name, value = (part.strip() for part in text.split("=", 1))
                values[name] = float(value)
    for name in ("vdd", "tri_amp_v", "cmp_delay_s", "bridge_delay_s"):
        if name not in values:
            raise RecordError(f"{path}: no {name}")
    return values


def plot_spectra(model_dir, out_dir, label):
    parameters = read_parameters(os.path.join(model_dir, "params.txt"))
    full_scale = (FULL_SCALE * parameters["vdd"]) ** 2 / 2
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, name, colour in (("thdn", "-3 dBFS", "tab:blue"), ("dr", "-60 dBFS", "tab:orange")):
        rate, output = audio.read_output(os.path.join(model_dir, f"model_{mode}", f"model_{mode}.txt"))
        if len(output) < ANALYSED:
            raise RecordError(f"model_{mode}: {len(output)} samples, fewer than {ANALYSED}")
        frequency, power = audio.spectrum(output[-ANALYSED:], rate)
        shown = (frequency >= 10) & (frequency <= 100e3)
        axis.semilogx(frequency[shown], 10 * np.log10(power[shown] / full_scale + 1e-30), lw=0.6,
                      color=colour, label=name)
    axis.axvspan(20e3, 100e3, color="0.92", zorder=0)
    axis.set_xlim(10, 100e3)
    axis.set_ylim(-180, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"Model output spectrum, 1 kHz tone, 13.1 ms, {label}", fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    save(figure, os.path.join(out_dir, "model_spectrum.png"), f"model bench, {label}")


def plot_loop(model_dir, out_dir, label):
    parameters = read_parameters(os.path.join(model_dir, "params.txt"))
    frequency, transfer = loop_margin.read_transfer(os.path.join(model_dir, "loop_transfer.txt"))
    ratio = loop_margin.return_ratio(frequency, transfer, parameters["vdd"] / parameters["tri_amp_v"],
                                     parameters["cmp_delay_s"] + parameters["bridge_delay_s"])
    margin, at, _ = loop_margin.phase_margin(frequency, ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * math.ceil(phase[0] / 360)

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    gain_axis.semilogx(frequency, 20 * np.log10(np.abs(ratio)), color="tab:blue")
    gain_axis.axhline(0, color="0.5", lw=0.5)
    gain_axis.axvline(at, color="0.5", lw=0.5, ls="--")
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_title(f"Class-D loop gain, {label}: {margin:.1f} deg at {at / 1e6:.2f} MHz", fontsize=9)
    gain_axis.grid(True, which="both", lw=0.3)
    phase_axis.semilogx(frequency, phase, color="tab:red")
    phase_axis.axhline(-180, color="0.5", lw=0.5)
    phase_axis.axvline(at, color="0.5", lw=0.5, ls="--")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(True, which="both", lw=0.3)
    save(figure, os.path.join(out_dir, "loop_gain.png"), f"model bench loop transfer, {label}")


def plot_staircase(record_path, out_dir, vdd, label):
    record = read_record(record_path, ["vout", "mc", "mf", "pd", "reset"])
    time, vout = record["time"], record["vout"]
    start = release_time(time, record["pd"], vdd)
    periods, period_mean = binned(time, vout, 1 / PWM_HZ)
    grid, mean = moving_mean(time, vout)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(periods * 1e6, period_mean * 1e3, color="0.7", lw=0.5, label="mean of each PWM period")
    axis.plot(grid * 1e6, mean * 1e3, color="tab:blue", lw=1.0, label="trailing 26-period mean")
    for begin, end, coarse, fine in levels(time, record["mc"], record["mf"]):
        axis.hlines(expected_output(coarse, fine, vdd) * 1e3, max(begin, start) * 1e6, end * 1e6,
                    color="tab:red", lw=0.8, ls="--")
    axis.plot([], [], color="tab:red", lw=0.8, ls="--", label="0.8 x code x VDD")
    axis.set_ylim(-1.1 * FULL_SCALE * vdd * 1e3, 1.1 * FULL_SCALE * vdd * 1e3)
    axis.set_xlabel("time from start of run (us)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title(f"Code staircase, whole channel on transistors, {label}", fontsize=9)
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(True, lw=0.3)
    save(figure, os.path.join(out_dir, "staircase.png"), f"function bench, {label}")


def plot_wake(record_path, out_dir, vdd, label):
    record = read_record(record_path, ["vout", "pd", "reset"])
    time, vout = record["time"], record["vout"]
    start = release_time(time, record["pd"], vdd)
    grid, mean = moving_mean(time, vout)
    lowpass_grid, filtered = lowpass(time, vout, start=start - 100e-9, initial=0.0)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot((grid - start) * 1e6, mean * 1e3, color="tab:blue", lw=1.0, label="trailing 26-period mean")
    axis.plot((lowpass_grid - start) * 1e6, filtered * 1e3, color="tab:orange", lw=0.8,
              label="20 kHz second-order low-pass")
    axis.axhspan(-2, 2, color="0.92", zorder=0)
    reset = record["reset"] > vdd / 2
    released = time[np.nonzero(~reset & (time > start))[0][0]] if np.any(~reset & (time > start)) else None
    if released is not None:
        axis.axvline((released - start) * 1e6, color="0.4", lw=0.6, ls="--")
        axis.annotate("reset and mute released", ((released - start) * 1e6, 1.6), fontsize=7,
                      xytext=(4, 0), textcoords="offset points")
    axis.set_xlim(0, (time[-1] - start) * 1e6)
    axis.set_ylim(-3, 3)
    axis.set_xlabel("time from PD release (us)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title(f"Wake-up at idle code, whole channel on transistors, {label}", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, lw=0.3)
    save(figure, os.path.join(out_dir, "wake.png"), f"wake bench, {label}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", help="run folder of the model bench (params.txt, loop_transfer.txt, records)")
    parser.add_argument("--function", help="record function.txt of the function bench")
    parser.add_argument("--wake", help="record wake.txt of the wake bench")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", required=True, help="corner and commit, printed in each title")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)
    if not (options.model or options.function or options.wake):
        raise RecordError("nothing to plot: give --model, --function or --wake")

    # Draw each curve that has its run
    if options.model:
        plot_spectra(options.model, options.out, options.label)
        plot_loop(options.model, options.out, options.label)
    if options.function:
        plot_staircase(options.function, options.out, options.vdd, options.label)
    if options.wake:
        plot_wake(options.wake, options.out, options.vdd, options.label)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, loop_margin.MarginError, OSError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        sys.exit(1)
