#!/usr/bin/env python3
# Trim bench range margin

import argparse
import os
import re
import sys
from pathlib import Path

import mismatch

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "mismatch.rst"
FIGURE = re.compile(r"^(trip_minus15_mv|trip_plus15_mv) = (\S+)\s*$", re.MULTILINE)


class MarginError(ValueError):
    """A log, corner or record that can't give a margin."""


def read_trips(text, name="log"):
    """Return (trip at -15, trip at +15) in mV from vref, from the trim bench's printed lines."""
    found = {}
    for key, value in FIGURE.findall(text):
        if not mismatch.NUMBER.fullmatch(value):
            raise MarginError(f"{name}: {key} is not a number: {value!r}")
        if key in found and found[key] != float(value):
            raise MarginError(f"{name}: {key} printed twice with different values")
        found[key] = float(value)
    for key in ("trip_minus15_mv", "trip_plus15_mv"):
        if key not in found:
            raise MarginError(f"{name}: no line {key} = ...")
    return found["trip_minus15_mv"], found["trip_plus15_mv"]


def margins(minus15, plus15, sigma, sigmas=mismatch.SIGMAS):
    """Return (down, up) margins in mV: how far each end of the trim lies beyond sigmas times sigma of vref."""
    if not sigma > 0:
        raise MarginError(f"sigma must be positive, not {sigma}")
    return -minus15 - sigmas * sigma, plus15 - sigmas * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the trim bench's range margin over the mismatch record.")
    parser.add_argument("--log", help="trim bench log (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--corner", help="corner of the record (default $SIGNOFF_CORNER)")
    parser.add_argument("--record", default=str(RECORD), help="mismatch record")
    args = parser.parse_args(argv)

    try:
        # find the run's log and corner
        if args.log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise MarginError("SIGNOFF_DIR is not set and no --log was given")
            args.log = str(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
        corner = args.corner or os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MarginError("SIGNOFF_CORNER is not set and no --corner was given")
        try:
            text = Path(args.log).read_text()
        except OSError as error:
            raise MarginError(f"cannot read {args.log}: {error.strerror}") from None

        # take sigma of the corner from the record
        record = mismatch.read_record(args.record)
        if corner not in record:
            raise MarginError(f"{args.record}: no corner {corner}")
        sigma = record[corner]["sigma"]
        print(f"trim_margin: {corner}, sigma {sigma:.2f} mV from {args.record}", file=sys.stderr)

        minus15, plus15 = read_trips(text, args.log)
        down, up = margins(minus15, plus15, sigma)
    except (MarginError, mismatch.RecordError) as error:
        print(f"trim_margin: {error}", file=sys.stderr)
        return 1

    print(f"trim_margin_down_mv = {down:.3f}")
    print(f"trim_margin_up_mv = {up:.3f}")
    print(f"trim_margin_mv = {min(down, up):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
