#!/usr/bin/env python3
# Self-bias loop gain and margins

import argparse
import sys
from pathlib import Path

import numpy as np

import bits

VOLTAGE_RECORD = "loop_voltage.dat"
CURRENT_RECORD = "loop_current.dat"
DC_PHASE_LIMIT = 10.0
PHASE_STEP_LIMIT = 10.0
FLOOR_DB = -40.0


def read_complex(path, names):
    """Read a wrdata file of complex AC vectors written without wr_singlescale or wr_vecnames.

    Each vector takes three columns: frequency, real part and imaginary part.
    Returns the frequency and a dict of one complex array for each name.
    """
    table = bits.read_table(path, 3 * len(names), f"frequency, real and imaginary part for {', '.join(names)}")

    # check that every vector shares one frequency column
    frequency = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 3 * index], frequency):
            raise bits.RecordError(f"{path}: frequency column of {names[index]} differs from {names[0]}")
    check_frequency(frequency, str(path))
    return frequency, {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
                       for index, name in enumerate(names)}


def check_frequency(frequency, what="record"):
    """Raise unless frequency is a finite, positive, strictly rising sweep of at least three points."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise bits.RecordError(f"{what}: needs at least three frequencies")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0:
        raise bits.RecordError(f"{what}: frequencies must be finite and positive")
    if not np.all(np.diff(frequency) > 0):
        raise bits.RecordError(f"{what}: frequencies must rise strictly")


def loop_gain(voltage_sb, voltage_sbt, current_probe):
    """Combine a voltage and a current injection at one break into the loop gain T.

    The combination is Middlebrook's (R. D. Middlebrook, "Measurement of loop
    gain in feedback systems", International Journal of Electronics, 1975).

    voltage_sb and voltage_sbt come from the run with a unit voltage in the
    probe, v(sbt) - v(sb) = 1. current_probe is i(vprobe) from the run with a
    unit current into sb, positive from sbt through the probe into sb. The
    closed loop goes as 1/(1 + T), so T is positive at DC for negative feedback.
    """
    voltage_sb, voltage_sbt, current_probe = (np.asarray(values, dtype=complex)
                                              for values in (voltage_sb, voltage_sbt, current_probe))
    if not voltage_sb.shape == voltage_sbt.shape == current_probe.shape:
        raise bits.RecordError("the two injections have different lengths")
    for values in (voltage_sb, voltage_sbt, current_probe):
        if not np.all(np.isfinite(values)):
            raise bits.RecordError("an injection holds a value that is not finite")

    # T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(sb)/v(sbt) and Ti = i(sb)/i(sbt), cleared of fractions
    into_sbt = -current_probe
    into_sb = 1 - into_sbt
    numerator = -voltage_sb * into_sb - voltage_sbt * into_sbt
    denominator = -voltage_sb * into_sbt + voltage_sbt * (into_sb + 2 * into_sbt)
    if np.any(denominator == 0):
        raise bits.RecordError("the injections give no loop gain (zero denominator)")
    return numerator / denominator


def crossings(values, level):
    """Return the index before each crossing of level and the fraction of that step where it falls."""
    above = values >= level
    indices = np.flatnonzero(above[:-1] != above[1:])
    fractions = (level - values[indices]) / (values[indices + 1] - values[indices])
    return indices, fractions


def at_fraction(values, indices, fractions):
    return values[indices] + fractions * (values[indices + 1] - values[indices])


def margins(frequency, gain):
    """Return the DC gain in dB, the unity-gain frequency in Hz, the phase margin and the gain margin.

    Every crossing of 0 dB is judged and the one with the smallest phase margin
    is returned. The gain margin is the smallest over every crossing of -180
    degrees (modulo 360), or None when the phase never gets there. A sweep in
    which the phase moves more than PHASE_STEP_LIMIT between neighbours, while
    the gain is above FLOOR_DB, is refused.
    """
    check_frequency(frequency, "loop gain")
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape:
        raise bits.RecordError("loop gain and frequency have different lengths")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise bits.RecordError("loop gain holds a zero or a value that is not finite")

    # magnitude, and phase unwrapped from the lowest frequency
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)
    if abs(phase[0]) > DC_PHASE_LIMIT:
        raise bits.RecordError(f"phase at {frequency[0]:.4g} Hz is {phase[0]:.1f} degrees: the loop is not"
                               f" negative feedback there, or the sweep starts above its first pole")
    if magnitude_db[0] <= 0:
        raise bits.RecordError(f"loop gain is {magnitude_db[0]:.2f} dB at {frequency[0]:.4g} Hz, never above 0 dB")
    if magnitude_db[-1] >= 0:
        raise bits.RecordError(f"loop gain is still {magnitude_db[-1]:.2f} dB at {frequency[-1]:.4g} Hz")

    # refuse a sweep too coarse for the narrowest feature above the floor
    steps = np.abs(np.diff(phase))
    judged = (magnitude_db[:-1] > FLOOR_DB) | (magnitude_db[1:] > FLOOR_DB)
    if np.any(steps[judged] > PHASE_STEP_LIMIT):
        coarse = int(np.flatnonzero(judged & (steps > PHASE_STEP_LIMIT))[0])
        raise bits.RecordError(f"phase moves {steps[coarse]:.1f} degrees between {frequency[coarse]:.4g} and"
                               f" {frequency[coarse + 1]:.4g} Hz: the sweep is too coarse to judge")

    # phase margin at the worst crossing of 0 dB
    indices, fractions = crossings(magnitude_db, 0.0)
    phase_margins = 180 + at_fraction(phase, indices, fractions)
    worst = int(np.argmin(phase_margins))
    unity = 10 ** at_fraction(log_frequency, indices, fractions)[worst]

    # gain margin at the worst crossing of an odd multiple of 180 degrees
    turns = np.floor((phase + 180) / 360)
    steps = np.flatnonzero(turns[:-1] != turns[1:])
    gain_margin = None
    for index in steps:
        level = 360 * max(turns[index], turns[index + 1]) - 180
        fraction = (level - phase[index]) / (phase[index + 1] - phase[index])
        margin = -(magnitude_db[index] + fraction * (magnitude_db[index + 1] - magnitude_db[index]))
        gain_margin = margin if gain_margin is None else min(gain_margin, margin)

    return float(magnitude_db[0]), float(unity), float(phase_margins[worst]), gain_margin


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the self-bias loop's margins from the stability bench.")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def report(text):
        print(f"loop_gain: {text}", file=sys.stderr)

    try:
        folder = Path(args.folder) if args.folder else bits.run_folder("--folder")

        # read both injections
        report(f"reading {folder / VOLTAGE_RECORD} and {folder / CURRENT_RECORD}")
        frequency, voltages = read_complex(folder / VOLTAGE_RECORD, ("sb", "sbt"))
        current_frequency, currents = read_complex(folder / CURRENT_RECORD, ("probe",))
        if not np.array_equal(frequency, current_frequency):
            raise bits.RecordError("the two injections were swept over different frequencies")

        # combine and judge
        gain = loop_gain(voltages["sb"], voltages["sbt"], currents["probe"])
        dc_db, unity, phase_margin, gain_margin = margins(frequency, gain)
        report(f"{frequency.size} points from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    except Exception as error:
        report(f"error: {error}")
        return 1

    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"loop_ugf_mhz = {unity * 1e-6:.2f}")
    print(f"loop_gain_db = {dc_db:.2f}")
    if gain_margin is None:
        report("the phase never reaches -180 degrees, so no gain margin is printed")
    else:
        print(f"gain_margin_db = {gain_margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
