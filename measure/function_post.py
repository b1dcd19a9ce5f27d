"""Gostrel code staircase figures"""

import argparse
import os
import sys

import numpy as np

from gostrel_measure import (FULL_SCALE, RecordError, expected_output, levels, read_record,
                             release_time, window_mean)

GAIN_LEVEL = (24, 16)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record-name", default="function.txt")
    parser.add_argument("--record", help="the record's path, by default the record name in SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    options = parser.parse_args()
    if options.vdd is None:
        raise RecordError("no supply voltage: set SIGNOFF_VDD or give --vdd")
    options.record = options.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.record_name)

    # Read the record
    print(f"function: reading {options.record}", file=sys.stderr)
    record = read_record(options.record, ["vout", "sump", "sumn", "mc", "mf", "pd"])
    time = record["time"]
    start = release_time(time, record["pd"], options.vdd)

    # Level means against the transfer formula
    full_scale = FULL_SCALE * options.vdd
    worst, gain_error = 0.0, None
    for begin, end, coarse, fine in levels(time, record["mc"], record["mf"]):
        mean = window_mean(time, record["vout"], end)
        expected = expected_output(coarse, fine, options.vdd)
        error = (mean - expected) / full_scale * 100
        print(f"level_{coarse}_{fine}_mv = {mean * 1e3:.3f}")
        print(f"function: level m_c {coarse} m_f {fine} ends {end * 1e6:.2f} us, "
              f"mean {mean * 1e3:.2f} mV, expected {expected * 1e3:.2f} mV, error {error:+.3f}% FS",
              file=sys.stderr)
        worst = max(worst, abs(error))
        if (coarse, fine) == GAIN_LEVEL and gain_error is None:
            gain_error = (mean - expected) / expected * 100
    if gain_error is None:
        raise RecordError(f"no level at m_c {GAIN_LEVEL[0]}, m_f {GAIN_LEVEL[1]}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"error_pct = {worst:.4f}")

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
