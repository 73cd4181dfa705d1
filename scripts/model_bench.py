#!/usr/bin/env python3
# Model bench: block runs, parameter fit and the model with the logic

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import mismatch

MODEL_DIR = Path("model")
OSDI = Path("build/model/umbraslicer.osdi")
COSIM_LIBRARY = Path("build/cosim/umbraslicer_cal_cosim.so")
LOGIC = Path("benches/logic.inc")
RECORD = Path("doc/mismatch.rst")
KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

TRIP_CODES = ("minus15", "minus1", "minus0", "plus0", "plus1", "plus15")
CODE_NAMES = {"minus15": "-15", "minus1": "-1", "minus0": "-0", "plus0": "+0", "plus1": "+1", "plus15": "+15"}
FIT_SWINGS = (75, 300)
JUDGED_SWING = 150
START = (40e-12, 2e3)

TRIP_TRANSISTORS = ("* controls through kit buffers\n"
                    "xben en ensrc vddl 0 sg13g2_buf_1\nxbcal cal calsrc vddl 0 sg13g2_buf_1\n"
                    "xbt4 trim4 signsrc vddl 0 sg13g2_buf_1\nxbt3 trim3 mag3src vddl 0 sg13g2_buf_1\n"
                    "xbt2 trim2 mag2src vddl 0 sg13g2_buf_1\nxbt1 trim1 mag1src vddl 0 sg13g2_buf_1\n"
                    "xbt0 trim0 mag0src vddl 0 sg13g2_buf_1\n"
                    "xdut pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_analog")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ERRORS = re.compile(r"^\s*error|no such variable|no such vector|simulation\(s\) aborted|timestep too small"
                    r"|^\s*meas\b.*\bfailed", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    """A run, a measure or a fit that can't give a figure."""


def report(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def read_figures(text, names):
    """Return {name: value} for every 'name = number' line of the names.

    Each name must be printed exactly once, with a number.
    """
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
        if not lines:
            raise BenchError(f"no value of {name}")
        if len(lines) > 1:
            raise BenchError(f"{name} printed {len(lines)} times")
        field = lines[0].strip()
        if not NUMBER.fullmatch(field):
            raise BenchError(f"{name} is not a number: {field!r}")
        value = float(field)
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {field!r}")
        found[name] = value
    return found


def check_trips(trips):
    """Refuse a set of trip points (V) that lacks a code, holds a non-number or does not rise with the code."""
    missing = [CODE_NAMES[code] for code in TRIP_CODES if code not in trips]
    if missing:
        raise BenchError(f"no trip point at code {', '.join(missing)}")
    volts = [trips[code] for code in TRIP_CODES]
    if not all(math.isfinite(value) for value in volts):
        raise BenchError("trip point not finite")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        listing = ", ".join(f"{CODE_NAMES[code]} {trips[code] * 1e3:.3f}" for code in TRIP_CODES)
        raise BenchError(f"trip points do not rise from code -15 to +15 (mV: {listing})")


def fit_trim(trips, vref):
    """Fit offset, each side's step and half unit from trip points (V) at codes -15, -1, -0, +0, +1 and +15.

    Returns mV, and each half unit in steps of its own side. All six trip
    points are taken with cal low, so the half units are on and the offset
    cannot be told apart from them. The offset is therefore the mean of the
    trip points at +0 and -0 less vref, as in the mismatch record. Where the
    two half units move the trip point by different amounts, half of the
    difference goes into the offset, and the six trip points are kept.

    Each side is a straight line in the magnitude. Its step is the slope
    of the chord from code 0 to code 15 of that sign, and the line runs
    midway between that chord and its parallel through the trip point at
    code 1, so that the errors at codes 0, 1 and 15 are equal in size and
    alternate in sign, the smallest worst error a straight line can give on
    three codes. The half unit is the line's code-0 point less the offset,
    in steps. The errors are zero when the steps are even.

    Also returned: the mean of the first steps on the two sides and the
    half unit in that step, from the trip points at -1, -0, +0 and +1, and
    the reach from the offset's trip point to +15 and to -15.
    """
    check_trips(trips)
    if not math.isfinite(vref):
        raise BenchError("vref not finite")

    # take the offset at the middle of the two zeros
    middle = (trips["plus0"] + trips["minus0"]) / 2

    # fit each side's chord and its code-0 point
    step_plus = (trips["plus15"] - trips["plus0"]) / 15
    step_minus = (trips["minus0"] - trips["minus15"]) / 15
    top = (trips["plus0"] + trips["plus1"] - step_plus) / 2
    bottom = (trips["minus0"] + trips["minus1"] + step_minus) / 2
    half_plus = (top - middle) / step_plus
    half_minus = (middle - bottom) / step_minus
    for name, value in (("sourcing", half_plus), ("sinking", half_minus)):
        if value < 0:
            raise BenchError(f"{name} half unit of {value:.3f} steps is negative")

    # keep the mean first step and the reaches
    step = (trips["plus1"] - trips["plus0"] + trips["minus0"] - trips["minus1"]) / 2
    reach_up = trips["plus15"] - middle
    reach_down = middle - trips["minus15"]
    return {"offset_mv": (middle - vref) * 1e3,
            "step_plus_mv": step_plus * 1e3, "step_minus_mv": step_minus * 1e3,
            "half_plus_step": half_plus, "half_minus_step": half_minus,
            "step_mv": step * 1e3, "half_step": (trips["plus0"] - trips["minus0"]) / (2 * step),
            "reach_up_mv": reach_up * 1e3, "reach_down_mv": reach_down * 1e3,
            "reach_mv": min(reach_up, reach_down) * 1e3}


def trim_trips(offset, step_plus, step_minus, half_plus, half_minus, vref):
    """Return the trip points (V) of the model's equation at the six codes, cal low."""
    trips = {}
    for code in TRIP_CODES:
        magnitude = int(CODE_NAMES[code][1:])
        if code.startswith("plus"):
            trips[code] = vref + offset + step_plus * (magnitude + half_plus)
        else:
            trips[code] = vref + offset - step_minus * (magnitude + half_minus)
    return trips


def model_trim_step(model, transistors):
    """Return the largest |model - transistors| over the six codes (mV) and the code where it lies.

    The first of equal largest errors in code order is named.
    """
    for name, trips in (("model", model), ("transistor", transistors)):
        missing = [CODE_NAMES[code] for code in TRIP_CODES if code not in trips]
        if missing:
            raise BenchError(f"no {name} trip point at code {', '.join(missing)}")
        if not all(math.isfinite(trips[code]) for code in TRIP_CODES):
            raise BenchError(f"{name} trip point not finite")
    errors = {code: abs(model[code] - transistors[code]) * 1e3 for code in TRIP_CODES}
    worst = max(TRIP_CODES, key=lambda code: (errors[code], -TRIP_CODES.index(code)))
    return errors[worst], CODE_NAMES[worst]


def trim_margin(reach, offset, sigma, sigmas=mismatch.SIGMAS):
    """Return the shorter reach less sigmas times sigma and the systematic offset's size (mV)."""
    for name, value in (("reach", reach), ("offset", offset), ("sigma", sigma)):
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    if sigma <= 0:
        raise BenchError(f"sigma must be positive, not {sigma}")
    return reach - (sigmas * sigma + abs(offset))


def fit_delay(measure, targets, start=START, tolerance=1e-3, iterations=12, report=None):
    """Fit tau and rout so that the model's delay sums meet the targets.

    measure(tau, rout) returns the model's sums at the fit swings in the
    order of targets. Newton steps work on the logarithms of both, with
    Jacobians from finite differences. Returns tau, rout and the sums.
    """
    targets = np.asarray(targets, dtype=float)
    if targets.shape != (2,) or not np.all(np.isfinite(targets)) or np.any(targets <= 0):
        raise BenchError(f"two positive delay targets needed, not {targets.tolist()}")

    def residual(point):
        values = np.asarray(measure(*np.exp(point)), dtype=float)
        if values.shape != (2,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError(f"model gave delays {values.tolist()}")
        return values, np.log(values / targets)

    point = np.log(np.asarray(start, dtype=float))
    delta = 0.05
    for iteration in range(iterations):
        values, error = residual(point)
        if report:
            report(f"fit {iteration}: tau {math.exp(point[0]) * 1e12:.2f} ps, rout {math.exp(point[1]):.0f} ohm,"
                   f" sums {values[0]:.4f} and {values[1]:.4f} ns")
        if np.max(np.abs(error)) < tolerance:
            return math.exp(point[0]), math.exp(point[1]), values
        jacobian = np.empty((2, 2))
        for column in range(2):
            shifted = point.copy()
            shifted[column] += delta
            jacobian[:, column] = (residual(shifted)[1] - error) / delta
        if abs(np.linalg.det(jacobian)) < 1e-9:
            raise BenchError("delay fit has a singular Jacobian")
        point = point + np.clip(np.linalg.solve(jacobian, -error), -1.0, 1.0)
    raise BenchError(f"delay fit did not converge in {iterations} steps")


def delay_error_pct(model, transistors):
    """Return 100 |model - transistors| / transistors."""
    for name, value in (("model", model), ("transistor", transistors)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} delay must be positive, not {value}")
    return 100 * abs(model - transistors) / transistors


def fill(template, values):
    """Replace every @NAME@ of a template, and refuse one left over."""
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def model_card(parameters):
    return " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def ngspice(folder, name, text):
    """Run one deck in batch mode and return its log, failing on any error in it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}")
    match = ERRORS.search(log)
    if match:
        line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
        raise BenchError(f"ngspice reported an error on {deck}: {line.strip()}")
    return log


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def main():
    started = time.monotonic()
    try:
        env = environment()
        root = Path.cwd()
        folder = Path(env["SIGNOFF_DIR"])
        corner = env["SIGNOFF_CORNER"]
        for path in (OSDI, COSIM_LIBRARY, LOGIC, RECORD):
            if not path.is_file():
                raise BenchError(f"{path} is missing; run make all")
        if abs(float(env["SIGNOFF_VREF"]) - float(mismatch.VREF)) > 1e-9:
            raise BenchError(f"the mismatch record is at vref {mismatch.VREF} V, not {env['SIGNOFF_VREF']} V")

        # sigma of this corner from the mismatch record
        record = mismatch.read_record(RECORD)
        if corner not in record:
            raise BenchError(f"{RECORD} has no corner {corner}")
        sigma = record[corner]["sigma"]
        report(f"{corner}: sigma {sigma:.2f} mV from {RECORD}")

        # one thread, the kit's devices and the model
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        init = ["set num_threads=1", "set ng_nomodcheck"]
        init += [f"osdi {kit / name}" for name in KIT_OSDI] + [f"osdi {root / OSDI}"]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        (folder / "logic.inc").write_text(LOGIC.read_text().replace("$ROOT", str(root)))
        common = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": root}

        # trip points and gains on transistors
        report("trip points at codes -15, -1, -0, +0, +1 and +15 on transistors")
        log = ngspice(folder, "trip", fill(MODEL_DIR / "trip.sp", {
            **common, "INCLUDE": f".include {root / 'circuits/umbraslicer_analog.spice'}",
            "DEVICE": TRIP_TRANSISTORS, "GAINS": 1}))
        names = [f"trip_{code}_v" for code in TRIP_CODES] + ["vref_v", "gain", "stage_gain"]
        figures = read_figures(log, names)
        transistor_trips = {code: figures[f"trip_{code}_v"] for code in TRIP_CODES}
        vref = figures["vref_v"]
        trim = fit_trim(transistor_trips, vref)
        gain, stage_gain = figures["gain"], -figures["stage_gain"]
        if not (gain > 1 and stage_gain > 1):
            raise BenchError(f"gains must exceed 1 with so falling as pad rises, not {gain} and {stage_gain}")
        report(f"offset {trim['offset_mv']:+.3f} mV, steps {trim['step_plus_mv']:.3f} mV (sign 1) and"
               f" {trim['step_minus_mv']:.3f} mV (sign 0), half units {trim['half_plus_step']:.3f} and"
               f" {trim['half_minus_step']:.3f} steps, reach {trim['reach_mv']:.2f} mV, gain {gain:.1f},"
               f" stage gain {stage_gain:.2f}")

        # delays on transistors
        report("delay at +-75, +-150 and +-300 mV on transistors")
        device = ("* controls through kit buffers\n"
                  "ven ensrc 0 {vdd}\nvcal calsrc 0 0\nvsign signsrc 0 {vdd}\nvmag magsrc 0 0\n"
                  "xben en ensrc vddl 0 sg13g2_buf_1\nxbcal cal calsrc vddl 0 sg13g2_buf_1\n"
                  "xbt4 trim4 signsrc vddl 0 sg13g2_buf_1\nxbm trimmag magsrc vddl 0 sg13g2_buf_1\n"
                  "xdut pad vref out en cal trim4 trimmag trimmag trimmag trimmag vdd 0 umbraslicer_analog")
        log = ngspice(folder, "delay", fill(MODEL_DIR / "delay.sp", {
            **common, "INCLUDE": f".include {root / 'circuits/umbraslicer_analog.spice'}", "DEVICE": device}))
        swings = sorted(FIT_SWINGS + (JUDGED_SWING,))
        transistor = read_figures(log, [f"delay_{swing}_ns" for swing in swings])
        transistor = {swing: transistor[f"delay_{swing}_ns"] for swing in swings}
        report("transistors: " + ", ".join(f"{transistor[swing]:.4f} ns at +-{swing} mV" for swing in swings))

        # fit tau and rout to the delays at +-75 and +-300 mV
        parameters = {"offset": trim["offset_mv"] * 1e-3,
                      "step_plus": trim["step_plus_mv"] * 1e-3, "step_minus": trim["step_minus_mv"] * 1e-3,
                      "half_plus": trim["half_plus_step"], "half_minus": trim["half_minus_step"],
                      "gain": gain, "stage_gain": stage_gain}
        runs = []

        def measure(tau, rout):
            card = model_card({**parameters, "tau": tau, "rout": rout})
            device = ("* model, controls from sources\n"
                      "ven en 0 {vdd}\nvcal cal 0 0\nvsign trim4 0 {vdd}\nvmag trimmag 0 0\n"
                      "n1 pad vref out en cal trim4 trimmag trimmag trimmag trimmag vdd 0 umbraslicer_model\n"
                      f".model umbraslicer_model umbraslicer {card}")
            runs.append(card)
            log = ngspice(folder, "model_delay", fill(MODEL_DIR / "delay.sp", {**common, "INCLUDE": "",
                                                                              "DEVICE": device}))
            sums = read_figures(log, [f"delay_{swing}_ns" for swing in FIT_SWINGS])
            return [sums[f"delay_{swing}_ns"] for swing in FIT_SWINGS]

        report("fitting tau and rout to the delays at +-75 and +-300 mV")
        tau, rout, fitted = fit_delay(measure, [transistor[swing] for swing in FIT_SWINGS], report=report)
        parameters.update(tau=tau, rout=rout)
        report(f"tau {tau * 1e12:.2f} ps, rout {rout:.0f} ohm after {len(runs)} model runs")

        # run the model's own trip points against the transistors'
        report("trip points at the same six codes on the model")
        device = ("n1 pad vref out ensrc calsrc signsrc mag3src mag2src mag1src mag0src vdd 0 umbraslicer_model\n"
                  f".model umbraslicer_model umbraslicer {model_card(parameters)}")
        log = ngspice(folder, "model_trip", fill(MODEL_DIR / "trip.sp", {**common, "INCLUDE": "", "DEVICE": device,
                                                                         "GAINS": 0}))
        figures = read_figures(log, [f"trip_{code}_v" for code in TRIP_CODES])
        model_trips = {code: figures[f"trip_{code}_v"] for code in TRIP_CODES}
        equation = trim_trips(parameters["offset"], parameters["step_plus"], parameters["step_minus"],
                              parameters["half_plus"], parameters["half_minus"], vref)
        report(f"model's run against its equation: {model_trim_step(model_trips, equation)[0] * 1e3:.1f} uV at most")
        trip_error, trip_error_code = model_trim_step(model_trips, transistor_trips)
        report("model less transistors (mV): " + ", ".join(
            f"{CODE_NAMES[code]} {(model_trips[code] - transistor_trips[code]) * 1e3:+.3f}" for code in TRIP_CODES)
               + f"; largest {trip_error:.3f} mV at code {trip_error_code}")

        # model with the logic, calibrating, then slicing +-150 mV
        report("model with the logic through d_cosim: calibrating wake, then +-150 mV data")
        log = ngspice(folder, "cosim", fill(MODEL_DIR / "cosim.sp", {
            **common, "LOGIC": folder / "logic.inc", "PARAMETERS": model_card(parameters)}))
        cosim = read_figures(log, ["ready_s", "model_delay_ns", "code_sign", "code_magnitude"])
        if cosim["code_sign"] not in (-1, 1) or cosim["code_magnitude"] not in range(16):
            raise BenchError(f"code after calibration unreadable: {cosim['code_sign']} {cosim['code_magnitude']}")
        code = f"{'-' if cosim['code_sign'] < 0 else '+'}{int(cosim['code_magnitude'])}"
        error = delay_error_pct(cosim["model_delay_ns"], transistor[JUDGED_SWING])
        margin = trim_margin(trim["reach_mv"], trim["offset_mv"], sigma)
    except (BenchError, mismatch.RecordError, OSError, ValueError) as problem:
        report(f"error: {problem}")
        return 1

    # figures
    print(f"model_offset_mv = {trim['offset_mv']:.4f}")
    print(f"model_step_mv = {trim['step_mv']:.4f}")
    print(f"model_half_step = {trim['half_step']:.4f}")
    print(f"model_step_plus_mv = {trim['step_plus_mv']:.4f}")
    print(f"model_step_minus_mv = {trim['step_minus_mv']:.4f}")
    print(f"model_half_plus_step = {trim['half_plus_step']:.4f}")
    print(f"model_half_minus_step = {trim['half_minus_step']:.4f}")
    print(f"model_trim_step_mv = {trip_error:.4f}")
    print(f"model_gain = {gain:.2f}")
    print(f"model_stage_gain = {stage_gain:.3f}")
    print(f"model_tau_ps = {tau * 1e12:.3f}")
    print(f"model_rout_kohm = {rout * 1e-3:.4f}")
    print(f"trim_reach_up_mv = {trim['reach_up_mv']:.3f}")
    print(f"trim_reach_down_mv = {trim['reach_down_mv']:.3f}")
    print(f"trim_reach_mv = {trim['reach_mv']:.3f}")
    print(f"mismatch_sigma_mv = {sigma:.3f}")
    print(f"trim_margin_mv = {margin:.3f}")
    for swing in FIT_SWINGS:
        print(f"transistor_delay_{swing}_ns = {transistor[swing]:.5f}")
    for swing, value in zip(FIT_SWINGS, fitted):
        print(f"model_fit_delay_{swing}_ns = {value:.5f}")
    print(f"model_code = {code}")
    print(f"model_ready_ns = {cosim['ready_s'] * 1e9:.3f}")
    print(f"model_delay_ns = {cosim['model_delay_ns']:.5f}")
    print(f"transistor_delay_ns = {transistor[JUDGED_SWING]:.5f}")
    print(f"delay_error_pct = {error:.3f}")
    report(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
