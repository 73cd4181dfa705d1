#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import bits
import model_bench
from png_comment import mark_generated

ROOT = Path(__file__).resolve().parents[1]
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
YIELD_COLUMNS = ("wake", "offset_before_mv", "code", "offset_after_mv", "first_bit_us")
CORNERS = ("tt", "slow", "fast")
VREF = 0.6
VREFS = (0.55, 0.6, 0.65)
WAVEFORM_CORNER = "slow"
WAVEFORM_FILE = "slice.dat"
WAVEFORM_NODES = ("pad", "vref", "out")
MISMATCH_SAMPLES = 300
EXTRACTED_MARK = "* slicer_core, extracted by Magic"

# Trim codes as the bench runs them, placed at sign x (magnitude + 1/2) steps,
# because the half unit is on at every code.
TRIM_CODES = (("-15", -15.5), ("-1", -1.5), ("-0", -0.5), ("+0", 0.5), ("+1", 1.5), ("+15", 15.5))
TRIM_FIGURES = tuple(f"trip_{label.replace('-', 'minus').replace('+', 'plus')}_mv" for label, _ in TRIM_CODES)

WHERE = re.compile(r"(?P<corner>[^\s=]+)(?P<params>(?: [^\s=]+=[^\s=]+)*)(?: sample (?P<sample>\d+))?")
NUMBER = bits.NUMBER

SIZE_INCHES = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "slow": "tab:purple", "fast": "tab:orange"}
LIMIT_COLOUR = "tab:red"


class PlotError(ValueError):
    """An input that a plot can't be drawn from."""


def report(text):
    print(f"plots: {text}", flush=True)


# Inputs

@dataclass(frozen=True)
class Where:
    corner: str
    params: tuple
    sample: int | None

    def matches(self, corner, sample=None, **params):
        if self.corner != corner or self.sample != sample:
            return False
        mine = dict(self.params)
        if set(mine) != set(params):
            return False
        return all(math.isclose(mine[name], value, abs_tol=1e-9) for name, value in params.items())


def parse_where(text):
    """Parse the where column of a values.csv, for example 'slow temp=85 vref=0.6 sample 3'."""
    match = WHERE.fullmatch(text or "")
    if not match:
        raise PlotError(f"where {text!r} is not 'CORNER [NAME=VALUE ...] [sample N]'")
    params = {}
    for token in match["params"].split():
        name, value = token.split("=")
        if not NUMBER.fullmatch(value):
            raise PlotError(f"where {text!r}: {name} is not a number: {value!r}")
        if name in params:
            raise PlotError(f"where {text!r}: {name} given twice")
        params[name] = float(value)
    sample = int(match["sample"]) if match["sample"] is not None else None
    return Where(match["corner"], tuple(sorted(params.items())), sample)


@dataclass(frozen=True)
class Entry:
    row: str
    where: Where
    value: float
    unit: str
    netlist: str
    origin: str


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {what} {path}: {error.strerror or error}") from error


def read_values(path):
    """Return every entry of a spec/values.csv that signoff wrote."""
    path = Path(path)
    reader = csv.DictReader(read_text(path, "values file").splitlines())
    if reader.fieldnames is None or not set(VALUES_COLUMNS) <= set(reader.fieldnames):
        raise PlotError(f"{path}: header must name {','.join(VALUES_COLUMNS)}, not {reader.fieldnames}")
    entries = []
    for number, line in enumerate(reader, start=2):
        origin = f"{path}:{number}"
        if any(line[column] is None for column in VALUES_COLUMNS):
            raise PlotError(f"{origin}: fewer columns than the header")
        field = line["value"].strip()
        if not NUMBER.fullmatch(field):
            raise PlotError(f"{origin}: not a number: {field!r}")
        try:
            where = parse_where(line["where"])
        except PlotError as error:
            raise PlotError(f"{origin}: {error}") from None
        entries.append(Entry(line["row"], where, float(field), line["unit"], line["netlist"], origin))
    if not entries:
        raise PlotError(f"{path}: no rows")
    return entries


