import numpy as np
import pytest

from lipzero.loopgain import crossover, middlebrook, phase_margin
from lipzero.spicedata import MeasureError

FREQUENCY = np.logspace(1, 9, 801)


def two_pole(gain, p1, p2, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_margin(gain, p1, p2):
    # |T|^2 = 1 is a quadratic in w^2
    a, b = 1 / (2 * np.pi * p1) ** 2, 1 / (2 * np.pi * p2) ** 2
    x = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    w = np.sqrt(x)
    return 180 - np.degrees(np.arctan(w / (2 * np.pi * p1)) + np.arctan(w / (2 * np.pi * p2))), w / (2 * np.pi)


def test_two_pole_margin():
    margin, fc = exact_margin(3000, 1.5e3, 20e6)
    loop = two_pole(3000, 1.5e3, 20e6)
    assert phase_margin(FREQUENCY, loop) == pytest.approx(margin, abs=0.1)
    assert crossover(FREQUENCY, loop) == pytest.approx(fc, rel=0.005)


def test_factor_of_two_in_gain_is_seen():
    low = phase_margin(FREQUENCY, two_pole(3000, 1.5e3, 20e6))
    high = phase_margin(FREQUENCY, two_pole(6000, 1.5e3, 20e6))
    assert low - high == pytest.approx(exact_margin(3000, 1.5e3, 20e6)[0] - exact_margin(6000, 1.5e3, 20e6)[0], abs=0.1)
    assert low - high > 3


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative feedback"):
        phase_margin(FREQUENCY, -two_pole(3000, 1.5e3, 20e6))


def test_gain_below_unity_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, two_pole(0.5, 1.5e3, 20e6))


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQUENCY[:200], two_pole(3000, 1.5e3, 20e6, FREQUENCY[:200]))


def two_crossings(first_phase, second_phase):
    """Loop gain that falls through unity at 1 MHz, rises, and falls again at 10 MHz."""
    frequency = np.logspace(3, 9, 601)
    decade = np.log10(frequency)
    magnitude = 10 ** np.interp(decade, [3, 6, 6.5, 7, 9], [2, 0, 0.5, 0, -3])
    phase = np.interp(decade, [3, 5, 6, 6.5, 7, 8, 9], [0, -90, first_phase, -120, second_phase, -200, -250])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_worst_of_two_crossings_in_either_order():
    frequency, loop = two_crossings(-110, -140)
    assert phase_margin(frequency, loop) == pytest.approx(40, abs=2)
    frequency, loop = two_crossings(-140, -110)
    assert phase_margin(frequency, loop) == pytest.approx(40, abs=2)


def test_middlebrook_recovers_a_known_loop():
    # amplifier of gain -A behind Ro, loaded by R parallel C, broken at its output
    gain, ro, rl, cl = 1000.0, 1e3, 1e3, 1e-9
    s = 2j * np.pi * FREQUENCY
    zl = rl / (1 + s * rl * cl)
    vy = (1 / ro) / ((1 + gain) / ro + 1 / zl)
    tv = -(vy - 1) / vy
    node = 1 / ((1 + gain) / ro + 1 / zl)
    load = node / zl
    ti = -(load - 1) / load
    np.testing.assert_allclose(middlebrook(tv, ti), gain * zl / (ro + zl), rtol=1e-9)



def test_two_pole_margin_through_the_break():
    # a two-pole amplifier behind ro into rl, broken at its output: the loop is
    # a(s) rl / (ro + rl), whose margin has the closed form above
    gain, p1, p2, ro, rl = 6000.0, 1.5e3, 20e6, 1e3, 3e3
    amplifier = two_pole(gain, p1, p2)
    vy = (1 / ro) / ((1 + amplifier) / ro + 1 / rl)
    tv = -(vy - 1) / vy
    load = (1 / ((1 + amplifier) / ro + 1 / rl)) / rl
    ti = -(load - 1) / load
    margin, fc = exact_margin(gain * rl / (ro + rl), p1, p2)
    loop = middlebrook(tv, ti)
    assert phase_margin(FREQUENCY, loop) == pytest.approx(margin, abs=0.1)
    assert crossover(FREQUENCY, loop) == pytest.approx(fc, rel=0.005)

def test_garbled_loop_gain_fails():
    loop = two_pole(3000, 1.5e3, 20e6)
    loop[300] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, loop)
