# Self-bias loop gain and margins

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bits  # noqa: E402
import loop_gain  # noqa: E402

FREQUENCY = np.logspace(1, 11, 1001)


def poles(gain, *corners):
    """Return gain over FREQUENCY with real poles at the corners in Hz."""
    response = np.full(FREQUENCY.shape, gain, dtype=complex)
    for corner in corners:
        response /= 1 + 1j * FREQUENCY / corner
    return response


def injections(y11, y12, y21, y22):
    """Return v(sb), v(sbt) of the voltage run and i(vprobe) of the current run for a two-port loop.

    Port a is sb and port b is sbt, with currents into the rest of the circuit
    i(sb) = y11 v(sb) + y12 v(sbt) and i(sbt) = y21 v(sb) + y22 v(sbt).
    """
    total = y11 + y12 + y21 + y22
    voltage_sb = -(y12 + y22) / total
    voltage_sbt = voltage_sb + 1
    current_probe = -(y21 + y22) / total
    return voltage_sb, voltage_sbt, current_probe


def unilateral(gain):
    """Return the injections of a loop whose gain is gain, with equal loads on both sides of the probe."""
    ones = np.ones(FREQUENCY.shape, dtype=complex)
    return injections(ones, 2 * gain, 0 * ones, ones)


def write_complex(path, *vectors):
    with open(path, "w") as handle:
        for row in range(FREQUENCY.size):
            handle.write("".join(f" {FREQUENCY[row]:.8e} {vector[row].real:.8e} {vector[row].imag:.8e}"
                                 for vector in vectors) + " \n")
    return path


def write_run(folder, gain):
    voltage_sb, voltage_sbt, current_probe = unilateral(gain)
    write_complex(folder / loop_gain.VOLTAGE_RECORD, voltage_sb, voltage_sbt)
    write_complex(folder / loop_gain.CURRENT_RECORD, current_probe)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# Combining the injections

def test_unilateral_loop_gain():
    # g / (Yo + Yi) = 5, while the voltage ratio alone reads 11
    ones = np.ones(3, dtype=complex)
    voltage_sb, voltage_sbt, current_probe = injections(ones, 10 * ones, 0 * ones, ones)
    assert np.allclose(-voltage_sb / voltage_sbt, 11)
    assert np.allclose(loop_gain.loop_gain(voltage_sb, voltage_sbt, current_probe), 5)


def test_bilateral_loop_gain():
    # Middlebrook's loop gain of a two-port with feedthrough, (y12 - y21) / (y11 + 2 y21 + y22)
    s = 2j * np.pi * FREQUENCY
    y11, y12, y21, y22 = 1e-4 + s * 1e-13, 1e-3 / (1 + s / 1e8), 2e-6 + s * 2e-15, 5e-5 + s * 3e-13
    expected = (y12 - y21) / (y11 + 2 * y21 + y22)
    assert np.allclose(loop_gain.loop_gain(*injections(y11, y12, y21, y22)), expected, rtol=1e-12)


def test_probe_sign():
    # a current run read with its sign swapped must not give the same loop gain
    ones = np.ones(3, dtype=complex)
    voltage_sb, voltage_sbt, current_probe = injections(ones, 10 * ones, 0 * ones, 2 * ones)
    assert np.allclose(loop_gain.loop_gain(voltage_sb, voltage_sbt, current_probe), 10 / 3)
    assert not np.allclose(loop_gain.loop_gain(voltage_sb, voltage_sbt, -current_probe), 10 / 3, rtol=0.05)


def test_unequal_lengths_fail():
    with pytest.raises(bits.RecordError):
        loop_gain.loop_gain(np.ones(3), np.ones(3), np.ones(2))


def test_not_finite_fails():
    with pytest.raises(bits.RecordError):
        loop_gain.loop_gain(np.array([1, np.nan, 1]), np.ones(3), np.ones(3))


# Margins with known answers