def read_printed(path, names):
    """Return {name: value} for figures that a run printed once each as 'name = number'."""
    try:
        return model_bench.read_figures(read_text(path, "run log"), names)
    except model_bench.BenchError as error:
        raise PlotError(f"{path}: {error}") from None


def core_netlist(run):
    """Say whether a run's cells hold the extracted slicer_core or its schematic."""
    text = read_text(Path(run) / "cells.spice", "cells of run")
    if EXTRACTED_MARK in text.splitlines():
        return "extracted core"
    if re.search(r"^\.subckt\s+slicer_core\s", text, re.MULTILINE | re.IGNORECASE):
        return "schematic core"
    raise PlotError(f"{run}/cells.spice holds no slicer_core")


def one_netlist(runs):
    kinds = {core_netlist(run) for run in runs}
    if len(kinds) != 1:
        raise PlotError(f"runs mix an {' and a '.join(sorted(kinds))}: {', '.join(str(run) for run in runs)}")
    return kinds.pop()


def run_source(runs):
    """Say whether runs, each ROOT/spec/BENCH/NAME, come from sign-off runs or signoff sim runs."""
    roots = {Path(run).parents[2] for run in runs}
    signed_off = {(root / "report.json").is_file() for root in roots}
    plural = "s" if len(roots) > 1 else ""
    if signed_off == {True}:
        return f"sign-off run{plural}"
    if signed_off == {False}:
        return f"signoff sim run{plural}"
    return "sign-off and signoff sim runs"


def describe(runs):
    return f"{one_netlist(runs)}, {run_source(runs)}"


def folder_name(corner, vref, temp=None, sample=None):
    name = corner if temp is None else f"{corner}_temp_{temp:g}"
    name += f"_vref_{vref:g}"
    return name if sample is None else f"{name}_sample_{sample}"


class Runs:
    """Folders laid out as signoff leaves them: spec/values.csv and spec/BENCH/RUN/."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        if not self.folders:
            raise PlotError("no run folder given")
        self.entries = []
        for folder in self.folders:
            self.entries += read_values(folder / "spec" / "values.csv")

    def find(self, row, unit, corner, sample=None, **params):
        found = [entry for entry in self.entries if entry.row == row and entry.where.matches(corner, sample, **params)]
        for entry in found:
            if entry.unit != unit:
                raise PlotError(f"{entry.origin}: {row} in {entry.unit!r}, expected {unit!r}")
        return found

    def figure(self, row, unit, corner, **params):
        """Return the one value of a row at a corner and parameters, with no sample."""
        found = self.find(row, unit, corner, **params)
        if len(found) != 1:
            at = " ".join(f"{name}={value:g}" for name, value in params.items())
            where = ", ".join(entry.origin for entry in found) or ", ".join(str(folder) for folder in self.folders)
            raise PlotError(f"{len(found)} values of row {row} at {corner} {at}, expected one ({where})")
        return found[0].value

    def samples(self, row, unit, corner, **params):
        """Return {sample: value} of a row at a corner and parameters."""
        found = [entry for entry in self.entries if entry.row == row and entry.where.sample is not None
                 and entry.where.matches(corner, entry.where.sample, **params)]
        values = {}
        for entry in found:
            if entry.unit != unit:
                raise PlotError(f"{entry.origin}: {row} in {entry.unit!r}, expected {unit!r}")
            if entry.where.sample in values:
                raise PlotError(f"{entry.origin}: sample {entry.where.sample} of {row} given twice")
            values[entry.where.sample] = entry.value
        if not values:
            at = " ".join(f"{name}={value:g}" for name, value in params.items())
            raise PlotError(f"no samples of row {row} at {corner} {at} in {', '.join(map(str, self.folders))}")
        return values

    def run(self, bench, corner, vref, temp=None, sample=None):
        """Return the one folder of a bench's run."""
        name = folder_name(corner, vref, temp, sample)
        found = [folder / "spec" / bench / name for folder in self.folders
                 if (folder / "spec" / bench / name).is_dir()]
        if not found:
            raise PlotError(f"no run spec/{bench}/{name} in {', '.join(map(str, self.folders))}")
        if len(found) > 1:
            raise PlotError(f"run spec/{bench}/{name} in more than one folder: {', '.join(map(str, found))}")
        return found[0]

    def vrefs(self, bench, corner):
        """Return the vrefs of a bench's runs at a corner without mismatch or other parameters."""
        pattern = re.compile(rf"{re.escape(corner)}_vref_(?P<vref>{NUMBER.pattern})")
        found = set()
        for folder in self.folders:
            for run in (folder / "spec" / bench).glob(f"{corner}_vref_*"):
                match = pattern.fullmatch(run.name)
                if match and run.is_dir():
                    found.add(float(match["vref"]))
        return sorted(found)


