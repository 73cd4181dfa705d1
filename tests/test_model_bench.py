# Model bench fits and measures

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

VREF = 0.6


def trips(offset=5e-3, step_plus=2e-3, step_minus=3e-3, half_plus=0.6, half_minus=0.4, bow_plus=0.0, bow_minus=0.0):
    """Trip points (V) of a trim with each side's own step and half unit, cal low.

    A bow moves the trip point at code 1 of its side away from zero, so the
    first step is longer than the chord from code 0 to code 15.
    """
    middle = VREF + offset
    points = {}
    for magnitude in (0, 1, 15):
        points[f"plus{magnitude}"] = middle + step_plus * (magnitude + half_plus) + bow_plus * (magnitude == 1)
        points[f"minus{magnitude}"] = middle - step_minus * (magnitude + half_minus) - bow_minus * (magnitude == 1)
    return points


# Figures printed by ngspice

def test_read_figures_known_answer():
    text = "trip_plus0_v = 0.606405\nnoise\ngain = 358.095\nstage_gain = -17.9\n"
    assert model_bench.read_figures(text, ["gain", "stage_gain"]) == {"gain": 358.095, "stage_gain": -17.9}


def test_read_figures_fails_on_bad_input():
    with pytest.raises(BenchError):
        model_bench.read_figures("gain = 358\n", ["gain", "stage_gain"])
    for text in ("gain = \n", "gain = 3.5e\n", "gain = nan\n", "gain = 1 2\n", "gain = 1\ngain = 1\n"):
        with pytest.raises(BenchError):
            model_bench.read_figures(text, ["gain"])


def test_errors_in_a_log():
    for line in ("Error: no such vector trip", " meas dc trip when v(out)=0.6 rise=1 failed!",
                 "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted"):
        assert model_bench.ERRORS.search(f"Note: ok\n{line}\n")
    for line in ("Warning: Dynamic gmin stepping failed", "Note: Starting source stepping", "gain = 3"):
        assert not model_bench.ERRORS.search(f"{line}\n")


# Trim fit

def test_fit_trim_known_answer():
    # unequal steps and half units that move the trip point by the same 1.2 mV
    fit = model_bench.fit_trim(trips(), VREF)
    assert fit["offset_mv"] == pytest.approx(5.0)
    assert fit["step_plus_mv"] == pytest.approx(2.0)
    assert fit["step_minus_mv"] == pytest.approx(3.0)
    assert fit["half_plus_step"] == pytest.approx(0.6)
    assert fit["half_minus_step"] == pytest.approx(0.4)
    assert fit["step_mv"] == pytest.approx(2.5)
    assert fit["half_step"] == pytest.approx(0.48)
    assert fit["reach_up_mv"] == pytest.approx(31.2)
    assert fit["reach_down_mv"] == pytest.approx(46.2)
    assert fit["reach_mv"] == pytest.approx(31.2)


def test_fit_trim_negative_offset_and_longer_step_up():
    fit = model_bench.fit_trim(trips(offset=-0.8e-3, step_plus=1.8e-3, step_minus=1.2e-3, half_plus=0.4,
                                     half_minus=0.6), VREF)
    assert fit["offset_mv"] == pytest.approx(-0.8)
    assert fit["step_plus_mv"] == pytest.approx(1.8)
    assert fit["step_minus_mv"] == pytest.approx(1.2)
    assert fit["half_plus_step"] == pytest.approx(0.4)
    assert fit["half_minus_step"] == pytest.approx(0.6)
    assert fit["reach_mv"] == pytest.approx(1.2 * 15.6)


def test_fit_trim_tells_the_sides_apart():
    # the same figures with the sides swapped give the swapped fit
    fit = model_bench.fit_trim(trips(step_plus=3e-3, step_minus=2e-3, half_plus=0.4, half_minus=0.6), VREF)
    assert fit["step_plus_mv"] == pytest.approx(3.0) and fit["step_minus_mv"] == pytest.approx(2.0)
    assert fit["half_plus_step"] == pytest.approx(0.4) and fit["half_minus_step"] == pytest.approx(0.6)


