# Bit checks on ngspice records

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import prbs

T_START = prbs.T_START_NS * 1e-9
UI = prbs.UI_NS * 1e-9
EDGE = prbs.EDGE_NS * 1e-9
WINDOW = prbs.PERIOD
COLUMNS = ("out", "ready", "en")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class RecordError(ValueError):
    """A record or trace that can't be measured."""


class NoCorrectRun(RecordError):
    """A readable record in which the receiver never slices a long enough run of bits right."""


def read_table(path, width, meaning):
    """Read a whitespace table of numbers, every line exactly width columns wide.

    meaning names the columns in the error for a line of another width.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror or error}") from error

    # parse every line strictly
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise RecordError(f"{path}:{number}: {len(fields)} columns, expected {width} ({meaning})")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise RecordError(f"{path}:{number}: not a number: {field!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise RecordError(f"{path}: no data")
    return np.array(rows)


def read_wrdata(path, names=COLUMNS):
    """Read a wrdata file written without wr_singlescale or wr_vecnames.

    Returns the time and a dict of one array for each name, in the order the
    vectors were given to wrdata.
    """
    table = read_table(path, 2 * len(names), f"time and value for {', '.join(names)}")

    # check that every pair shares one time column
    time = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], time):
            raise RecordError(f"{path}: time column of {names[index]} differs from {names[0]}")
    check_trace(time, time, f"{path}")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def check_trace(time, values, what="trace"):
    """Return time and values as float arrays, or raise on a bad trace."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise RecordError(f"{what}: time and values differ in shape")
    if time.size < 2:
        raise RecordError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RecordError(f"{what}: non-finite value")
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise RecordError(f"{what}: time does not increase after {time[where]:.6e} s")
    return time, values


def sample(time, values, instants):
    """Interpolate values linearly at the instants, all within the record."""
    time, values = check_trace(time, values)
    instants = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise RecordError("sample: non-finite instant")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError(f"sample: instant outside the record {time[0]:.6e} to {time[-1]:.6e} s")
    return np.interp(instants, time, values)


