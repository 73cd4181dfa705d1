#!/usr/bin/env python3
# Calibration yield record on the model

import argparse
import csv
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import bits
import mismatch
import model_bench
import prbs

TITLE = "Calibration yield on the model"
HEADER = ("wake", "offset_before_mv", "code", "offset_after_mv", "first_bit_us")
PARAMETER_FIGURES = {"step_plus": ("model_step_plus_mv", 1e-3), "step_minus": ("model_step_minus_mv", 1e-3),
                     "half_plus": ("model_half_plus_step", 1.0), "half_minus": ("model_half_minus_step", 1.0),
                     "gain": ("model_gain", 1.0), "stage_gain": ("model_stage_gain", 1.0),
                     "tau": ("model_tau_ps", 1e-12), "rout": ("model_rout_kohm", 1e3)}
DATA_START_NS = 1380.0
DATA_STOP_NS = 1540.0
STOP_NS = 1545.0
STEP_NS = 2.0
TAIL_BITS = 32
LIMIT_MV = 4.0
STRETCH_MV = 2.0
FIRST_BIT_LIMIT_US = 1.5
TEMPLATE = Path("model/yield.sp")
LOGIC = Path("model/logic_direct.inc")


class YieldError(RuntimeError):
    """A wake, a record or an input that can't be used."""


def report(text):
    print(f"yield: {text}", file=sys.stderr, flush=True)


def draw_offsets(mean, sigma, count, seed):
    """Return count offsets (mV) drawn from a normal distribution with a fixed seed."""
    if not (sigma > 0 and math.isfinite(mean) and count > 0):
        raise YieldError(f"need a positive sigma and count, not sigma {sigma} and count {count}")
    return np.random.default_rng(seed).normal(mean, sigma, count)


def bench_log(path, corner):
    """Return the model bench's log at a corner, from its out folder or from its spec/values.csv."""
    path = Path(path)
    spec = path.parent if path.name == "values.csv" else path / "spec"
    return spec / "model" / f"{corner}_vref_{mismatch.VREF}" / "command.log"


def model_parameters(path, corner):
    """Read the model's fitted parameters (SI units, half units in steps) from the model bench's log at a corner.

    The log holds every figure that the bench prints, and values.csv only
    those that the configuration has rows for.
    """
    log = bench_log(path, corner)
    try:
        text = log.read_text()
    except OSError as error:
        raise YieldError(f"cannot read {log}: {error.strerror or error}") from error
    figures = model_bench.read_figures(text, [figure for figure, _ in PARAMETER_FIGURES.values()])
    return {name: figures[figure] * scale for name, (figure, scale) in PARAMETER_FIGURES.items()}


def trim_mv(parameters):
    """Return each side's step (mV) and half unit (steps) from the model's parameters."""
    return {"step_plus": parameters["step_plus"] * 1e3, "step_minus": parameters["step_minus"] * 1e3,
            "half_plus": parameters["half_plus"], "half_minus": parameters["half_minus"]}


def code_of(levels, vdd):
    """Return (sign, magnitude) from the voltages of trim4 to trim0.

    Each must lie within 10% of a rail.
    """
    if len(levels) != 5:
        raise YieldError(f"five trim levels needed, not {len(levels)}")
    states = []
    for bit, level in zip((4, 3, 2, 1, 0), levels):
        if not math.isfinite(level) or 0.1 * vdd < level < 0.9 * vdd:
            raise YieldError(f"trim{bit} at {level} V is no logic level")
        states.append(level > vdd / 2)
    magnitude = 8 * states[1] + 4 * states[2] + 2 * states[3] + states[4]
    return (1 if states[0] else -1), magnitude


def code_text(sign, magnitude):
    return f"{'-' if sign < 0 else ''}{magnitude}"


def trial(offset, trim, sign, magnitude):
    """Return the model's trip point less vref (mV) at a code, half units off as while cal is high.

    trim holds step_plus and step_minus (mV). The magnitude may be
    fractional, which offset_after uses for the half unit.
    """
    if sign > 0:
        return offset + trim["step_plus"] * magnitude
    return offset - trim["step_minus"] * magnitude


def offset_after(offset, trim, sign, magnitude):
    """Return the model's offset after trim (mV) with the sign's own half unit on, as cal is low."""
    half = trim["half_plus"] if sign > 0 else trim["half_minus"]
    return trial(offset, trim, sign, magnitude + half)


