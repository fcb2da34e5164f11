"""Fits that turn the model bench's block runs into parameters of the error model."""
import numpy as np
from scipy.optimize import least_squares

from .settling import input_edges
from .spicedata import MeasureError
from .tracking import stage_admittances, stage_elements

# The op-amp's harmonics are near 1 uV at its input, so a DC fit is good once its
# rms residual is a few nV.
FIT_TARGET = 3e-9
FIT_MAX_ORDER = 20


def low_frequency_value(frequency, values, upper=1e3, spread=0.01):
    """Median of the values at frequencies up to `upper`, refused unless they are flat there."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    below = frequency <= upper
    if np.count_nonzero(below) < 3:
        raise MeasureError(f"fewer than three points below {upper:.3g} Hz")
    value = float(np.median(values[below]))
    deviation = np.max(np.abs(values[below] - value))
    if not np.isfinite(value) or deviation > spread * abs(value):
        raise MeasureError(f"not flat below {upper:.3g} Hz: {value:.4g} varies by {deviation:.3g}")
    return value


def miller_stage(frequency, out, v1, sig, load, cc, crossover):
    """Op-amp elements from the loop bench's runs at one output level.

    out, v1 and sig are the runs of tracking.stage_elements; load is the current
    from the op-amp output into the load in the out run. Removing load / vout
    from Y2 leaves the op-amp's own output admittance. gm6, c1, c2 and rz are
    taken at the crossover, g2, go1 and gm1 where they are flat at low frequency.
    tau1 is the first stage's delay, mostly the mirror pole, from the phase lag of
    its transconductance at the crossover, read as one pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] < crossover < frequency[-1]:
        raise MeasureError("loop crossover lies outside the sweep")
    omega = 2 * np.pi * frequency
    elements = stage_elements(frequency, out, v1, sig, cc)
    _, y2, y1, gm1 = stage_admittances(frequency, out, v1, sig, cc)
    own = y2 - np.asarray(load) / out["vout"]

    def at_crossover(values):
        return float(np.interp(np.log(crossover), np.log(frequency), values))

    result = {
        "gm6": at_crossover(elements["gm6"]),
        "c1": at_crossover(elements["c1"]),
        "c2": at_crossover(own.imag / omega),
        "rz": at_crossover(elements["rz"]),
        "cc": float(cc),
        "g2": low_frequency_value(frequency, own.real),
        "go1": low_frequency_value(frequency, y1.real),
        "gm1": low_frequency_value(frequency, elements["g1"]),
        "tau1": at_crossover(np.tan(-np.angle(gm1)) / omega),
    }
    for name in ("gm6", "c1", "c2", "rz", "cc", "g2", "go1", "gm1", "tau1"):
        if not result[name] > 0:
            raise MeasureError(f"Miller stage: {name} is {result[name]:.4g}, not positive")
    return result


def bias_line(frequency, vbp_held, out_held, vbp_loop, vout_loop, upper=1e6):
    """The vbp line's elements from two AC runs, at frequencies up to `upper`.

    Held run: 1 A into vbp with vout and v1 held, so vbp = 1 / (gbp + s c) and
    the current into the vout holder is -gm7 vbp (real part). Loop run: the
    driver's own loop, where vbp / vout = s cbo / (gbp + s (cbp + cbo)), whose
    inverse has real part 1/k and imaginary part -1 / (k omega tau) with
    k = cbo / (cbp + cbo) and tau = (cbp + cbo) / gbp.
    """
    frequency = np.asarray(frequency, dtype=float)
    band = frequency <= upper
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"bias line: fewer than three points up to {upper:.3g} Hz")
    omega = 2 * np.pi * frequency[band]
    admittance = 1 / np.asarray(vbp_held, dtype=complex)[band]
    transconductance = -np.asarray(out_held, dtype=complex)[band] * admittance
    inverse = np.asarray(vout_loop, dtype=complex)[band] / np.asarray(vbp_loop, dtype=complex)[band]
    gbp = float(np.median(admittance.real))
    gm7 = float(np.median(transconductance.real))
    share = 1 / float(np.median(inverse.real))
    tau = float(np.median(inverse.real / (-inverse.imag * omega)))
    for name, value, values in (("gbp", gbp, admittance.real), ("gm7", gm7, transconductance.real),
                                ("1/k", 1 / share, inverse.real)):
        if not value > 0 or np.max(np.abs(values - value)) > 0.02 * value:
            raise MeasureError(f"bias line: {name} is {value:.4g}, not positive and flat below {upper:.3g} Hz")
    if not tau > 0:
        raise MeasureError(f"bias line: time constant {tau:.4g} s is not positive")
    total = tau * gbp
    return {"gbp": gbp, "gm7": gm7, "cbo": share * total, "cbp": (1 - share) * total}


