import numpy as np
import pytest

from lipzero.spicedata import MeasureError
from lipzero.wakeup import release_time, wake_time


def record(asleep=0.35, final=0.8, tau=1e-6, release=5e-6, end=35e-6, dt=2e-9):
    time = np.arange(0, end, dt)
    output = np.full(time.size, asleep)
    after = time >= release
    output[after] = final + (asleep - final) * np.exp(-(time[after] - release) / tau)
    pd = np.where(time < release, 1.8, 0.0)
    return time, output, pd


def test_first_order_wake():
    time, output, _ = record(tau=1e-6)
    assert wake_time(time, output, 5e-6, 0.8) == pytest.approx(1e-6 * np.log(0.45 / 1e-3), rel=0.01)


def test_slower_wake_reads_longer():
    time, output, _ = record(tau=2e-6)
    assert wake_time(time, output, 5e-6, 0.8) == pytest.approx(2e-6 * np.log(0.45 / 1e-3), rel=0.01)


def test_release_from_pd():
    time, _, pd = record()
    assert release_time(time, pd, 1.8) == pytest.approx(5e-6, abs=3e-9)


def test_output_that_never_wakes_fails():
    time, output, _ = record(final=0.35)
    with pytest.raises(MeasureError, match="did not wake"):
        wake_time(time, output, 5e-6, 0.8)


def test_output_that_never_sleeps_fails():
    time, output, _ = record(asleep=0.8)
    with pytest.raises(MeasureError, match="never slept"):
        wake_time(time, output, 5e-6, 0.8)


def test_output_still_moving_at_the_end_fails():
    time, output, _ = record(tau=10e-6)
    with pytest.raises(MeasureError):
        wake_time(time, output, 5e-6, 0.8)


def test_pd_never_released_fails():
    time, _, _ = record()
    with pytest.raises(MeasureError, match="never released"):
        release_time(time, np.full(time.size, 1.8), 1.8)


def test_pd_not_asserted_fails():
    time, _, _ = record()
    with pytest.raises(MeasureError, match="not asserted"):
        release_time(time, np.zeros(time.size), 1.8)