def crossings(time, values, level, rising):
    """Return every crossing of level in one direction, interpolated."""
    time, values = check_trace(time, values)
    before, after = values[:-1], values[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - before[found]) / (after[found] - before[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def crossing(time, values, level, rising, after=None):
    """Return the first crossing of level in one direction, or None."""
    found = crossings(time, values, level, rising)
    if after is not None:
        found = found[found > after]
    return float(found[0]) if found.size else None


def enable_rise(time, en, vdd):
    """Return the last rise of en through vdd/2."""
    rises = crossings(time, en, vdd / 2, rising=True)
    if not rises.size:
        raise RecordError("en never rises through vdd/2")
    return float(rises[-1])


def wake(time, ready, en, vdd):
    """Return the last rise of en and the first rise of ready after it."""
    en_rise = enable_rise(time, en, vdd)
    ready_rise = crossing(time, ready, vdd / 2, rising=True, after=en_rise)
    if ready_rise is None:
        raise RecordError(f"ready never rises through vdd/2 after en rises at {en_rise * 1e9:.3f} ns")
    return en_rise, ready_rise


def check_timing(vdd, t_start, ui, edge, latency):
    if not vdd > 0:
        raise RecordError(f"vdd must be positive, not {vdd}")
    if not 0 < edge < ui:
        raise RecordError(f"edge {edge} s must be shorter than the UI {ui} s")
    if not 0 < latency < ui:
        raise RecordError(f"latency {latency} s must lie within one UI {ui} s")
    if t_start < 0:
        raise RecordError(f"t_start must not be negative, not {t_start}")


def expected_bits(indices, seed=prbs.SEED):
    pattern = np.array(prbs.prbs7(prbs.PERIOD, seed))
    return pattern[np.asarray(indices) % prbs.PERIOD]


def sliced_bits(time, out, vdd, t_start=T_START, ui=UI, edge=EDGE, latency=None, stop=None):
    """Sample out at each bit's pad crossing plus the latency.

    Returns the bit indices whose sampling point lies in the record, and
    whose start lies before stop where the data ends early, the sampling
    instants and the sliced bits (out above vdd/2 reads 1).
    """
    latency = ui / 2 if latency is None else latency
    check_timing(vdd, t_start, ui, edge, latency)
    time, out = check_trace(time, out, "out")

    # list the bits sampled within the record
    offset = t_start + edge / 2 + latency
    first = max(0, int(np.ceil((time[0] - offset) / ui)))
    last = int(np.floor((time[-1] - offset) / ui))
    if stop is not None:
        if stop <= t_start:
            raise RecordError(f"data stop {stop:.6e} s is not after its start {t_start:.6e} s")
        last = min(last, int(np.ceil((stop - t_start) / ui - 1e-6)) - 1)
    if last < first:
        raise RecordError("record holds no sampling point")
    indices = np.arange(first, last + 1)
    instants = offset + indices * ui

    # slice against vdd/2
    bits = (sample(time, out, instants) > vdd / 2).astype(int)
    return indices, instants, bits


def first_after(ready_rise, t_start, ui, edge):
    """Return the index of the first bit whose pad crossing follows ready."""
    return max(0, int(np.floor((ready_rise - t_start - edge / 2) / ui)) + 1)


def bits_ok(time, out, ready, en, vdd, t_start=T_START, ui=UI, edge=EDGE, latency=None,
            seed=prbs.SEED, stop=None, report=None):
    """Count correct bits among the 127 that follow ready's rise."""
    en_rise, ready_rise = wake(time, ready, en, vdd)
    indices, instants, bits = sliced_bits(time, out, vdd, t_start, ui, edge, latency, stop)

    # take the window after ready
    start = first_after(ready_rise, t_start, ui, edge)
    chosen = (indices >= start) & (indices < start + WINDOW)
    if np.count_nonzero(chosen) < WINDOW:
        raise RecordError(f"record too short: {np.count_nonzero(chosen)} of {WINDOW} bits"
                          f" after ready at {ready_rise * 1e9:.3f} ns")
    correct = int(np.count_nonzero(bits[chosen] == expected_bits(indices[chosen], seed)))

    if report:
        report(f"en rises at {en_rise * 1e9:.3f} ns, ready at {ready_rise * 1e9:.3f} ns,"
               f" bits {start} to {start + WINDOW - 1} checked, {WINDOW - correct} wrong")
    return correct


def first_bit(time, out, ready, en, vdd, t_start=T_START, ui=UI, edge=EDGE, latency=None,
              seed=prbs.SEED, stop=None, tail=WINDOW, report=None):
    """Return seconds from en's rise to the first bit after ready from which all are correct.

    The correct bits must run for at least tail bits to the end of the
    record, so a short lucky stretch at the end can't pass.
    """
    en_rise, ready_rise = wake(time, ready, en, vdd)
    indices, instants, bits = sliced_bits(time, out, vdd, t_start, ui, edge, latency, stop)

    # find the last wrong bit after ready
    start = first_after(ready_rise, t_start, ui, edge)
    chosen = indices >= start
    if not np.any(chosen):
        raise RecordError(f"no bit sampled after ready at {ready_rise * 1e9:.3f} ns")
    indices, instants, bits = indices[chosen], instants[chosen], bits[chosen]
    wrong = np.flatnonzero(bits != expected_bits(indices, seed))
    first = int(wrong[-1]) + 1 if wrong.size else 0

    # demand a long enough correct run
    run = indices.size - first
    if run < tail:
        raise NoCorrectRun(f"only {run} correct bits at the end of the record, {tail} needed"
                          f" ({wrong.size} wrong of {indices.size} after ready)")

    if report:
        report(f"en rises at {en_rise * 1e9:.3f} ns, ready at {ready_rise * 1e9:.3f} ns,"
               f" first good bit {indices[first]} sampled at {instants[first] * 1e9:.3f} ns,"
               f" {wrong.size} wrong after ready, {run} correct to the end")
    return float(instants[first] - en_rise)


def options(description, record):
    """Parse the options that the post scripts share."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--record", help=f"wrdata file (default $SIGNOFF_DIR/{record})")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--t-start-ns", type=float, default=prbs.T_START_NS, help="start of bit 0")
    parser.add_argument("--ui-ns", type=float, default=prbs.UI_NS, help="unit interval")
    parser.add_argument("--edge-ns", type=float, default=prbs.EDGE_NS, help="pad edge time")
    parser.add_argument("--latency-ns", type=float, help="sampling point after the pad crossing"
                        " (default half a UI)")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=prbs.SEED,
                        help="PRBS7 seed")
    parser.add_argument("--stop-ns", type=float, help="end of the data, when the record runs on"
                        " past it (default the end of the record)")
    return parser


def run_folder(option="--record"):
    """Return the run folder that the sign-off tool gives in SIGNOFF_DIR."""
    if not os.environ.get("SIGNOFF_DIR"):
        raise RecordError(f"SIGNOFF_DIR is not set and no {option} was given")
    return Path(os.environ["SIGNOFF_DIR"])


def supply(given):
    """Return the supply from an option, or else from SIGNOFF_VDD."""
    if given is not None:
        return given
    if not os.environ.get("SIGNOFF_VDD"):
        raise RecordError("SIGNOFF_VDD is not set and no --vdd was given")
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise RecordError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None


def setup(args, record):
    """Resolve the record path and vdd from the options or the environment."""
    path = Path(args.record) if args.record else run_folder() / record
    vdd = supply(args.vdd)

    timing = dict(t_start=args.t_start_ns * 1e-9, ui=args.ui_ns * 1e-9, edge=args.edge_ns * 1e-9,
                  latency=None if args.latency_ns is None else args.latency_ns * 1e-9,
                  seed=args.seed, stop=None if args.stop_ns is None else args.stop_ns * 1e-9)
    return path, vdd, timing


def post(description, record, figures):
    """Run a post script: read the record, measure it and print its figures.

    figures maps each figure's name to measure(time, traces, vdd, timing,
    report), which returns the value as it is to be printed. Every figure is
    measured before any is printed, so an error prints nothing. A
    NoCorrectRun prints that figure as failed and keeps the others.
    """
    args = options(description, record).parse_args()
    name = Path(sys.argv[0]).stem

    def report(line):
        print(f"{name}: {line}", file=sys.stderr)

    try:
        path, vdd, timing = setup(args, record)
        report(f"reading {path} at vdd {vdd} V")
        time, traces = read_wrdata(path)
        values = {}
        for figure, measure in figures.items():
            try:
                values[figure] = measure(time, traces, vdd, timing, report)
            except NoCorrectRun as error:
                report(f"{figure}: no correct run: {error}")
                values[figure] = "failed"
    except Exception as error:
        report(f"error: {error}")
        return 1

    for figure, value in values.items():
        print(f"{figure} = {value}")
    return 0