def level_dependence(levels, values, centre):
    """Relative slope (1/V) and curvature (1/V^2) of a value against the output level.

    levels and values hold three output levels and the value at each; the value at
    `centre` (one of the levels) is the reference, and value / reference - 1 =
    slope (v - centre) + curve (v - centre)^2 goes through the other two exactly.
    """
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size != 3 or values.size != 3 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("level dependence needs three positive values at three levels")
    middle = int(np.argmin(np.abs(levels - centre)))
    others = [index for index in range(3) if index != middle]
    shifts = levels[others] - levels[middle]
    if np.min(np.abs(shifts)) < 0.1 or shifts[0] * shifts[1] >= 0:
        raise MeasureError("level dependence needs one level on each side of the centre")
    relative = values[others] / values[middle] - 1
    slope, curve = np.linalg.solve(np.column_stack([shifts, shifts ** 2]), relative)
    return float(slope), float(curve)


def open_loop(frequency, gain):
    """DC gain (linear) and the -3 dB frequency of an open-loop response."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if frequency.size < 4 or magnitude.size != frequency.size or not np.all(np.isfinite(magnitude)):
        raise MeasureError("open loop needs matching, finite frequency and gain records")
    a0 = float(magnitude[0])
    if abs(magnitude[1] / a0 - 1) > 1e-3:
        raise MeasureError("open-loop gain is not flat at the lowest frequency")
    below = np.nonzero(magnitude < a0 / np.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError("open-loop gain never falls 3 dB")
    index = below[0]
    l0, l1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = (l0 - np.log(a0 / np.sqrt(2))) / (l0 - l1)
    pole = np.exp(np.log(frequency[index - 1]) + fraction *
                  (np.log(frequency[index]) - np.log(frequency[index - 1])))
    return a0, float(pole)


def slew_rates(time, output, stimulus, low, high, step=0.5e-9, level_error=0.02):
    """Peak dv/dt of the output on its rising and on its falling steps, in V/s.

    Every step must run between `low` and `high` within `level_error`. The
    record is resampled every `step` first: the simulator places points
    femtoseconds apart at breakpoints, and their differences are noise. The
    steepest point of each step counts, so the rates include any fast start.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    edges = input_edges(time, stimulus)
    if len(edges) < 2:
        raise MeasureError("slew: the stimulus has fewer than two steps")
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, output)
    slope = np.diff(uniform) / step
    middle = grid[:-1]
    rises, falls = [], []
    for number, (edge, _) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        window = (middle >= edge) & (middle < end)
        before = output[np.searchsorted(time, edge) - 1]
        after = output[np.searchsorted(time, end) - 1]
        rising = after > before
        start, finish = (low, high) if rising else (high, low)
        if abs(before - start) > level_error or abs(after - finish) > level_error:
            raise MeasureError(f"slew: the step at {edge * 1e6:.3f} us runs from {before:.3f} to "
                               f"{after:.3f} V, not from {start} to {finish} V")
        if rising:
            rises.append(float(np.max(slope[window])))
        else:
            falls.append(float(-np.min(slope[window])))
    if not rises or not falls:
        raise MeasureError("slew: the record needs a rising and a falling step")
    return min(rises), min(falls)


def scatter_floor(values):
    """Standard deviation of the point-to-point scatter of a densely sampled smooth curve.

    Fourth differences cancel the smooth part; for independent scatter of
    deviation s they have deviation s * sqrt(70).
    """
    values = np.asarray(values, dtype=float)
    if values.size < 16:
        raise MeasureError("too few points to judge the scatter")
    return float(np.std(np.diff(values, 4)) / np.sqrt(70))