def wake_block(name):
    """Return the .control lines of one wake, whose measures and record carry its name."""
    return "\n".join([
        f"tran {STEP_NS:g}n {STOP_NS:g}n",
        f"meas tran {name}_ready_at when v(ready)=$&half rise=1",
        f"let {name}_done = {name}_ready_at + 10e-9",
        *[f"meas tran {name}_level{bit} find v(trim{bit}) at=$&{name}_done" for bit in (4, 3, 2, 1, 0)],
        f'echo "{name}_ready = $&{name}_ready_at"',
        *[f'echo "{name}_trim{bit} = $&{name}_level{bit}"' for bit in (4, 3, 2, 1, 0)],
        f"wrdata {name}.dat v(out) v(ready) v(en)"])


def search(offset, trim):
    """Return (sign, magnitude) of the logic's search worked through on the model's equation.

    The sign is decided at code 0 and each magnitude bit from 8 down to 1
    is kept while the trip point stays on the sign's side of vref, all with
    the half units off, as while cal is high.
    """
    above = offset < 0
    sign = 1 if above else -1
    magnitude = 0
    for bit in (8, 4, 2, 1):
        if (trial(offset, trim, sign, magnitude | bit) < 0) == above:
            magnitude |= bit
    return sign, magnitude


def first_bit_us(path, vdd):
    """Return en to the first bit from which every bit to the end of the data is right (us), or None."""
    time_points, traces = bits.read_wrdata(path)
    try:
        seconds = bits.first_bit(time_points, traces["out"], traces["ready"], traces["en"], vdd,
                                 t_start=DATA_START_NS * 1e-9, stop=DATA_STOP_NS * 1e-9, tail=TAIL_BITS)
    except bits.NoCorrectRun:
        return None
    return seconds * 1e6


def run_batch(folder, header, parameters, vdd, wakes, root):
    """Run the wakes [(index, offset_mv)] one after another and return one row each.

    Every wake is an ngspice process of its own. After a reset in one
    process, the logic's Verilator model gave codes that changed from one
    run to the next in about one wake in 200.
    """
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()
    init = ["set num_threads=1", "set ng_nomodcheck", f"osdi {root / model_bench.OSDI}"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # take the corner's options, temperature and parameters from the bench's header
    # The deck holds no kit device, so the kit's libraries are left out.
    lines = [line for line in Path(header).read_text().splitlines() if line.startswith((".option", ".temp", ".param"))]
    if not any(line.startswith(".param vdd=") for line in lines):
        raise YieldError(f"{header} sets no vdd")
    (folder / "corner.spice").write_text("* corner of the model bench\n" + "\n".join(lines) + "\n")
    (folder / "logic.inc").write_text(LOGIC.read_text().replace("$ROOT", str(root)))
    (folder / "data.inc").write_text(prbs.render(t_start_ns=DATA_START_NS, stop_ns=DATA_STOP_NS))

    # run each wake, read it, then drop its record
    rows = []
    for index, offset in wakes:
        name = f"wake_{index}"
        card = model_bench.model_card({"offset": offset * 1e-3, **parameters})
        text = model_bench.fill(TEMPLATE, {"HEADER": folder / "corner.spice", "LOGIC": folder / "logic.inc",
                                           "DATA": folder / "data.inc", "PARAMETERS": card, "WAKE": wake_block(name)})
        log = model_bench.ngspice(folder, "wake", text)
        names = [f"{name}_ready"] + [f"{name}_trim{bit}" for bit in (4, 3, 2, 1, 0)]
        figures = model_bench.read_figures(log, names)
        sign, magnitude = code_of([figures[f"{name}_trim{bit}"] for bit in (4, 3, 2, 1, 0)], vdd)
        record = folder / f"{name}.dat"
        first = first_bit_us(record, vdd)
        record.unlink()
        after = offset_after(offset, trim_mv(parameters), sign, magnitude)
        rows.append((index, offset, code_text(sign, magnitude), after, first))
    return rows


def run(args):
    root = Path.cwd()
    bench = Path(args.bench)
    header = bench / "spec/model" / f"{args.corner}_vref_{mismatch.VREF}" / "header.spice"
    for path in (bench_log(bench, args.corner), header, model_bench.OSDI, model_bench.COSIM_LIBRARY, TEMPLATE, LOGIC):
        if not Path(path).is_file():
            raise YieldError(f"{path} is missing")
    supplies = [line.split("=", 1)[1] for line in header.read_text().splitlines() if line.startswith(".param vdd=")]
    if len(supplies) != 1 or not model_bench.NUMBER.fullmatch(supplies[0].strip()):
        raise YieldError(f"{header} must set vdd once, not {supplies}")
    vdd = float(supplies[0])

    # parameters, and offsets from the mismatch record
    parameters = model_parameters(bench, args.corner)
    record = mismatch.read_record(args.record)
    if args.corner not in record:
        raise YieldError(f"{args.record} has no corner {args.corner}")
    mean, sigma = record[args.corner]["mean"], record[args.corner]["sigma"]
    offsets = draw_offsets(mean, sigma, args.wakes, args.seed)
    report(f"{args.corner}: {args.wakes} wakes, offsets from mean {mean:+.2f} mV and sigma {sigma:.2f} mV,"
           f" seed {args.seed}; model " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items()))

    # run the batches, two at a time at most
    wakes = list(enumerate(offsets.tolist(), start=1))
    batches = [wakes[first:first + args.batch] for first in range(0, len(wakes), args.batch)]
    work = Path(args.work)
    started = time.monotonic()
    rows = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_batch, work / f"batch_{number:04d}", header.resolve(), parameters, vdd, batch, root)
                   for number, batch in enumerate(batches)]
        try:
            for number, future in enumerate(futures):
                rows += future.result()
                report(f"{args.corner}: batch {number + 1} of {len(batches)} done, {len(rows)} wakes,"
                       f" {time.monotonic() - started:.0f} s")
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    # write the table
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for index, before, code, after, first in rows:
            writer.writerow([index, f"{before:.4f}", code, f"{after:.4f}", "failed" if first is None else f"{first:.4f}"])
    report(f"{args.corner}: wrote {output} in {time.monotonic() - started:.0f} s")
    return 0


