"""The driver as node equations: named branch currents, node charges and their derivatives."""
import numpy as np
from scipy.integrate import solve_ivp

from .laws import FirstStage, GateDrain, Nulling, OutputStage
from .parameters import ModelError, validate

STATES = ["vinn", "vm", "v1", "vc", "vout", "vbp"]
INN, DELAY, V1, VC, VOUT, VBP = range(6)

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
    """The driver in the states (vinn, vm, v1, vc, vout, vbp).

    vinn and vout are node voltages. vm is the pair's input after the first
    stage's delay and v1 and vc are measured from where the driver's loop holds
    the inverting input and v1 (inn_ref, v1_ref), vbp from its quiescent level.
    The node equations are dq/dt = f, with q the node charges and f the sum of
    the branch currents into each node. M6 couples v1 and vout
    unlike each way (its gate-drain capacitance into v1, which follows vout, and
    the constant cdg into vout), so C is not symmetric and not constant.

    The first stage sees the inverting input unless `drive` is given, which
    breaks the loop there: the open-loop bench drives the pair's gate and its
    capacitance (`gate_on_drive`), a return ratio drives only its transconductance.
    """

    def __init__(self, params, law=None):
        validate(params)
        self.params = params
        self.o, self.n = params["opamp"], params["network"]
        self.first = FirstStage(params)
        self.second = OutputStage(law or output_law(params, 0.3, 1.3))
        self.nulling = Nulling(params)
        self.gate_drain = GateDrain(params)

    # Branch currents

    def branches(self, y, vin):
        vinn, vm, u, uc, vout, vb = y
        o, n = self.o, self.n

        # gain resistors, R = R0 (1 + vc1 V + vc2 V^2) a unit, V from its signal end to inn
        across_rin = (vin - vinn) * n["rin"] / (n["rin"] + n["rs"])
        per_unit = (vout - vinn) / n["units_rf"]
        i_rin = (vin - vinn) / (n["rs"] + n["rin"] * (1 + n["res_vc1"] * across_rin + n["res_vc2"] * across_rin ** 2))
        i_rf = (vout - vinn) / (n["rf"] * (1 + n["res_vc1"] * per_unit + n["res_vc2"] * per_unit ** 2))

        return {
            "i_rin": i_rin,
            "i_rf": i_rf,
            "i1": self.first.current(vm, u),
            "i6": self.second.current(u, vout) + o["gm7"] * vb,
            "i_z": self.nulling.current(u, uc),
            "i_bp": o["gbp"] * vb,
        }

    def node_currents(self, y, vin, drive=None):
        b = self.branches(y, vin)
        pair_input = (y[INN] if drive is None else drive) - self.o["inn_ref"]
        return np.array([
            b["i_rin"] + b["i_rf"],
            pair_input - y[DELAY],
            b["i1"] - b["i_z"],
            b["i_z"],
            -b["i6"] - b["i_rf"],
            -b["i_bp"],
        ])

    def charges(self, y, gate_on_drive=False):
        vinn, vm, u, uc, vout, vb = y
        o, n = self.o, self.n
        gate = 0.0 if gate_on_drive else n["c_inn_pair"]
        c_out = o["c2"] + n["cload"] + n["c_out"]
        return np.array([
            (n["c_inn"] + gate) * vinn + n["cf"] * (vinn - vout),
            o["tau1"] * vm,
            o["c1"] * u + self.gate_drain.capacitance_charge(vout, u),
            o["cc"] * (uc - vout),
            c_out * vout + n["cf"] * (vout - vinn) + o["cc"] * (vout - uc) + o["cdg"] * (vout - u)
            + o["cbo"] * (vout - vb),
            o["cbp"] * vb + o["cbo"] * (vb - vout),
        ])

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
        return np.array([self.o["inn_ref"], 0.0, 0.0, 0.0, self.second.center, 0.0])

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
