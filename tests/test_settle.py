# Wake and start-up settling measurements

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

import bits  # noqa: E402
import settle  # noqa: E402

VDD = 1.2
NS = 1e-9
TIME = np.linspace(0, 60 * NS, 6001)
EN = np.interp(TIME, [5 * NS, 5.1 * NS], [0, VDD])
EN_HALF = 5.05 * NS


def edge(at, rising=True, width=0.2 * NS):
    """Return a linear edge between the rails centred on at."""
    levels = [0, VDD] if rising else [VDD, 0]
    return np.interp(TIME, [at - width / 2, at + width / 2], levels)


def write(path, *traces):
    with open(path, "w") as handle:
        for row in range(TIME.size):
            handle.write("".join(f" {TIME[row]:.8e} {trace[row]:.8e}" for trace in traces) + " \n")
    return path


# Known answers

def test_clean_rise():
    # out reaches 90% at 7.0 + 0.4 * 0.2 ns = 7.08 ns, 2.03 ns after en
    valid = settle.wake_valid(TIME, edge(7 * NS), EN, VDD, high=True)
    assert valid == pytest.approx(7.08 * NS - EN_HALF, abs=1e-13)


def test_clean_fall():
    out = edge(9 * NS, rising=False)
    valid = settle.wake_valid(TIME, out, EN, VDD, high=False)
    assert valid == pytest.approx(9.08 * NS - EN_HALF, abs=1e-13)


def test_doubled_delay_doubles():
    first = settle.wake_valid(TIME, edge(7 * NS), EN, VDD, high=True)
    second = settle.wake_valid(TIME, edge(EN_HALF + 2 * (7 * NS - EN_HALF)), EN, VDD, high=True)
    # the 0.08 ns from the crossing to 90% is not doubled
    assert second == pytest.approx(2 * first - 0.08 * NS, abs=1e-13)


def test_glitch_after_settling():
    # a dip to half supply at 20 ns moves the answer past the glitch
    out = edge(7 * NS) - 0.5 * VDD * np.interp(TIME, [19.9 * NS, 20 * NS, 20.1 * NS], [0, 1, 0])
    valid = settle.wake_valid(TIME, out, EN, VDD, high=True)
    assert 20 * NS - EN_HALF < valid < 20.1 * NS - EN_HALF


def test_never_outside():
    # out held low from the start: valid from en on
    assert settle.wake_valid(TIME, np.zeros_like(TIME), EN, VDD, high=False) == 0


def test_wrong_level_fails():
    # a swapped expectation: out rises but must be low
    with pytest.raises(settle.WrongAtEnd):
        settle.wake_valid(TIME, edge(7 * NS), EN, VDD, high=False)
    with pytest.raises(settle.WrongAtEnd):
        settle.wake_valid(TIME, np.zeros_like(TIME), EN, VDD, high=True)


def test_late_settle_beyond_window():
    # out settles after the 50 ns window, so it is wrong at the window's end
    with pytest.raises(settle.WrongAtEnd):
        settle.wake_valid(TIME, edge(56 * NS), EN, VDD, high=True)


def test_last_enable_edge_is_taken():
    en = np.maximum(EN, VDD * np.interp(TIME, [1 * NS, 1.1 * NS, 2 * NS, 2.1 * NS], [0, 1, 1, 0]))
    first = settle.wake_valid(TIME, edge(7 * NS), EN, VDD, high=True)
    assert settle.wake_valid(TIME, edge(7 * NS), en, VDD, high=True) == pytest.approx(first)


def test_startup_from_either_side():
    # approach 0.6 V from below and from above, each within 10 mV at a known time
    final = 0.6
    below = np.where(TIME < EN_HALF, 0.0, final - 0.5 * np.exp(-(TIME - EN_HALF) / (2 * NS)))
    above = np.where(TIME < EN_HALF, VDD, final + 0.5 * np.exp(-(TIME - EN_HALF) / (1 * NS)))
    expected_below = 2 * NS * np.log(0.5 / 0.01)
    expected_above = 1 * NS * np.log(0.5 / 0.01)
    assert settle.startup_settle(TIME, below, EN, VDD) == pytest.approx(expected_below, rel=2e-3)
    assert settle.startup_settle(TIME, above, EN, VDD) == pytest.approx(expected_above, rel=2e-3)


def test_window_outside_record():
    with pytest.raises(bits.RecordError):
        settle.last_outside(TIME, EN, 0, 1, 50 * NS, 70 * NS)


