"""Gostrel wake-up, pop and idle-current figures"""

import argparse
import os
import sys

from gostrel_measure import (RecordError, bridge_activity, lowpass, moving_mean, pop_peak,
                             read_record, release_time, reset_release, settle_time, window_mean)

MUTED_S = 100e-9
RUNNING_EDGES = 13
RUNNING_COMMON = (0.3, 0.7)


def logic_current_ma(path, vdd):
    """Supply current of the logic from the flow's power report, in mA."""
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if len(words) == 3 and words[0] == "power_w" and words[1] == "=":
                try:
                    power = float(words[2])
                except ValueError:
                    raise RecordError(f"{path}: power_w is not a number: {words[2]}") from None
                if not 0 < power < 0.1:
                    raise RecordError(f"{path}: power_w = {words[2]} is no logic power")
                return power / vdd * 1e3
    raise RecordError(f"{path}: no 'power_w = ...' line")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.txt"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--logic-power", help="the flow's power report for the logic at typical")
    options = parser.parse_args()
    if options.vdd is None:
        raise RecordError("no supply voltage: set SIGNOFF_VDD or give --vdd")

    # Read the record
    print(f"wake: reading {options.record}", file=sys.stderr)
    record = read_record(options.record, ["vout", "outp", "outn", "isup", "pd", "reset"])
    time, vout = record["time"], record["vout"]
    start = release_time(time, record["pd"], options.vdd)
    unmute = reset_release(time, record["reset"], options.vdd, start)
    final = window_mean(time, vout, time[-1])

    # Bridge running in the last window
    # At idle the output is zero both muted and running, so a channel stuck in
    # reset would pass on the output alone.
    common, edges = bridge_activity(time, record["outp"], record["outn"], options.vdd, time[-1])
    print(f"bridge_cm_ratio = {common:.4f}")
    print(f"bridge_edges = {edges}")
    if edges < RUNNING_EDGES or not RUNNING_COMMON[0] < common < RUNNING_COMMON[1]:
        raise RecordError(f"the bridge does not run in the last window ({edges} edges, "
                          f"common mode {common:.3f} of the supply)")

    # Wake-up
    grid, mean = moving_mean(time, vout)
    wake = settle_time(grid, mean, start, final)
    print(f"final_mv = {final * 1e3:.4f}")
    print(f"unmute_us = {(unmute - start) * 1e6:.4f}")
    print(f"wake_us = {wake * 1e6:.4f}")

    # Pop, filtered from the muted state before the release
    # The deck starts with uic, and its first nanoseconds ring, so the filter
    # starts at rest at the mean of the muted window just ahead of the release.
    muted_from = start - MUTED_S
    muted = window_mean(time, vout, start, MUTED_S)
    grid, filtered = lowpass(time, vout, start=muted_from, initial=muted)
    pop = pop_peak(grid, filtered, start, final)
    print(f"muted_mv = {muted * 1e3:.4f}")
    print(f"pop_mv = {pop * 1e3:.4f}")

    # Idle current, analog from the run and logic from the flow
    analog = window_mean(time, record["isup"], time[-1]) * 1e3
    print(f"idle_analog_ma = {analog:.5f}")
    # The co-simulated logic draws nothing in ngspice, so a missing report is a failure
    if not options.logic_power:
        raise RecordError("no logic power report given: pass --logic-power")
    if not os.path.exists(options.logic_power):
        raise RecordError(f"no logic power report at {options.logic_power}: run make all first")
    logic = logic_current_ma(options.logic_power, options.vdd)
    print(f"idle_logic_ma = {logic:.5f}")
    print(f"idle_ma = {analog + logic:.5f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