def test_fit_trim_puts_unequal_half_moves_into_the_offset():
    # 0.5 x 2 mV up and 0.4 x 3 mV down: the six points are kept, the offset moves by half the difference
    points = trips(half_plus=0.5, half_minus=0.4)
    fit = model_bench.fit_trim(points, VREF)
    assert fit["offset_mv"] == pytest.approx(5.0 - 0.1)
    assert fit["half_plus_step"] == pytest.approx(1.1 / 2.0)
    assert fit["half_minus_step"] == pytest.approx(1.1 / 3.0)
    model = model_bench.trim_trips(fit["offset_mv"] * 1e-3, fit["step_plus_mv"] * 1e-3, fit["step_minus_mv"] * 1e-3,
                                   fit["half_plus_step"], fit["half_minus_step"], VREF)
    assert model_bench.model_trim_step(model, points)[0] == pytest.approx(0.0, abs=1e-9)


def test_fit_trim_spreads_a_bow_evenly():
    # first steps 0.2 mV (sourcing) and 0.4 mV (sinking) longer than their chords
    points = trips(bow_plus=0.2e-3, bow_minus=0.4e-3)
    fit = model_bench.fit_trim(points, VREF)
    assert fit["step_plus_mv"] == pytest.approx(2.0)
    assert fit["step_minus_mv"] == pytest.approx(3.0)
    assert fit["half_plus_step"] == pytest.approx(0.6 + 0.1 / 2.0)
    assert fit["half_minus_step"] == pytest.approx(0.4 + 0.2 / 3.0)
    model = model_bench.trim_trips(fit["offset_mv"] * 1e-3, fit["step_plus_mv"] * 1e-3, fit["step_minus_mv"] * 1e-3,
                                   fit["half_plus_step"], fit["half_minus_step"], VREF)
    errors = {code: (model[code] - points[code]) * 1e3 for code in model_bench.TRIP_CODES}
    assert errors == pytest.approx({"minus15": -0.2, "minus1": 0.2, "minus0": -0.2,
                                    "plus0": 0.1, "plus1": -0.1, "plus15": 0.1})
    assert model_bench.model_trim_step(model, points)[0] == pytest.approx(0.2)


def test_fit_trim_fails_on_bad_input():
    # the sign swapped, so trim4 = 1 lowers the trip point, or only the half units' sign swapped
    mirrored = {code: 2 * (VREF + 5e-3) - value for code, value in trips().items()}
    for case in (mirrored, trips(half_plus=-0.6, half_minus=-0.4)):
        with pytest.raises(BenchError):
            model_bench.fit_trim(case, VREF)
    for code in model_bench.TRIP_CODES:
        missing = trips()
        del missing[code]
        with pytest.raises(BenchError, match="no trip point"):
            model_bench.fit_trim(missing, VREF)
    with pytest.raises(BenchError):
        model_bench.fit_trim({**trips(), "plus1": math.nan}, VREF)
    with pytest.raises(BenchError):
        model_bench.fit_trim(trips(), math.nan)


def test_fit_trim_fails_when_not_monotonic():
    # +1 below +0, and -15 above -1
    for code, value in (("plus1", VREF + 5e-3 + 1.0e-3), ("minus15", VREF + 5e-3 - 2.0e-3)):
        with pytest.raises(BenchError, match="do not rise"):
            model_bench.fit_trim({**trips(), code: value}, VREF)


def test_fit_trim_fails_on_a_negative_half_unit():
    # 0.4 mV across zero, and a first step 1 mV shorter than the 2 mV chord: the sourcing half unit is -0.15
    points = trips(half_plus=0.1, half_minus=0.2 / 3, bow_plus=-1e-3)
    with pytest.raises(BenchError, match="sourcing half unit of -0.150"):
        model_bench.fit_trim(points, VREF)
    # more than a step is kept, because the offset is the middle of the two zeros
    fit = model_bench.fit_trim(trips(half_plus=1.5, half_minus=1.0), VREF)
    assert fit["half_plus_step"] == pytest.approx(1.5) and fit["half_minus_step"] == pytest.approx(1.0)


def test_trim_trips_known_answer():
    model = model_bench.trim_trips(5e-3, 2e-3, 3e-3, 0.6, 0.4, VREF)
    assert model == pytest.approx(trips())


def test_model_trim_step_picks_the_worst_in_either_order():
    base = trips()
    for first, second in (("plus15", "minus1"), ("minus1", "plus15")):
        model = {**base, first: base[first] + 0.3e-3, second: base[second] - 0.2e-3}
        value, code = model_bench.model_trim_step(model, base)
        assert value == pytest.approx(0.3)
        assert code == model_bench.CODE_NAMES[first]
    # a negative error is as large as a positive one
    model = {**base, "minus0": base["minus0"] - 0.45e-3, "plus0": base["plus0"] + 0.05e-3}
    assert model_bench.model_trim_step(model, base) == pytest.approx((0.45, "-0"))
    assert model_bench.model_trim_step(base, model) == pytest.approx((0.45, "-0"))