def read_yield(path):
    """Return the columns of a make yield record, CORNER.csv, as arrays."""
    path = Path(path)
    reader = csv.DictReader(read_text(path, "yield record").splitlines())
    if reader.fieldnames is None or not set(YIELD_COLUMNS) <= set(reader.fieldnames):
        raise PlotError(f"{path}: header must name {','.join(YIELD_COLUMNS)}, not {reader.fieldnames}")
    columns = {name: [] for name in YIELD_COLUMNS}
    for number, line in enumerate(reader, start=2):
        for name in YIELD_COLUMNS:
            field = (line[name] or "").strip()
            if not NUMBER.fullmatch(field):
                raise PlotError(f"{path}:{number}: {name} is not a number: {field!r}")
            columns[name].append(float(field))
    if not columns["wake"]:
        raise PlotError(f"{path}: no wakes")
    wakes = columns["wake"]
    if len(set(wakes)) != len(wakes) or any(wake != int(wake) for wake in wakes):
        raise PlotError(f"{path}: wake numbers must be whole and each given once")
    return {name: np.array(values) for name, values in columns.items()}


def read_waveform(path):
    """Return the time and the pad, vref and out traces of the slice bench's record."""
    try:
        return bits.read_wrdata(path, WAVEFORM_NODES)
    except bits.RecordError as error:
        raise PlotError(str(error)) from None


def edge_delays(time, traces, vdd):
    """Return tpLH and tpHL, in seconds, of the first complete pad edges of a record.

    The pad edge is where pad crosses vref and the output's where out crosses
    half the supply in the same direction. The output must cross once before
    the pad's next edge.
    """
    difference = traces["pad"] - traces["vref"]
    delays = {}
    for rising, name in ((True, "tplh"), (False, "tphl")):
        pad_edges = bits.crossings(time, difference, 0.0, rising)
        back_edges = bits.crossings(time, difference, 0.0, not rising)
        out_edges = bits.crossings(time, traces["out"], vdd / 2, rising)
        for edge in pad_edges:
            following = out_edges[out_edges > edge]
            if following.size == 0:
                break
            next_back = back_edges[back_edges > edge]
            if next_back.size and following[0] > next_back[0]:
                raise PlotError(f"out does not follow the pad edge at {edge * 1e9:.3f} ns before the next one")
            delays[name] = (float(edge), float(following[0] - edge))
            break
        if name not in delays:
            raise PlotError(f"no {'rising' if rising else 'falling'} pad edge with its output edge in the record")
    return delays


