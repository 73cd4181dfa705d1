# Flow figures

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

ROUTE_LOG = CASES / "flow_detail_route.log"
SLOW_LOG = CASES / "flow_sta_slow.log"
SCRIPT = [sys.executable, str(ROOT / "scripts" / "flow_figures.py")]


def timing_text(corner, setup, hold):
    return f"corner {corner}\nsetup_slack {setup}\nhold_slack {hold}\n"


def test_last_iteration_counts():
    # 48, 11 and 9 come before the last iteration's 3
    print("parsing", ROUTE_LOG.name)
    assert flow_figures.route_violations(ROUTE_LOG.read_text()) == 3


def test_clean_route_is_zero():
    text = ROUTE_LOG.read_text().replace("violations = 3.", "violations = 0.")
    assert flow_figures.route_violations(text) == 0


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0198] Complete detail routing.\n[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0199]   Number of violations = many.\n[INFO DRT-0198] Complete detail routing.\n",
])
def test_unfinished_or_garbled_route_fails(text):
    with pytest.raises(ValueError):
        flow_figures.route_violations(text)


def test_known_timing_log():
    # setup and hold stay in their places
    setup, hold = flow_figures.corner_slacks(SLOW_LOG.read_text(), "slow")
    assert setup == pytest.approx(18.1835, abs=1e-4)
    assert hold == pytest.approx(0.4807, abs=1e-4)


@pytest.mark.parametrize("setup, hold, expected", [(18.18, 0.48, 0.48), (-0.3, 2.5, -0.3)])
def test_worst_picks_smaller(setup, hold, expected):
    assert flow_figures.worst(setup, hold) == expected
    assert flow_figures.worst(hold, setup) == expected
    parsed = flow_figures.corner_slacks(timing_text("fast", setup, hold), "fast")
    assert parsed == (setup, hold)


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nsetup_slack 1.0\n",
    "corner slow\nsetup_slack 1.0\nhold_slack abc\n",
    "corner slow\nsetup_slack 1e+30\nhold_slack 0.5\n",
    "corner slow\nsetup_slack 1.0\nhold_slack 0.5\nhold_slack 0.4\n",
    "corner fast\nsetup_slack 1.0\nhold_slack 0.5\n",
    "Error: cannot read file x.spef.\ncorner slow\nsetup_slack 1.0\nhold_slack 0.5\n",
])
def test_garbled_timing_fails(text):
    with pytest.raises(ValueError):
        flow_figures.corner_slacks(text, "slow")


def test_command_line(tmp_path):
    fast_log = tmp_path / "fast.log"
    fast_log.write_text(timing_text("fast", 19.25, 0.1999))
    print("running flow_figures.py on the cases")
    result = subprocess.run([*SCRIPT, "--route-log", str(ROUTE_LOG), "--timing", f"slow={SLOW_LOG}",
                             "--timing", f"fast={fast_log}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 3", "slack_slow_ns = 0.4807",
                                          "slack_fast_ns = 0.1999"]


def test_missing_report_fails(tmp_path):
    # nothing is printed for a missing log, never a zero
    result = subprocess.run([*SCRIPT, "--route-log", str(tmp_path / "none.log"), "--timing",
                             f"slow={SLOW_LOG}"], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    result = subprocess.run([*SCRIPT, "--route-log", str(ROUTE_LOG), "--timing",
                             f"slow={tmp_path / 'none.log'}"], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
