"""Error model of the driver: the Miller op-amp's node equations inside the -2 network."""
import json
import math
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq
from scipy.special import expit

from .loopgain import crossover, phase_margin as loop_phase_margin
from .settling import settling_time
from .spicedata import MeasureError
from .thd import thd_dbc as spectrum_thd_dbc


class ModelError(Exception):
    """A parameter set or a model run that cannot give a trustworthy figure."""


OPAMP_KEYS = ["gm1", "go1", "tau1", "c1", "gm6", "g2", "c2", "cc", "rz", "i5", "i7", "vout_q",
              "gbp", "cbp", "cbo", "gm7", "gm6_slope", "gm6_curve", "rz_slope",
              "rz_curve"]
NETWORK_KEYS = ["rin", "rf", "cf", "c_inn", "c_out", "res_vc1", "res_vc2", "units_rf", "rs", "cload", "vin_q", "vref"]
NOISE_KEYS = ["white", "flicker"]
POSITIVE = {"gm1", "go1", "tau1", "c1", "gm6", "g2", "c2", "cc", "rz", "i5", "i7", "gbp", "cbp",
            "rin", "rf", "c_inn", "cload", "units_rf"}

# settle bench: vout 0.8 -> 1.3 -> 0.8 -> 0.3 -> 0.8 V, 4 us a level, 5 ns edges
SETTLE_LEVELS = [0.8, 1.3, 0.8, 0.3, 0.8]
SETTLE_DWELL = 4e-6
EDGE = 5e-9
SETTLE_BAND = 250e-6

# thd bench: two periods to settle, two measured, 10000 points a period
THD_SKIP = 2
THD_CYCLES = 2
THD_POINTS = 10000

# sharpness of the output stage's cut-off, in units of its pull-up current
CUTOFF_SHARPNESS = 20.0


# Parameters

def _number(section, key, where):
    if key not in section:
        raise ModelError(f"parameter {where}.{key} is missing")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {where}.{key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"parameter {where}.{key} is not finite: {value!r}")
    if key in POSITIVE and value <= 0:
        raise ModelError(f"parameter {where}.{key} must be positive: {value!r}")
    return float(value)


def validate(params):
    """Raise ModelError unless every parameter is present and finite."""
    if not isinstance(params, dict):
        raise ModelError("parameters are not a JSON object")
    for where, keys in (("opamp", OPAMP_KEYS), ("network", NETWORK_KEYS), ("noise", NOISE_KEYS)):
        section = params.get(where)
        if not isinstance(section, dict):
            raise ModelError(f"parameter section {where} is missing")
        for key in keys:
            _number(section, key, where)
    if params["noise"]["white"] < 0 or params["noise"]["flicker"] < 0:
        raise ModelError("noise densities must not be negative")

    fits = params.get("output_stage")
    if not isinstance(fits, list) or not fits:
        raise ModelError("parameter section output_stage holds no fit")
    for number, fit in enumerate(fits):
        where = f"output_stage[{number}]"
        if not isinstance(fit, dict):
            raise ModelError(f"{where} is not an object")
        for key in ("center", "half_span", "residual_v"):
            _number(fit, key, where)
        if fit["half_span"] <= 0:
            raise ModelError(f"{where}.half_span must be positive")
        window = fit.get("window")
        if not (isinstance(window, list) and len(window) == 2 and window[0] < window[1]):
            raise ModelError(f"{where}.window must be [low, high]")
        coefficients = fit.get("coefficients")
        if not isinstance(coefficients, list) or len(coefficients) < 2:
            raise ModelError(f"{where}.coefficients must list a0 and a1 at least")
        for index in range(len(coefficients)):
            _number({"a": coefficients[index]}, "a", f"{where}.coefficients[{index}]")


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not readable as JSON ({error})") from None
    validate(params)
    return params


def save_parameters(params, path):
    Path(path).write_text(json.dumps(params, indent=2) + "\n")


def copy_parameters(params):
    return json.loads(json.dumps(params))


# Output stage