def read_config(path):
    """Return the corners, the limits that the plots draw and the hot crossing, from a configuration."""
    path = Path(path)
    tables = []
    pending = [path]
    while pending:
        current = pending.pop()
        try:
            table = tomllib.loads(read_text(current, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{current}: {error}") from None
        tables.append(table)
        if "include" in table:
            pending.append(ROOT / table["include"])
    specs = {spec.get("name"): spec for table in tables for spec in table.get("spec", [])}
    corners = {corner["name"]: corner for table in tables for corner in table.get("corner", [])}

    def spec(name, key):
        if name not in specs or key not in specs[name]:
            raise PlotError(f"{path} and its includes: no row {name} with {key}")
        return specs[name][key]

    def vrefs(name):
        at = spec(name, "at").get("vref")
        return [float(value) for value in (at if isinstance(at, list) else [at])]

    delay = {}
    for name in ("delay_vref600", "delay_vref_drift"):
        for vref in vrefs(name):
            delay[vref] = float(spec(name, "max"))
    for corner in CORNERS:
        if corner not in corners:
            raise PlotError(f"{path} and its includes: no corner {corner}")
    return {
        "corners": corners,
        "delay_ns": delay,
        "hot_temp": float(spec("delay_vref600_slow_hot", "at")["temp"]),
        "offset_mv": float(spec("offset_trimmed", "max")),
        "offset_stretch_mv": float(spec("offset_trimmed_stretch", "max")),
        "offset_samples": int(spec("offset_trimmed", "samples")),
    }


def corner_label(corners, name):
    corner = corners[name]
    return f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"


# Data of each plot

def trim_data(runs):
    """Return {vref: {corner: [trip point less vref, mV, at each code]}} and the runs' description."""
    drawn = None
    for corner in CORNERS:
        found = runs.vrefs("trim", corner)
        if VREF not in found:
            raise PlotError(f"no trim run at {corner}, vref {VREF:g} V")
        if drawn is not None and found != drawn:
            raise PlotError(f"trim runs at {corner} are at vref {found}, at another corner {drawn}")
        drawn = found
    data = {}
    folders = []
    for vref in drawn:
        data[vref] = {}
        for corner in CORNERS:
            run = runs.run("trim", corner, vref)
            printed = read_printed(run / "run.log", TRIM_FIGURES)
            data[vref][corner] = [printed[name] for name in TRIM_FIGURES]
            folders.append(run)
    return data, describe(folders)


def delay_data(runs, hot_temp):
    """Return {corner: {vref: tpLH + tpHL in ns}}, the slow corner when hot and the runs' description."""
    data = {}
    folders = []
    for corner in CORNERS:
        data[corner] = {}
        for vref in VREFS:
            row = "delay_vref600" if vref == VREF else "delay_vref_drift"
            data[corner][vref] = runs.figure(row, "ns", corner, vref=vref)
            folders.append(runs.run("slice", corner, vref))
    hot = runs.figure("delay_vref600_slow_hot", "ns", "slow", temp=hot_temp, vref=VREF)
    folders.append(runs.run("slice", "slow", VREF, temp=hot_temp))
    return data, hot, describe(folders)


def waveform_data(runs, vdd):
    run = runs.run("slice", WAVEFORM_CORNER, VREF)
    time, traces = read_waveform(run / WAVEFORM_FILE)
    delays = edge_delays(time, traces, vdd)
    printed = read_printed(run / "run.log", ("delay_sum_ns",))["delay_sum_ns"]
    measured = (delays["tplh"][1] + delays["tphl"][1]) * 1e9

    # The bench measures its fourth edges and the record starts later, so the
    # two agree within a few picoseconds once the pattern has settled.
    if abs(measured - printed) > 0.01:
        raise PlotError(f"{run}: record gives tpLH + tpHL {measured:.4f} ns, the run printed {printed:.4f} ns")
    return time, traces, delays, describe([run])


def offset_data(runs, mismatch, yield_folder, samples, trimmed_samples):
    """Return the offsets before and after trim at each corner, with the netlist and runs of each."""
    before = {}
    before_runs = []
    for corner in CORNERS:
        record = Runs([Path(mismatch) / corner])
        values = record.samples("offset_untrimmed_record", "mV", corner, vref=VREF)
        if sorted(values) != list(range(1, samples + 1)):
            raise PlotError(f"{mismatch}/{corner}: samples {min(values)} to {max(values)}, {len(values)} in all, "
                            f"expected 1 to {samples}")
        before[corner] = np.array([values[sample] for sample in sorted(values)])
        before_runs += [record.run("trip", corner, VREF, sample=sample) for sample in values]
    after = {}
    after_runs = []
    for corner in CORNERS:
        values = runs.samples("offset_trimmed", "mV", corner, vref=VREF)
        if sorted(values) != list(range(1, trimmed_samples + 1)):
            raise PlotError(f"offset_trimmed at {corner}: samples {sorted(values)}, expected 1 to {trimmed_samples}")
        if min(values.values()) < 0:
            raise PlotError(f"offset_trimmed at {corner}: a negative value, where the calib bench prints its size")
        after[corner] = np.array([values[sample] for sample in sorted(values)])
        after_runs += [runs.run("calib", corner, VREF, sample=sample) for sample in values]
    model = None
    if yield_folder is not None:
        model = {corner: read_yield(Path(yield_folder) / f"{corner}.csv")["offset_after_mv"] for corner in CORNERS}
    return before, one_netlist(before_runs), after, describe(after_runs), model


# Drawing

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 8})
    return pyplot


