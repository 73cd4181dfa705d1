"""Calibration logic tests"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGN_FAULT = ROOT / "tests" / "faults" / "logic_sign_inverted.patch"


def run(command, cwd):
    print(f"running {' '.join(command)} in {cwd}", flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=900)
    print(result.stdout)
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def bench_counts(text):
    lines = text.strip().splitlines()
    assert len(lines) >= 2, "logic bench printed nothing"
    failures = re.fullmatch(r"failures = (\d+)", lines[-2])
    unknowns = re.fullmatch(r"reset_unknowns = (\d+)", lines[-1])
    assert failures and unknowns, f"logic bench did not end with its two counts:\n{text}"
    return int(failures.group(1)), int(unknowns.group(1))


def test_logic_bench_passes():
    failures, unknowns = bench_counts(run(["make", "-s", "logic-bench"], ROOT))
    assert failures == 0
    assert unknowns == 0


def test_bench_catches_inverted_sign(tmp_path):
    # Copy the logic, its bench and the trim sign run, then plant the fault
    for folder in ("rtl", "tests/logic", "tests/cases", "circuits"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    with open(SIGN_FAULT) as patch_file:
        result = subprocess.run(["patch", "-p1"], cwd=tmp_path, stdin=patch_file,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "~above" in (tmp_path / "rtl" / "umbraslicer_cal.sv").read_text()
    assert "~above" not in (ROOT / "rtl" / "umbraslicer_cal.sv").read_text()

    failures, unknowns = bench_counts(run(["make", "-s", "logic-bench"], tmp_path))
    assert failures > 0
    assert unknowns == 0


def test_cosim_smoke():
    # Offset +3.3 steps must store code -3, in about 22 cycles of 50 ns
    values = figures(run(["make", "-s", "cosim-smoke"], ROOT))
    for name in ("smoke_code", "smoke_cal_delay_ns", "smoke_ready_cycles", "smoke_ready_lag_ns",
                 "smoke_wake_code", "smoke_wake_cal_max_v", "smoke_wake_ready_v"):
        assert name in values, f"{name} missing"
    assert values["smoke_code"] == -3
    assert values["smoke_wake_code"] == -3
    assert 0 < values["smoke_cal_delay_ns"] < 2
    assert 20 < values["smoke_ready_cycles"] <= 26
    assert abs(values["smoke_ready_lag_ns"]) < 0.1
    assert values["smoke_wake_cal_max_v"] < 0.1
    assert values["smoke_wake_ready_v"] > 1.1


def run_bench(sign_file):
    run(["make", "-s", "logic-build"], ROOT)
    command = [str(ROOT / "build" / "logic" / "bench" / "Vumbraslicer_cal"), str(sign_file)]
    print(f"running {' '.join(command)}", flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)


def test_bench_takes_sign_from_file(tmp_path):
    # Swapped trip points claim that sign = 1 lowers the trip point, which the logic does not expect
    sign_file = tmp_path / "trim_sign.txt"
    sign_file.write_text("trip_plus1_mv = 1.2\ntrip_minus0_mv = 4.2\n")
    result = run_bench(sign_file)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sign = 1 lowers the trip point" in result.stdout
    assert int(re.search(r"^failures = (\d+)$", result.stdout, re.M).group(1)) > 0

    sign_file.write_text("trip_plus1_mv = 4.2\ntrip_minus0_mv = 1.2\n")
    result = run_bench(sign_file)
    assert "sign = 1 raises the trip point" in result.stdout
    assert re.search(r"^failures = 0$", result.stdout, re.M)


def test_bench_fails_without_sign(tmp_path):
    # A missing file, a garbled number, a missing figure and trip points too close to tell
    cases = {"missing.txt": None,
             "garbled.txt": "trip_plus1_mv = 4.2x\ntrip_minus0_mv = 1.2\n",
             "half.txt": "trip_plus1_mv = 4.2\n",
             "close.txt": "trip_plus1_mv = 1.3\ntrip_minus0_mv = 1.2\n"}
    for name, text in cases.items():
        if text is not None:
            (tmp_path / name).write_text(text)
        result = run_bench(tmp_path / name)
        assert result.returncode != 0, f"{name}: {result.stdout}"
        assert "failures = " not in result.stdout