def test_two_pole_margins():
    # poles at 10 kHz and 100 MHz, crossing at 100 MHz: 45.006 degrees, 83.01 dB, no phase crossover
    gain = np.sqrt(1 + 1e8) * np.sqrt(2)
    dc_db, unity, phase_margin, gain_margin = loop_gain.margins(FREQUENCY, poles(gain, 1e4, 1e8))
    assert dc_db == pytest.approx(20 * np.log10(gain), abs=0.01)
    assert unity == pytest.approx(1e8, rel=0.005)
    assert phase_margin == pytest.approx(45.006, abs=0.2)
    assert gain_margin is None


def test_three_pole_margins():
    # three poles at 100 MHz with a DC gain of 4: crossing at 123.3 MHz and 27.14 degrees,
    # phase crossover at 173.2 MHz where the gain is 4/8, so 6.02 dB of gain margin
    dc_db, unity, phase_margin, gain_margin = loop_gain.margins(FREQUENCY, poles(4, 1e8, 1e8, 1e8))
    assert dc_db == pytest.approx(12.04, abs=0.01)
    assert unity == pytest.approx(1.2328e8, rel=0.005)
    assert phase_margin == pytest.approx(27.14, abs=0.2)
    assert gain_margin == pytest.approx(6.02, abs=0.05)


def test_unstable_loop_margins_are_negative():
    # DC gain 16 on three equal poles: 16/8 at the phase crossover, so -6.02 dB, and a negative phase margin
    _, _, phase_margin, gain_margin = loop_gain.margins(FREQUENCY, poles(16, 1e8, 1e8, 1e8))
    assert phase_margin < 0
    assert gain_margin == pytest.approx(-6.02, abs=0.05)


def piecewise(magnitude_db_points, phase_points):
    """Return a gain over FREQUENCY, linear in log frequency through (log10 f, dB) and (log10 f, degrees)."""
    log_frequency = np.log10(FREQUENCY)
    magnitude_db = np.interp(log_frequency, *zip(*magnitude_db_points))
    phase = np.interp(log_frequency, *zip(*phase_points))
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_of_two_crossings(worse_first):
    # 0 dB at 10^6, 10^7 and 10^8 Hz; phase -150 at the worse crossing, -120 at the others
    magnitude = [(1, 20), (5, 20), (6, 0), (6.5, -5), (7, 0), (7.5, 5), (8, 0), (11, -40)]
    bad, good = -150, -120
    first, last = (bad, good) if worse_first else (good, bad)
    phase = [(1, 0), (5, -90), (6, first), (7, good), (8, last), (11, last)]
    dc_db, unity, phase_margin, _ = loop_gain.margins(FREQUENCY, piecewise(magnitude, phase))
    assert dc_db == pytest.approx(20, abs=1e-6)
    assert phase_margin == pytest.approx(30, abs=0.1)
    assert unity == pytest.approx(1e6 if worse_first else 1e8, rel=0.005)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_of_two_phase_crossovers(worse_first):
    # phase passes -180 down and up again near 10^8 Hz at one level, and down near 10^9.7 Hz at another
    first, second = (-10, -25) if worse_first else (-25, -10)
    magnitude = [(1, 20), (7, 0), (7.5, first), (8.5, first), (9.5, second), (11, second)]
    phase = [(1, 0), (7, -120), (8, -200), (9, -140), (10, -200), (11, -220)]
    _, _, _, gain_margin = loop_gain.margins(FREQUENCY, piecewise(magnitude, phase))
    assert gain_margin == pytest.approx(10, abs=0.1)


def test_phase_below_minus_180_wraps():
    # a phase that runs past -180 is unwrapped, not read as +180
    magnitude = [(1, 20), (7, 0), (11, -40)]
    phase = [(1, 0), (6, -170), (7, -200), (11, -260)]
    _, _, phase_margin, gain_margin = loop_gain.margins(FREQUENCY, piecewise(magnitude, phase))
    assert phase_margin == pytest.approx(-20, abs=0.1)
    assert gain_margin < 0


