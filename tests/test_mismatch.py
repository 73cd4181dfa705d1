# Mismatch record

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

import mismatch  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
NOMINAL = f"""* run at slow
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp -20
"""


def values_file(path, values, corner="tt", row=mismatch.ROW):
    lines = [f"{row},{corner} vref=0.6 sample {sample},{value},mV,schematic\n" for sample, value in values.items()]
    path.write_text(HEADER + "other_row,tt vref=0.6,7.0,mV,schematic\n" + "".join(lines))
    return path


# Known answers

def test_summary_known_answer():
    # offsets 1, 2, 3, 4, 5: mean 3, sample sigma sqrt(2.5)
    result = mismatch.summary({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0, 5: 5.0}, expected=5)
    assert result["mean"] == pytest.approx(3.0)
    assert result["sigma"] == pytest.approx(2.5 ** 0.5)
    assert result["worst"] == 5.0 and result["worst_sample"] == 5


def test_largest_is_absolute_in_either_order():
    # a negative offset larger in size than the positive one, in both orders of the samples
    assert mismatch.summary({1: 2.0, 2: -6.0, 3: 5.0})["worst_sample"] == 2
    assert mismatch.summary({1: 5.0, 2: -6.0, 3: 2.0})["worst_sample"] == 2
    assert mismatch.summary({1: -6.0, 2: 5.0, 3: 2.0})["worst"] == -6.0
    assert mismatch.summary({1: 2.0, 2: 5.0, 3: -6.0})["worst_sample"] == 3


def test_read_values(tmp_path):
    corner, values = mismatch.read_values(values_file(tmp_path / "values.csv", {1: 0.5, 2: -1.25}, "slow"))
    assert corner == "slow"
    assert values == {1: 0.5, 2: -1.25}


def test_seeded_deck():
    text = mismatch.seeded_deck(NOMINAL, 17)
    assert ".option seed=17 method=gear" in text
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"):
        assert f"{section}_mismatch\n" in text
    assert text.count("_mismatch") == 5
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text


# Bad input

def test_bad_values_fail(tmp_path):
    with pytest.raises(mismatch.RecordError):
        mismatch.read_values(tmp_path / "missing.csv")
    garbled = values_file(tmp_path / "garbled.csv", {1: "0.5x", 2: 1.0})
    with pytest.raises(mismatch.RecordError):
        mismatch.read_values(garbled)
    twice = tmp_path / "twice.csv"
    twice.write_text(HEADER + f"{mismatch.ROW},tt vref=0.6 sample 3,1.0,mV,schematic\n" * 2)
    with pytest.raises(mismatch.RecordError):
        mismatch.read_values(twice)
    nominal = tmp_path / "nominal.csv"
    nominal.write_text(HEADER + f"{mismatch.ROW},tt vref=0.6,1.0,mV,schematic\n")
    with pytest.raises(mismatch.RecordError):
        mismatch.read_values(nominal)
    other = values_file(tmp_path / "other.csv", {1: 1.0, 2: 2.0}, row="offset_untrimmed")
    with pytest.raises(mismatch.RecordError):
        mismatch.read_values(other)
    (tmp_path / "header.csv").write_text("a,b\n1,2\n")
    with pytest.raises(mismatch.RecordError):
        mismatch.read_values(tmp_path / "header.csv")


def test_short_record_fails():
    with pytest.raises(mismatch.RecordError):
        mismatch.summary({1: 1.0, 2: 2.0}, expected=3)
    with pytest.raises(mismatch.RecordError):
        mismatch.summary({1: 1.0})


def test_seeded_deck_needs_nominal_lines():
    with pytest.raises(mismatch.RecordError):
        mismatch.seeded_deck(mismatch.seeded_deck(NOMINAL, 3), 4)
    with pytest.raises(mismatch.RecordError):
        mismatch.seeded_deck(NOMINAL.replace(".option seed=1", ".option"), 4)
    with pytest.raises(mismatch.RecordError):
        mismatch.seeded_deck(NOMINAL, 0)


