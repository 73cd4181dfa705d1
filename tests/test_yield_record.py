# Calibration yield record

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import yield_record  # noqa: E402
from yield_record import YieldError  # noqa: E402

VDD = 1.2
EVEN = {"step_plus": 2.0, "step_minus": 2.0, "half_plus": 0.5, "half_minus": 0.5}
UNEVEN = {"step_plus": 1.0, "step_minus": 1.7, "half_plus": 0.75, "half_minus": 0.45}
SWAPPED = {"step_plus": 1.7, "step_minus": 1.0, "half_plus": 0.45, "half_minus": 0.75}


def table_file(path, rows):
    lines = [",".join(yield_record.HEADER)] + [",".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Offsets and codes

def test_draw_offsets_fixed_seed():
    first = yield_record.draw_offsets(5.21, 2.42, 20000, seed=1)
    assert np.array_equal(first, yield_record.draw_offsets(5.21, 2.42, 20000, seed=1))
    assert not np.array_equal(first, yield_record.draw_offsets(5.21, 2.42, 20000, seed=2))
    assert first.mean() == pytest.approx(5.21, abs=0.05)
    assert first.std(ddof=1) == pytest.approx(2.42, rel=0.02)
    for sigma, count in ((0.0, 10), (-2.42, 10), (2.42, 0)):
        with pytest.raises(YieldError):
            yield_record.draw_offsets(5.21, sigma, count, seed=1)


def test_code_of_known_answer():
    assert yield_record.code_of([VDD, 0, VDD, 0, VDD], VDD) == (1, 5)
    assert yield_record.code_of([0, VDD, 0, 0, 0], VDD) == (-1, 8)
    assert yield_record.code_of([0.01, 0.02, 0, 0, 0], VDD) == (-1, 0)
    assert yield_record.code_text(-1, 0) == "-0"
    assert yield_record.code_text(1, 0) == "0"
    assert yield_record.code_text(-1, 9) == "-9"
    for levels in ([VDD / 2, 0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0, float("nan")]):
        with pytest.raises(YieldError):
            yield_record.code_of(levels, VDD)


def test_offset_after_known_answer():
    # +5 mV trimmed by code -2 with a 2 mV step and the half unit on: 5 - 2 x 2.5
    assert yield_record.offset_after(5.0, EVEN, -1, 2) == pytest.approx(0.0)
    assert yield_record.offset_after(-1.0, {**EVEN, "step_plus": 1.1}, 1, 0) == pytest.approx(-0.45)
    assert yield_record.offset_after(-1.0, {**EVEN, "step_minus": 1.1}, -1, 0) == pytest.approx(-1.55)


def test_offset_after_takes_the_sign_s_own_step_and_half_unit():
    # sign 1: 1.0 x (3 + 0.75), sign 0: 1.7 x (3 + 0.45)
    assert yield_record.offset_after(-4.0, UNEVEN, 1, 3) == pytest.approx(-0.25)
    assert yield_record.offset_after(6.0, UNEVEN, -1, 3) == pytest.approx(0.135)
    assert yield_record.offset_after(-4.0, SWAPPED, 1, 3) == pytest.approx(-4.0 + 1.7 * 3.45)
    assert yield_record.offset_after(6.0, SWAPPED, -1, 3) == pytest.approx(6.0 - 1.0 * 3.75)


def test_wake_block_names_its_measures():
    lines = yield_record.wake_block("wake_7").splitlines()
    assert lines[0] == f"tran 2n {yield_record.STOP_NS:g}n"
    assert 'echo "wake_7_ready = $&wake_7_ready_at"' in lines
    assert "wrdata wake_7.dat v(out) v(ready) v(en)" in lines


def test_search_known_answer():
    # +5 mV with a 2 mV step: sign 0, then 8 and 4 dropped, 2 kept (trip at +1 mV), 1 dropped (-1 mV)
    assert yield_record.search(5.0, EVEN) == (-1, 2)
    assert yield_record.search(-5.0, EVEN) == (1, 2)
    assert yield_record.search(0.5, EVEN) == (-1, 0)
    assert yield_record.search(-0.5, EVEN) == (1, 0)
    assert yield_record.search(7.3, {**EVEN, "step_minus": 1.0}) == (-1, 7)
    assert yield_record.search(40.0, EVEN) == (-1, 15)
    assert yield_record.search(-40.0, EVEN) == (1, 15)


def test_search_uses_the_sign_s_own_step():
    # +6.3 mV keeps 3 steps of 1.7 mV (1.2 mV left) or 6 of 1.0 mV (0.3 mV left), and -6.3 mV the same on sign 1
    assert yield_record.search(6.3, UNEVEN) == (-1, 3)
    assert yield_record.search(6.3, SWAPPED) == (-1, 6)
    assert yield_record.search(-6.3, UNEVEN) == (1, 6)
    assert yield_record.search(-6.3, SWAPPED) == (1, 3)


def test_nearest_trial_known_answer():
    # +5 mV, 2 mV step: trials at 5, 5-16, 5-8, 5-4 = +1 (kept), 5-6 = -1
    assert yield_record.nearest_trial(5.0, EVEN) == pytest.approx(1.0)
    assert yield_record.nearest_trial(-4.53, {**EVEN, "step_plus": 1.1325}) == pytest.approx(0.0, abs=1e-9)
    assert yield_record.nearest_trial(0.3, EVEN) == pytest.approx(0.3)
    # +6.3 mV, 1.7 mV down: trials at 6.3, -7.3, -0.5, 2.9 (kept), 1.2; 1.0 mV down: 6.3, -1.7, 2.3, 0.3, -0.7
    assert yield_record.nearest_trial(6.3, UNEVEN) == pytest.approx(0.5)
    assert yield_record.nearest_trial(6.3, SWAPPED) == pytest.approx(0.3)


def test_disagreements_with_the_search():
    rows = [{"wake": 1, "offset_before_mv": 5.0, "code": "-2", "offset_after_mv": 0.0, "first_bit_us": 1.1},
            {"wake": 2, "offset_before_mv": 0.5, "code": "15", "offset_after_mv": 31.5, "first_bit_us": 1.1},
            {"wake": 3, "offset_before_mv": -0.5, "code": "0", "offset_after_mv": 0.5, "first_bit_us": 1.1},
            {"wake": 4, "offset_before_mv": 0.5, "code": "0", "offset_after_mv": 1.5, "first_bit_us": 1.1}]
    assert [row["wake"] for row in yield_record.disagreements(rows, EVEN)] == [2, 4]
    uneven = [{"wake": 1, "offset_before_mv": 6.3, "code": "-3", "offset_after_mv": 0.435, "first_bit_us": 1.1},
              {"wake": 2, "offset_before_mv": -6.3, "code": "6", "offset_after_mv": 0.45, "first_bit_us": 1.1}]
    assert yield_record.disagreements(uneven, UNEVEN) == []
    assert [row["wake"] for row in yield_record.disagreements(uneven, SWAPPED)] == [1, 2]


# Model parameters

FIGURES = {"model_step_plus_mv": 1.0151, "model_step_minus_mv": 1.6687, "model_half_plus_step": 0.757,
           "model_half_minus_step": 0.4774, "model_gain": 357.15, "model_stage_gain": 17.852, "model_tau_ps": 22.094,
           "model_rout_kohm": 2.0025}


def bench_folder(root, corner="tt", figures=FIGURES):
    folder = root / "model_tt"
    log = folder / "spec" / "model" / f"{corner}_vref_0.6" / "command.log"
    log.parent.mkdir(parents=True)
    lines = ["model: tt: sigma 2.49 mV", "model_step_mv = 1.5650"] + [f"{name} = {value}" for name, value in figures.items()]
    log.write_text("\n".join(lines) + "\n")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return folder


def test_model_parameters_known_answer(tmp_path):
    folder = bench_folder(tmp_path)
    for path in (folder, folder / "spec" / "values.csv"):
        parameters = yield_record.model_parameters(path, "tt")
        assert parameters["step_plus"] == pytest.approx(1.0151e-3)
        assert parameters["step_minus"] == pytest.approx(1.6687e-3)
        assert parameters["half_plus"] == pytest.approx(0.757)
        assert parameters["half_minus"] == pytest.approx(0.4774)
        assert parameters["tau"] == pytest.approx(22.094e-12)
        assert parameters["rout"] == pytest.approx(2002.5)
    assert yield_record.trim_mv(parameters) == pytest.approx({"step_plus": 1.0151, "step_minus": 1.6687,
                                                             "half_plus": 0.757, "half_minus": 0.4774})


def test_model_parameters_fail_on_bad_input(tmp_path):
    with pytest.raises(YieldError):
        yield_record.model_parameters(bench_folder(tmp_path / "corner"), "fast")
    missing = {name: value for name, value in FIGURES.items() if name != "model_half_minus_step"}
    with pytest.raises(model_bench.BenchError):
        yield_record.model_parameters(bench_folder(tmp_path / "missing", figures=missing), "tt")
    with pytest.raises(model_bench.BenchError):
        yield_record.model_parameters(bench_folder(tmp_path / "garbled", figures={**FIGURES, "model_gain": "3x"}), "tt")


# Tables and the record

def test_read_table_known_answer(tmp_path):
    path = table_file(tmp_path / "tt.csv", [(1, 2.0564, "-0", 0.9679, 1.1005), (2, 6.0, -2, 0.6, "failed")])
    rows = yield_record.read_table(path)
    assert rows[0] == {"wake": 1, "offset_before_mv": 2.0564, "code": "-0", "offset_after_mv": 0.9679,
                       "first_bit_us": 1.1005}
    assert rows[1]["first_bit_us"] is None


def test_read_table_fails_on_bad_input(tmp_path):
    with pytest.raises(YieldError):
        yield_record.read_table(tmp_path / "missing.csv")
    cases = {"garbled.csv": [(1, "2.0x", 0, 1.0, 1.1)], "short.csv": [(1, 2.0, 0, 1.0)],
             "code.csv": [(1, 2.0, 16, 1.0, 1.1)], "numbering.csv": [(2, 2.0, 0, 1.0, 1.1)],
             "first.csv": [(1, 2.0, 0, 1.0, "slow")], "empty.csv": []}
    for name, rows in cases.items():
        with pytest.raises(YieldError):
            yield_record.read_table(table_file(tmp_path / name, rows))
    (tmp_path / "header.csv").write_text("wake,code\n1,0\n")
    with pytest.raises(YieldError):
        yield_record.read_table(tmp_path / "header.csv")


def rows_of(afters, firsts=None):
    firsts = firsts or [1.1] * len(afters)
    return [{"wake": k + 1, "offset_before_mv": 0.0, "code": "0", "offset_after_mv": after, "first_bit_us": first}
            for k, (after, first) in enumerate(zip(afters, firsts))]


def test_summarise_known_answer():
    result = yield_record.summarise(rows_of([1.0, -3.0, 2.5, -1.5], [1.1, 1.2, 1.0, 1.3]))
    assert result["wakes"] == 4
    assert result["mean"] == pytest.approx(-0.25)
    assert result["worst"] == -3.0 and result["worst_wake"] == 2
    assert result["yield_limit"] == pytest.approx(1.0)
    assert result["yield_stretch"] == pytest.approx(0.5)
    assert result["percentiles"][50] == pytest.approx(2.0)
    assert result["first_median"] == pytest.approx(1.15)
    assert result["first_worst"] == pytest.approx(1.3)
    assert result["failures"] == []


def test_summarise_worst_and_failures_in_either_order():
    for afters in ([4.5, -1.0, 0.5], [0.5, -1.0, 4.5], [-4.5, 1.0, 0.5]):
        result = yield_record.summarise(rows_of(afters))
        assert abs(result["worst"]) == 4.5
        assert [row["offset_after_mv"] for row in result["failures"]] == [a for a in afters if abs(a) == 4.5]
        assert result["yield_limit"] == pytest.approx(2 / 3)
    slow = yield_record.summarise(rows_of([0.5, 0.5, 0.5], [1.1, 1.6, None]))
    assert [row["wake"] for row in slow["failures"]] == [2, 3]
    assert slow["no_first_bit"] == 1 and slow["first_worst"] == pytest.approx(1.6)


def test_document_lists_failures():
    good = yield_record.summarise(rows_of([1.0, -0.5]))
    bad = yield_record.summarise(rows_of([1.0, -4.5]))
    text = yield_record.document([("tt", good), ("fast", bad)], "make yield")
    assert "    make yield\n" in text
    assert "| fast   | 2 " in text or "| fast" in text
    failures = text[text.index("Failures"):]
    assert "-4.500" in failures and "tt" not in failures.split("\n", 3)[3]