# Loops that can't be judged

def test_never_above_0_db_fails():
    with pytest.raises(bits.RecordError, match="never above 0 dB"):
        loop_gain.margins(FREQUENCY, poles(0.5, 1e8))


def test_still_above_0_db_fails():
    with pytest.raises(bits.RecordError, match="still"):
        loop_gain.margins(FREQUENCY[:700], poles(1e6, 1e4, 1e8, 1e9)[:700])


def test_positive_feedback_fails():
    with pytest.raises(bits.RecordError, match="negative feedback"):
        loop_gain.margins(FREQUENCY, poles(-10, 1e8))


def test_sweep_above_first_pole_fails():
    with pytest.raises(bits.RecordError, match="first pole"):
        loop_gain.margins(FREQUENCY, poles(1e4, 1.0, 1e8))


def test_coarse_sweep_fails():
    # a resonance with a Q of 50 at the crossover, on 100 and 2000 points a decade
    def resonant(frequency):
        ratio = frequency / 1e8
        return 100 / (1 + 1j * frequency / 1e6) * (1 - ratio**2 + 1j * ratio / 25) / (1 - ratio**2 + 1j * ratio / 50)
    with pytest.raises(bits.RecordError, match="too coarse"):
        loop_gain.margins(FREQUENCY, resonant(FREQUENCY))
    fine = np.logspace(1, 11, 20001)
    loop_gain.margins(fine, resonant(fine))


def test_falling_frequency_fails():
    with pytest.raises(bits.RecordError):
        loop_gain.margins(FREQUENCY[::-1], poles(10, 1e8)[::-1])


# Records

def test_record_round_trip(tmp_path, capsys):
    write_run(tmp_path, poles(4, 1e8, 1e8, 1e8))
    assert loop_gain.main(["--folder", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["phase_margin_deg"] == pytest.approx(27.14, abs=0.2)
    assert printed["loop_ugf_mhz"] == pytest.approx(123.28, rel=0.005)
    assert printed["loop_gain_db"] == pytest.approx(12.04, abs=0.01)
    assert printed["gain_margin_db"] == pytest.approx(6.02, abs=0.05)


def test_no_phase_crossover_prints_no_gain_margin(tmp_path, capsys):
    write_run(tmp_path, poles(1000, 1e6))
    assert loop_gain.main(["--folder", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"phase_margin_deg", "loop_ugf_mhz", "loop_gain_db"}
    assert printed["phase_margin_deg"] == pytest.approx(90.06, abs=0.1)
    assert printed["loop_ugf_mhz"] == pytest.approx(1000, rel=0.005)


def test_missing_record_fails(tmp_path, capsys):
    write_run(tmp_path, poles(4, 1e8, 1e8, 1e8))
    (tmp_path / loop_gain.CURRENT_RECORD).unlink()
    assert loop_gain.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_record_fails(tmp_path, capsys):
    write_run(tmp_path, poles(4, 1e8, 1e8, 1e8))
    path = tmp_path / loop_gain.VOLTAGE_RECORD
    path.write_text(path.read_text().replace("e+", "x+", 1))
    assert loop_gain.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_wrong_columns_fail(tmp_path):
    path = write_complex(tmp_path / "one.dat", np.ones(FREQUENCY.size, dtype=complex))
    with pytest.raises(bits.RecordError, match="columns"):
        loop_gain.read_complex(path, ("sb", "sbt"))


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("\n")
    with pytest.raises(bits.RecordError, match="no data"):
        loop_gain.read_complex(path, ("probe",))


def test_different_sweeps_fail(tmp_path, capsys):
    write_run(tmp_path, poles(4, 1e8, 1e8, 1e8))
    path = tmp_path / loop_gain.CURRENT_RECORD
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    assert loop_gain.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop_gain.main([]) == 1
    assert capsys.readouterr().out == ""
