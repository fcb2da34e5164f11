"""Fits that turn the model bench's block runs into parameters of the error model."""
import numpy as np
from scipy.optimize import least_squares, lsq_linear

from .settling import input_edges
from .spicedata import MeasureError
from .model.parameters import segment_capacitance
from .tracking import stage_admittances, stage_elements

# The loop returns about 0.08 A/V at the output node at low frequency, so 0.5 nA of
# error in the output stage's law moves vout by some 6 nV, 40 dB under its harmonics.
OUTPUT_TARGET = 0.5e-9
OUTPUT_MAX_ORDERS = (4, 16)
LINE_TARGET = 1e-6
# The pair's harmonic currents at 100 kHz are near 0.1 nA.
PAIR_TARGET = 0.1e-12
PAIR_MAX_ORDER = 9
# the wide sweep serves slewing only
TAIL_TARGET = 0.01
GATE_DRAIN_TARGET = 0.05e-15
PULL_UP_TARGET = 1e-3
# Mz carries the Miller current, 0.6 uA at 100 kHz
NULLING_TARGET = 0.5e-9
NULLING_SPANS = (12e-3, 10e-3)
NULLING_MAX_ORDERS = (6, 7)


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


def miller_stage(frequency, out, v1, sig, load, cc, crossover, cgd=0.0, cdg=0.0):
    """Op-amp elements from the loop bench's runs at one output level.

    out, v1 and sig are the runs of tracking.stage_elements; load is the current
    from the op-amp output into the load in the out run; cc, cgd and cdg are
    the capacitances of tracking.stage_admittances. Removing load / vout
    from Y2 leaves the op-amp's own output admittance. gm6, c1, c2 and rz are
    taken at the crossover, g2, go1 and gm1 where they are flat at low frequency.
    tau1 is the first stage's delay, mostly the mirror pole, from the phase lag of
    its transconductance at the crossover, read as one pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] < crossover < frequency[-1]:
        raise MeasureError("loop crossover lies outside the sweep")
    omega = 2 * np.pi * frequency
    elements = stage_elements(frequency, out, v1, sig, cc, cgd, cdg)
    _, y2, y1, gm1 = stage_admittances(frequency, out, v1, sig, cc, cgd, cdg)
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


def _finite(*records):
    arrays = [np.asarray(record, dtype=float) for record in records]
    if any(array.shape != arrays[0].shape for array in arrays) or arrays[0].size == 0:
        raise MeasureError("records of different lengths")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("records hold NaN or infinite values")
    return arrays


def lowest_order(x, y, target, max_order, what):
    """Power-series fit of y in x (scaled to about +-1) at the lowest order whose rms residual
    reaches the target, or twice the record's own scatter when that is larger.

    Returns the coefficients, the residual and the residual of every order tried.
    """
    floor = scatter_floor(y[np.argsort(x)])
    wanted = max(target, 2 * floor)
    residuals = []
    for order in range(1, max_order + 1):
        if x.size < 2 * (order + 1):
            break
        coefficients = np.polynomial.polynomial.polyfit(x, y, order)
        residual = float(np.sqrt(np.mean((y - np.polynomial.polynomial.polyval(x, coefficients)) ** 2)))
        residuals.append(residual)
        if residual <= wanted:
            return coefficients, residual, residuals
    raise MeasureError(f"{what}: no order up to {len(residuals)} fits within {wanted:.3g} "
                       f"(best {min(residuals, default=float('nan')):.3g})")


def first_stage(near_input, near_current, wide_input, wide_current, near_target=PAIR_TARGET,
                tail_target=TAIL_TARGET, max_order=PAIR_MAX_ORDER):
    """The pair's law i = i5 tanh(gm1 w / i5) from its current into a held v1.

    w = v + k2 v^2 + k3 v^3 + ... with v the input less the offset. The near sweep
    (a few mV) fixes gm1, the offset and the slope and curvature at the centre,
    which set k2 and k3 for any i5. The wide sweep (to both plateaus) then sets
    the tail current i5 and the higher terms, as few as reach `tail_target` of i5
    in rms.
    """
    near_input, near_current = _finite(near_input, near_current)
    wide_input, wide_current = _finite(wide_input, wide_current)
    span = np.max(np.abs(near_input))
    series, near_residual, _ = lowest_order(near_input / span, near_current, near_target,
                                            max_order, "first stage near its centre")
    series = series / span ** np.arange(series.size)
    if series.size < 4:
        series = np.concatenate([series, np.zeros(4 - series.size)])
    gm1 = float(series[1])
    if not gm1 > 0:
        raise MeasureError(f"first stage: gm1 is {gm1:.4g} S, not positive")
    # expand about the zero crossing, by Newton from the centre
    offset = -series[0] / gm1
    for _ in range(20):
        value = np.polynomial.polynomial.polyval(offset, series)
        offset -= value / np.polynomial.polynomial.polyval(offset, np.polynomial.polynomial.polyder(series))
    about = np.polynomial.Polynomial(series)(np.polynomial.Polynomial([offset, 1.0])).coef
    about = np.concatenate([about, np.zeros(max(0, 4 - about.size))])
    gm1 = float(about[1])
    curvature = float(about[2])
    cubic = float(about[3])

    plateau = np.max(np.abs(wide_current))
    order = np.argsort(wide_input)
    ends = np.abs(np.diff(wide_current[order])[[0, -1]] / np.diff(wide_input[order])[[0, -1]])
    if np.min(wide_current) > -0.9 * plateau or np.max(wide_current) < 0.9 * plateau or np.max(ends) > 0.05 * gm1:
        raise MeasureError("first stage: the wide sweep does not reach both plateaus")
    v = wide_input - offset

    def law(parameters, higher):
        i5 = parameters[0]
        shape = [curvature / gm1, cubic / gm1 + gm1 ** 2 / (3 * i5 ** 2), *parameters[1:1 + higher]]
        return i5 * np.tanh(gm1 * (v + sum(k * v ** (n + 2) for n, k in enumerate(shape))) / i5), shape

    residuals = []
    for higher in range(0, 5):
        start = [plateau] + [0.0] * higher
        solution = least_squares(lambda p: (law(p, higher)[0] - wide_current) / plateau, start,
                                 x_scale=[plateau] + [1.0] * higher, xtol=1e-14, ftol=1e-14, gtol=1e-14)
        current, shape = law(solution.x, higher)
        residual = float(np.sqrt(np.mean((current - wide_current) ** 2)))
        residuals.append(residual)
        if residual <= tail_target * solution.x[0]:
            i5 = float(solution.x[0])
            if not i5 > 0:
                raise MeasureError(f"first stage: tail current {i5:.4g} A is not positive")
            return {"gm1": gm1, "i5": i5, "offset": float(offset), "shape": [float(k) for k in shape],
                    "near_residual_a": near_residual, "wide_residual_a": residual,
                    "wide_residuals_a": residuals}
    raise MeasureError(f"first stage: no law fits the wide sweep within {tail_target:.0%} of its tail "
                       f"current (best {min(residuals):.3g} A)")


def pair_conductance(v1, current, target=PAIR_TARGET, max_order=PAIR_MAX_ORDER):
    """go1 and the higher terms of the pair's current against v1 with the input at its centre.

    Returns go1 (S), the terms of order 2 and up (A/V^k) and the swept range.
    """
    v1, current = _finite(v1, current)
    span = np.max(np.abs(v1))
    series, residual, _ = lowest_order(v1 / span, current, target, max_order, "first stage against v1")
    series = series / span ** np.arange(series.size)
    go1 = -float(series[1])
    if not go1 > 0:
        raise MeasureError(f"first stage: go1 is {go1:.4g} S, not positive")
    return {"go1": go1, "v1_terms": [float(c) for c in series[2:]],
            "v1_range": [float(v1.min()), float(v1.max())], "v1_residual_a": residual}


def output_stage(runs, window, target=OUTPUT_TARGET, max_orders=OUTPUT_MAX_ORDERS, line_target=LINE_TARGET):
    """The second stage's current as a polynomial law of v1 and vout.

    runs holds (v1, vout, current) records of v1 sweeps with the output loaded,
    the first with the load as in the driver. In the window of vout, that first
    run gives the line u0(x) that v1 follows; the law is a polynomial in
    d = (v1 - u0(x)) / delta_scale and x = (vout - center) / half_span, so the
    band that the runs cover is a rectangle. The orders are the smallest (by
    count of terms) whose rms residual reaches the target, or twice the runs'
    own scatter when that is larger.
    """
    low, high = window
    center, half_span = (low + high) / 2, (high - low) / 2
    points = []
    for number, run in enumerate(runs):
        v1, vout, current = _finite(*run)
        if vout.min() > low or vout.max() < high:
            raise MeasureError(f"output stage: run {number} reaches {vout.min():.3f} to {vout.max():.3f} V, "
                               f"short of the window {low} to {high} V")
        inside = (vout >= low) & (vout <= high)
        points.append((v1[inside], (vout[inside] - center) / half_span, current[inside]))
    if len(points) < 3:
        raise MeasureError("output stage: the law needs the line and two runs or more beside it")

    line, line_residual, _ = lowest_order(points[0][1], points[0][0], line_target, 16, "output stage line")
    u = np.concatenate([p[0] for p in points])
    x = np.concatenate([p[1] for p in points])
    current = np.concatenate([p[2] for p in points])
    departure = u - np.polynomial.polynomial.polyval(x, line)
    delta_range = [float(departure.min()), float(departure.max())]
    delta_scale = max(abs(delta_range[0]), abs(delta_range[1]))
    d = departure / delta_scale
    floor = max(scatter_floor(p[2][np.argsort(p[1])]) for p in points)
    wanted = max(target, 2 * floor)

    candidates = sorted(((a, b) for a in range(1, max_orders[0] + 1) for b in range(1, max_orders[1] + 1)),
                        key=lambda order: ((order[0] + 1) * (order[1] + 1), order))
    residuals = {}
    for a, b in candidates:
        basis = np.polynomial.polynomial.polyvander2d(d, x, [a, b])
        coefficients = np.linalg.lstsq(basis, current, rcond=None)[0]
        residual = float(np.sqrt(np.mean((current - basis @ coefficients) ** 2)))
        residuals[a, b] = residual
        if residual <= wanted:
            return {"window": [float(low), float(high)], "center": float(center), "half_span": float(half_span),
                    "line": [float(c) for c in line], "line_residual_v": line_residual,
                    "delta_range": delta_range, "delta_scale": float(delta_scale),
                    "coefficients": coefficients.reshape(a + 1, b + 1).tolist(), "order": [a, b],
                    "residual_a": residual, "scatter_a": floor, "residuals_a": residuals}
    raise MeasureError(f"output stage: no orders up to {max_orders} fit the window {low} to {high} V "
                       f"within {wanted * 1e9:.2f} nA (best {min(residuals.values()) * 1e9:.2f} nA)")


def pull_up(vout, current, window, target=PULL_UP_TARGET):
    """M7's current against vout with M6 off, as a polynomial of x = (vout - center) / half_span.

    It only floors the second stage's current while M6 is cut off, so its rms
    residual needs to reach `target` of the current, not the law's accuracy.
    """
    vout, current = _finite(vout, current)
    low, high = window
    if vout.min() > low or vout.max() < high:
        raise MeasureError(f"pull-up: the sweep misses the window {low} to {high} V")
    inside = (vout >= low) & (vout <= high)
    if not np.min(current[inside]) > 0:
        raise MeasureError("pull-up: M7 carries no current")
    center, half_span = (low + high) / 2, (high - low) / 2
    coefficients, residual, _ = lowest_order((vout[inside] - center) / half_span, current[inside],
                                             target * np.mean(current[inside]), 8, "pull-up")
    return [float(c) for c in coefficients], residual


def miller_capacitances(frequency, driven_vc, driven_v1, driven_vout, upper=300e3):
    """The Miller capacitor and M6's couplings between v1 and vout, measured in place.

    Each run drives one of vc, v1 and vout with the others held, and maps "v1",
    "vc" and "vout" to the current into that node's holder (ngspice's i(vsource),
    positive out of the node). cc comes from vc to vout, cdg from v1 to vout and
    cgd from vout to v1; the capacitor must read alike both ways. They are read up
    to 300 kHz, where the THD's harmonics are: above that the vbp line, kicked by
    vout, starts to move the pair's currents as well.
    """
    frequency = np.asarray(frequency, dtype=float)
    band = frequency <= upper
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"Miller capacitances: fewer than three points up to {upper:.3g} Hz")
    omega = 2 * np.pi * frequency[band]

    def coupling(name, current):
        values = np.asarray(current, dtype=complex)[band].imag / omega
        value = float(np.median(values))
        if not value > 0 or np.max(np.abs(values - value)) > 0.02 * value:
            raise MeasureError(f"Miller capacitances: {name} is {value:.4g} F, not positive and flat")
        return value

    result = {"cc": coupling("cc", driven_vc["vout"]), "cdg": coupling("cdg", driven_v1["vout"]),
              "cgd": coupling("cgd", driven_vout["v1"])}
    back = coupling("cc from vout", driven_vout["vc"])
    if abs(back - result["cc"]) > 0.01 * result["cc"]:
        raise MeasureError(f"Miller capacitances: cc reads {result['cc']:.4g} F one way and {back:.4g} F the other")
    return result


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


# taps along the string from vin, and the ports of the gain network
STRING_TAPS = ["t11", "t10", "t01", "t00"]
NETWORK_PORTS = ["vin", "inn", "vout"]
# The string's own capacitance is spread along its units and the model holds it at the taps,
# which leaves 0.2 to 0.7 % of the capacitive currents at 1 MHz unexplained (tt).
NETWORK_MISFIT = 0.02
# the resistive currents at 1 MHz must follow the DC resistances this closely
NETWORK_RESISTIVE_MISFIT = 1e-3


def string_resistances(runs, tap):
    """Segment resistances and the selected switch's on-resistance from DC sweeps.

    runs holds records that map each port to its voltage and to the current into
    the network there ("i_vin", ...), and each tap to its voltage. The segments up
    to the code's tap (tap, counted from vin) carry vin's current and those beyond
    it carry that less the switch's, which is the current into inn. A segment's
    resistance is the slope of its current against its voltage over every point.
    """
    voltages = {name: [] for name in ["vin", *STRING_TAPS, "vout", "inn"]}
    into = {name: [] for name in NETWORK_PORTS}
    for run in runs:
        for name in voltages:
            voltages[name].append(np.asarray(run[name], dtype=float))
        for name in NETWORK_PORTS:
            into[name].append(np.asarray(run[f"i_{name}"], dtype=float))
    voltages = {name: np.concatenate(values) for name, values in voltages.items()}
    into = {name: np.concatenate(values) for name, values in into.items()}
    # the switches' junctions leak some 20 pA at 85 C
    leak = np.max(np.abs(into["vin"] + into["inn"] + into["vout"]))
    if leak > 1e-4 * np.max(np.abs(into["vin"])):
        raise MeasureError(f"network: {leak:.3g} A of the port currents leaves by another path")
    ends = [voltages[name] for name in ["vin", *STRING_TAPS, "vout"]]
    segments = []
    for number in range(len(ends) - 1):
        current = into["vin"] if number <= tap else into["vin"] + into["inn"]
        segments.append(slope_resistance(ends[number] - ends[number + 1], current))
    ron = slope_resistance(voltages["inn"] - voltages[STRING_TAPS[tap]], into["inn"])
    return segments, ron


def gain_network(frequency, runs, segments, ron, tap, units, misfit=NETWORK_MISFIT,
                 resistive_misfit=NETWORK_RESISTIVE_MISFIT):
    """The gain network's capacitances from its AC runs at one frequency.

    Each run drives one port and maps the ports and taps to their complex
    voltages and the ports to the currents into the network ("i_vin", ...). With the segments and the switch known, every port and tap
    balances its currents, and the capacitances are those that balance the
    imaginary parts best, none negative: the string's own capacitance per unit
    (`units` of each segment, spread as segment_capacitance gives), each tap's lead
    capacitor to vout and its own to ground, and inn's, vout's and vin's to ground. What is left of the
    imaginary parts must stay under `misfit` of the capacitive currents, and of
    the real parts under `resistive_misfit` of the port currents.
    """
    omega = 2 * np.pi * float(frequency)
    names = (["c_unit"] + [f"lead_{name}" for name in STRING_TAPS] + [f"c_{name}" for name in STRING_TAPS]
             + ["c_inn", "c_out", "c_vin"])
    string = ["vin", *STRING_TAPS, "vout"]
    shares = [segment_capacitance(count) for count in units]
    column = {name: number for number, name in enumerate(names)}
    rows, targets, ports = [], [], []
    for run in runs:
        v = {name: complex(run[name]) for name in ["vin", *STRING_TAPS, "vout", "inn"]}
        along = [(v[string[k]] - v[string[k + 1]]) / segments[k] for k in range(len(segments))]
        switch = (v[STRING_TAPS[tap]] - v["inn"]) / ron
        ports += [complex(run[f"i_{name}"]) for name in NETWORK_PORTS]

        # the string's own charge at a node per unit capacitance
        def own_string(node):
            charge = 0j
            for number, (near, far, across) in enumerate(shares):
                a, b = string[number], string[number + 1]
                if node == a:
                    charge += near * v[a] + across * (v[a] - v[b])
                if node == b:
                    charge += far * v[b] + across * (v[b] - v[a])
            return charge

        # capacitive current that each node must carry, and its terms in the unknowns
        def balance(known, terms, node=None):
            row = np.zeros(len(names), complex)
            if node is not None:
                row[column["c_unit"]] += 1j * omega * own_string(node)
            for name, voltage in terms:
                row[column[name]] += 1j * omega * voltage
            rows.append(row)
            targets.append(known)

        balance(complex(run["i_vin"]) - along[0], [("c_vin", v["vin"])], "vin")
        balance(complex(run["i_inn"]) + switch, [("c_inn", v["inn"])])
        balance(complex(run["i_vout"]) + along[-1],
                [("c_out", v["vout"])] + [(f"lead_{name}", v["vout"] - v[name]) for name in STRING_TAPS], "vout")
        for number, name in enumerate(STRING_TAPS):
            known = along[number] - along[number + 1] - (switch if number == tap else 0.0)
            balance(known, [(f"c_{name}", v[name]), (f"lead_{name}", v[name] - v["vout"])], name)
    matrix = np.array(rows)
    target = np.array(targets)
    scale = 1e-15
    solution = lsq_linear(matrix.imag * scale, target.imag, bounds=(0, np.inf), method="bvls")
    values = solution.x * scale
    left = matrix @ values - target

    def rms(values):
        return float(np.sqrt(np.mean(np.abs(values) ** 2)))

    capacitive, resistive = rms(target.imag), rms(np.array(ports))
    if rms(left.real) > resistive_misfit * resistive:
        raise MeasureError(f"network: the resistances leave {rms(left.real):.3g} A of {resistive:.3g} A "
                           "unexplained at AC")
    if not capacitive > 0 or rms(left.imag) > misfit * capacitive:
        raise MeasureError(f"network: the capacitances leave {rms(left.imag):.3g} A of {capacitive:.3g} A "
                           "unexplained")
    result = {name: float(values[column[name]]) for name in names}
    result["misfit"] = rms(left.imag) / capacitive
    return result


def input_capacitance(frequency, current, voltage):
    """Capacitance of a port from the current into it per volt across it."""
    admittance = complex(current) / complex(voltage)
    capacitance = admittance.imag / (2 * np.pi * float(frequency))
    if not capacitance > 0:
        raise MeasureError(f"input capacitance is {capacitance:.4g} F, not positive")
    return capacitance


def noise_fit(frequency, density, low=10.0, high=1e6):
    """White level, flicker level at 1 Hz and flicker slope of S(f) = white + flicker / f^slope.

    density is in V/sqrt(Hz); the levels come out in V^2/Hz. The fit is made on
    log S, so every decade of a log-spaced sweep weighs alike; the rms of the
    log error is returned in dB.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 8:
        raise MeasureError(f"noise needs eight or more points from {low:.3g} to {high:.3g} Hz")
    f, spectrum = frequency[band], density[band] ** 2
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise MeasureError("noise density holds values that are not positive and finite")

    def error(parameters):
        white, flicker, slope = parameters
        return np.log(np.exp(white) + np.exp(flicker) / f ** slope) - np.log(spectrum)

    start = [np.log(spectrum[-1]), np.log(spectrum[0] * f[0]), 1.0]
    solution = least_squares(error, start, method="lm", xtol=1e-12, ftol=1e-12)
    white, flicker, slope = solution.x
    if not 0.3 < slope < 2.0:
        raise MeasureError(f"noise: flicker slope {slope:.3g} is not that of flicker noise")
    rms_db = float(10 * np.sqrt(np.mean(error(solution.x) ** 2)) / np.log(10))
    return {"white": float(np.exp(white)), "flicker": float(np.exp(flicker)), "slope": float(slope),
            "misfit_db": rms_db}