def output_fit(params, low, high):
    """The narrowest DC-transfer fit whose window holds low..high."""
    for fit in sorted(params["output_stage"], key=lambda f: f["window"][1] - f["window"][0]):
        if fit["window"][0] <= low and high <= fit["window"][1]:
            return fit
    raise ModelError(f"no output-stage fit covers {low:.3f} to {high:.3f} V")


class _Stage:
    """Distortion current leaving the output node, zero with zero slope at vout_q.

    From the fit vid(x) = sum a_k x^k, the terms k >= 2 are what the output node
    must carry so that, at DC, the op-amp's input follows the fit:
    i_nl = -(gm1 gm6 / go1) * (N(x) - N(xq) - N'(xq) (x - xq)).
    The linear part stays with g2, which comes from the AC runs.
    """

    def __init__(self, params, fit):
        opamp = params["opamp"]
        self.scale = -opamp["gm1"] * opamp["gm6"] / opamp["go1"]
        self.center = fit["center"]
        self.half_span = fit["half_span"]
        coefficients = np.array(fit["coefficients"], dtype=float)
        coefficients[:2] = 0.0
        self.curve = np.polynomial.Polynomial(coefficients)
        self.slope = self.curve.deriv()
        self.xq = (opamp["vout_q"] - self.center) / self.half_span
        self.nq = self.curve(self.xq)
        self.sq = self.slope(self.xq)

    def current(self, vout):
        x = (vout - self.center) / self.half_span
        return self.scale * (self.curve(x) - self.nq - self.sq * (x - self.xq))

    def conductance(self, vout):
        x = (vout - self.center) / self.half_span
        return self.scale * (self.slope(x) - self.sq) / self.half_span


# Node equations

