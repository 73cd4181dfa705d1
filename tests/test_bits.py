# Bit checks and PRBS7 source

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
import prbs  # noqa: E402

VDD = 1.2
NS = 1e-9
EN_RISE = 20 * NS
READY_RISE = 1100 * NS
STOP = 2200 * NS

# ready at 1100 ns puts the first bit at 436 (pad crossing 1100.25 ns, sampled 1101.5 ns)
FIRST = 436
FIRST_BIT = (10 + 2.5 * FIRST + 0.25 + 1.25) * NS - EN_RISE


def step(time, at, high_before=False):
    """Return a 0.2 ns ramp through vdd/2 at the given instant."""
    low, high = (VDD, 0.0) if high_before else (0.0, VDD)
    return np.interp(time, [at - 0.1 * NS, at + 0.1 * NS], [low, high])


def record(ui=2.5 * NS, delay=0.6 * NS, invert=False, flips=(), en=None, ready=None):
    """Return an ideal slicer record on a 100 ps grid.

    out follows the pad crossing of each bit after the delay. flips lists bit
    indices sliced wrong.
    """
    time = np.linspace(0, STOP, 22001)
    pattern = np.array(prbs.prbs7(prbs.PERIOD))

    # slice the pad with a delay
    index = np.floor((time - delay - 10 * NS - 0.25 * NS) / ui).astype(int)
    level = pattern[index % prbs.PERIOD].astype(float)
    for flip in flips:
        level[index == flip] = 1 - level[index == flip]
    if invert:
        level = 1 - level
    out = VDD * level

    # wake with en, then ready
    en = step(time, EN_RISE) if en is None else en(time)
    ready = step(time, READY_RISE) if ready is None else ready(time)
    return time, out, ready, en


def write(path, time, *traces):
    with open(path, "w") as handle:
        for row in range(time.size):
            handle.write("".join(f" {time[row]:.8e} {trace[row]:.8e}" for trace in traces) + " \n")
    return path


def run(script, env_dir, vdd="1.2", *args):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_VDD", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPTS / script), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


# PRBS7

def test_prbs7_period_and_balance():
    sequence = prbs.prbs7(3 * prbs.PERIOD)
    print("first bits", "".join(map(str, sequence[:16])))
    assert sequence[:127] == sequence[127:254] == sequence[254:]
    assert sum(sequence[:127]) == 64
    for period in range(1, 127):
        assert sequence[:127] != sequence[period:period + 127]


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


@pytest.mark.parametrize("name", ["prbs7_data.inc", "prbs7_calib.inc"])
def test_include_is_current(tmp_path, name):
    # rerun the command that the include names
    committed = (ROOT / "benches" / name).read_text()
    assert committed.startswith("* ")
    command = committed.splitlines()[1].split("`")[1].split()
    assert command[:2] == ["python3", "scripts/prbs.py"]
    output = tmp_path / name
    result = subprocess.run([sys.executable, *command[1:], "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == committed


def test_include_matches_expected_bits():
    # evaluate the PWL at vref 0.6 V
    text = (ROOT / "benches" / "prbs7_data.inc").read_text()
    body = " ".join(line[1:] for line in text.splitlines() if line.startswith("+"))
    fields = body.replace(")", " ").split()
    times = [float(field.rstrip("n")) * (NS if field.endswith("n") else 1) for field in fields[0::2]]
    levels = [{"{vref-0.15}": 0.45, "{vref+0.15}": 0.75}[field] for field in fields[1::2]]
    assert np.all(np.diff(times) > 0)

    # every edge crosses vref at t_start + k * UI + 0.25 ns
    indices = np.arange(860)
    crossings = (10 + 2.5 * indices + 0.25) * NS
    before = np.interp(crossings - 0.2 * NS, times, levels)
    after = np.interp(crossings + 0.2 * NS, times, levels)
    edges = before != after
    assert np.all(np.interp(crossings[edges], times, levels) == pytest.approx(0.6))
    assert np.array_equal(after > 0.6, bits.expected_bits(indices) == 1)
    assert times[-1] >= 2190 * NS


# Samples and crossings

def test_sample_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 3.0])
    assert bits.sample(time, values, [0.5, 1.5]) == pytest.approx([0.5, 2.0])
    with pytest.raises(bits.RecordError):
        bits.sample(time, values, [2.5])