def save(pyplot, picture, path, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    picture.savefig(path, dpi=DPI)
    pyplot.close(picture)
    mark_generated(path, f"Generated by {command}")
    report(f"wrote {path}, {path.stat().st_size // 1024} kB")


def plot_trim(data, source, config, path, command):
    pyplot = figure()
    from matplotlib.lines import Line2D
    picture, (whole, middle) = pyplot.subplots(1, 2, figsize=SIZE_INCHES, width_ratios=(3, 2))
    positions = [position for _, position in TRIM_CODES]
    styles = {0.55: "--", 0.6: "-", 0.65: ":"}
    for axes in (whole, middle):
        for vref, corners in data.items():
            for corner, trips in corners.items():
                axes.plot(positions, trips, styles[vref], marker="o", markersize=2.5, color=COLOURS[corner],
                          linewidth=1.4 if vref == VREF else 0.9)
        axes.axhline(0, color="0.6", linewidth=0.6)
        axes.grid(True, linewidth=0.3)

    # whole range, and the codes about zero on their own
    whole.set_xticks([-15.5, -1.5, 1.5, 15.5], ["-15", "-1", "+1", "+15"])
    whole.set_xlim(-17, 17)
    middle.set_xticks([-1.5, -0.5, 0.5, 1.5], ["-1", "-0", "+0", "+1"])
    middle.set_xlim(-2, 2)
    near = [trip for corners in data.values() for trips in corners.values() for trip in trips[1:5]]
    margin = 0.1 * (max(near) - min(near))
    middle.set_ylim(min(near) - margin, max(near) + margin)
    whole.set_xlabel("Trim code")
    middle.set_xlabel("Trim code, about zero")
    whole.set_ylabel("Trip point less vref (mV)")

    # one legend for colour and one for line style
    handles = [Line2D([], [], color=COLOURS[corner], marker="o", markersize=2.5,
                      label=corner_label(config["corners"], corner)) for corner in CORNERS]
    handles += [Line2D([], [], color="black", linestyle=styles[vref], linewidth=1.4 if vref == VREF else 0.9,
                       label=f"vref {vref:g} V") for vref in data]
    whole.legend(handles=handles, loc="upper left", fontsize=7)
    picture.suptitle(f"Trip point against trim code, codes drawn at sign \u00d7 (magnitude + 1/2) steps\n"
                     f"trim bench, {source}", fontsize=9)
    picture.tight_layout()
    save(pyplot, picture, path, command)


def plot_delay(data, hot, source, config, path, command):
    pyplot = figure()
    picture, axes = pyplot.subplots(figsize=SIZE_INCHES)
    for corner, delays in data.items():
        vrefs = sorted(delays)
        axes.plot(vrefs, [delays[vref] for vref in vrefs], marker="o", color=COLOURS[corner],
                  label=corner_label(config["corners"], corner))
    slow = config["corners"]["slow"]
    axes.plot([VREF], [hot], "D", markerfacecolor="none", color=COLOURS["slow"],
              label=f"slow, hot ({slow['process']}, {slow['vdd']:g} V, {config['hot_temp']:g} C)")
    first = True
    for vref, bound in sorted(config["delay_ns"].items()):
        axes.hlines(bound, vref - 0.012, vref + 0.012, color=LIMIT_COLOUR, linewidth=2,
                    label="limit" if first else None)
        first = False
    axes.set_xticks(VREFS, [f"{vref:g}" for vref in VREFS])
    axes.set_xlim(VREFS[0] - 0.025, VREFS[-1] + 0.025)
    axes.set_ylim(0, max(config["delay_ns"].values()) * 1.35)
    axes.set_xlabel("vref (V)")
    axes.set_ylabel("tpLH + tpHL (ns)")
    axes.set_title(f"tpLH + tpHL against vref, \u00b1150 mV swing, code +0\nslice bench, {source}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper center", ncol=2)
    picture.tight_layout()
    save(pyplot, picture, path, command)


def plot_waveform(time, traces, delays, config, source, path, command):
    pyplot = figure()
    picture, axes = pyplot.subplots(figsize=SIZE_INCHES)
    vdd = float(config["corners"][WAVEFORM_CORNER]["vdd"])
    nanoseconds = time * 1e9
    axes.plot(nanoseconds, traces["pad"], color="tab:blue", label="pad")
    axes.plot(nanoseconds, traces["vref"], color="0.4", linestyle="--", label="vref")
    axes.plot(nanoseconds, traces["out"], color="tab:green", label="out")
    axes.axhline(vdd / 2, color="0.6", linestyle=":", linewidth=0.8, label="vdd/2")

    # mark the edges that the delays are taken from
    for name in ("tplh", "tphl"):
        start, delay = delays[name]
        axes.plot([start * 1e9], [float(np.interp(start, time, traces["vref"]))], "x", color="black")
        axes.plot([(start + delay) * 1e9], [vdd / 2], "x", color="black")
    text = f"tpLH {delays['tplh'][1] * 1e9:.3f} ns, tpHL {delays['tphl'][1] * 1e9:.3f} ns\nbetween the x marks"
    axes.text(0.01, 0.97, text, transform=axes.transAxes, va="top", fontsize=8)
    axes.set_xlim(nanoseconds[0], nanoseconds[-1])
    axes.set_ylim(-0.05, vdd * 1.3)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"Slice waveform at {corner_label(config['corners'], WAVEFORM_CORNER)}, vref {VREF:g} V, "
                   f"code +0, 400 Mb/s\nslice bench, {source}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", ncol=4)
    picture.tight_layout()
    save(pyplot, picture, path, command)


