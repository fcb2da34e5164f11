"""The driver as node equations: named branch currents, node charges and their derivatives."""
import numpy as np
from scipy.integrate import solve_ivp

from .laws import FirstStage, GateDrain, Nulling, OutputStage
from .parameters import TAPS, ModelError, segment_capacitance, selected_tap, validate

STATES = ["vinn", "vm", "v1", "vc", "vout", "vbp", *TAPS]
INN, DELAY, V1, VC, VOUT, VBP = range(6)
TAP = 6

# complex step for the derivatives; the states are volts
STEP = 1e-20


def output_law(params, low, high):
    """The narrowest output-stage law whose window holds low..high."""
    laws = sorted(params["output_stage"], key=lambda law: law["window"][1] - law["window"][0])
    for law in laws:
        if law["window"][0] <= low and high <= law["window"][1]:
            return law
    raise ModelError(f"no output-stage law covers {low:.3f} to {high:.3f} V")


class Driver:
    """The driver in the states (vinn, vm, v1, vc, vout, vbp, t11, t10, t01, t00).

    vinn, vout and the taps are node voltages. vm is the pair's input after the
    first stage's delay and v1 and vc are measured from where the driver's loop
    holds the inverting input and v1 (inn_ref, v1_ref), vbp from its quiescent
    level. The node equations are dq/dt = f, with q the node charges and f the
    sum of the branch currents into each node. M6 couples v1 and vout unlike
    each way (its gate-drain capacitance into v1, which follows vout, and the
    constant cdg into vout), so C is not symmetric and not constant.

    The gain network is the string from vin to vout with its four taps, each
    tap's lead capacitor to vout, and the code's switch from its tap to vinn.
    The other taps stay nodes of the string.

    The first stage sees the inverting input unless `drive` is given, which
    breaks the loop there: the open-loop bench drives the pair's gate and its
    capacitance (`gate_on_drive`), a return ratio drives only its transconductance.
    """

    def __init__(self, params, law=None):
        validate(params)
        self.params = params
        self.o, self.n = params["opamp"], params["network"]
        self.tap = selected_tap(self.n)
        self.first = FirstStage(params)
        self.second = OutputStage(law or output_law(params, self.n["vout_low"], self.n["vout_high"]))
        self.nulling = Nulling(params)
        self.gate_drain = GateDrain(params)

    # Branch currents

    def string_currents(self, vin, taps, vout):
        """Current along each segment, from vin towards vout.

        R = R0 (1 + vc1 V + vc2 V^2) a unit, with V a unit's share of the segment's
        voltage taken from its signal end (vin or vout) towards the tap; the
        source's rs is in series with the first segment.
        """
        n = self.n
        ends = [vin, *taps, vout]
        currents = []
        for number, (resistance, units) in enumerate(zip(n["segments"], n["units"])):
            across = ends[number] - ends[number + 1]
            series = n["rs"] if number == 0 else 0.0
            towards_tap = 1.0 if number <= self.tap else -1.0
            per_unit = towards_tap * across * resistance / (resistance + series) / units
            currents.append(across / (series + resistance * (1 + n["res_vc1"] * per_unit + n["res_vc2"] * per_unit ** 2)))
        return currents

    def branches(self, y, vin):
        vinn, vm, u, uc, vout, vb = y[:TAP]
        taps = y[TAP:]
        o = self.o
        return {
            "i_string": self.string_currents(vin, taps, vout),
            "i_switch": (taps[self.tap] - vinn) / self.n["ron"],
            "i1": self.first.current(vm, u),
            "i6": self.second.current(u, vout) + o["gm7"] * vb,
            "i_z": self.nulling.current(u, uc),
            "i_bp": o["gbp"] * vb,
        }

    def node_currents(self, y, vin, drive=None):
        b = self.branches(y, vin)
        pair_input = (y[INN] if drive is None else drive) - self.o["inn_ref"]
        along = b["i_string"]
        into_taps = [along[number] - along[number + 1] - (b["i_switch"] if number == self.tap else 0.0)
                     for number in range(len(TAPS))]
        return np.array([
            b["i_switch"],
            pair_input - y[DELAY],
            b["i1"] - b["i_z"],
            b["i_z"],
            -b["i6"] + along[-1],
            -b["i_bp"],
            *into_taps,
        ])

    def charges(self, y, gate_on_drive=False):
        vinn, vm, u, uc, vout, vb = y[:TAP]
        taps = y[TAP:]
        o, n = self.o, self.n
        gate = 0.0 if gate_on_drive else n["c_inn_pair"]
        c_out = o["c2"] + n["cload"] + n["c_out"]
        leads = sum(lead * (vout - tap) for lead, tap in zip(n["lead"], taps))
        string = self.string_charges(taps, vout)
        return np.array([
            (n["c_inn"] + gate) * vinn,
            o["tau1"] * vm,
            o["c1"] * u + self.gate_drain.capacitance_charge(vout, u),
            o["cc"] * (uc - vout),
            c_out * vout + leads + o["cc"] * (vout - uc) + o["cdg"] * (vout - u) + o["cbo"] * (vout - vb)
            + string[-1],
            o["cbp"] * vb + o["cbo"] * (vb - vout),
            *[own * tap + lead * (tap - vout) + held
              for own, lead, tap, held in zip(n["c_tap"], n["lead"], taps, string[1:-1])],
        ])

    def string_charges(self, taps, vout):
        """The string's own charge at vin, each tap and vout.

        vin's side is taken as the source's level held still: the first segment's
        capacitance across it then acts on t11 as a capacitance to ground, which is
        exact for the loop and leaves out a few femtofarads of feed from the input.
        """
        n = self.n
        ends = [0.0, *taps, vout]
        charges = [0.0] * len(ends)
        for number, units in enumerate(n["units"]):
            near, far, across = segment_capacitance(units)
            a, b = ends[number], ends[number + 1]
            charges[number] = charges[number] + n["c_unit"] * (near * a + across * (a - b))
            charges[number + 1] = charges[number + 1] + n["c_unit"] * (far * b + across * (b - a))
        return charges

    # Derivatives by complex step

    def jacobian(self, y, vin, drive=None):
        probe = np.asarray(y, dtype=complex)[:, None] + 1j * STEP * np.eye(len(STATES))
        return self.node_currents(probe, vin, drive).imag / STEP

    def capacitance(self, y, gate_on_drive=False):
        probe = np.asarray(y, dtype=complex)[:, None] + 1j * STEP * np.eye(len(STATES))
        return self.charges(probe, gate_on_drive).imag / STEP

    def input_derivative(self, y, vin, drive=None):
        """df/dvin, or df/ddrive when the loop is broken."""
        if drive is None:
            return self.node_currents(np.asarray(y, dtype=complex), vin + 1j * STEP).imag / STEP
        return self.node_currents(np.asarray(y, dtype=complex), vin, drive + 1j * STEP).imag / STEP

    # Operating point and runs

    def start(self):
        """The ideal string's levels between the centred input and the output's centre."""
        n = self.n
        fractions = np.cumsum(n["segments"][:-1]) / np.sum(n["segments"])
        taps = n["vin_q"] + (self.second.center - n["vin_q"]) * fractions
        return np.array([self.o["inn_ref"], 0.0, 0.0, 0.0, self.second.center, 0.0, *taps])

    def quiescent(self, vin):
        """DC solution for a constant input, by Newton's method."""
        y = self.start()
        for _ in range(200):
            f = self.node_currents(y, vin)
            delta = np.linalg.solve(self.jacobian(y, vin), -f)
            # keep steps on the nodes inside the supply range
            largest = np.max(np.abs(delta))
            if largest > 0.1:
                delta *= 0.1 / largest
            y = y + delta
            if np.max(np.abs(delta)) < 1e-13:
                return y
        raise ModelError(f"no DC solution at vin = {vin:.4f} V")

    def simulate(self, source, t_span, y0, t_eval, breakpoints=(), rtol=1e-9, atol=1e-13, max_step=np.inf):
        """Integrate the node equations; the source is vin(t). Restarts at each breakpoint."""
        def derivative(t, y):
            return np.linalg.solve(self.capacitance(y), self.node_currents(y.tolist(), source(t)))

        # the capacitances' own change with the states is left out of the Jacobian,
        # which only steers the solver's Newton steps
        def jacobian(t, y):
            return np.linalg.solve(self.capacitance(y), self.jacobian(y, source(t)))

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

    def small_signal(self, mode="closed"):
        """(G, C, b) at the quiescent point: (G + sC) x = b per volt of excitation.

        closed: the driver, excited at vin. open: the open-loop bench, the pair's
        gate driven. loop: the first stage's transconductance driven, for the
        return ratio.
        """
        vin = self.n["vin_q"]
        y = self.quiescent(vin)
        if mode == "closed":
            return -self.jacobian(y, vin), self.capacitance(y), self.input_derivative(y, vin)
        if mode not in ("open", "loop"):
            raise ValueError(f"unknown small-signal mode {mode}")
        drive = y[INN]
        return (-self.jacobian(y, vin, drive), self.capacitance(y, gate_on_drive=mode == "open"),
                self.input_derivative(y, vin, drive))
