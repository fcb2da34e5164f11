"""Loop gain by double injection, and phase margin."""
import numpy as np

from .spicedata import MeasureError


def middlebrook(tv, ti):
    """Loop gain from the voltage- and current-injection ratios.

    tv = -v(amplifier side) / v(load side) with the series voltage injected;
    ti = -i(from amplifier) / i(into load) with the shunt current injected.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the worst unity crossing of the loop gain.

    The loop gain must be positive and above unity at the lowest frequency
    (negative feedback), and must fall through unity within the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size != loop_gain.size or frequency.size < 4:
        raise MeasureError("phase margin needs matching frequency and loop-gain records")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain holds NaN or infinite values")

    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase is {phase[0]:.1f} deg at the lowest frequency: "
                           "not negative feedback")

    above = magnitude > 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never falls through unity")
    margins = []
    for index in crossings:
        l0, l1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
        fraction = l0 / (l0 - l1)
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180.0 + crossing_phase)
    return min(margins)


def crossover(frequency, loop_gain):
    """Frequency of the first unity crossing, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never falls through unity")
    index = crossings[0]
    l0, l1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = l0 / (l0 - l1)
    return float(np.exp(np.log(frequency[index]) + fraction *
                        (np.log(frequency[index + 1]) - np.log(frequency[index]))))
