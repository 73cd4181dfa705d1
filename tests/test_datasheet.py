# Datasheet table

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = {"tt", "slow"}


def case_lines(root=CASE):
    config = datasheet.load_config(root / "signoff" / "case.toml", root)
    values = datasheet.read_values(root / "run" / "spec" / "values.csv", CORNERS)
    return datasheet.table_lines(config, values, "case run", root)


def by_row(lines):
    return {(line[0], line[2]): line for line in lines}


def test_include_comes_first():
    config = datasheet.load_config(CASE / "signoff" / "case.toml", CASE)
    names = [spec["name"] for spec in config["spec"]]
    assert names == ["delay", "margin_deg", "offset", "bias", "model_error", "failures"]
    assert [corner["name"] for corner in config["corner"]] == ["tt", "slow"]


def test_where_forms():
    assert datasheet.parse_where("slow vref=0.6 sample 1", CORNERS) == ("slow", {"vref": "0.6"}, 1)
    assert datasheet.parse_where("tt vref=0.55", CORNERS) == ("tt", {"vref": "0.55"}, None)
    assert datasheet.parse_where("slow temp=85 vref=0.6", CORNERS) == ("slow", {"temp": "85", "vref": "0.6"}, None)
    assert datasheet.parse_where("tt", CORNERS) == ("tt", {}, None)
    for garbled in ("", "nokit vref=0.6", "tt vref", "tt sample x"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.parse_where(garbled, CORNERS)


def test_worst_against_a_maximum_in_both_orders():
    assert datasheet.worst([0.54, 0.99], high=1.0) == (0.99, pytest.approx(0.01))
    assert datasheet.worst([0.99, 0.54], high=1.0) == (0.99, pytest.approx(0.01))


def test_worst_against_a_minimum_in_both_orders():
    assert datasheet.worst([63.5, 51.3], low=45) == (51.3, pytest.approx(6.3))
    assert datasheet.worst([51.3, 63.5], low=45) == (51.3, pytest.approx(6.3))


def test_worst_against_a_window_and_beyond_it():
    assert datasheet.worst([0.52, 0.68], low=0.5, high=0.7) == (0.68, pytest.approx(0.02))
    assert datasheet.worst([0.68, 0.52], low=0.5, high=0.7) == (0.68, pytest.approx(0.02))
    assert datasheet.worst([0.6, 1.2], high=1.0) == (1.2, pytest.approx(-0.2))
    assert datasheet.worst([-3.5, 2.5]) == (-3.5, None)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([], high=1.0)


def test_table_of_the_case():
    rows = by_row(case_lines())
    assert rows[("delay", "slow")][4:6] == ["0.99", "0.01"]
    assert rows[("delay", "tt")][4:6] == ["0.61", "0.39"]
    assert rows[("margin_deg", "slow")][3:6] == ["at least 45", "51.3", "6.3"]
    assert rows[("offset", "tt")][3:6] == ["reported", "-3.5 to 2.5", ""]
    assert ("offset", "slow") not in rows
    assert rows[("bias", "slow")][3:6] == ["0.5 to 0.7", "0.68", "0.02"]
    assert ("bias", "tt") not in rows
    assert rows[("model_error", "tt")][5] == "5.5"
    assert rows[("failures", "one run")][3:6] == ["at most 0", "0", "0"]


def test_sources():
    rows = by_row(case_lines())
    assert rows[("delay", "tt")][7] == "extracted core, other blocks schematic"
    assert rows[("margin_deg", "tt")][7] == "schematic"
    assert rows[("model_error", "tt")][7] == "model against the extracted core"
    assert rows[("failures", "one run")][7] == "RTL"


@pytest.mark.parametrize("dropped, message", [
    ("margin_deg,slow", "margin_deg has no value at corner slow"),
    ("bias,", "row bias has no value"),
])
def test_missing_values_fail(tmp_path, dropped, message):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    values = root / "run" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith(dropped)) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        case_lines(root)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(path, CORNERS)
    path.write_text("row,where,value\ndelay,tt vref=0.6,fast\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(path, CORNERS)
    path.write_text("row,value\ndelay,0.5\n")
    with pytest.raises(datasheet.DatasheetError, match="no column where"):
        datasheet.read_values(path, CORNERS)
    path.write_text("row,where,value\n")
    with pytest.raises(datasheet.DatasheetError, match="holds no values"):
        datasheet.read_values(path, CORNERS)


def test_unknown_command_bench_fails():
    config = {"bench": [{"name": "sweep", "command": "true"}]}
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        datasheet.bench_source(config, "sweep", CASE)
    with pytest.raises(datasheet.DatasheetError, match="not in the configuration"):
        datasheet.bench_source(config, "slice", CASE)


def test_written_table(tmp_path):
    output = tmp_path / "rows.rst"
    datasheet.write_table(output, case_lines(), "case command")
    text = output.read_text()
    assert text.startswith(".. Generated by scripts/datasheet.py (case command).")
    assert "   * - delay\n     - Delay sum\n     - tt\n" in text
    assert text.count("   * - ") == 1 + len(case_lines())
