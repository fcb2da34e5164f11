"""The blocks' DC laws, as the block runs measured them.

Every function here takes complex arguments as well as real ones, so that the
driver's Jacobian can be taken by complex step. Branches are chosen on the real
part only.
"""
import numpy as np
from numpy.polynomial import polynomial

# sharpness of M6's cut-off, in units of M7's current
CUTOFF_SHARPNESS = 20.0


def horner(x, coefficients):
    result = 0.0
    for coefficient in reversed(coefficients):
        result = result * x + coefficient
    return result


def horner2d(a, b, table):
    return horner(a, [horner(b, row) for row in table])


def clipped(value, low, high):
    """value held inside [low, high], chosen on its real part."""
    real = np.real(value)
    if np.ndim(real) == 0:
        return low if real < low else high if real > high else value
    return np.where(real < low, low, np.where(real > high, high, value))


def inside(value, low, high):
    if isinstance(value, float):
        return low <= value <= high
    real = np.real(value)
    return bool(np.all((real >= low) & (real <= high)))


class Extended:
    """A polynomial in x inside [low, high], continued as its tangent outside.

    Outside their sweeps the laws are not known; a straight continuation keeps a
    slewing edge from meeting a high power of a large argument.
    """

    def __init__(self, coefficients, low, high):
        self.coefficients = [float(c) for c in coefficients]
        self.slope = [float(c) for c in polynomial.polyder(coefficients)] or [0.0]
        self.low, self.high = low, high

    def __call__(self, x):
        if inside(x, self.low, self.high):
            return horner(x, self.coefficients)
        held = clipped(x, self.low, self.high)
        return horner(held, self.coefficients) + horner(held, self.slope) * (x - held)


class Extended2d:
    """A polynomial in (a, b) inside its rectangle, continued as its tangent plane outside."""

    def __init__(self, table, a_range, b_range):
        table = np.asarray(table, dtype=float)
        self.table = table.tolist()
        self.along_a = polynomial.polyder(table, axis=0).tolist() if table.shape[0] > 1 else [[0.0]]
        self.along_b = polynomial.polyder(table, axis=1).tolist() if table.shape[1] > 1 else [[0.0]]
        self.a_range, self.b_range = a_range, b_range

    def __call__(self, a, b):
        if inside(a, *self.a_range) and inside(b, *self.b_range):
            return horner2d(a, b, self.table)
        a_in, b_in = clipped(a, *self.a_range), clipped(b, *self.b_range)
        return (horner2d(a_in, b_in, self.table) + horner2d(a_in, b_in, self.along_a) * (a - a_in)
                + horner2d(a_in, b_in, self.along_b) * (b - b_in))


def softplus_excess(z):
    """log(1 + exp(-z)), stable at both ends."""
    positive = np.real(z) > 0
    flipped = np.where(positive, z, -z)
    return np.log1p(np.exp(-flipped)) + np.where(positive, 0.0, -z)


class FirstStage:
    """The pair's current into v1: i5 tanh(gm1 w / i5) - go1 u + sum c_k u^k.

    w = v + k2 v^2 + k3 v^3 + ... with v the delayed input less the pair's offset,
    and u is v1's departure from where the driver's loop holds it.
    """

    def __init__(self, params):
        first, opamp = params["first_stage"], params["opamp"]
        self.gm1, self.go1, self.i5 = opamp["gm1"], opamp["go1"], first["i5"]
        self.offset = first["offset"]
        low, high = first["input_range"]
        self.shape = Extended([0.0, 1.0, *first["shape"]], low - self.offset, high - self.offset)
        self.v1_terms = Extended([0.0, 0.0, *first["v1_terms"]], *first["v1_range"])

    def current(self, vm, u):
        w = self.shape(vm - self.offset)
        return self.i5 * np.tanh(self.gm1 * w / self.i5) - self.go1 * u + self.v1_terms(u)


class Nulling:
    """Mz's current from v1 to vc, a law of both its terminals (it works in triode)."""

    def __init__(self, params):
        law = params["nulling"]
        self.s_span, self.d_span = law["s_span"], law["d_span"]
        self.law = Extended2d(law["coefficients"], (-1.0, 1.0), (-1.0, 1.0))

    def current(self, u, uc):
        return self.law((u + uc) / 2 / self.s_span, (u - uc) / self.d_span)


class GateDrain:
    """M6's charge on v1 from its drain, against the gate-drain voltage."""

    def __init__(self, params):
        law = params["gate_drain"]
        self.center, self.half_span = law["center"], law["half_span"]
        low, high = [(value - self.center) / self.half_span for value in law["window"]]
        # the charge in x, so its derivative in volts is the capacitance
        self.charge = Extended(polynomial.polyint(np.array(law["coefficients"]) * self.half_span), low, high)

    def capacitance_charge(self, vout, u):
        """The charge that vout leaves on v1, -Q(vout - v1): its slope in u is cgd."""
        return -self.charge((vout - u - self.center) / self.half_span)


class OutputStage:
    """M6 less M7: the current that the second stage takes from vout.

    The law is a polynomial in d and x, where x is vout scaled to the window and
    d is v1's departure from the line that the loaded stage follows. M6 cannot
    carry less than nothing, so the current never falls under M7's own.
    """

    def __init__(self, law):
        self.center, self.half_span = law["center"], law["half_span"]
        self.window = law["window"]
        self.line = Extended(law["line"], -1.0, 1.0)
        self.delta_scale = law["delta_scale"]
        delta_range = tuple(value / self.delta_scale for value in law["delta_range"])
        self.law_table = Extended2d(law["coefficients"], delta_range, (-1.0, 1.0))
        self.pull_up = Extended(law["pull_up"], -1.0, 1.0)

    def law(self, u, vout):
        x = (vout - self.center) / self.half_span
        return self.law_table((u - self.line(x)) / self.delta_scale, x)

    def m7(self, vout):
        return self.pull_up((vout - self.center) / self.half_span)

    def current(self, u, vout):
        # written as the law plus a small term, so that rounding adds no jitter near the
        # operating point, where M6 carries its full current
        i7 = self.m7(vout)
        law = self.law(u, vout)
        return law + i7 / CUTOFF_SHARPNESS * softplus_excess(CUTOFF_SHARPNESS * (law + i7) / i7)
