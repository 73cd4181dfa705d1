#!/usr/bin/env python3
# Mismatch record of the untrimmed trip point

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROW = "offset_untrimmed_record"
SAMPLE = re.compile(r"^(?P<corner>\S+)(?: \S+=\S+)* sample (?P<sample>\d+)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MISMATCH_SECTIONS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")
TITLE = "Mismatch record"
VREF = "0.6"
SIGMAS = 4.5
STEPS = 15.5
TRIM_ROWS = ("trim_step", "trim_systematic_offset", "trim_range")


class RecordError(ValueError):
    """A values file or deck that can't be used."""


def report(text):
    print(f"mismatch: {text}", file=sys.stderr)


def read_file(path):
    """Return the text of a file, or raise RecordError."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror or error}") from error


def corner_item(item, what="VALUES_CSV"):
    """Return (corner, path) from an argument CORNER=PATH."""
    name, separator, path = item.partition("=")
    if not separator or not name or not path:
        raise RecordError(f"expected CORNER={what}, not {item!r}")
    return name, path


def read_values(path, row=ROW):
    """Return {sample: value} for one row of a spec/values.csv that signoff wrote."""
    path = Path(path)
    text = read_file(path)

    # check the header
    lines = text.splitlines()
    reader = csv.DictReader(lines)
    needed = {"row", "where", "value"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise RecordError(f"{path}: header must name {', '.join(sorted(needed))}, not {reader.fieldnames}")

    # take every sample of the row
    values = {}
    corners = set()
    for number, entry in enumerate(reader, start=2):
        if entry["row"] != row:
            continue
        match = SAMPLE.fullmatch(entry["where"] or "")
        if not match:
            raise RecordError(f"{path}:{number}: no sample in {entry['where']!r}")
        field = (entry["value"] or "").strip()
        if not NUMBER.fullmatch(field):
            raise RecordError(f"{path}:{number}: not a number: {field!r}")
        sample = int(match["sample"])
        if sample in values:
            raise RecordError(f"{path}:{number}: sample {sample} given twice")
        values[sample] = float(field)
        corners.add(match["corner"])
    if not values:
        raise RecordError(f"{path}: no values of row {row}")
    if len(corners) != 1:
        raise RecordError(f"{path}: row {row} holds corners {', '.join(sorted(corners))}, expected one")
    return corners.pop(), values


def read_nominal(path, row, corner, vref=VREF):
    """Return the one value of a row at a corner and vref in a spec/values.csv, with no sample."""
    path = Path(path)
    text = read_file(path)
    reader = csv.DictReader(text.splitlines())
    needed = {"row", "where", "value"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise RecordError(f"{path}: header must name {', '.join(sorted(needed))}, not {reader.fieldnames}")
    where = f"{corner} vref={vref}"
    found = []
    for number, entry in enumerate(reader, start=2):
        if entry["row"] != row or entry["where"] != where:
            continue
        field = (entry["value"] or "").strip()
        if not NUMBER.fullmatch(field):
            raise RecordError(f"{path}:{number}: not a number: {field!r}")
        found.append(float(field))
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} values of row {row} at {where}, expected one")
    return found[0]


def read_record(path):
    """Return {corner: {"samples", "mean", "sigma"}} from the first table of a mismatch record.

    Mean and sigma are in mV, as the record prints them.
    """
    path = Path(path)
    text = read_file(path)

    # find the table of samples by its header
    lines = text.splitlines()
    header = ["Corner", "Samples", "Mean (mV)", "Sigma (mV)"]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] if line.startswith("|") else None
             for line in lines]
    start = next((number for number, row in enumerate(cells) if row and row[:4] == header), None)
    if start is None:
        raise RecordError(f"{path}: no table headed {' | '.join(header)}")

    # read its rows up to the end of the table
    record = {}
    for number in range(start + 1, len(lines)):
        line = lines[number]
        if not line.strip():
            break
        if line.startswith("+"):
            continue
        row = cells[number]
        if row is None or len(row) < 4:
            raise RecordError(f"{path}:{number + 1}: not a row of the table: {line!r}")
        corner, samples, mean, sigma = row[:4]
        if not (samples.isdigit() and NUMBER.fullmatch(mean) and NUMBER.fullmatch(sigma)):
            raise RecordError(f"{path}:{number + 1}: not a number in {line!r}")
        if corner in record:
            raise RecordError(f"{path}:{number + 1}: corner {corner} given twice")
        if not float(sigma) > 0:
            raise RecordError(f"{path}:{number + 1}: sigma of {corner} must be positive, not {sigma}")
        record[corner] = {"samples": int(samples), "mean": float(mean), "sigma": float(sigma)}
    if not record:
        raise RecordError(f"{path}: the table holds no corner")
    return record


def range_check(result, step, systematic, reach):
    """Compare the trim with 4.5 sigma plus the systematic offset.

    Both the full scale of 15.5 steps and the shorter of the two measured
    reaches must cover it.
    """
    needed = SIGMAS * result["sigma"] + abs(systematic)
    full_scale = STEPS * step
    return {"step": step, "full_scale": full_scale, "systematic": systematic, "reach": reach,
            "needed": needed, "holds": full_scale >= needed and reach >= needed}


def summary(values, expected=None):
    """Return the count, mean, sigma and the sample with the largest absolute offset.

    Sigma is the sample standard deviation. The first of equal largest offsets
    is taken. expected, when given, is the number of samples the record must hold.
    """
    if expected is not None and len(values) != expected:
        raise RecordError(f"{len(values)} samples, expected {expected}")
    if len(values) < 2:
        raise RecordError(f"{len(values)} sample, at least two needed for a sigma")
    samples = sorted(values)
    offsets = [values[sample] for sample in samples]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((offset - mean) ** 2 for offset in offsets) / (len(offsets) - 1))
    worst = max(samples, key=lambda sample: (abs(values[sample]), -sample))
    return {"count": len(offsets), "mean": mean, "sigma": sigma, "worst_sample": worst,
            "worst": values[worst]}


def document(results, command, checks=()):
    """Write the record as reStructuredText, corners in the given order."""
    lines = [TITLE, "=" * len(TITLE), "",
             "The untrimmed offset is the mean of the trip points at codes +0 and -0 less vref, from the",
             "trip bench at vref 0.6 V, one mismatch sample a run. Sample N is drawn with the",
             "simulator seed N. The record was made with::", "", f"    {command}", "",
             "You can calibrate one sample again, for example the one with the largest offset, with::", "",
             "    make calib-sample CORNER=slow SAMPLE=N", "",
             "+--------+---------+-----------+------------+--------------------+--------+",
             "| Corner | Samples | Mean (mV) | Sigma (mV) | Largest offset (mV)| Sample |",
             "+========+=========+===========+============+====================+========+"]
    for corner, result in results:
        cells = [corner, str(result["count"]), f"{result['mean']:+.2f}", f"{result['sigma']:.2f}",
                 f"{result['worst']:+.2f}", str(result["worst_sample"])]
        widths = [8, 9, 11, 12, 20, 8]
        lines.append("|" + "|".join(f" {cell}".ljust(width) for cell, width in zip(cells, widths)) + "|")
        lines.append("+--------+---------+-----------+------------+--------------------+--------+")
    if checks:
        lines += ["", "Trim range", "----------", "",
                  "The step, the systematic offset and the shorter of the two reaches come from the trim bench",
                  "at vref 0.6 V without mismatch, run at each corner by the same command. The trim must cover",
                  "4.5 sigma plus the systematic offset with 15.5 steps and with its shorter reach.", "",
                  "+--------+-----------+-----------------+-----------------+-----------------+--------------+-------+",
                  "| Corner | Step (mV) | 15.5 steps (mV) | Systematic (mV) | Needed (mV)     | Reach (mV)   | Holds |",
                  "+========+===========+=================+=================+=================+==============+=======+"]
        for corner, check in checks:
            cells = [corner, f"{check['step']:.3f}", f"{check['full_scale']:.2f}", f"{check['systematic']:+.2f}",
                     f"{check['needed']:.2f}", f"{check['reach']:.2f}", "yes" if check["holds"] else "no"]
            widths = [8, 11, 17, 17, 17, 14, 7]
            lines.append("|" + "|".join(f" {cell}".ljust(width) for cell, width in zip(cells, widths)) + "|")
            lines.append("+--------+-----------+-----------------+-----------------+-----------------+"
                         "--------------+-------+")
    return "\n".join(lines) + "\n"


def seeded_deck(text, seed):
    """Turn a nominal deck that signoff wrote into the deck of one mismatch sample.

    The kit's mismatch sections replace the nominal ones and the seed option
    is set, as signoff does for a sample.
    """
    if seed < 1:
        raise RecordError(f"seed must be 1 or more, not {seed}")
    for section in MISMATCH_SECTIONS:
        pattern = re.compile(rf"^(\.lib \S+/corner{section}\.lib (?!\S*_mismatch)\S+)$", re.M)
        text, count = pattern.subn(r"\1_mismatch", text)
        if count != 1:
            raise RecordError(f"deck holds {count} nominal .lib lines of corner{section}.lib, expected one")
    text, count = re.subn(r"^(\.option seed=)1(\s)", rf"\g<1>{seed}\2", text, flags=re.M)
    if count != 1:
        raise RecordError(f"deck holds {count} '.option seed=1' lines, expected one")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mismatch record, or the deck of one sample.")
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("record", help="write the record from signoff's values")
    record.add_argument("values", nargs="+", metavar="CORNER=VALUES_CSV")
    record.add_argument("--samples", type=int, required=True, help="samples each corner must hold")
    record.add_argument("--row", default=ROW)
    record.add_argument("--command-line", required=True, help="command quoted in the record")
    record.add_argument("--output", required=True)
    record.add_argument("--trim", action="append", default=[], metavar="CORNER=VALUES_CSV",
                        help="the trim bench's values at a corner, for the range check")
    sample = commands.add_parser("sample", help="write the deck of one sample from a nominal deck")
    sample.add_argument("--deck", required=True)
    sample.add_argument("--seed", type=int, required=True)
    sample.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "sample":
            report(f"reading {args.deck}, sample {args.seed}")
            try:
                text = Path(args.deck).read_text()
            except OSError as error:
                raise RecordError(f"cannot read {args.deck}: {error.strerror or error}") from error
            Path(args.output).write_text(seeded_deck(text, args.seed))
            report(f"wrote {args.output}")
            return 0

        # summarise each corner
        results = []
        for item in args.values:
            name, path = corner_item(item)
            report(f"reading {path}")
            corner, values = read_values(path, args.row)
            if corner != name:
                raise RecordError(f"{path} holds corner {corner}, not {name}")
            result = summary(values, args.samples)
            report(f"{name}: {result['count']} samples, mean {result['mean']:+.3f} mV, sigma"
                   f" {result['sigma']:.3f} mV, largest {result['worst']:+.3f} mV in sample {result['worst_sample']}")
            results.append((name, result))
        # check the trim range at each corner that has trim values
        checks = []
        recorded = dict(results)
        for item in args.trim:
            name, path = corner_item(item)
            if name not in recorded:
                raise RecordError(f"trim values for {name}, which has no mismatch record")
            report(f"reading {path}")
            step, systematic, reach = (read_nominal(path, row, name) for row in TRIM_ROWS)
            check = range_check(recorded[name], step, systematic, reach)
            report(f"{name}: needs {check['needed']:.2f} mV, 15.5 steps give {check['full_scale']:.2f} mV and the"
                   f" shorter reach {check['reach']:.2f} mV, {'holds' if check['holds'] else 'short'}")
            checks.append((name, check))
        Path(args.output).write_text(document(results, args.command_line, checks))
        report(f"wrote {args.output}")
    except RecordError as error:
        report(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