# Command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPTS / "mismatch.py"), *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_record_written(tmp_path):
    values_file(tmp_path / "tt.csv", {1: 1.0, 2: -3.0, 3: 2.0}, "tt")
    values_file(tmp_path / "fast.csv", {1: 4.0, 2: 6.0, 3: 5.0}, "fast")
    output = tmp_path / "mismatch.rst"
    result = run("record", "--samples", "3", "--command-line", "make mismatch", "--output", str(output),
                 f"tt={tmp_path / 'tt.csv'}", f"fast={tmp_path / 'fast.csv'}")
    assert result.returncode == 0, result.stderr
    rows = [line for line in output.read_text().splitlines() if line.startswith("| tt") or line.startswith("| fast")]
    assert [row.split("|")[1:-1] for row in rows] == [
        [" tt     ", " 3       ", " +0.00     ", " 2.65       ", " -3.00              ", " 2      "],
        [" fast   ", " 3       ", " +5.00     ", " 1.00       ", " +6.00              ", " 2      "]]
    assert "    make mismatch\n" in output.read_text()


def test_record_fails_on_bad_input(tmp_path):
    values_file(tmp_path / "tt.csv", {1: 1.0, 2: -3.0, 3: 2.0}, "tt")
    output = tmp_path / "mismatch.rst"
    common = ["record", "--command-line", "make mismatch", "--output", str(output)]
    # missing file, wrong corner, too few samples, no corner name
    assert run(*common, "--samples", "3", f"tt={tmp_path / 'none.csv'}").returncode != 0
    assert run(*common, "--samples", "3", f"slow={tmp_path / 'tt.csv'}").returncode != 0
    assert run(*common, "--samples", "300", f"tt={tmp_path / 'tt.csv'}").returncode != 0
    assert run(*common, "--samples", "3", str(tmp_path / "tt.csv")).returncode != 0
    assert not output.exists()


def test_sample_deck_written(tmp_path):
    (tmp_path / "run.sp").write_text(NOMINAL)
    result = run("sample", "--deck", str(tmp_path / "run.sp"), "--seed", "42", "--output", str(tmp_path / "out.sp"))
    assert result.returncode == 0, result.stderr
    assert ".option seed=42 " in (tmp_path / "out.sp").read_text()
    result = run("sample", "--deck", str(tmp_path / "none.sp"), "--seed", "42", "--output", str(tmp_path / "x.sp"))
    assert result.returncode != 0 and not (tmp_path / "x.sp").exists()


# Trim range

def trim_file(path, corner, step, systematic, reach):
    rows = [("trim_step", 0.55, 9.0), ("trim_step", 0.6, step), ("trim_systematic_offset", 0.6, systematic),
            ("trim_range", 0.6, reach), ("trim_range", 0.65, 99.0)]
    path.write_text(HEADER + "".join(f"{row},{corner} vref={vref},{value},mV,schematic\n" for row, vref, value in rows))
    return path


def test_read_nominal_takes_vref_0_6(tmp_path):
    path = trim_file(tmp_path / "trim.csv", "slow", 1.1, -0.8, 13.6)
    assert mismatch.read_nominal(path, "trim_step", "slow") == pytest.approx(1.1)
    assert mismatch.read_nominal(path, "trim_systematic_offset", "slow") == pytest.approx(-0.8)
    with pytest.raises(mismatch.RecordError):
        mismatch.read_nominal(path, "trim_step", "tt")
    with pytest.raises(mismatch.RecordError):
        mismatch.read_nominal(tmp_path / "none.csv", "trim_step", "slow")


