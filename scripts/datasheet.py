#!/usr/bin/env python3
# Datasheet table of the sign-off rows

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Command benches run no deck, so their source is named here.
COMMAND_SOURCES = {
    "model": "model against the extracted core",
    "logic": "RTL",
    "flow": "placed and routed gates",
}
CORE_INSTANCE = re.compile(r"^\s*x\S*\s.*\s(slicer_core|umbraslicer_analog)\s*$", re.IGNORECASE | re.MULTILINE)


class DatasheetError(Exception):
    """A configuration, a run or a row that the table cannot be made from."""


def load_config(path, root=ROOT):
    """Return the configuration with its included files merged, the includes' lists first."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    included = config.pop("include", None)
    if included is None:
        return config
    for name in [included] if isinstance(included, str) else included:
        base = load_config(root / name, root)
        for key, value in config.items():
            if isinstance(value, list) and isinstance(base.get(key), list):
                base[key] = base[key] + value
            else:
                base[key] = value
        config = base
    return config


def parse_where(where, corners):
    """Return (corner, settings, sample) from a where field such as 'slow temp=85 vref=0.6 sample 2'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"where field {where!r} does not start with a corner of {sorted(corners)}")
    settings = {}
    sample = None
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
            continue
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"cannot read {word!r} in where field {where!r}")
        settings[key] = value
        index += 1
    return words[0], settings, sample


def read_values(path, corners):
    """Return {row: [(corner, settings, sample, value)]} from a sign-off run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: value {line['value']!r} of row {line['row']} is not a number") from None
            corner, settings, sample = parse_where(line["where"], corners)
            values.setdefault(line["row"], []).append((corner, settings, sample, value))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def worst(values, low=None, high=None):
    """Return (worst value, margin) against the bounds; margin is None for a row with no bound.

    With one bound the worst is the value nearest it or beyond it. With both it is
    the value with the smaller margin. With none it is the largest magnitude.
    """
    if not values:
        raise DatasheetError("no values to pick from")
    if low is None and high is None:
        return max(values, key=abs), None

    def margin(value):
        margins = []
        if high is not None:
            margins.append(high - value)
        if low is not None:
            margins.append(value - low)
        return min(margins)

    value = min(values, key=margin)
    return value, margin(value)


def bench_source(config, bench_name, root=ROOT):
    """Return what a bench simulates: the model, the extracted core, the schematic, RTL or gates."""
    for bench in config.get("bench", []):
        if bench["name"] != bench_name:
            continue
        if "command" in bench:
            if bench_name not in COMMAND_SOURCES:
                raise DatasheetError(f"command bench {bench_name} has no source in COMMAND_SOURCES")
            return COMMAND_SOURCES[bench_name]
        deck = root / bench["deck"]
        try:
            text = deck.read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read the deck of {bench_name}: {error}") from None
        if CORE_INSTANCE.search(text):
            drawn = any("layout" in cell for cell in config.get("cell", []) if cell["name"] == "slicer_core")
            if not drawn:
                return "schematic"
            return "extracted core" if config.get("kind") == "analog" else "extracted core, other blocks schematic"
        return "schematic"
    raise DatasheetError(f"bench {bench_name} is not in the configuration")


def no_corners(config, bench_name):
    """Return whether a bench runs once, whatever the corner."""
    return any(bench["name"] == bench_name and "no_corners" in bench for bench in config.get("bench", []))


def number(value):
    """Return a value with four significant digits, as the table prints it."""
    return f"{value:.4g}"


def table_lines(config, values, run, root=ROOT):
    """Return the rows of an RST list-table, one line of the table a corner of each row."""
    corners = [corner["name"] for corner in config["corner"]]
    lines = []
    for spec in config.get("spec", []):
        name = spec["name"]
        if name not in values:
            raise DatasheetError(f"row {name} has no value in the run")
        low, high = spec.get("min"), spec.get("max")
        if low is not None and high is not None:
            limit = f"{number(low)} to {number(high)}"
        elif high is not None:
            limit = f"at most {number(high)}"
        elif low is not None:
            limit = f"at least {number(low)}"
        else:
            limit = "reported"
        if spec.get("stretch") and (low is not None or high is not None):
            limit += ", stretch"
        source = bench_source(config, spec["figure"].split(".")[0], root)
        unit = spec.get("unit", "")
        # A row with samples and no corners runs at the typical corner alone.
        if "corners" in spec:
            row_corners = spec["corners"]
        elif "samples" in spec:
            row_corners = [name for name in corners if name == "tt"]
        else:
            row_corners = corners
        for corner in row_corners:
            found = [value for place, _, _, value in values[name] if place == corner]
            if not found:
                raise DatasheetError(f"row {name} has no value at corner {corner}")
            value, margin = worst(found, low, high)
            if margin is None:
                shown = f"{number(min(found))} to {number(max(found))}" if len(found) > 1 else number(value)
                margin_text = ""
            else:
                shown = number(value)
                margin_text = number(margin)
            shown_corner = "one run" if no_corners(config, spec["figure"].split(".")[0]) else corner
            lines.append([name, spec.get("about", ""), shown_corner, limit, shown, margin_text, unit, source, run])
    return lines


def write_table(path, lines, command):
    """Write the generated list-table, with its generator named in a comment."""
    out = [
        f".. Generated by scripts/datasheet.py ({command}). Do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 14 30 6 10 10 8 5 14 10",
        "",
        "   * - Row",
        "     - Condition",
        "     - Corner",
        "     - Limit",
        "     - Worst",
        "     - Margin",
        "     - Unit",
        "     - Source",
        "     - Run",
    ]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {field}" for field in line[1:])
    Path(path).write_text("\n".join(out) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of every row at every corner.")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("CONFIG", "RUN"), required=True,
                        help="a configuration and the folder of its sign-off run")
    parser.add_argument("--label", required=True, help="the run, as the table names it")
    parser.add_argument("--output", default="doc/datasheet_rows.rst")
    args = parser.parse_args(argv)

    lines = []
    try:
        for config_path, run in args.pair:
            print(f"datasheet: reading {config_path} and {run}")
            config = load_config(config_path)
            corners = {corner["name"] for corner in config["corner"]}
            values = read_values(Path(run) / "spec" / "values.csv", corners)
            lines.extend(table_lines(config, values, args.label))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    command = "python3 scripts/datasheet.py " + " ".join(
        f"--pair {config} {run}" for config, run in args.pair) + f" --label '{args.label}'"
    write_table(args.output, lines, command)
    print(f"datasheet: {len(lines)} lines written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