def polynomial_fit(vout, vid, window, target=FIT_TARGET, max_order=FIT_MAX_ORDER):
    """vid as a polynomial of x = (vout - center) / half_span over a window of vout.

    The order is the lowest whose rms residual is below `target`, or below
    twice the sweep's own scatter when that is larger: higher orders would only
    follow the solver. The fit is made in Legendre form, which stays well
    conditioned at high orders, and the residual is taken on the converted
    power-series coefficients that the model evaluates.
    """
    vout = np.asarray(vout, dtype=float)
    vid = np.asarray(vid, dtype=float)
    if vout.size != vid.size or not np.all(np.isfinite(vout)) or not np.all(np.isfinite(vid)):
        raise MeasureError("DC fit needs matching, finite vout and vid records")
    low, high = window
    inside = (vout >= low) & (vout <= high)
    if vout.min() > low or vout.max() < high:
        raise MeasureError(f"the sweep reaches {vout.min():.3f} to {vout.max():.3f} V, "
                           f"short of the window {low} to {high} V")
    ordering = np.argsort(vout[inside])
    center, half_span = (low + high) / 2, (high - low) / 2
    x = (vout[inside][ordering] - center) / half_span
    y = vid[inside][ordering]
    if x.size < 2 * max_order:
        raise MeasureError(f"{x.size} points in the window are too few for the fit")

    floor = scatter_floor(y)
    if floor > target:
        raise MeasureError(f"the sweep scatters by {floor * 1e9:.2f} nV, above the "
                           f"{target * 1e9:.1f} nV that the fit must reach")
    wanted = max(target, 2 * floor)
    residuals = []
    for order in range(1, max_order + 1):
        series = np.polynomial.Legendre.fit(x, y, order, domain=[-1, 1])
        coefficients = series.convert(kind=np.polynomial.Polynomial).coef
        residual = float(np.sqrt(np.mean((y - np.polynomial.polynomial.polyval(x, coefficients)) ** 2)))
        residuals.append(residual)
        if residual <= wanted:
            return {"window": [float(low), float(high)], "center": float(center),
                    "half_span": float(half_span), "coefficients": [float(c) for c in coefficients],
                    "order": order, "residual_v": residual, "scatter_v": floor,
                    "residuals_v": residuals}
    raise MeasureError(f"no order up to {max_order} fits the window {low} to {high} V within "
                       f"{wanted * 1e9:.1f} nV (best {min(residuals) * 1e9:.2f} nV)")


def slope_resistance(voltage, current):
    """Resistance from the slope of a current against the voltage that drives it."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 2 or voltage.size != current.size or np.ptp(voltage) == 0:
        raise MeasureError("resistance needs two or more points at different voltages")
    slope = np.polyfit(voltage, current, 1)[0]
    if not slope > 0:
        raise MeasureError(f"current falls as the voltage rises (slope {slope:.3g} S)")
    return float(1 / slope)


def network_capacitances(frequency, driven_out, driven_inn):
    """cf, c_out and c_inn of a pi network from its port currents at one frequency.

    Each run maps "inn" and "vout" to the current into the network at that port,
    per volt on the driven port with the other port held at zero.
    """
    omega = 2 * np.pi * float(frequency)
    transfer = complex(driven_out["inn"])
    result = {
        "cf": -transfer.imag / omega,
        "c_out": (complex(driven_out["vout"]) + transfer).imag / omega,
        "c_inn": (complex(driven_inn["inn"]) + complex(driven_inn["vout"])).imag / omega,
    }
    if abs(complex(driven_inn["vout"]) - transfer) > 1e-6 * abs(transfer):
        raise MeasureError("the network's transfer admittances differ each way: not a passive two-port")
    for name, value in result.items():
        if not value > 0:
            raise MeasureError(f"network: {name} is {value:.4g} F, not positive")
    return result


def input_capacitance(frequency, current, voltage):
    """Capacitance of a port from the current into it per volt across it."""
    admittance = complex(current) / complex(voltage)
    capacitance = admittance.imag / (2 * np.pi * float(frequency))
    if not capacitance > 0:
        raise MeasureError(f"input capacitance is {capacitance:.4g} F, not positive")
    return capacitance


def noise_fit(frequency, density, low=10.0, high=1e6):
    """White level and 1/f coefficient of S(f) = white + flicker / f, in V^2/Hz and V^2.

    density is in V/sqrt(Hz). The fit is made on log S, so every decade of a
    log-spaced sweep weighs alike; the rms of the log error is returned in dB.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 8:
        raise MeasureError(f"noise needs eight or more points from {low:.3g} to {high:.3g} Hz")
    f, spectrum = frequency[band], density[band] ** 2
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise MeasureError("noise density holds values that are not positive and finite")

    def error(logs):
        return np.log(np.exp(logs[0]) + np.exp(logs[1]) / f) - np.log(spectrum)

    start = [np.log(spectrum[-1]), np.log(spectrum[0] * f[0])]
    solution = least_squares(error, start, method="lm", xtol=1e-12, ftol=1e-12)
    white, flicker = np.exp(solution.x)
    rms_db = float(10 * np.sqrt(np.mean(error(solution.x) ** 2)) / np.log(10))
    return float(white), float(flicker), rms_db