def test_model_trim_step_fails_on_bad_input():
    base = trips()
    for code in model_bench.TRIP_CODES:
        short = dict(base)
        del short[code]
        for model, transistors in ((short, base), (base, short)):
            with pytest.raises(BenchError):
                model_bench.model_trim_step(model, transistors)
    with pytest.raises(BenchError):
        model_bench.model_trim_step({**base, "plus15": math.inf}, base)


def test_trim_margin_known_answer():
    # 14 mV less 4.5 x 2.42 mV and 0.76 mV, either sign of offset
    for offset in (0.76, -0.76):
        assert model_bench.trim_margin(14.0, offset, 2.42) == pytest.approx(2.35)
    assert model_bench.trim_margin(7.0, -0.8, 2.42) == pytest.approx(-4.69)
    for sigma in (0.0, -2.42, math.nan):
        with pytest.raises(BenchError):
            model_bench.trim_margin(14.0, 0.76, sigma)


# Delay fit

LOAD_NS_PER_OHM = 2 * math.log(2) * 50e-15 * 1e9


def synthetic(tau, rout, swings=(75, 300)):
    """Delay sums (ns) of an output pole and a stage that slows as 1/sqrt of the swing."""
    return [LOAD_NS_PER_OHM * rout + 8e10 * tau / math.sqrt(swing) for swing in swings]


def test_fit_delay_known_answer():
    targets = synthetic(30e-12, 2500.0)
    tau, rout, values = model_bench.fit_delay(synthetic, targets, tolerance=1e-6)
    assert tau == pytest.approx(30e-12, rel=1e-4)
    assert rout == pytest.approx(2500.0, rel=1e-4)
    assert values == pytest.approx(targets, rel=1e-5)


def test_fit_delay_from_far_starts():
    for start in ((5e-12, 200.0), (200e-12, 20e3)):
        tau, rout, _ = model_bench.fit_delay(synthetic, synthetic(80e-12, 3000.0), start=start,
                                             tolerance=1e-6, iterations=30)
        assert tau == pytest.approx(80e-12, rel=1e-4) and rout == pytest.approx(3000.0, rel=1e-4)


def test_fit_delay_fails_when_undefined():
    # faster at the smaller swing has no solution
    low, high = synthetic(30e-12, 2500.0)
    with pytest.raises(BenchError):
        model_bench.fit_delay(synthetic, [high, low])
    for targets in ([low], [low, 0.0], [low, math.nan]):
        with pytest.raises(BenchError):
            model_bench.fit_delay(synthetic, targets)
    with pytest.raises(BenchError):
        model_bench.fit_delay(lambda tau, rout: [math.nan, 1.0], [low, high])


def test_delay_error_known_answer():
    assert model_bench.delay_error_pct(0.55, 0.5) == pytest.approx(10.0)
    assert model_bench.delay_error_pct(0.45, 0.5) == pytest.approx(10.0)
    # the transistors' figure is the reference, so the arguments do not swap
    assert model_bench.delay_error_pct(0.5, 0.55) == pytest.approx(100 * 0.05 / 0.55)
    for model, transistors in ((0.5, 0.0), (0.0, 0.5), (-0.5, 0.5), (math.nan, 0.5)):
        with pytest.raises(BenchError):
            model_bench.delay_error_pct(model, transistors)


# Templates

def test_fill_refuses_a_left_placeholder(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.include @HEADER@\n@DEVICE@\n")
    assert model_bench.fill(template, {"HEADER": "h.spice", "DEVICE": "r1 a 0 1"}) == "* deck\n.include h.spice\nr1 a 0 1\n"
    with pytest.raises(BenchError):
        model_bench.fill(template, {"HEADER": "h.spice"})


def test_templates_hold_only_known_placeholders():
    names = {"trip.sp": {"HEADER", "NETLIST", "INCLUDE", "DEVICE", "GAINS"}, "delay.sp": {"HEADER", "NETLIST", "INCLUDE", "DEVICE"},
             "cosim.sp": {"HEADER", "NETLIST", "LOGIC", "PARAMETERS"}}
    for deck, placeholders in names.items():
        model_bench.fill(ROOT / "model" / deck, {name: "x" for name in placeholders})