def plot_offset(before, before_netlist, after, after_source, model, config, samples, path, command):
    pyplot = figure()
    from matplotlib.lines import Line2D
    picture, (left, right) = pyplot.subplots(1, 2, figsize=SIZE_INCHES, width_ratios=(1, 1.2))

    # samples in order of offset across each corner's slot
    spread = np.linspace(-0.3, 0.3, samples)
    for index, corner in enumerate(CORNERS):
        left.plot(index + spread, np.sort(before[corner]), ".", markersize=1.5, color=COLOURS[corner])
        transistors = after[corner]
        shift = -0.15 if model is not None else 0.0
        right.plot(np.full(transistors.size, index + shift), transistors, "o", markersize=3, color=COLOURS[corner])
        if model is not None:
            right.boxplot(np.abs(model[corner]), positions=[index + 0.15], widths=0.2, whis=(0, 100),
                          medianprops={"color": COLOURS[corner]}, manage_ticks=False)

    # bounds, both signs before trim
    for axes in (left, right):
        for sign in ((-1, 1) if axes is left else (1,)):
            axes.axhline(sign * config["offset_mv"], color=LIMIT_COLOUR, linewidth=1)
            axes.axhline(sign * config["offset_stretch_mv"], color=LIMIT_COLOUR, linestyle="--", linewidth=1)
        axes.set_xticks(range(len(CORNERS)), CORNERS)
        axes.set_xlim(-0.5, len(CORNERS) - 0.5)
        axes.grid(True, axis="y", linewidth=0.3)
    left.set_ylabel("Offset (mV)")
    left.set_title(f"Before trim, signed, {samples} samples a corner\ntrip bench, {before_netlist}, make mismatch")
    right.set_ylabel("|Offset| (mV)")
    right.set_ylim(0, config["offset_mv"] * 1.55)
    counts = "/".join(str(size) for size in sorted({values.size for values in after.values()}))
    right.set_title(f"After trim, absolute\ncalib bench, {after_source}", fontsize=8)

    handles = [Line2D([], [], color="0.3", marker="o", markersize=3, linestyle="none",
                      label=f"calib bench, {counts} samples a corner")]
    if model is not None:
        wakes = "/".join(str(size) for size in sorted({values.size for values in model.values()}))
        handles.append(Line2D([], [], color="black", marker="s", markerfacecolor="none", linestyle="none",
                              label=f"model, make yield, {wakes} wakes, box to extremes"))
    else:
        handles.append(Line2D([], [], linestyle="none", label="model yield not drawn (--no-yield)"))
    handles += [Line2D([], [], color=LIMIT_COLOUR, label=f"limit {config['offset_mv']:g} mV"),
                Line2D([], [], color=LIMIT_COLOUR, linestyle="--", label=f"stretch {config['offset_stretch_mv']:g} mV")]
    right.legend(handles=handles, loc="upper left", fontsize=6.5)
    picture.suptitle(f"Offset before and after trim at vref {VREF:g} V", fontsize=10)
    picture.tight_layout()
    save(pyplot, picture, path, command)