def test_range_check_known_answer():
    # sigma 2 mV: 9 mV plus a systematic offset of 3 mV in either sign needs 12 mV
    for systematic in (3.0, -3.0):
        check = mismatch.range_check({"sigma": 2.0}, 1.0, systematic, 13.0)
        assert check["needed"] == pytest.approx(12.0)
        assert check["full_scale"] == pytest.approx(15.5)
        assert check["holds"]
    # half the step, or a reach short of the need, fails
    assert not mismatch.range_check({"sigma": 2.0}, 0.5, 3.0, 13.0)["holds"]
    assert not mismatch.range_check({"sigma": 2.0}, 1.0, 3.0, 11.0)["holds"]


def test_record_with_trim(tmp_path):
    values_file(tmp_path / "slow.csv", {1: 1.0, 2: -3.0, 3: 2.0}, "slow")
    trim_file(tmp_path / "trim_slow.csv", "slow", 1.0, 1.0, 14.0)
    output = tmp_path / "mismatch.rst"
    result = run("record", "--samples", "3", "--command-line", "make mismatch", "--output", str(output),
                 f"slow={tmp_path / 'slow.csv'}", "--trim", f"slow={tmp_path / 'trim_slow.csv'}")
    assert result.returncode == 0, result.stderr
    rows = [line for line in output.read_text().splitlines() if line.startswith("| slow")]
    # sigma 2.65 mV, so 4.5 sigma + 1 = 12.91 mV against 15.5 and 14 mV
    assert rows[1].split("|")[1:-1] == [" slow   ", " 1.000     ", " 15.50           ", " +1.00           ",
                                       " 12.91           ", " 14.00        ", " yes   "]
    # trim values for a corner with no record fail
    result = run("record", "--samples", "3", "--command-line", "make mismatch", "--output", str(tmp_path / "x.rst"),
                 f"slow={tmp_path / 'slow.csv'}", "--trim", f"tt={tmp_path / 'trim_slow.csv'}")
    assert result.returncode != 0 and not (tmp_path / "x.rst").exists()


# Reading the record back

def test_read_record_round_trip(tmp_path):
    # a record written by document() reads back to its rounded figures, corners in any order
    results = [("slow", {"count": 300, "mean": -0.884, "sigma": 2.418, "worst": -8.75, "worst_sample": 111}),
               ("tt", {"count": 300, "mean": 5.206, "sigma": 2.4249, "worst": 12.13, "worst_sample": 247})]
    path = tmp_path / "mismatch.rst"
    path.write_text(mismatch.document(results, "make mismatch"))
    record = mismatch.read_record(path)
    assert record == {"slow": {"samples": 300, "mean": -0.88, "sigma": 2.42},
                      "tt": {"samples": 300, "mean": 5.21, "sigma": 2.42}}


def test_read_record_takes_the_sample_table(tmp_path):
    # the trim range table that follows is not read as corners
    results = [("fast", {"count": 300, "mean": 15.15, "sigma": 2.47, "worst": 22.07, "worst_sample": 247})]
    check = mismatch.range_check({"sigma": 2.47}, 3.045, 15.23, 32.49)
    path = tmp_path / "mismatch.rst"
    path.write_text(mismatch.document(results, "make mismatch", [("fast", check)]))
    assert mismatch.read_record(path) == {"fast": {"samples": 300, "mean": 15.15, "sigma": 2.47}}


def test_read_record_fails_on_bad_input(tmp_path):
    good = mismatch.document([("tt", {"count": 3, "mean": 1.0, "sigma": 2.0, "worst": 3.0, "worst_sample": 1})],
                             "make mismatch")
    with pytest.raises(mismatch.RecordError):
        mismatch.read_record(tmp_path / "missing.rst")
    cases = {"no_table.rst": good.replace("Sigma (mV)", "Spread (mV)"),
             "garbled.rst": good.replace("| 2.00       |", "| 2.0x       |"),
             "zero.rst": good.replace("| 2.00       |", "| 0.00       |"),
             "twice.rst": good + good[good.index("| tt"):],
             "empty.rst": good[:good.index("| tt")]}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(mismatch.RecordError):
            mismatch.read_record(tmp_path / name)
