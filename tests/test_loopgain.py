import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopgain  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(3, 10, 281)


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def two_pole_answer(gain, first_hz, second_hz):
    """Crossover and phase margin of a two-pole loop in closed form."""
    # |T| = 1 is a quadratic in f^2: f^4 / (f1 f2)^2 + f^2 (1/f1^2 + 1/f2^2) + 1 - A^2 = 0
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz**2 + 1 / second_hz**2
    c = 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz))
    return crossover, margin


def injection_runs(loop, source_impedance, load_impedance):
    """Both injection runs of a driver with EMF -A * v_load and source impedance Zs into a load Zl."""
    # T = A Zl / (Zs + Zl), so A follows from the loop wanted
    gain = loop * (source_impedance + load_impedance) / load_impedance
    # voltage run: v_load = v_driver + 1, v_driver = -A v_load - Zs v_load / Zl
    v_load = 1 / (1 + gain + source_impedance / load_impedance)
    v_driver = v_load - 1
    # current run: 1 A into the joined node
    node = 1 / (1 / load_impedance + (1 + gain) / source_impedance)
    i_load = node / load_impedance
    return v_driver, v_load, i_load


def write_runs(folder, frequency, v_driver, v_load, i_load):
    voltage = folder / "loop_v.txt"
    current = folder / "loop_i.txt"
    rows = ["frequency v_driver_re v_driver_im v_load_re v_load_im"]
    rows += [f"{f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}"
             for f, a, b in zip(frequency, v_driver, v_load)]
    voltage.write_text("\n".join(rows) + "\n")
    rows = ["frequency i_load_re i_load_im"]
    rows += [f"{f:.10e} {i.real:.10e} {i.imag:.10e}" for f, i in zip(frequency, i_load)]
    current.write_text("\n".join(rows) + "\n")
    return voltage, current


# MARGINS

def test_two_pole_margin_and_crossover():
    crossover, margin = two_pole_answer(1000, 1e4, 10e6)
    found_margin, found_crossover = loopgain.phase_margin(FREQUENCY, two_pole(1000, 1e4, 10e6))
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert found_crossover == pytest.approx(crossover, rel=0.01)
    assert 50 < margin < 54


def test_double_gain_moves_the_margin():
    _, margin = two_pole_answer(1000, 1e4, 10e6)
    found, _ = loopgain.phase_margin(FREQUENCY, two_pole(2000, 1e4, 10e6))
    assert found < margin - 8


def test_sign_slip_has_no_margin():
    found, _ = loopgain.phase_margin(FREQUENCY, -two_pole(1000, 1e4, 10e6))
    assert found < -120


def test_three_pole_gain_margin():
    # A / (1 + s/p)^3 reaches -180 degrees at sqrt(3) p, where its gain is A / 8
    s = 1j * FREQUENCY
    loop = 4 / (1 + s / 1e6) ** 3
    reserve, at = loopgain.gain_margin(FREQUENCY, loop)
    assert reserve == pytest.approx(20 * math.log10(2), abs=0.05)
    assert at == pytest.approx(math.sqrt(3) * 1e6, rel=0.01)
    margin, _ = loopgain.phase_margin(FREQUENCY, loop)
    crossover = math.sqrt(4 ** (2 / 3) - 1)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(crossover)), abs=0.2)


def test_two_pole_has_no_gain_margin():
    assert loopgain.gain_margin(FREQUENCY, two_pole(1000, 1e4, 10e6)) is None


def test_phase_dip_inside_the_band_is_no_gain_margin():
    # the phase passes -180 degrees twice between 10 kHz and 1 MHz, where the gain is high, and again near 1 GHz
    s = 1j * FREQUENCY
    loop = 2e11 * (1 + s / 1e6) ** 2 / (s * (1 + s / 1e4) ** 2 * (1 + s / 1e9) ** 2)
    reserve, at = loopgain.gain_margin(FREQUENCY, loop)
    assert 5e8 < at < 2e9
    # near 1 GHz |T| is 2e7 / f halved by the double pole, so 0.01
    assert reserve == pytest.approx(40, abs=0.2)
    margin, crossover = loopgain.phase_margin(FREQUENCY, loop)
    assert crossover == pytest.approx(2e7, rel=0.05)
    assert margin == pytest.approx(180 + math.degrees(np.angle(loop[np.argmin(abs(FREQUENCY - crossover))])), abs=1)


def test_lowest_margin_over_several_crossings():
    # a notch at 100 kHz takes the gain below unity and back before the last crossing near 1 MHz
    def notched(frequency):
        s = 1j * frequency
        return 1e3 / (1 + s / 1e3) * (1 + s / 1e6 + (s / 1e5) ** 2) / (1 + s / 1e5) ** 2 / (1 + s / 3e6)

    fine = np.logspace(3, 10, 200001)
    exact = notched(fine)
    crossings = np.nonzero(np.diff(np.sign(np.abs(exact) - 1)))[0]
    assert len(crossings) == 3
    margins = [math.degrees(np.angle(-exact[index])) for index in crossings]
    frequency = np.logspace(3, 10, 1401)
    found, at = loopgain.phase_margin(frequency, notched(frequency))
    assert found == pytest.approx(min(margins), abs=1)
    assert at == pytest.approx(fine[crossings[int(np.argmin(margins))]], rel=0.01)
    assert max(margins) - min(margins) > 20