def thermal_energy(density, resistance):
    """kT from the noise density (V/sqrt(Hz)) of a plain resistor, which is 4kTR."""
    spectrum = np.asarray(density, dtype=float) ** 2
    if spectrum.size < 2 or not np.all(np.isfinite(spectrum)) or not np.all(spectrum > 0):
        raise MeasureError("resistor noise: no positive, finite density")
    if np.ptp(spectrum) > 1e-3 * np.max(spectrum):
        raise MeasureError("resistor noise: the density is not flat")
    return float(np.mean(spectrum) / (4 * resistance))


def gate_drain(levels, currents, frequency, target=GATE_DRAIN_TARGET):
    """M6's coupling from vout into v1 against the output level, as a polynomial.

    currents holds the current into the v1 holder per volt on vout at each level.
    Returns the window of the levels and the coefficients (F) in x = (vout -
    center) / half_span.
    """
    levels, values = np.asarray(levels, dtype=float), np.asarray(currents, dtype=complex)
    if levels.size < 6 or levels.size != values.size:
        raise MeasureError("gate-drain coupling needs six output levels or more")
    capacitance = values.imag / (2 * np.pi * frequency)
    if not np.all(np.isfinite(capacitance)) or not np.all(capacitance > 0):
        raise MeasureError("gate-drain coupling: a level reads no positive capacitance")
    order = np.argsort(levels)
    levels, capacitance = levels[order], capacitance[order]
    low, high = float(levels[0]), float(levels[-1])
    center, half_span = (low + high) / 2, (high - low) / 2
    x = (levels - center) / half_span
    for degree in range(1, levels.size - 3):
        coefficients = np.polynomial.polynomial.polyfit(x, capacitance, degree)
        residual = float(np.sqrt(np.mean((np.polynomial.polynomial.polyval(x, coefficients) - capacitance) ** 2)))
        if residual <= target:
            return {"window": [low, high], "center": center, "half_span": half_span,
                    "coefficients": [float(c) for c in coefficients], "residual_f": residual}
    raise MeasureError(f"gate-drain coupling: no polynomial fits within {target:.3g} F (best {residual:.3g} F)")