def well(tau_ns, start=1.2, final=0.75):
    """Return a well that leaves start at en and settles on final with a time constant."""
    return np.where(TIME < EN_HALF, start, final + (start - final) * np.exp(-(TIME - EN_HALF) / (tau_ns * NS)))


def well_settle_ns(tau_ns, start=1.2, final=0.75):
    return tau_ns * np.log(abs(start - final) / 0.01)


def test_well_settles_from_vdd():
    # 0.45 V down with 2 ns: within 10 mV after 2 ns * ln(45)
    seconds = settle.startup_settle(TIME, well(2), EN, VDD)
    assert seconds == pytest.approx(well_settle_ns(2) * NS, rel=2e-3)


def test_well_overshoot_counts():
    # a dip 30 mV below the final value at 25 ns holds the answer past it
    dip = 0.03 * np.interp(TIME, [24.9 * NS, 25 * NS, 25.1 * NS], [0, 1, 0])
    seconds = settle.startup_settle(TIME, well(2) - dip, EN, VDD)
    assert 25 * NS - EN_HALF < seconds < 25.1 * NS - EN_HALF


# Post script

def run(folder, *args, vdd="1.2"):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPTS / "settle.py"), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_wake_post(tmp_path):
    write(tmp_path / "wake_high.dat", edge(7 * NS), EN, well(1))
    write(tmp_path / "wake_low.dat", np.zeros_like(TIME), EN, well(2))
    write(tmp_path / "wake_code15.dat", edge(6 * NS), EN, well(4))
    write(tmp_path / "wake_code_minus15.dat", edge(9 * NS), EN, well(3))
    result = run(tmp_path, "wake")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["valid_ns = 2.0300", "valid_ns = 0.0000"]
    assert lines[2] == "valid_ns = failed"
    assert lines[3] == "valid_ns = 4.0300"
    names = [line.split(" = ")[0] for line in lines[4:]]
    values = [float(line.split(" = ")[1]) for line in lines[4:]]
    assert names == ["nw_settle_ns"] * 4
    assert values == pytest.approx([well_settle_ns(tau) for tau in (1, 2, 4, 3)], abs=2e-3)


def test_startup_post(tmp_path):
    sb = np.where(TIME < EN_HALF, 0.0, 0.6 - 0.5 * np.exp(-(TIME - EN_HALF) / (2 * NS)))
    write(tmp_path / "startup_low.dat", sb, EN, well(1))
    write(tmp_path / "startup_high.dat", 1.2 - sb, EN, well(3))
    result = run(tmp_path, "startup")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    values = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
    assert names == ["settle_ns", "settle_ns", "nw_settle_ns", "nw_settle_ns"]
    assert values[:2] == pytest.approx([2 * np.log(50)] * 2, abs=2e-4)
    assert values[2:] == pytest.approx([well_settle_ns(1), well_settle_ns(3)], abs=2e-3)


def test_startup_post_keeps_case_order(tmp_path):
    # the slower well in the other case: each value stays with its own case
    sb = np.where(TIME < EN_HALF, 0.0, 0.6 - 0.5 * np.exp(-(TIME - EN_HALF) / (2 * NS)))
    write(tmp_path / "startup_low.dat", sb, EN, well(3))
    write(tmp_path / "startup_high.dat", 1.2 - sb, EN, well(1))
    result = run(tmp_path, "startup")
    assert result.returncode == 0, result.stderr
    values = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
    assert values[2:] == pytest.approx([well_settle_ns(3), well_settle_ns(1)], abs=2e-3)


def test_post_fails_on_bad_input(tmp_path):
    # no files, a garbled file, no supply
    assert run(tmp_path, "wake").returncode != 0
    write(tmp_path / "startup_low.dat", EN)
    (tmp_path / "startup_high.dat").write_text("0 1 2\n")
    result = run(tmp_path, "startup")
    assert result.returncode != 0 and result.stdout == ""
    assert run(tmp_path, "startup", vdd=None).returncode != 0

    # records without the well's column
    sb = np.where(TIME < EN_HALF, 0.0, 0.6 - 0.5 * np.exp(-(TIME - EN_HALF) / (2 * NS)))
    write(tmp_path / "startup_low.dat", sb, EN)
    write(tmp_path / "startup_high.dat", 1.2 - sb, EN)
    result = run(tmp_path, "startup")
    assert result.returncode != 0 and result.stdout == ""
    for name in ("wake_high.dat", "wake_low.dat", "wake_code15.dat", "wake_code_minus15.dat"):
        write(tmp_path / name, edge(7 * NS), EN)
    result = run(tmp_path, "wake")
    assert result.returncode != 0 and result.stdout == ""
    assert run(None, "startup").returncode != 0
