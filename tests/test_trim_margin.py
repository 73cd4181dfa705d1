# Trim range margin

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "trim_margin.py"
sys.path.insert(0, str(ROOT / "scripts"))

import trim_margin  # noqa: E402

RECORD = """Mismatch record
===============

+--------+---------+-----------+------------+
| Corner | Samples | Mean (mV) | Sigma (mV) |
+========+=========+===========+============+
| tt     | 300     | +5.00     | 2.00       |
+--------+---------+-----------+------------+
| fast   | 300     | +15.00    | 3.00       |
+--------+---------+-----------+------------+
"""


def log(minus15, plus15):
    return f"lsb_mv = 3.1\ntrip_minus15_mv = {minus15}\ntrip_plus0_mv = 6.7\ntrip_plus15_mv = {plus15}\n"


def run(tmp_path, text, corner="tt", record=RECORD, env_dir=True):
    (tmp_path / "run.log").write_text(text)
    (tmp_path / "mismatch.rst").write_text(record)
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_CORNER": corner}
    if env_dir:
        env["SIGNOFF_DIR"] = str(tmp_path)
    print(f"running trim_margin.py at {corner}")
    return subprocess.run([sys.executable, str(SCRIPT), "--record", str(tmp_path / "mismatch.rst")],
                          capture_output=True, text=True, env=env)


# Known answers

def test_down_side_binds(tmp_path):
    # 4.5 sigma is 9 mV at tt: -15 lies 3 mV beyond it, +15 lies 21 mV beyond it
    result = run(tmp_path, log(-12.0, 30.0))
    print(result.stderr)
    assert result.returncode == 0
    assert result.stdout == "trim_margin_down_mv = 3.000\ntrim_margin_up_mv = 21.000\ntrim_margin_mv = 3.000\n"


def test_up_side_binds(tmp_path):
    # the same ends the other way round, at fast, where 4.5 sigma is 13.5 mV
    result = run(tmp_path, log(-30.0, 12.0), corner="fast")
    print(result.stderr)
    assert result.returncode == 0
    assert result.stdout == "trim_margin_down_mv = 16.500\ntrim_margin_up_mv = -1.500\ntrim_margin_mv = -1.500\n"


def test_end_short_of_vref(tmp_path):
    # code -15 still trips above vref, as a large positive systematic offset leaves it
    result = run(tmp_path, log(2.0, 60.0))
    assert result.returncode == 0
    assert "trim_margin_mv = -11.000\n" in result.stdout


def test_margins_function():
    assert trim_margin.margins(-12.0, 30.0, 2.0) == pytest.approx((3.0, 21.0))
    # a trim that runs the wrong way leaves both ends short
    assert trim_margin.margins(30.0, -12.0, 2.0) == pytest.approx((-39.0, -21.0))
    with pytest.raises(trim_margin.MarginError):
        trim_margin.margins(-12.0, 30.0, 0.0)


# Bad inputs

@pytest.mark.parametrize("text", [
    "",
    "trip_minus15_mv = -12.0\n",
    "trip_plus15_mv = 30.0\n",
    log("-12.0x", 30.0),
    log("nan", 30.0),
    log(-12.0, 30.0) + "trip_plus15_mv = 31.0\n",
])
def test_bad_log_fails(tmp_path, text):
    result = run(tmp_path, text)
    print(result.stderr)
    assert result.returncode != 0 and result.stdout == ""


def test_unknown_corner_fails(tmp_path):
    result = run(tmp_path, log(-12.0, 30.0), corner="slow")
    assert result.returncode != 0 and result.stdout == ""
    assert "no corner slow" in result.stderr


def test_bad_record_fails(tmp_path):
    for record in ("", RECORD.replace("2.00", "two"), RECORD.replace("2.00", "0.00")):
        result = run(tmp_path, log(-12.0, 30.0), record=record)
        print(result.stderr)
        assert result.returncode != 0 and result.stdout == ""


def test_missing_log_fails(tmp_path):
    (tmp_path / "mismatch.rst").write_text(RECORD)
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT), "--record", str(tmp_path / "mismatch.rst")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0 and result.stdout == ""
    assert "cannot read" in result.stderr
    result = run(tmp_path, log(-12.0, 30.0), env_dir=False)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