def nulling(runs, s_span=NULLING_SPANS[0], d_span=NULLING_SPANS[1], target=NULLING_TARGET,
            max_orders=NULLING_MAX_ORDERS):
    """Mz's current from v1 to vc as a polynomial law of its terminals.

    runs holds (v1, vc, current) records, each a sweep of vc at one v1, both
    measured from v1_ref. The law runs in s = ((v1 + vc) / 2) / s_span and
    d = (v1 - vc) / d_span over |s|, |d| <= 1, with d to odd and even powers from
    one up, so that no current flows without a voltage across Mz. The orders
    are the fewest terms that reach the target.
    """
    points = [_finite(*run) for run in runs]
    v1 = np.concatenate([p[0] for p in points])
    vc = np.concatenate([p[1] for p in points])
    current = np.concatenate([p[2] for p in points])
    s, d = (v1 + vc) / 2 / s_span, (v1 - vc) / d_span
    inside = (np.abs(s) <= 1 + 1e-9) & (np.abs(d) <= 1 + 1e-9)
    if np.count_nonzero(inside) < 40 or np.ptp(s[inside]) < 1.5 or np.ptp(d[inside]) < 1.5:
        raise MeasureError("nulling resistor: the runs do not cover the law's square")
    s, d, current = s[inside], d[inside], current[inside]
    candidates = sorted(((a, b) for a in range(0, max_orders[0] + 1) for b in range(1, max_orders[1] + 1)),
                        key=lambda order: ((order[0] + 1) * order[1], order))
    residuals = {}
    for a, b in candidates:
        basis = np.polynomial.polynomial.polyvander2d(s, d, [a, b])[:, [j for j in range((a + 1) * (b + 1))
                                                                         if j % (b + 1) != 0]]
        coefficients = np.linalg.lstsq(basis, current, rcond=None)[0]
        residual = float(np.sqrt(np.mean((current - basis @ coefficients) ** 2)))
        residuals[a, b] = residual
        if residual <= target:
            table = np.zeros((a + 1, b + 1))
            table[:, 1:] = coefficients.reshape(a + 1, b)
            conductance = table[0, 1] / d_span
            if not conductance > 0:
                raise MeasureError(f"nulling resistor: conductance {conductance:.4g} S is not positive")
            return {"s_span": float(s_span), "d_span": float(d_span), "coefficients": table.tolist(),
                    "order": [a, b], "residual_a": residual, "rz": float(1 / conductance)}
    raise MeasureError(f"nulling resistor: no orders up to {max_orders} fit within {target:.3g} A "
                       f"(best {min(residuals.values()):.3g} A)")