def read_table(path):
    """Read a yield table and return its rows as dicts with numbers, first_bit_us None where it failed."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise YieldError(f"cannot read {path}: {error.strerror or error}") from error
    reader = csv.reader(lines)
    if next(reader, None) != list(HEADER):
        raise YieldError(f"{path}: header must be {','.join(HEADER)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(HEADER):
            raise YieldError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        wake, before, code, after, first = fields
        try:
            row = {"wake": int(wake), "offset_before_mv": float(before), "code": code,
                   "offset_after_mv": float(after), "first_bit_us": None if first == "failed" else float(first)}
            code_value = int(code)
        except ValueError:
            raise YieldError(f"{path}:{number}: not a number in {fields}") from None
        if not -15 <= code_value <= 15 or not all(map(math.isfinite, (row["offset_before_mv"], row["offset_after_mv"]))):
            raise YieldError(f"{path}:{number}: value out of range in {fields}")
        rows.append(row)
    if not rows:
        raise YieldError(f"{path}: no wakes")
    if sorted(row["wake"] for row in rows) != list(range(1, len(rows) + 1)):
        raise YieldError(f"{path}: wakes are not numbered 1 to {len(rows)}")
    return rows


def summarise(rows):
    """Return the distribution of the offset after trim, the yields and the first-bit times."""
    after = np.array([row["offset_after_mv"] for row in rows])
    size = np.abs(after)
    firsts = np.array([row["first_bit_us"] for row in rows if row["first_bit_us"] is not None])
    worst = max(rows, key=lambda row: (abs(row["offset_after_mv"]), -row["wake"]))
    failures = [row for row in rows if abs(row["offset_after_mv"]) > LIMIT_MV or row["first_bit_us"] is None
                or row["first_bit_us"] > FIRST_BIT_LIMIT_US]
    return {"wakes": len(rows), "mean": float(after.mean()), "sigma": float(after.std(ddof=1)) if len(rows) > 1 else 0.0,
            "worst": worst["offset_after_mv"], "worst_wake": worst["wake"],
            "percentiles": {p: float(np.percentile(size, p)) for p in (50, 90, 99, 99.9)},
            "yield_limit": float(np.mean(size <= LIMIT_MV)), "yield_stretch": float(np.mean(size <= STRETCH_MV)),
            "first_median": float(np.median(firsts)) if firsts.size else None,
            "first_worst": float(firsts.max()) if firsts.size else None,
            "no_first_bit": sum(row["first_bit_us"] is None for row in rows), "failures": failures}


def nearest_trial(offset, trim):
    """Return the smallest distance (mV) of a trial's trip point from vref in the search."""
    above = offset < 0
    sign = 1 if above else -1
    magnitude, nearest = 0, abs(offset)
    for bit in (8, 4, 2, 1):
        trip = trial(offset, trim, sign, magnitude | bit)
        nearest = min(nearest, abs(trip))
        if (trip < 0) == above:
            magnitude |= bit
    return nearest


