"""Total harmonic distortion of a coherently sampled sine."""
import numpy as np

from .spicedata import MeasureError


def thd_dbc(samples, cycles, harmonics=10, min_amplitude=1e-3):
    """THD in dBc of uniform samples that span exactly `cycles` periods.

    The fundamental sits in FFT bin `cycles` and harmonic k in bin k*cycles, so
    no window is used. Harmonics above Nyquist are left out.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise MeasureError("THD needs a one-dimensional record of 16 samples or more")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("THD record holds NaN or infinite values")
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("THD needs a whole number of cycles")
    cycles = int(cycles)

    spectrum = np.abs(np.fft.rfft(samples)) / samples.size
    bins = [k * cycles for k in range(1, harmonics + 1) if k * cycles < spectrum.size]
    if len(bins) < 2:
        raise MeasureError("record too short for any harmonic")

    fundamental = 2 * spectrum[bins[0]]
    if fundamental < min_amplitude:
        raise MeasureError(f"fundamental of {fundamental:.3g} V is too small to judge: dead output")
    distortion = np.sqrt(np.sum(spectrum[bins[1:]] ** 2)) * 2
    return 20 * np.log10(max(distortion, 1e-300) / fundamental)


def uniform_window(time, values, start, period, cycles, points_per_cycle):
    """Samples of an already uniform record over [start, start + cycles * period)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    count = cycles * points_per_cycle
    step = period / points_per_cycle
    wanted = start + step * np.arange(count)
    index = np.searchsorted(time, wanted - step * 1e-3)
    if index[-1] >= time.size:
        raise MeasureError("record ends before the THD window does")
    if np.max(np.abs(time[index] - wanted)) > step * 1e-3:
        raise MeasureError("record is not uniform over the THD window")
    return values[index]
