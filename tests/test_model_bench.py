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


def trips(offset=5e-3, step=2e-3, half=0.5, up=30e-3, down=25e-3):
    """Trip points of a trim with the given figures, reaches from the middle at codes +15 and -15."""
    middle = VREF + offset
    return {"minus15": middle - down, "minus1": middle - step * (1 + half), "minus0": middle - step * half,
            "plus0": middle + step * half, "plus1": middle + step * (1 + half), "plus15": middle + up}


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
    fit = model_bench.fit_trim(trips(), VREF)
    assert fit["offset_mv"] == pytest.approx(5.0)
    assert fit["step_mv"] == pytest.approx(2.0)
    assert fit["half_step"] == pytest.approx(0.5)
    assert fit["reach_up_mv"] == pytest.approx(30.0)
    assert fit["reach_down_mv"] == pytest.approx(25.0)
    assert fit["reach_mv"] == pytest.approx(25.0)


def test_fit_trim_negative_offset_and_shorter_up():
    fit = model_bench.fit_trim(trips(offset=-0.8e-3, step=1.1e-3, half=0.45, up=13e-3, down=17e-3), VREF)
    assert fit["offset_mv"] == pytest.approx(-0.8)
    assert fit["step_mv"] == pytest.approx(1.1)
    assert fit["half_step"] == pytest.approx(0.45)
    assert fit["reach_mv"] == pytest.approx(13.0)


def test_fit_trim_fails_on_bad_input():
    # the sign swapped, so trim4 = 1 lowers the trip point, or only the half unit's sign swapped
    mirrored = {code: 2 * (VREF + 5e-3) - value for code, value in trips().items()}
    for case in (mirrored, trips(half=-0.5)):
        with pytest.raises(BenchError):
            model_bench.fit_trim(case, VREF)
    missing = trips()
    del missing["plus15"]
    with pytest.raises(BenchError):
        model_bench.fit_trim(missing, VREF)
    with pytest.raises(BenchError):
        model_bench.fit_trim({**trips(), "plus1": math.nan}, VREF)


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
    names = {"trip.sp": {"HEADER", "NETLIST", "ROOT"}, "delay.sp": {"HEADER", "NETLIST", "INCLUDE", "DEVICE"},
             "cosim.sp": {"HEADER", "NETLIST", "LOGIC", "PARAMETERS"}}
    for deck, placeholders in names.items():
        model_bench.fill(ROOT / "model" / deck, {name: "x" for name in placeholders})