class Driver:
    """The driver as six state equations in (vinn, vm, v1, vc, vout, vb).

    vm is the first stage's drive after its mirror delay and vb the vbp line; they,
    v1 and vc are deviations from their quiescent values, and vinn and vout are
    node voltages. C dy/dt = f(y, t), with constant C:

        inn:   (c_inn + cf) vinn' - cf vout'  = i_rin + i_rf
        delay: tau1 vm'                      = vid - vm
        v1:    c1 v1'                        = i1(vm) - go1 v1 - (v1 - vc) / rz
        vc:    cc (vc' - vout')              = (v1 - vc) / rz
        vout:  (c2 + cload + c_out + cf + cc + cbo) vout' - cf vinn' - cc vc' - cbo vb'
                                             = -(i6(v1) + g2 (vout - vout_q) + i_nl(vout) + i_q + i_rf + gm7 vb)
        vbp:   (cbp + cbo) vb' - cbo vout'   = -gbp vb

    The output's steps kick the vbp line through cbo, and M7's current follows vbp
    until the bias diode (gbp) has recharged the line.

    i1 = i5 tanh(gm1 vm / i5) limits the first stage to its tail current, and
    i6 = gm6 v1 stops at -i7, where M6 is cut off and only M7 pulls up. gm6 and
    rz follow vout as quadratics about vout_q; gm6's change acts only on M6's
    current away from its DC value for that vout, so the DC curve still follows
    the fit.
    """

    def __init__(self, params, fit=None, linear=False):
        validate(params)
        self.params = params
        opamp, network = params["opamp"], params["network"]
        self.o, self.n = opamp, network
        self.linear = linear
        self.stage = None if linear else _Stage(params, fit or output_fit(params, 0.3, 1.3))

        cinn, cf, cc = network["c_inn"], network["cf"], opamp["cc"]
        cout = opamp["c2"] + network["cload"] + network["c_out"]
        cbo = opamp["cbo"]
        self.capacitance = np.array([
            [cinn + cf, 0.0, 0.0, 0.0, -cf, 0.0],
            [0.0, opamp["tau1"], 0.0, 0.0, 0.0, 0.0],
            [0.0, 0.0, opamp["c1"], 0.0, 0.0, 0.0],
            [0.0, 0.0, 0.0, cc, -cc, 0.0],
            [-cf, 0.0, 0.0, -cc, cout + cf + cc + cbo, -cbo],
            [0.0, 0.0, 0.0, 0.0, -cbo, opamp["cbp"] + cbo],
        ])
        self.inverse = np.linalg.inv(self.capacitance)

        # quiescent point: vout_q with vin at its centre, no first-stage current
        self.vinn_q = self.network_node(network["vin_q"], opamp["vout_q"])
        self.offset = self.vinn_q - network["vref"]
        self.i_q = -(self.vout_q - self.vinn_q) / network["rf"]

    @property
    def vout_q(self):
        return self.o["vout_q"]

    def network_node(self, vin, vout):
        rin = self.n["rin"] + self.n["rs"]
        return (vin / rin + vout / self.n["rf"]) / (1 / rin + 1 / self.n["rf"])

    # resistor currents into inn, with the voltage coefficients per unit
    def resistor_currents(self, vin, vinn, vout):
        """R = R0 (1 + vc1 V + vc2 V^2) for each unit, V from its signal end to inn."""
        n = self.n
        vc1, vc2 = (0.0, 0.0) if self.linear else (n["res_vc1"], n["res_vc2"])
        across_rin = (vin - vinn) * n["rin"] / (n["rin"] + n["rs"])
        i_rin = (vin - vinn) / (n["rs"] + n["rin"] * (1 + vc1 * across_rin + vc2 * across_rin ** 2))
        per_unit = (vout - vinn) / n["units_rf"]
        i_rf = (vout - vinn) / (n["rf"] * (1 + vc1 * per_unit + vc2 * per_unit ** 2))
        return i_rin, i_rf

    def first_stage(self, vm):
        if self.linear:
            return self.o["gm1"] * vm, self.o["gm1"]
        i5 = self.o["i5"]
        t = np.tanh(self.o["gm1"] * vm / i5)
        return i5 * t, self.o["gm1"] * (1 - t * t)

    def v1_static(self, vout):
        """v1 that holds the output node at vout at DC, with inn at its quiescent level, and its slope."""
        n, o = self.n, self.o
        held = o["g2"] * (vout - self.vout_q) + self.stage.current(vout) + (vout - self.vinn_q) / n["rf"] + self.i_q
        slope = o["g2"] + self.stage.conductance(vout) + 1 / n["rf"]
        return -held / o["gm6"], -slope / o["gm6"]

    def clamped(self, v1):
        """gm6 v1 where M6 conducts, -i7 where it is cut off, and its slope.

        A softplus, written as gm6 v1 plus a correction so that rounding adds no
        jitter for the solver.
        """
        gm6, i7 = self.o["gm6"], self.o["i7"]
        u = CUTOFF_SHARPNESS * (1 + gm6 * v1 / i7)
        correction = (np.logaddexp(0.0, -u) - np.logaddexp(0.0, -CUTOFF_SHARPNESS)) * i7 / CUTOFF_SHARPNESS
        return gm6 * v1 + correction, gm6 * expit(u)

    def second_stage(self, v1, vout):
        """M6's current, and its slopes against v1 and vout."""
        gm6 = self.o["gm6"]
        if self.linear:
            return gm6 * v1, gm6, 0.0
        current, slope = self.clamped(v1)

        # gm6 follows the output level. The static curve already holds that at DC, so the
        # change acts only on M6's current away from its DC value for this vout.
        shift = vout - self.vout_q
        change = self.o["gm6_slope"] * shift + self.o["gm6_curve"] * shift ** 2
        change_slope = self.o["gm6_slope"] + 2 * self.o["gm6_curve"] * shift
        static, static_slope = self.v1_static(vout)
        static_current, static_gm = self.clamped(static)
        departure = current - static_current
        return (current + change * departure, slope * (1 + change),
                change_slope * departure - change * static_gm * static_slope)

    def nulling(self, vout):
        """Conductance of Mz, which moves with the output level through its gate drive, and its slope."""
        if self.linear:
            return 1 / self.o["rz"], 0.0
        shift = vout - self.vout_q
        ratio = 1 + self.o["rz_slope"] * shift + self.o["rz_curve"] * shift ** 2
        ratio_slope = self.o["rz_slope"] + 2 * self.o["rz_curve"] * shift
        return 1 / (self.o["rz"] * ratio), -ratio_slope / (self.o["rz"] * ratio ** 2)

    def currents(self, y, vin):
        vinn, vm, v1, vc, vout, vb = y
        o = self.o
        i_rin, i_rf = self.resistor_currents(vin, vinn, vout)
        i1, _ = self.first_stage(vm)
        i6, _, _ = self.second_stage(v1, vout)
        i_nl = 0.0 if self.linear else self.stage.current(vout)
        gz, _ = self.nulling(vout)
        return np.array([
            i_rin + i_rf,
            vinn - self.n["vref"] - self.offset - vm,
            i1 - o["go1"] * v1 - (v1 - vc) * gz,
            (v1 - vc) * gz,
            -(i6 + o["g2"] * (vout - self.vout_q) + i_nl + self.i_q + i_rf + o["gm7"] * vb),
            -o["gbp"] * vb,
        ])

    def jacobian(self, y, vin):
        vinn, vm, v1, vc, vout, vb = y
        o = self.o
        step = 1e-7
        # resistor derivatives by difference: they are linear in sign-off
        i0 = np.array(self.resistor_currents(vin, vinn, vout))
        d_inn = (np.array(self.resistor_currents(vin, vinn + step, vout)) - i0) / step
        d_out = (np.array(self.resistor_currents(vin, vinn, vout + step)) - i0) / step
        _, g1 = self.first_stage(vm)
        _, g6, g6_out = self.second_stage(v1, vout)
        g_nl = 0.0 if self.linear else self.stage.conductance(vout)
        gz, gz_out = self.nulling(vout)
        across = (v1 - vc) * gz_out
        return np.array([
            [d_inn[0] + d_inn[1], 0.0, 0.0, 0.0, d_out[0] + d_out[1], 0.0],
            [1.0, -1.0, 0.0, 0.0, 0.0, 0.0],
            [0.0, g1, -o["go1"] - gz, gz, -across, 0.0],
            [0.0, 0.0, gz, -gz, across, 0.0],
            [-d_inn[1], 0.0, -g6, 0.0, -(o["g2"] + g_nl + d_out[1] + g6_out), -o["gm7"]],
            [0.0, 0.0, 0.0, 0.0, 0.0, -o["gbp"]],
        ])

    def quiescent(self, vin):
        """DC solution for a constant input, by Newton's method from the quiescent point."""
        y = np.array([self.vinn_q, 0.0, 0.0, 0.0, self.vout_q, 0.0])
        for _ in range(200):
            f = self.currents(y, vin)
            j = self.jacobian(y, vin)
            delta = np.linalg.solve(j, -f)
            # keep steps on the output inside the supply range
            largest = np.max(np.abs(delta[[0, 4]]))
            if largest > 0.1:
                delta *= 0.1 / largest
            y = y + delta
            if np.max(np.abs(delta)) < 1e-13:
                return y
        raise ModelError(f"no DC solution at vin = {vin:.4f} V")

    def simulate(self, source, t_span, y0, t_eval, breakpoints=(), rtol=1e-9, atol=1e-13, max_step=np.inf):
        """Integrate the node equations; the source is vin(t). Restarts at each breakpoint."""
        inverse = self.inverse

        def derivative(t, y):
            return inverse @ self.currents(y, source(t))

        def jacobian(t, y):
            return inverse @ self.jacobian(y, source(t))

        edges = sorted({t_span[0], t_span[1], *[b for b in breakpoints if t_span[0] < b < t_span[1]]})
        t_eval = np.asarray(t_eval, dtype=float)
        pieces = []
        y = np.asarray(y0, dtype=float)
        for start, stop in zip(edges[:-1], edges[1:]):
            last = stop == edges[-1]
            wanted = t_eval[(t_eval >= start) & ((t_eval <= stop) if last else (t_eval < stop))]
            result = solve_ivp(derivative, (start, stop), y, method="Radau", jac=jacobian,
                               rtol=rtol, atol=atol, max_step=max_step, dense_output=True)
            if not result.success:
                raise ModelError(f"integration failed at {start:.3g} s: {result.message}")
            if wanted.size:
                pieces.append(result.sol(wanted))
            y = result.y[:, -1]
        if not pieces:
            raise ModelError("no output points were asked for")
        return np.concatenate(pieces, axis=1)

    # small-signal matrices at the quiescent point
    def small_signal(self):
        y = np.array([self.vinn_q, 0.0, 0.0, 0.0, self.vout_q, 0.0])
        return -self.jacobian(y, self.n["vin_q"]), self.capacitance