# INJECTION

def test_double_injection_recovers_the_loop():
    loop = two_pole(1000, 1e4, 10e6)
    s = 1j * FREQUENCY
    source = 50e3 / (1 + s / 1e8)
    load = 1 / (s * 0.5e-12)
    found = loopgain.double_injection(*injection_runs(loop, source, load))
    assert np.allclose(found, loop, rtol=1e-9)


def test_double_injection_catches_a_current_sign_slip():
    loop = two_pole(1000, 1e4, 10e6)
    s = 1j * FREQUENCY
    v_driver, v_load, i_load = injection_runs(loop, 50e3, 1 / (s * 0.5e-12))
    found = loopgain.double_injection(v_driver, v_load, -i_load)
    assert not np.allclose(found, loop, rtol=0.1)


def test_read_loop_from_wrdata(tmp_path):
    loop = two_pole(1000, 1e4, 10e6)
    s = 1j * FREQUENCY
    voltage, current = write_runs(tmp_path, FREQUENCY, *injection_runs(loop, 50e3, 1 / (s * 0.5e-12)))
    frequency, found = loopgain.read_loop(voltage, current)
    assert np.allclose(frequency, FREQUENCY)
    _, margin = two_pole_answer(1000, 1e4, 10e6)
    assert loopgain.phase_margin(frequency, found)[0] == pytest.approx(margin, abs=0.2)


# LOWEST OF TWO

@pytest.mark.parametrize("order", [("out", "mirror"), ("mirror", "out")])
def test_lowest_margin_in_both_orders(order):
    margins = {
        "out": loopgain.phase_margin(FREQUENCY, two_pole(1000, 1e4, 100e6))[0],
        "mirror": loopgain.phase_margin(FREQUENCY, two_pole(1000, 1e4, 10e6))[0],
    }
    ordered = {name: margins[name] for name in order}
    name, value = loopgain.lowest(ordered)
    assert name == "mirror"
    assert value == pytest.approx(two_pole_answer(1000, 1e4, 10e6)[1], abs=0.2)


# BAD INPUT

def test_no_unity_crossing_fails():
    with pytest.raises(MeasureError, match="does not cross unity"):
        loopgain.phase_margin(FREQUENCY, two_pole(1000, 1e4, 10e6) * 1e-4)
    with pytest.raises(MeasureError, match="does not cross unity"):
        loopgain.phase_margin(FREQUENCY[:100], two_pole(1000, 1e4, 10e6, FREQUENCY[:100]))


def test_garbled_loop_fails():
    loop = two_pole(1000, 1e4, 10e6)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        loopgain.phase_margin(FREQUENCY, broken)
    with pytest.raises(MeasureError, match="same length"):
        loopgain.phase_margin(FREQUENCY[:-1], loop)
    with pytest.raises(MeasureError, match="rising"):
        loopgain.phase_margin(FREQUENCY[::-1], loop)
    with pytest.raises(MeasureError, match="no margin"):
        loopgain.lowest({})


def _two_pole_runs(tmp_path):
    s = 1j * FREQUENCY
    return write_runs(tmp_path, FREQUENCY, *injection_runs(two_pole(1000, 1e4, 10e6), 50e3, 1 / (s * 0.5e-12)))


def test_missing_run_fails(tmp_path):
    voltage, current = _two_pole_runs(tmp_path)
    current.unlink()
    with pytest.raises(MeasureError, match="no such data file"):
        loopgain.read_loop(voltage, current)


def test_missing_column_fails(tmp_path):
    voltage, current = _two_pole_runs(tmp_path)
    current.write_text(current.read_text().replace("i_load_im", "i_load_xx"))
    with pytest.raises(MeasureError, match="no column i_load_im"):
        loopgain.read_loop(voltage, current)


def test_garbled_number_fails(tmp_path):
    voltage, current = _two_pole_runs(tmp_path)
    lines = voltage.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    voltage.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        loopgain.read_loop(voltage, current)


def test_runs_on_different_frequencies_fail(tmp_path):
    s = 1j * FREQUENCY
    runs = injection_runs(two_pole(1000, 1e4, 10e6), 50e3, 1 / (s * 0.5e-12))
    voltage, _ = write_runs(tmp_path, FREQUENCY, *runs)
    other = tmp_path / "other"
    other.mkdir()
    _, current = write_runs(other, FREQUENCY * 1.01, *runs)
    with pytest.raises(MeasureError, match="different frequencies"):
        loopgain.read_loop(voltage, current)
