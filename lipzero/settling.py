"""Settling time of output steps."""
import numpy as np

from .spicedata import MeasureError


def settling_time(time, output, edge, end, step, tolerance, step_error=0.02, final_span=0.5e-6):
    """Time from the input edge at `edge` to the output's last exit from its band.

    The final value is the mean output over the last `final_span` before `end`,
    and the band is final +- tolerance. The step (final minus the value just
    before the edge) must be `step` within `step_error`, and the output must end
    inside the band, or the figure is refused.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size != output.size or time.size < 4:
        raise MeasureError("settling needs matching time and output records")
    if not (time[0] < edge < end <= time[-1]):
        raise MeasureError(f"step window {edge:.3g} to {end:.3g} s lies outside the record")

    before = output[np.searchsorted(time, edge) - 1]
    tail = (time >= end - final_span) & (time <= end)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few points to take the final value")
    final = np.mean(output[tail])

    moved = final - before
    if abs(moved - step) > abs(step) * step_error:
        raise MeasureError(f"output moved {moved:.4g} V where {step:.4g} V was expected")

    window = (time >= edge) & (time <= end)
    t = time[window]
    outside = np.abs(output[window] - final) > tolerance
    if outside[-1] or np.any(outside[t >= end - final_span]):
        raise MeasureError("output does not end inside the settling band")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the last crossing into the band
    t0, t1 = t[last], t[last + 1]
    e0 = abs(output[window][last] - final) - tolerance
    e1 = abs(output[window][last + 1] - final) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return crossing - edge


def input_edges(time, stimulus, threshold=1e-3, gap=100e-9):
    """Start times and sizes of the steps of a piecewise-constant stimulus.

    Samples that move by more than `threshold` of the stimulus's largest value
    belong to an edge; moves less than `gap` apart are one edge, because the
    simulator may place several points on one ramp. An edge runs from the level
    `gap` before its first large move, so a first step on the ramp smaller than
    the threshold still counts, to the level `gap` after its last move.
    """
    time = np.asarray(time, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    change = np.abs(np.diff(stimulus))
    moving = np.nonzero(change > threshold * np.max(np.abs(stimulus) + 1e-30))[0]
    if moving.size == 0:
        return []
    groups = [[moving[0], moving[0]]]
    for index in moving[1:]:
        if time[index] - time[groups[-1][1] + 1] < gap:
            groups[-1][1] = index
        else:
            groups.append([index, index])
    edges = []
    for first, last in groups:
        earliest = max(np.searchsorted(time, time[first] - gap) - 1, 0)
        before = stimulus[earliest]
        start = first
        while start > earliest and stimulus[start] != before:
            start -= 1
        after = min(np.searchsorted(time, time[last + 1] + gap), time.size - 1)
        edges.append((time[start], stimulus[after] - before))
    return edges