# Linear figures

def _solve(conductance, capacitance, frequency, excitation):
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    result = np.empty((omega.size, conductance.shape[0]), dtype=complex)
    for index, w in enumerate(omega):
        result[index] = np.linalg.solve(conductance + 1j * w * capacitance, excitation)
    return result


def open_loop(params, frequency):
    """vout / (-vid) of the op-amp loaded as in the open-loop bench.

    The loop is broken at the inverting input: vid is the source, and vout sees
    10 pF and Rf with Cf, in series with Rin and the source resistance to ground.
    """
    o, n = params["opamp"], params["network"]
    gz = 1 / o["rz"]
    gf, gi = 1 / n["rf"], 1 / (n["rin"] + n["rs"])
    # nodes: first-stage drive, v1, vc, vout, middle of the resistor string, vbp line
    conductance = np.array([
        [1.0, 0.0, 0.0, 0.0, 0.0, 0.0],
        [-o["gm1"], o["go1"] + gz, -gz, 0.0, 0.0, 0.0],
        [0.0, -gz, gz, 0.0, 0.0, 0.0],
        [0.0, o["gm6"], 0.0, o["g2"] + gf, -gf, o["gm7"]],
        [0.0, 0.0, 0.0, -gf, gf + gi, 0.0],
        [0.0, 0.0, 0.0, 0.0, 0.0, o["gbp"]],
    ])
    cout = o["c2"] + n["cload"] + n["c_out"]
    cbo = o["cbo"]
    capacitance = np.array([
        [o["tau1"], 0.0, 0.0, 0.0, 0.0, 0.0],
        [0.0, o["c1"], 0.0, 0.0, 0.0, 0.0],
        [0.0, 0.0, o["cc"], -o["cc"], 0.0, 0.0],
        [0.0, 0.0, -o["cc"], cout + o["cc"] + n["cf"] + cbo, -n["cf"], -cbo],
        [0.0, 0.0, 0.0, -n["cf"], n["cf"], 0.0],
        [0.0, 0.0, 0.0, -cbo, 0.0, o["cbp"] + cbo],
    ])
    # vid = -1 drives the delay line
    excitation = np.array([-1.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    return _solve(conductance, capacitance, frequency, excitation)[:, 3]


def dc_gain_db(params):
    return float(20 * np.log10(abs(open_loop(params, 1e-3)[0])))


def ugb_hz(params):
    frequency = np.logspace(0, 10, 2001)
    magnitude = np.abs(open_loop(params, frequency))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("open-loop gain never crosses unity in 1 Hz to 10 GHz")
    index = below[0]
    l0, l1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = l0 / (l0 - l1)
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction)


def fit_first_stage(params, a0, pole_hz):
    """Set gm1 and go1 so that the open loop has gain a0 (linear) and its -3 dB point at pole_hz."""
    if not (a0 > 1 and pole_hz > 0 and math.isfinite(a0) and math.isfinite(pole_hz)):
        raise ModelError(f"open-loop gain {a0!r} and pole {pole_hz!r} Hz cannot set the first stage")
    params = copy_parameters(params)
    o, n = params["opamp"], params["network"]
    load = o["g2"] + 1 / (n["rf"] + n["rin"] + n["rs"])

    def set_go1(go1):
        o["go1"] = go1
        o["gm1"] = a0 * go1 * load / o["gm6"]

    def excess(log_go1):
        set_go1(math.exp(log_go1))
        return math.log(abs(open_loop(params, pole_hz)[0]) * math.sqrt(2) / a0)

    try:
        log_go1 = brentq(excess, math.log(1e-12), math.log(1e-2), xtol=1e-12)
    except ValueError:
        raise ModelError(f"no first stage gives {20 * math.log10(a0):.1f} dB with its pole at "
                         f"{pole_hz:.4g} Hz") from None
    set_go1(math.exp(log_go1))
    return params


def loop_gain(params, frequency):
    """Return ratio of the first-stage transconductance with the -2 network closed."""
    driver = Driver(params, linear=True)
    conductance, capacitance = driver.small_signal()
    gm1 = params["opamp"]["gm1"]
    # cut the controlled source out of the matrix and drive it as a test current
    conductance = conductance.copy()
    conductance[2, 1] += gm1
    excitation = np.array([0.0, 0.0, gm1, 0.0, 0.0, 0.0])
    drive = _solve(conductance, capacitance, frequency, excitation)[:, 1]
    return -drive


def closed_loop(params, frequency):
    """vout / vin of the driver, small signal at the quiescent point."""
    driver = Driver(params, linear=True)
    conductance, capacitance = driver.small_signal()
    n = params["network"]
    excitation = np.array([1 / (n["rin"] + n["rs"]), 0.0, 0.0, 0.0, 0.0, 0.0])
    return _solve(conductance, capacitance, frequency, excitation)[:, 4]


def bias_line(params, frequency):
    """vbp / vout of the driver, small signal: the output's kick on the bias line."""
    driver = Driver(params, linear=True)
    conductance, capacitance = driver.small_signal()
    n = params["network"]
    excitation = np.array([1 / (n["rin"] + n["rs"]), 0.0, 0.0, 0.0, 0.0, 0.0])
    states = _solve(conductance, capacitance, frequency, excitation)
    return states[:, 5] / states[:, 4]


def phase_margin(params):
    frequency = np.logspace(-2, 10, 4801)
    gain = loop_gain(params, frequency)
    try:
        return loop_phase_margin(frequency, gain), crossover(frequency, gain)
    except MeasureError as error:
        raise ModelError(f"loop gain: {error}") from None


# Large-signal runs

def _pwl(points):
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    return lambda t: float(np.interp(t, times, values)), list(times)


def _input_for(params, vout):
    """Input level at which the ideal -2 transfer gives this output, as the benches set it."""
    vref = params["network"]["vref"]
    return vref - (vout - vref) / 2

def step_response(params, levels, dwell, step=1e-9, rtol=1e-9):
    """vout for input steps between the inputs of the given output levels.

    The input moves in 5 ns ramps every `dwell`, starting at the first level's DC point.
    """
    driver = Driver(params)
    inputs = [_input_for(params, level) for level in levels]
    points = [(0.0, inputs[0])]
    for number, value in enumerate(inputs[1:], start=1):
        points += [(number * dwell, inputs[number - 1]), (number * dwell + EDGE, value)]
    end = len(levels) * dwell
    points.append((end, inputs[-1]))
    source, breakpoints = _pwl(points)
    time = np.minimum(np.arange(0.0, end + step / 2, step), end)
    y = driver.simulate(source, (0.0, end), driver.quiescent(inputs[0]), time, breakpoints, rtol=rtol)
    stimulus = np.array([source(t) for t in time])
    return time, y[4], stimulus


def settling(params, band=SETTLE_BAND):
    """0.05 % settling of the settle bench's 0.5 V steps, worst of each edge, in ns."""
    time, vout, _ = step_response(params, SETTLE_LEVELS, SETTLE_DWELL)
    rises, falls = [], []
    for number in range(1, len(SETTLE_LEVELS)):
        edge = number * SETTLE_DWELL
        change = SETTLE_LEVELS[number] - SETTLE_LEVELS[number - 1]
        try:
            settled = settling_time(time, vout, edge, edge + SETTLE_DWELL, change, band)
        except MeasureError as error:
            raise ModelError(f"model step at {edge * 1e6:.0f} us: {error}") from None
        (rises if change > 0 else falls).append(settled)
    return {"rise_ns": max(rises) * 1e9, "fall_ns": max(falls) * 1e9}


def slew_rates(params, low=0.3, high=1.3, dwell=1e-6):
    """Peak dv/dt of vout on the rising and the falling edge, V/s."""
    time, vout, _ = step_response(params, [low, high, low], dwell, step=0.5e-9)
    slope = np.diff(vout) / np.diff(time)
    middle = time[:-1]
    rising = slope[(middle >= dwell) & (middle < 2 * dwell)]
    falling = slope[middle >= 2 * dwell]
    return float(np.max(rising)), float(-np.min(falling))


def fit_slew_limits(params, rise_v_per_s, fall_v_per_s, low=0.3, high=1.3):
    """Set i5 and i7 so that the model's peak slopes match those measured.

    The falling edge is the first stage's tail current into Cc; the rising edge
    is that too unless M6 cuts off and M7 alone charges the load. Two passes
    settle the weak coupling between them.
    """
    if not (rise_v_per_s > 0 and fall_v_per_s > 0):
        raise ModelError("slew rates must be positive")
    params = copy_parameters(params)
    o = params["opamp"]
    cc = o["cc"]
    o["i5"] = fall_v_per_s * cc
    o["i7"] = 1.0

    def mismatch(key, log_value, edge, target):
        o[key] = math.exp(log_value)
        return math.log(slew_rates(params, low, high)[edge] / target)

    for _ in range(2):
        guess = math.log(fall_v_per_s * cc)
        try:
            o["i5"] = math.exp(brentq(lambda v: mismatch("i5", v, 1, fall_v_per_s),
                                      guess - 2.5, guess + 2.5, xtol=1e-4))
        except ValueError:
            raise ModelError("no tail current gives the falling slew rate") from None
        # with no pull-up limit, a rising edge no faster than measured is the first stage's
        # alone, so the limit stays as it was (none, on the first pass)
        kept = o["i7"]
        o["i7"] = 1.0
        floor = 1.5 * static_pull_up(params, high)
        if slew_rates(params, low, high)[0] <= rise_v_per_s:
            o["i7"] = kept
            continue
        # The pull-up limit must hold the top of the swing at DC, so it never goes under
        # half as much again as that; a slower measured edge then stays unmatched.
        if mismatch("i7", math.log(floor), 0, rise_v_per_s) < 0:
            guess = math.log(max(rise_v_per_s * params["network"]["cload"], floor))
            try:
                o["i7"] = math.exp(brentq(lambda v: mismatch("i7", v, 0, rise_v_per_s),
                                          max(guess - 3, math.log(floor)), guess + 3, xtol=1e-4))
            except ValueError:
                raise ModelError("no pull-up current gives the rising slew rate") from None
        else:
            o["i7"] = floor
    return params


def static_pull_up(params, vout):
    """How far M6's current must fall from its quiescent value to hold vout at DC."""
    driver = Driver(params, linear=False)
    static, _ = driver.v1_static(vout)
    return max(-params["opamp"]["gm6"] * static, 0.0)


def thd_dbc(params, amplitude_vpp=1.0, frequency_hz=10e3):
    """THD of vout for a coherent input sine that asks for amplitude_vpp at the output."""
    n = params["network"]
    swing = amplitude_vpp / 2
    centre = params["opamp"]["vout_q"]
    fit = output_fit(params, centre - swing, centre + swing)
    driver = Driver(params, fit=fit)
    amplitude = amplitude_vpp / 4
    period = 1 / frequency_hz
    omega = 2 * np.pi * frequency_hz

    def source(t):
        return n["vin_q"] + amplitude * math.sin(omega * t)

    start = THD_SKIP * period
    time = start + period / THD_POINTS * np.arange(THD_CYCLES * THD_POINTS)
    y = driver.simulate(source, (0.0, start + THD_CYCLES * period), driver.quiescent(n["vin_q"]),
                        time, rtol=1e-11, atol=1e-15, max_step=period / 400)
    try:
        return float(spectrum_thd_dbc(y[4], THD_CYCLES))
    except MeasureError as error:
        raise ModelError(f"model THD: {error}") from None


# Noise

def noise_density(params, frequency):
    """Input-referred noise density in V^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return params["noise"]["white"] + params["noise"]["flicker"] / frequency


def input_noise_uvrms(params, low_hz=10.0, high_hz=1e6):
    noise = params["noise"]
    power = noise["white"] * (high_hz - low_hz) + noise["flicker"] * math.log(high_hz / low_hz)
    return math.sqrt(power) * 1e6
