import numpy as np
import pytest

from lipzero.spicedata import MeasureError
from lipzero.thd import thd_dbc, uniform_window


def tone(cycles, points, amplitudes, offset=0.8):
    phase = 2 * np.pi * cycles * np.arange(points) / points
    return offset + sum(a * np.sin(k * phase + 0.3 * k) for k, a in enumerate(amplitudes, start=1))


def test_known_harmonics():
    # second at -66 dBc and third at -60 dBc: sqrt(0.5e-3**2 + 1e-3**2) / 1 -> -59.03 dBc
    record = tone(2, 20000, [0.5, 0.25e-3, 0.5e-3])
    expected = 20 * np.log10(np.hypot(0.5e-3, 1e-3))
    assert thd_dbc(record, 2) == pytest.approx(expected, abs=0.01)


def test_factor_of_two_is_seen():
    small = thd_dbc(tone(2, 20000, [0.5, 0.5e-3]), 2)
    large = thd_dbc(tone(2, 20000, [0.5, 1e-3]), 2)
    assert large - small == pytest.approx(6.02, abs=0.02)


def test_amplitude_independent_of_offset_and_scale():
    assert thd_dbc(tone(2, 8000, [1.0, 1e-4], offset=0), 2) == pytest.approx(-80, abs=0.01)


def test_dead_output_fails():
    with pytest.raises(MeasureError, match="dead output"):
        thd_dbc(np.full(20000, 0.8), 2)


def test_fractional_cycles_fail():
    with pytest.raises(MeasureError):
        thd_dbc(tone(2, 20000, [0.5]), 2.5)


def test_garbled_record_fails():
    record = tone(2, 20000, [0.5, 1e-3])
    record[100] = np.nan
    with pytest.raises(MeasureError):
        thd_dbc(record, 2)


def test_uniform_window_picks_the_samples():
    time = np.arange(0, 40e-6 + 1e-12, 10e-9)
    values = np.sin(2 * np.pi * 1e5 * time)
    window = uniform_window(time, values, 20e-6, 10e-6, 2, 1000)
    assert window.size == 2000
    assert window[0] == pytest.approx(values[2000])


def test_uniform_window_refuses_a_non_uniform_record():
    time = np.sort(np.random.default_rng(1).uniform(0, 40e-6, 4000))
    with pytest.raises(MeasureError):
        uniform_window(time, np.zeros_like(time), 20e-6, 10e-6, 2, 1000)


def test_uniform_window_refuses_a_short_record():
    time = np.arange(0, 30e-6, 10e-9)
    with pytest.raises(MeasureError):
        uniform_window(time, np.zeros_like(time), 20e-6, 10e-6, 2, 1000)
