"""Gostrel code staircase figures"""

import argparse
import os
import sys

import numpy as np

from gostrel_measure import (FULL_SCALE, WINDOW_S, RecordError, code_arrival, crossings,
                             expected_output, levels, read_record, release_time, reset_release,
                             window_mean)

FRAME_S = 65 / 49.92e6
SETTLE_MIN_S = 4e-6
CCCA_GAIN = 1 / 1.6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record-name", default="function.txt")
    parser.add_argument("--record", help="the record's path, by default the record name in SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--gain-level", default="24,16",
                        help="m_c,m_f of the held-code gain level, or none for a record without it")
    parser.add_argument("--ccca", action="store_true",
                        help="also give each level's CCCA output window mean, from the record's vccca column")
    options = parser.parse_args()
    gain_level = None if options.gain_level == "none" else tuple(int(word) for word in options.gain_level.split(","))
    if options.vdd is None:
        raise RecordError("no supply voltage: set SIGNOFF_VDD or give --vdd")
    options.record = options.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.record_name)

    # Read the record
    print(f"function: reading {options.record}", file=sys.stderr)
    columns = ["vout", "sump", "sumn", "mc", "mf", "pd", "reset", "frame"] + (["vccca"] if options.ccca else [])
    record = read_record(options.record, columns)
    time, vout = record["time"], record["vout"]
    start = release_time(time, record["pd"], options.vdd)
    reset_fall = reset_release(time, record["reset"], options.vdd, start)
    frame_starts = crossings(time, record["frame"], options.vdd / 2)
    print(f"function: PD released at {start * 1e6:.3f} us, reset falls at {reset_fall * 1e6:.3f} us",
          file=sys.stderr)

    # Code arrival at the DAC for each level
    steps = levels(time, record["mc"], record["mf"])
    arrivals = [code_arrival(frame_starts, begin, reset_fall) for begin, _, _, _ in steps]
    ends = arrivals[1:] + [float(time[-1])]

    # Settled window means against the transfer formula
    full_scale = FULL_SCALE * options.vdd
    worst, worst_drift, gain_error = 0.0, 0.0, None
    for (_, _, coarse, fine), arrival, end in zip(steps, arrivals, ends):
        settled = end - WINDOW_S - arrival
        if settled < SETTLE_MIN_S:
            raise RecordError(f"level m_c {coarse} m_f {fine}: window opens {settled * 1e6:.2f} us "
                              f"after the code arrives, under {SETTLE_MIN_S * 1e6:.0f} us")
        mean = window_mean(time, vout, end)
        earlier = window_mean(time, vout, end - FRAME_S)
        expected = expected_output(coarse, fine, options.vdd)
        error = (mean - expected) / full_scale * 100
        drift = (mean - earlier) / full_scale * 100
        print(f"level_{coarse}_{fine}_mv = {mean * 1e3:.3f}")
        print(f"function: level m_c {coarse} m_f {fine} arrives {arrival * 1e6:.2f} us, window "
              f"{(end - WINDOW_S) * 1e6:.2f} to {end * 1e6:.2f} us, mean {mean * 1e3:.2f} mV, expected "
              f"{expected * 1e3:.2f} mV, error {error:+.3f}% FS, moved {drift:+.3f}% FS in the last frame",
              file=sys.stderr)
        if options.ccca:
            ccca = window_mean(time, record["vccca"], end)
            ccca_error = (ccca - expected * CCCA_GAIN) / (full_scale * CCCA_GAIN) * 100
            print(f"ccca_level_{coarse}_{fine}_mv = {ccca * 1e3:.3f}")
            print(f"function: level m_c {coarse} m_f {fine} CCCA output mean {ccca * 1e3:.2f} mV, expected "
                  f"{expected * CCCA_GAIN * 1e3:.2f} mV, error {ccca_error:+.3f}% of its full scale", file=sys.stderr)
        worst = max(worst, abs(error))
        worst_drift = max(worst_drift, abs(drift))
        if (coarse, fine) == gain_level and gain_error is None:
            gain_error = (mean - expected) / expected * 100
    if gain_level is not None:
        if gain_error is None:
            raise RecordError(f"no level at m_c {gain_level[0]}, m_f {gain_level[1]}")
        print(f"gain_error_pct = {gain_error:.4f}")
    print(f"error_pct = {worst:.4f}")
    print(f"window_drift_pct = {worst_drift:.4f}")

    # Summing-node excursion from its own common mode after release
    after = time >= start
    sump, sumn = record["sump"][after], record["sumn"][after]
    common = float(np.mean((sump + sumn) / 2))
    excursion = max(np.max(np.abs(sump - common)), np.max(np.abs(sumn - common)))
    print(f"sum_excursion_mv = {excursion * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
