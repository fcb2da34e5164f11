"""Small-signal model of the loop bench, solved by nodal analysis."""
import numpy as np

NODES = ["v1", "vc", "vx", "vy", "vn", "vi"]


# vx is the op-amp output and vy the load side of the break, vn the inverting
# input and vi the resistor input; the series source's current is one more unknown.
def solve(frequency, gm1=160e-6, mirror_pole=30e6, g1=3e-6, c1=0.7e-12, rz=3.3e3, cc=1.94e-12,
          gm6=2.55e-3, g2=20e-6, c2=0.3e-12, cl=10e-12, rf=50e3, rin=25e3, rs=100.0, cin=0.0,
          cgd=0.0, cdg=0.0):
    results = {run: {name: np.empty(len(frequency), complex) for name in NODES + ["i(vinj)"]}
               for run in ("v", "i", "n", "s")}
    index = {name: number for number, name in enumerate(NODES)}
    size = len(NODES) + 1
    for k, f in enumerate(frequency):
        s = 2j * np.pi * f
        gm1s = gm1 * (1 + s / (4 * np.pi * mirror_pole)) / (1 + s / (2 * np.pi * mirror_pole))
        y = np.zeros((size, size), complex)

        def admittance(a, b, value):
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p is not None and q is not None:
                    y[index[p], index[q]] += sign * value

        def transconductance(out, control, value):
            # current value * v(control) flowing out of node out
            y[index[out], index[control]] += value

        admittance("v1", None, g1 + s * c1)
        # M6 couples v1 and vx unlike each way
        y[index["v1"], index["v1"]] += s * cgd
        y[index["v1"], index["vx"]] -= s * cgd
        y[index["vx"], index["vx"]] += s * cdg
        y[index["vx"], index["v1"]] -= s * cdg
        transconductance("v1", "vn", -gm1s)
        admittance("v1", "vc", 1 / rz)
        admittance("vc", "vx", s * cc)
        admittance("vx", None, g2 + s * c2)
        transconductance("vx", "v1", gm6)
        admittance("vy", None, s * cl)
        admittance("vy", "vn", 1 / rf)
        admittance("vn", "vi", 1 / rin)
        admittance("vn", None, s * cin)
        admittance("vi", None, 1 / rs)
        # series source: v(vy) - v(vx) = vinj; its current flows from vy to vx inside it
        branch = size - 1
        y[index["vy"], branch] += 1
        y[index["vx"], branch] -= 1
        y[branch, index["vy"]] = 1
        y[branch, index["vx"]] = -1

        for run in results:
            rhs = np.zeros(size, complex)
            if run == "v":
                rhs[branch] = 1
            elif run == "i":
                rhs[index["vx"]] = 1
            elif run == "n":
                rhs[index["v1"]] = 1
            else:
                rhs[index["vi"]] = 1 / rs
            x = np.linalg.solve(y, rhs)
            for name in NODES:
                results[run][name][k] = x[index[name]]
            results[run]["i(vinj)"][k] = x[branch]
    return results


def expected(crossover, gm6=2.55e-3, rz=3.3e3, cc=1.94e-12, c1=0.7e-12, c2=0.3e-12, cl=10e-12, **_):
    ctotal = c2 + cl
    zero = 1 / (cc * (rz - 1 / gm6))
    pole = gm6 * cc / (c1 * cc + c1 * ctotal + cc * ctotal)
    omega = 2 * np.pi * crossover
    return zero, pole, np.degrees(np.arctan(omega / zero) - np.arctan(omega / pole))
