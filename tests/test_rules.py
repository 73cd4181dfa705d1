# Latch-up and wide-metal spacing measurements

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# GDS numbers of the kit's layers, from its layer table
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, boxes):
    """Write one cell TOP with boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for (layer, datatype), *corners in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def run(path, *extra):
    print(f"rules.py on {Path(path).name}")
    result = subprocess.run([PYTHON, str(RULES), str(path), *extra], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figure(output, rule, layer=""):
    """Return the distance printed on the line of rule (and layer)."""
    for line in output.splitlines():
        if line.startswith(f"{rule} {layer}".strip() + " ") or line.startswith(f"{rule}:"):
            found = re.search(r"(farthest N\+ active|nearest) ([0-9.]+) um", line)
            if found:
                return float(found.group(2))
    raise AssertionError(f"no figure for {rule} {layer} in:\n{output}")


def substrate_tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2),
            (CONT, x1 + 0.07, y1 + 0.07, x1 + 0.23, y1 + 0.23)]


def n_active(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# LU.b

def test_latchup_within_range(tmp_path):
    # far edge of the N+ area 10 um from the tie's edge
    result = run(write_gds(tmp_path / "near.gds", substrate_tie(0, 0, 1, 1) + n_active(9, 0, 11, 1)))
    assert result.returncode == 0
    assert figure(result.stdout, "LU.b") == pytest.approx(10.0, abs=0.02)


def test_latchup_out_of_range(tmp_path):
    result = run(write_gds(tmp_path / "far.gds", substrate_tie(0, 0, 1, 1) + n_active(24, 0, 26, 1)))
    assert result.returncode == 1
    assert figure(result.stdout, "LU.b") == pytest.approx(25.0, abs=0.02)
    assert "FAIL" in result.stdout


def test_latchup_is_euclidean(tmp_path):
    # corner (5, 6) against the tie's corner (1, 1): 6.403 um, where the sum of the offsets gives 9
    result = run(write_gds(tmp_path / "diagonal.gds", substrate_tie(0, 0, 1, 1) + n_active(4, 5, 5, 6)))
    assert result.returncode == 0
    assert figure(result.stdout, "LU.b") == pytest.approx(6.403, abs=0.02)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_latchup_takes_the_farthest(tmp_path, order):
    areas = [n_active(4, 0, 6, 1), n_active(-23, 0, -21, 1)]
    if order == "far first":
        areas.reverse()
    result = run(write_gds(tmp_path / "two.gds", substrate_tie(0, 0, 1, 1) + areas[0] + areas[1]))
    assert result.returncode == 1
    assert figure(result.stdout, "LU.b") == pytest.approx(23.0, abs=0.02)


def test_latchup_ignores_n_active_in_a_well(tmp_path):
    # an n-well tie 40 um away needs no substrate tie
    boxes = substrate_tie(0, 0, 1, 1) + n_active(3, 0, 4, 1) + n_active(40, 0, 41, 1) + [(NWELL, 39, -1, 42, 2)]
    result = run(write_gds(tmp_path / "well.gds", boxes))
    assert result.returncode == 0
    assert figure(result.stdout, "LU.b") == pytest.approx(3.0, abs=0.02)


def test_latchup_tie_needs_a_contact(tmp_path):
    boxes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2)] + n_active(3, 0, 4, 1)
    result = run(write_gds(tmp_path / "uncontacted.gds", boxes))
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


# wide-metal spacing

def test_metal1_wide_too_close(tmp_path):
    boxes = [(METAL1, 0, 0, 0.5, 3), (METAL1, 0.7, 0, 0.9, 3)]
    result = run(write_gds(tmp_path / "m1_close.gds", boxes))
    assert result.returncode == 1
    assert figure(result.stdout, "M1.e", "Metal1") == pytest.approx(0.2, abs=1e-3)


def test_metal1_wide_spaced(tmp_path):
    boxes = [(METAL1, 0, 0, 0.5, 3), (METAL1, 0.75, 0, 0.95, 3)]
    result = run(write_gds(tmp_path / "m1_spaced.gds", boxes))
    assert result.returncode == 0
    assert figure(result.stdout, "M1.e", "Metal1") == pytest.approx(0.25, abs=1e-3)


def test_metal1_short_run_is_free(tmp_path):
    # 0.2 um of space over a run of 0.8 um only
    boxes = [(METAL1, 0, 0, 0.5, 3), (METAL1, 0.7, 1, 0.9, 1.8)]
    result = run(write_gds(tmp_path / "m1_short.gds", boxes))
    assert result.returncode == 0


def test_metal1_at_width_is_narrow(tmp_path):
    boxes = [(METAL1, 0, 0, 0.3, 3), (METAL1, 0.5, 0, 0.7, 3)]
    result = run(write_gds(tmp_path / "m1_narrow.gds", boxes))
    assert result.returncode == 0
    assert "M1.e Metal1 wider than 0.3 um, run above 1 um: none" in result.stdout


@pytest.mark.parametrize("order", ["close left", "close right"])
def test_metal1_takes_the_nearest(tmp_path, order):
    left, right = (0.23, 0.3) if order == "close left" else (0.3, 0.23)
    boxes = [(METAL1, 0, 0, 0.5, 3), (METAL1, -left - 0.2, 0, -left, 3), (METAL1, 0.5 + right, 0, 0.7 + right, 3)]
    result = run(write_gds(tmp_path / "m1_two.gds", boxes))
    assert result.returncode == 0
    assert figure(result.stdout, "M1.e", "Metal1") == pytest.approx(0.23, abs=1e-3)


def test_metal3_wide_too_close(tmp_path):
    boxes = [(METAL3, 0, 0, 0.5, 3), (METAL3, 0.72, 0, 0.92, 3)]
    result = run(write_gds(tmp_path / "m3_close.gds", boxes))
    assert result.returncode == 1
    assert figure(result.stdout, "Mn.e", "Metal3") == pytest.approx(0.22, abs=1e-3)


def test_metal3_wide_spaced(tmp_path):
    boxes = [(METAL3, 0, 0, 0.5, 3), (METAL3, 0.8, 0, 1.0, 3)]
    result = run(write_gds(tmp_path / "m3_spaced.gds", boxes))
    assert result.returncode == 0


def test_metal2_very_wide_too_close(tmp_path):
    # 0.5 um meets Mn.e and misses Mn.f, which needs 0.6 um next to 12 um over 12 um
    boxes = [(METAL2, 0, 0, 12, 12), (METAL2, 12.5, 0, 12.8, 12)]
    result = run(write_gds(tmp_path / "m2_close.gds", boxes))
    assert result.returncode == 1
    assert figure(result.stdout, "Mn.f", "Metal2") == pytest.approx(0.5, abs=1e-3)
    assert "Mn.e Metal2 wider than 0.39 um, run above 1 um: 1 parts, no neighbour within 0.48 um, least 0.24 um: ok" in result.stdout


def test_metal2_very_wide_spaced(tmp_path):
    boxes = [(METAL2, 0, 0, 12, 12), (METAL2, 12.7, 0, 13.0, 12)]
    result = run(write_gds(tmp_path / "m2_spaced.gds", boxes))
    assert result.returncode == 0


def test_topmetal2_wide_too_close(tmp_path):
    boxes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 0, 12, 60)]
    result = run(write_gds(tmp_path / "tm2_close.gds", boxes))
    assert result.returncode == 1
    assert figure(result.stdout, "TM2.bR", "TopMetal2") == pytest.approx(4.0, abs=1e-3)


def test_topmetal2_wide_spaced(tmp_path):
    boxes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 11.5, 0, 13.5, 60)]
    result = run(write_gds(tmp_path / "tm2_spaced.gds", boxes))
    assert result.returncode == 0


# inputs

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "not found" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = run(path)
    assert result.returncode == 2
    assert "cannot be read" in result.stderr


def test_empty_cell_fails(tmp_path):
    result = run(write_gds(tmp_path / "empty.gds", []))
    assert result.returncode == 2
    assert "no shapes" in result.stderr


def test_missing_layer_properties_fail(tmp_path):
    path = write_gds(tmp_path / "near.gds", substrate_tie(0, 0, 1, 1) + n_active(9, 0, 11, 1))
    result = run(path, "--layers", str(tmp_path / "absent.lyp"))
    assert result.returncode == 2
    assert "not found" in result.stderr