def disagreements(rows, trim):
    """Return the rows whose code differs from the search worked through on the model's equation."""
    found = []
    for row in rows:
        sign, magnitude = search(row["offset_before_mv"], trim)
        if row["code"] != code_text(sign, magnitude):
            found.append(row)
    return found


def table(headings, rows):
    widths = [max(len(str(cell)) for cell in column) + 2 for column in zip(headings, *rows)]
    rule = "+" + "+".join("-" * width for width in widths) + "+"
    lines = [rule, "|" + "|".join(f" {cell}".ljust(width) for cell, width in zip(headings, widths)) + "|",
             rule.replace("-", "=")]
    for row in rows:
        lines += ["|" + "|".join(f" {cell}".ljust(width) for cell, width in zip(row, widths)) + "|", rule]
    return lines


def document(results, command, parameters=()):
    """Write the yield record as reStructuredText, corners in the given order.

    parameters, when given, is [(corner, model parameters)] for a table of them.
    """
    lines = [TITLE, "=" * len(TITLE), "",
             "Each wake is one instance of the behavioural model with its input offset drawn from a normal",
             "distribution with the mean and sigma of the mismatch record at that corner (fixed seed). The",
             "model's steps and half units of both signs, its gain and its delay parameters come from the",
             "model bench, which the yield target runs first at each corner, and are read from the figures it",
             "prints. The logic calibrates the model through d_cosim with a 20 MHz clock, and PRBS7 data runs",
             "on the pad from 1380 to 1540 ns. The deck drives the model straight from the logic's bridges,",
             "without the kit buffers of the model bench.", "",
             "The offset after trim comes from the model's own equation with the final code and the half unit",
             "of its sign on. The first-bit time runs from en to the sampling point of the first bit after",
             f"ready from which every bit is right to the end of the data, at least {TAIL_BITS} bits. The record",
             "was made with::",
             "", f"    {command}", "",
             "This file is generated by scripts/yield_record.py. Do not edit it.", ""]
    if parameters:
        lines += ["Model parameters", "----------------", "",
                  "The model bench fitted these from the extracted core and the schematic blocks at each corner.", ""]
        lines += table(["Corner", "Step, sign 1 (mV)", "Step, sign 0 (mV)", "Half unit, sign 1 (steps)",
                        "Half unit, sign 0 (steps)", "Gain", "Stage gain", "tau (ps)", "rout (kohm)"],
                       [[corner, f"{values['step_plus'] * 1e3:.4f}", f"{values['step_minus'] * 1e3:.4f}",
                         f"{values['half_plus']:.4f}", f"{values['half_minus']:.4f}", f"{values['gain']:.1f}",
                         f"{values['stage_gain']:.2f}", f"{values['tau'] * 1e12:.2f}", f"{values['rout'] * 1e-3:.3f}"]
                        for corner, values in parameters])
        lines.append("")
    lines += ["Offset after trim", "-----------------", ""]
    rows = []
    for corner, result in results:
        p = result["percentiles"]
        rows.append([corner, result["wakes"], f"{result['mean']:+.3f}", f"{result['sigma']:.3f}",
                     f"{result['worst']:+.3f} ({result['worst_wake']})", f"{p[50]:.3f}", f"{p[90]:.3f}",
                     f"{p[99]:.3f}", f"{p[99.9]:.3f}"])
    lines += table(["Corner", "Wakes", "Mean (mV)", "Sigma (mV)", "Worst (mV, wake)", "50% (mV)", "90% (mV)",
                    "99% (mV)", "99.9% (mV)"], rows)
    lines += ["", "The percentiles are of the absolute offset after trim.", "",
              "Yield and first bit", "-------------------", ""]
    rows = []
    for corner, result in results:
        first = "none" if result["first_median"] is None else f"{result['first_median']:.4f}"
        worst = "none" if result["first_worst"] is None else f"{result['first_worst']:.4f}"
        rows.append([corner, f"{100 * result['yield_limit']:.2f}", f"{100 * result['yield_stretch']:.2f}", first, worst,
                     result["no_first_bit"]])
    lines += table(["Corner", "Within 4 mV (%)", "Within 2 mV (%)", "First bit, median (us)",
                    "First bit, worst (us)", "No correct run"], rows)
    checked = [(corner, result) for corner, result in results if "disagreements" in result]
    if checked:
        lines += ["", "Check against the search", "------------------------", "",
                  "Each wake's code is compared with the logic's search worked through on the model's equation",
                  "with the same offset and steps. A code that differs points at the simulation, or at a decision",
                  "taken with the trip point within microvolts of vref.", ""]
        lines += table(["Corner", "Wakes", "Codes that differ"],
                       [[corner, result["wakes"], len(result["disagreements"])] for corner, result in checked])
        differing = [(corner, row) for corner, result in checked for row in result["disagreements"]]
        if differing:
            lines.append("")
            trims = {corner: trim_mv(values) for corner, values in parameters}
            lines += table(["Corner", "Wake", "Before (mV)", "Code", "Search's code", "After (mV)", "Nearest trial (uV)"],
                           [[corner, row["wake"], f"{row['offset_before_mv']:+.4f}", row["code"],
                             code_text(*search(row["offset_before_mv"], trims[corner])),
                             f"{row['offset_after_mv']:+.3f}",
                             f"{1e3 * nearest_trial(row['offset_before_mv'], trims[corner]):.1f}"]
                            for corner, row in differing])
    lines += ["", "Failures", "--------", ""]
    failed = [(corner, row) for corner, result in results for row in result["failures"]]
    if not failed:
        lines.append(f"No wake is above 4 mV after trim, without a correct run or slower than {FIRST_BIT_LIMIT_US} us"
                     " to its first bit.")
    else:
        lines.append(f"These wakes are above 4 mV after trim, have no correct run or take longer than"
                     f" {FIRST_BIT_LIMIT_US} us to their first bit.")
        lines.append("")
        lines += table(["Corner", "Wake", "Before (mV)", "Code", "After (mV)", "First bit (us)"],
                       [[corner, row["wake"], f"{row['offset_before_mv']:+.3f}", row["code"],
                         f"{row['offset_after_mv']:+.3f}",
                         "failed" if row["first_bit_us"] is None else f"{row['first_bit_us']:.4f}"]
                        for corner, row in failed])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the calibration yield on the model, or write its record.")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="run the wakes of one corner")
    runner.add_argument("--corner", required=True)
    runner.add_argument("--bench", required=True, help="out folder of the model bench at that corner")
    runner.add_argument("--wakes", type=int, required=True)
    runner.add_argument("--output", required=True, help="yield table to write")
    runner.add_argument("--work", required=True, help="folder for the batches' decks and logs")
    runner.add_argument("--record", default=str(model_bench.RECORD), help="mismatch record")
    runner.add_argument("--seed", type=int, default=1)
    runner.add_argument("--batch", type=int, default=100, help="wakes in one ngspice process")
    runner.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time, at most 2")
    writer = commands.add_parser("document", help="write the record from the yield tables")
    writer.add_argument("tables", nargs="+", metavar="CORNER=CSV")
    writer.add_argument("--command-line", required=True, help="command quoted in the record")
    writer.add_argument("--output", required=True)
    writer.add_argument("--parameters", action="append", default=[], metavar="CORNER=VALUES_CSV",
                        help="the model bench's spec/values.csv at a corner, whose run log gives the table of parameters")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            if not 1 <= args.jobs <= 2 or args.batch < 1 or args.wakes < 1:
                raise YieldError("jobs must be 1 or 2, batch and wakes at least 1")
            return run(args)
        parameters = []
        for item in args.parameters:
            corner, path = mismatch.corner_item(item)
            parameters.append((corner, model_parameters(path, corner)))
        trims = {corner: trim_mv(values) for corner, values in parameters}
        results = []
        for item in args.tables:
            corner, path = mismatch.corner_item(item, "CSV")
            report(f"reading {path}")
            rows = read_table(path)
            result = summarise(rows)
            if corner in trims:
                result["disagreements"] = disagreements(rows, trims[corner])
                report(f"{corner}: {len(result['disagreements'])} codes differ from the search on the model's equation")
            results.append((corner, result))
        Path(args.output).write_text(document(results, args.command_line, parameters))
        report(f"wrote {args.output}")
    except (YieldError, model_bench.BenchError, mismatch.RecordError, bits.RecordError, OSError, ValueError,
            subprocess.SubprocessError) as error:
        report(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
