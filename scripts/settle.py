#!/usr/bin/env python3
# Wake and start-up settling times

import argparse
import sys
from pathlib import Path

import numpy as np

import bits

WAKE_WINDOW = 50e-9
WAKE_CASES = (("wake_high.dat", True), ("wake_low.dat", False), ("wake_code15.dat", False),
              ("wake_code_minus15.dat", True))
STARTUP_CASES = ("startup_low.dat", "startup_high.dat")
SETTLE_BAND = 0.01


class WrongAtEnd(bits.RecordError):
    """The trace is still outside its band at the end of the window."""


def last_outside(time, values, low, high, start, stop):
    """Return the last instant in [start, stop] at which values lie outside [low, high].

    Returns start when the trace stays inside from start on. Raises WrongAtEnd
    when it is outside at stop, and RecordError when the record does not reach
    stop.
    """
    time, values = bits.check_trace(time, values)
    if not low < high:
        raise bits.RecordError(f"band {low} to {high} is empty")
    if not time[0] <= start < stop <= time[-1]:
        raise bits.RecordError(f"window {start:.6e} to {stop:.6e} s is outside the record"
                               f" {time[0]:.6e} to {time[-1]:.6e} s")

    # cut the window, with the trace interpolated at both ends
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    trace = np.concatenate((np.interp([start], time, values), values[inside], np.interp([stop], time, values)))
    outside = (trace < low) | (trace > high)
    if outside[-1]:
        raise WrongAtEnd(f"trace at {trace[-1]:.4g} is outside {low:.4g} to {high:.4g} at the end of the window")
    if not outside.any():
        return start

    # find where the trace enters the band for the last time
    last = int(np.flatnonzero(outside)[-1])
    edge = low if trace[last] < low else high
    fraction = (edge - trace[last]) / (trace[last + 1] - trace[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def wake_valid(time, out, en, vdd, high):
    """Return seconds from en to the last moment out is outside 10% to 90% of its correct level."""
    start = bits.enable_rise(time, en, vdd)
    low, top = (0.9 * vdd, np.inf) if high else (-np.inf, 0.1 * vdd)
    return last_outside(time, out, low, top, start, start + WAKE_WINDOW) - start


def startup_settle(time, node, en, vdd):
    """Return seconds from en to the last moment node is 10 mV or more from its final value.

    The final value is the node's last sample, so the record must run on
    until the node has settled.
    """
    start = bits.enable_rise(time, en, vdd)
    final = float(node[-1])
    return last_outside(time, node, final - SETTLE_BAND, final + SETTLE_BAND, start, float(time[-1])) - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print valid_ns of the wake bench or settle_ns of the start-up bench,"
                                     " and nw_settle_ns of the well for each case.")
    parser.add_argument("bench", choices=("wake", "startup"))
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    def report(text):
        print(f"settle: {text}", file=sys.stderr)

    lines = []
    wells = []
    try:
        folder = Path(args.folder) if args.folder else bits.run_folder("--folder")
        vdd = bits.supply(args.vdd)

        # measure each case
        if args.bench == "wake":
            for name, high in WAKE_CASES:
                report(f"reading {folder / name}, out must be {'high' if high else 'low'}")
                time, traces = bits.read_wrdata(folder / name, ("out", "en", "nw"))
                wells.append(f"nw_settle_ns = {startup_settle(time, traces['nw'], traces['en'], vdd) * 1e9:.4f}")
                try:
                    lines.append(f"valid_ns = {wake_valid(time, traces['out'], traces['en'], vdd, high) * 1e9:.4f}")
                except WrongAtEnd as error:
                    report(f"{name}: {error}")
                    lines.append("valid_ns = failed")
        else:
            for name in STARTUP_CASES:
                report(f"reading {folder / name}")
                time, traces = bits.read_wrdata(folder / name, ("sb", "en", "nw"))
                lines.append(f"settle_ns = {startup_settle(time, traces['sb'], traces['en'], vdd) * 1e9:.4f}")
                wells.append(f"nw_settle_ns = {startup_settle(time, traces['nw'], traces['en'], vdd) * 1e9:.4f}")
    except Exception as error:
        report(f"error: {error}")
        return 1

    print("\n".join(lines + wells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