def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.0, 0.0, 0.0, 1.0, 0.0])
    assert bits.crossing(time, values, 0.5, rising=True) == pytest.approx(2.5)
    assert bits.crossing(time, values, 0.5, rising=False) == pytest.approx(0.5)
    assert bits.crossing(time, values, 0.5, rising=False, after=1.0) == pytest.approx(3.5)
    assert bits.crossing(time, values, 2.0, rising=True) is None


def test_trace_must_increase():
    with pytest.raises(bits.RecordError):
        bits.crossing([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5, rising=True)


# Figures on ideal records

def test_ideal_record():
    time, out, ready, en = record()
    assert bits.bits_ok(time, out, ready, en, VDD, report=print) == 127
    assert bits.first_bit(time, out, ready, en, VDD, report=print) == pytest.approx(FIRST_BIT, abs=1e-12)


def test_doubled_ui():
    time, out, ready, en = record(ui=5 * NS)
    assert bits.bits_ok(time, out, ready, en, VDD) < 100
    first = 218
    expected = (10 + 5 * first + 0.25 + 2.5) * NS - EN_RISE
    assert bits.bits_ok(time, out, ready, en, VDD, ui=5 * NS) == 127
    assert bits.first_bit(time, out, ready, en, VDD, ui=5 * NS) == pytest.approx(expected, abs=1e-12)


def test_ready_edge():
    # ready is high from an earlier calibration and falls after en
    def ready(time):
        return step(time, EN_RISE + NS, high_before=True) + step(time, READY_RISE)

    time, out, ready_trace, en = record(ready=ready, flips=(50,))
    assert bits.crossing(time, ready_trace, VDD / 2, rising=False) == pytest.approx(EN_RISE + NS)
    assert bits.first_bit(time, out, ready_trace, en, VDD) == pytest.approx(FIRST_BIT, abs=1e-12)
    assert bits.bits_ok(time, out, ready_trace, en, VDD) == 127


def test_en_edge():
    # an earlier wake rises at 2 ns and falls at 5 ns
    def en(time):
        return step(time, 2 * NS) + step(time, 5 * NS, high_before=True) - VDD + step(time, EN_RISE)

    time, out, ready, en_trace = record(en=en)
    assert bits.crossing(time, en_trace, VDD / 2, rising=True) == pytest.approx(2 * NS)
    assert bits.crossing(time, en_trace, VDD / 2, rising=False) == pytest.approx(5 * NS)
    assert bits.first_bit(time, out, ready, en_trace, VDD) == pytest.approx(FIRST_BIT, abs=1e-12)


def test_inverted_out():
    time, out, ready, en = record(invert=True)
    assert bits.bits_ok(time, out, ready, en, VDD) == 0
    with pytest.raises(bits.RecordError):
        bits.first_bit(time, out, ready, en, VDD)


def test_late_error():
    # an error in the window costs exactly one bit
    time, out, ready, en = record(flips=(FIRST + 100,))
    assert bits.bits_ok(time, out, ready, en, VDD) == 126
    expected = FIRST_BIT + 101 * 2.5 * NS
    assert bits.first_bit(time, out, ready, en, VDD) == pytest.approx(expected, abs=1e-12)

    # an error past the window moves only first_bit
    time, out, ready, en = record(flips=(FIRST + 200,))
    assert bits.bits_ok(time, out, ready, en, VDD) == 127
    expected = FIRST_BIT + 201 * 2.5 * NS
    assert bits.first_bit(time, out, ready, en, VDD) == pytest.approx(expected, abs=1e-12)


def test_error_before_ready_is_ignored():
    time, out, ready, en = record(flips=(FIRST - 1, 100))
    assert bits.bits_ok(time, out, ready, en, VDD) == 127
    assert bits.first_bit(time, out, ready, en, VDD) == pytest.approx(FIRST_BIT, abs=1e-12)


def test_late_out():
    # out 1.5 ns after the pad crossing reads the previous bit
    time, out, ready, en = record(delay=1.5 * NS)
    window = bits.expected_bits(np.arange(FIRST - 1, FIRST + 127))
    repeats = int(np.count_nonzero(window[1:] == window[:-1]))
    assert bits.bits_ok(time, out, ready, en, VDD) == repeats < 127
    with pytest.raises(bits.RecordError):
        bits.first_bit(time, out, ready, en, VDD)

    time, out, ready, en = record(delay=1.0 * NS)
    assert bits.bits_ok(time, out, ready, en, VDD) == 127


def test_error_near_end_fails_first_bit():
    last = int((STOP - 11.5 * NS) / (2.5 * NS))
    time, out, ready, en = record(flips=(last - 10,))
    with pytest.raises(bits.RecordError):
        bits.first_bit(time, out, ready, en, VDD)


def test_data_stop():
    # out is wrong for the last 40 bits, as if the data had ended there
    last = int((STOP - 11.5 * NS) / (2.5 * NS))
    time, out, ready, en = record(flips=range(last - 40, last + 1))
    with pytest.raises(bits.RecordError):
        bits.first_bit(time, out, ready, en, VDD)
    stop = (10 + 2.5 * (last - 40)) * NS
    assert bits.first_bit(time, out, ready, en, VDD, stop=stop) == pytest.approx(FIRST_BIT, abs=1e-12)
    with pytest.raises(bits.RecordError):
        bits.first_bit(time, out, ready, en, VDD, stop=stop + 2.5 * NS)
    with pytest.raises(bits.RecordError):
        bits.first_bit(time, out, ready, en, VDD, stop=5 * NS)


def test_no_wake():
    time, out, ready, en = record(en=lambda time: np.zeros_like(time))
    with pytest.raises(bits.RecordError):
        bits.bits_ok(time, out, ready, en, VDD)
    time, out, ready, en = record(ready=lambda time: np.zeros_like(time))
    with pytest.raises(bits.RecordError):
        bits.first_bit(time, out, ready, en, VDD)


def test_short_record():
    time, out, ready, en = record()
    keep = time < (READY_RISE + 100 * 2.5 * NS)
    with pytest.raises(bits.RecordError):
        bits.bits_ok(time[keep], out[keep], ready[keep], en[keep], VDD)


# Files and post scripts

def test_read_wrdata(tmp_path):
    time, out, ready, en = record()
    path = write(tmp_path / "function.dat", time, out, ready, en)
    read_time, traces = bits.read_wrdata(path)
    assert np.allclose(read_time, time, rtol=1e-7, atol=0)
    assert np.allclose(traces["ready"], ready, atol=1e-7)
    assert bits.bits_ok(read_time, traces["out"], traces["ready"], traces["en"], VDD) == 127


BAD_RECORDS = {
    "empty": "",
    "garbled": " 0.0 0.0 0.0 1.2 0.0 0.0\n 1e-9 0.0 1e-9 1.2 1e-9 x0.1\n",
    "odd columns": " 0.0 0.0 0.0 1.2 0.0\n 1e-9 0.0 1e-9 1.2 1e-9\n",
    "single scale": " 0.0 0.0 1.2 0.0\n 1e-9 0.0 1.2 0.0\n",
    "truncated": " 0.0 0.0 0.0 1.2 0.0 0.0\n 1e-9 0.0 1e-9\n",
    "backwards": " 1e-9 0.0 1e-9 1.2 1e-9 0.0\n 0.0 0.0 0.0 1.2 0.0 0.0\n",
    "split time": " 0.0 0.0 0.0 1.2 0.0 0.0\n 1e-9 0.0 2e-9 1.2 1e-9 0.0\n",
    "nan": " 0.0 0.0 0.0 1.2 0.0 0.0\n 1e-9 nan 1e-9 1.2 1e-9 0.0\n",
}


@pytest.mark.parametrize("case", BAD_RECORDS)
def test_bad_record(tmp_path, case):
    path = tmp_path / "bad.dat"
    path.write_text(BAD_RECORDS[case])
    with pytest.raises(bits.RecordError):
        bits.read_wrdata(path)


def test_missing_record(tmp_path):
    with pytest.raises(bits.RecordError):
        bits.read_wrdata(tmp_path / "function.dat")


def earlier_wake(time):
    """en of a stored-code wake from 2 ns to 5 ns, then the calibrating wake."""
    return step(time, 2 * NS) + step(time, 5 * NS, high_before=True) - VDD + step(time, EN_RISE)


def printed(stdout):
    """Return the figures of a post script's output, in order, as name and text."""
    lines = stdout.splitlines()
    assert stdout.endswith("\n") and all(line.count(" = ") == 1 for line in lines), stdout
    return [tuple(line.split(" = ")) for line in lines]


def test_post_script(tmp_path):
    # one wrong bit in the window, after an earlier wake
    time, out, ready, en = record(flips=(FIRST + 100,), en=earlier_wake)
    write(tmp_path / "function.dat", time, out, ready, en)
    result = run("bits_ok.py", tmp_path)
    print(result.stderr)
    assert result.returncode == 0
    expected = FIRST_BIT + 101 * 2.5 * NS
    (count_name, count), (first_name, first) = printed(result.stdout)
    assert (count_name, count, first_name) == ("bits_ok", "126", "first_bit_us")
    assert float(first) == pytest.approx(expected * 1e6, abs=1e-4)


def test_post_script_options(tmp_path):
    # a 5 ns UI from 30 ns, read from a named record at a named supply
    shift = 20 * NS
    time, out, ready, en = record(ui=5 * NS)
    path = write(tmp_path / "slow.dat", time + shift, out, ready, en)
    result = run("bits_ok.py", None, None, "--record", str(path), "--vdd", "1.2",
                 "--t-start-ns", "30", "--ui-ns", "5")
    print(result.stderr)
    assert result.returncode == 0
    expected = (10 + 5 * 218 + 0.25 + 2.5) * NS - EN_RISE
    (count_name, count), (first_name, first) = printed(result.stdout)
    assert (count_name, count, first_name) == ("bits_ok", "127", "first_bit_us")
    assert float(first) == pytest.approx(expected * 1e6, abs=1e-4)


def test_post_script_no_correct_run(tmp_path):
    # an inverted out reads well and is never right
    time, out, ready, en = record(invert=True)
    write(tmp_path / "function.dat", time, out, ready, en)
    result = run("bits_ok.py", tmp_path)
    print(result.stderr)
    assert result.returncode == 0
    assert result.stdout == "bits_ok = 0\nfirst_bit_us = failed\n"

    # an error near the end spares the window and fails only the first bit
    last = int((STOP - 11.5 * NS) / (2.5 * NS))
    time, out, ready, en = record(flips=(last - 10,))
    write(tmp_path / "function.dat", time, out, ready, en)
    result = run("bits_ok.py", tmp_path)
    print(result.stderr)
    assert result.returncode == 0
    assert result.stdout == "bits_ok = 127\nfirst_bit_us = failed\n"


def test_post_script_fails(tmp_path):
    # no record
    result = run("bits_ok.py", tmp_path)
    print(result.stderr)
    assert result.returncode != 0 and result.stdout == ""
    assert "cannot read" in result.stderr

    # garbled or cut records
    time, out, ready, en = record()
    keep = time < (READY_RISE + 100 * 2.5 * NS)
    short = tmp_path / "short"
    short.mkdir()
    write(short / "function.dat", time[keep], out[keep], ready[keep], en[keep])
    for case in ("garbled", "truncated", "empty"):
        folder = tmp_path / case
        folder.mkdir()
        (folder / "function.dat").write_text(BAD_RECORDS[case])
    for folder in ("short", "garbled", "truncated", "empty"):
        result = run("bits_ok.py", tmp_path / folder)
        print(result.stderr)
        assert result.returncode != 0 and result.stdout == ""

    # no supply or folder
    write(tmp_path / "function.dat", time, out, ready, en)
    for env_dir, vdd in ((tmp_path, None), (None, "1.2"), (tmp_path, "high")):
        result = run("bits_ok.py", env_dir, vdd)
        assert result.returncode != 0 and result.stdout == ""
        assert "SIGNOFF_" in result.stderr