# Command line

PLOTS = ("trim", "delay", "waveform", "offset")
FILES = {
    "trim": "trim_trip_points.png",
    "delay": "slice_delay.png",
    "waveform": "slice_waveform_slow.png",
    "offset": "offset_trim.png",
}


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def command_line(arguments):
    parts = ["python3", "scripts/plots.py"]
    for folder in arguments.signoff:
        parts += ["--signoff", shown(folder)]
    parts += ["--mismatch", shown(arguments.mismatch), "--mismatch-samples", str(arguments.mismatch_samples)]
    if arguments.no_yield:
        parts.append("--no-yield")
    else:
        parts += ["--yield", shown(getattr(arguments, "yield"))]
    parts += ["--config", shown(arguments.config), "--output-dir", shown(arguments.output_dir)]
    if arguments.only:
        parts += ["--only", *arguments.only]
    return shlex.join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from sign-off and make runs.")
    parser.add_argument("--signoff", action="append", metavar="DIR",
                        help="a sign-off run, or a signoff sim --out folder; give it again for more "
                             "(default build/signoff/umbraslicer)")
    parser.add_argument("--mismatch", default="build/mismatch", metavar="DIR", help="make mismatch's folder")
    parser.add_argument("--mismatch-samples", type=int, default=MISMATCH_SAMPLES, metavar="N",
                        help="samples that the mismatch record must hold at each corner")
    parser.add_argument("--yield", default="build/yield", metavar="DIR", help="make yield's folder")
    parser.add_argument("--no-yield", action="store_true",
                        help="draw the offset after trim from the transistors alone, and say so on the plot")
    parser.add_argument("--config", default="signoff/umbraslicer.toml",
                        help="the sign-off configuration, for the corners and limits")
    parser.add_argument("--output-dir", default="doc/plots", metavar="DIR")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="draw these plots alone")
    arguments = parser.parse_args(argv)
    if arguments.signoff is None:
        arguments.signoff = ["build/signoff/umbraslicer"]

    command = command_line(arguments)
    output = Path(arguments.output_dir)
    try:
        config = read_config(arguments.config)
        runs = Runs(arguments.signoff)
        for name in arguments.only or PLOTS:
            report(f"drawing {name} from {', '.join(map(str, runs.folders))}")
            path = output / FILES[name]
            if name == "trim":
                data, source = trim_data(runs)
                report(f"trim: vref {', '.join(f'{vref:g}' for vref in data)} V, {source}")
                plot_trim(data, source, config, path, command)
            elif name == "delay":
                data, hot, source = delay_data(runs, config["hot_temp"])
                plot_delay(data, hot, source, config, path, command)
            elif name == "waveform":
                vdd = float(config["corners"][WAVEFORM_CORNER]["vdd"])
                time, traces, delays, source = waveform_data(runs, vdd)
                plot_waveform(time, traces, delays, config, source, path, command)
            else:
                yield_folder = None if arguments.no_yield else getattr(arguments, "yield")
                if yield_folder is None:
                    report("offset: model yield left out, as --no-yield asks")
                before, before_netlist, after, after_source, model = offset_data(
                    runs, arguments.mismatch, yield_folder, arguments.mismatch_samples, config["offset_samples"])
                plot_offset(before, before_netlist, after, after_source, model, config,
                            arguments.mismatch_samples, path, command)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
