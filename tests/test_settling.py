import numpy as np
import pytest

from lipzero.settling import input_edges, settling_time
from lipzero.spicedata import MeasureError

BAND = 250e-6


def exponential_steps(steps, span=4e-6, dt=1e-9):
    """Output records of first-order steps: (size, time constant) for each span."""
    time = np.arange(0, span * (len(steps) + 1), dt)
    output = np.full(time.size, 0.8)
    stimulus = np.full(time.size, 0.35)
    level, drive = 0.8, 0.35
    for number, (size, tau) in enumerate(steps):
        edge = span * (number + 1)
        after = time >= edge
        output[after] = level + size * (1 - np.exp(-(time[after] - edge) / tau))
        level += size
        drive -= size / 2
        stimulus[after] = drive
    return time, output, stimulus


def expected(size, tau):
    return tau * np.log(abs(size) / BAND)


def test_first_order_step():
    time, output, _ = exponential_steps([(0.5, 80e-9)])
    settled = settling_time(time, output, 4e-6, time[-1], 0.5, BAND)
    assert settled == pytest.approx(expected(0.5, 80e-9), rel=0.01)


def test_falling_step():
    time, output, _ = exponential_steps([(-0.5, 120e-9)])
    settled = settling_time(time, output, 4e-6, time[-1], -0.5, BAND)
    assert settled == pytest.approx(expected(0.5, 120e-9), rel=0.01)


def test_wrong_direction_fails():
    time, output, _ = exponential_steps([(0.5, 80e-9)])
    with pytest.raises(MeasureError, match="moved"):
        settling_time(time, output, 4e-6, time[-1], -0.5, BAND)


def test_dead_output_fails():
    time = np.arange(0, 8e-6, 1e-9)
    with pytest.raises(MeasureError, match="moved"):
        settling_time(time, np.full(time.size, 0.8), 4e-6, time[-1], 0.5, BAND)


def test_short_step_fails():
    time, output, _ = exponential_steps([(0.48, 80e-9)])
    with pytest.raises(MeasureError, match="moved"):
        settling_time(time, output, 4e-6, time[-1], 0.5, BAND)


def test_unsettled_output_fails():
    time, output, _ = exponential_steps([(0.5, 80e-9)])
    ringing = output + 1e-3 * np.sin(2 * np.pi * 3e6 * time) * (time > 4e-6)
    with pytest.raises(MeasureError, match="end inside"):
        settling_time(time, ringing, 4e-6, time[-1], 0.5, BAND)


def test_missing_window_fails():
    time, output, _ = exponential_steps([(0.5, 80e-9)])
    with pytest.raises(MeasureError):
        settling_time(time, output, 9e-6, 12e-6, 0.5, BAND)


def test_edges_found_with_their_size():
    time, _, stimulus = exponential_steps([(0.5, 80e-9), (-0.5, 80e-9)])
    edges = input_edges(time, stimulus)
    assert [t for t, _ in edges] == pytest.approx([4e-6, 8e-6], abs=2e-9)
    assert [round(change, 3) for _, change in edges] == [-0.25, 0.25]


def test_small_first_move_counts_in_the_edge():
    # the first point on the ramp moves less than the threshold, so the ramp's
    # large moves begin one point after the edge
    time = np.array([0, 1e-6, 1.00000001e-6, 1.000001e-6, 1.000005e-6, 2e-6, 3e-6])
    stimulus = np.array([0.6, 0.6, 0.59946, 0.55, 0.35, 0.35, 0.35])
    edges = input_edges(time, stimulus)
    assert len(edges) == 1
    assert edges[0][0] == pytest.approx(1e-6)
    assert edges[0][1] == pytest.approx(-0.25)


def test_ramp_split_by_close_points_is_one_edge():
    # a 5 ns ramp sampled with two points a femtosecond apart in the middle
    time = np.array([0, 1e-6, 1.0000025e-6, 1.000002500001e-6, 1.000005e-6, 2e-6, 3e-6])
    stimulus = np.array([0.35, 0.35, 0.225, 0.2249999, 0.1, 0.1, 0.1])
    edges = input_edges(time, stimulus)
    assert len(edges) == 1
    assert edges[0][1] == pytest.approx(-0.25)
