"""Wake-up time after power-down is released."""
import numpy as np

from .spicedata import MeasureError


def release_time(time, pd, vdd):
    """First time that pd falls through half the supply."""
    time = np.asarray(time, dtype=float)
    pd = np.asarray(pd, dtype=float)
    high = pd > vdd / 2
    if not high[0]:
        raise MeasureError("power-down is not asserted at the start of the record")
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if falls.size == 0:
        raise MeasureError("power-down is never released")
    index = falls[0]
    fraction = (pd[index] - vdd / 2) / (pd[index] - pd[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake_time(time, output, release, expected, tolerance=1e-3, asleep_distance=0.3,
              final_error=5e-3, final_span=0.5e-6):
    """Time from release until the output stays within `tolerance` of its final value.

    The final value is the mean over the last `final_span` of the record. The
    figure is refused unless the output sat at least `asleep_distance` from it
    just before release (it was really asleep) and the final value lies within
    `final_error` of `expected` (it really woke).
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size != output.size or time.size < 4:
        raise MeasureError("wake-up needs matching time and output records")
    if not (time[0] < release < time[-1] - final_span):
        raise MeasureError("release lies outside the record")

    tail = time >= time[-1] - final_span
    final = np.mean(output[tail])
    if abs(final - expected) > final_error:
        raise MeasureError(f"output ends at {final:.4f} V, not within {final_error * 1e3:.0f} mV "
                           f"of {expected:.3f} V: it did not wake")
    asleep = output[np.searchsorted(time, release) - 1]
    if abs(asleep - final) < asleep_distance:
        raise MeasureError(f"output sat at {asleep:.4f} V before release, within "
                           f"{asleep_distance:.2f} V of its final value: it never slept")

    after = time >= release
    t = time[after]
    outside = np.abs(output[after] - final) > tolerance
    if outside[-1]:
        raise MeasureError("output ends outside the wake-up band")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return t[last + 1] - release
