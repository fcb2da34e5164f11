"""Where the compensation zero sits against the output pole p2."""
import numpy as np

from .spicedata import MeasureError


def _solve_pairs(first, second, rhs_first, rhs_second):
    """Solve a x + b y = r for two runs at every frequency."""
    a1, b1 = first
    a2, b2 = second
    determinant = a1 * b2 - a2 * b1
    scale = np.abs(a1 * b2) + np.abs(a2 * b1)
    if np.any(np.abs(determinant) < 1e-9 * scale):
        raise MeasureError("the two runs do not separate the unknowns: the injections look alike")
    x = (rhs_first * b2 - rhs_second * b1) / determinant
    y = (a1 * rhs_second - a2 * rhs_first) / determinant
    return x, y


def stage_admittances(frequency, out, v1, sig, cc, cgd=0.0, cdg=0.0):
    """Complex gm6, Y2, Y1 and first-stage transconductance of the Miller stage.

    Three AC runs of the closed loop are used, each with one excitation: 1 A
    into the op-amp output (out), 1 A into v1 (v1), and the signal source
    (sig). Each maps "vout", "vinn", "v1" and "vc" (between Mz and Cc) to
    complex node voltages; the out run needs no "vinn". cc is the Miller
    capacitance in farads. M6 couples v1 and vout both ways, and not alike: cgd
    carries vout's swing into v1 (overlap and wiring) and cdg carries v1's into
    vout (the channel's charge as well). Both are zero unless measured in place.

        output node:  gm6 v1 + Y2 vout + Ycc (vout - vc) + Ydg (vout - v1) = i_out   (runs out, v1)
        node v1:      Y1 v1 - g1 vinn + Ycc (vc - vout) + Ygd (v1 - vout) = i_v1     (runs v1, sig)

    Each pair of runs gives two complex equations at every frequency, so the
    unknowns are found point by point with no model of the rest of the loop;
    g1 keeps the input stage's mirror delay.
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    ycc = 1j * omega * cc

    def into_output(run):
        return ycc * (run["vout"] - run["vc"]) + 1j * omega * cdg * (run["vout"] - run["v1"])

    def out_of_v1(run):
        return ycc * (run["vout"] - run["vc"]) + 1j * omega * cgd * (run["vout"] - run["v1"])

    gm6, y2 = _solve_pairs(
        (out["v1"], out["vout"]), (v1["v1"], v1["vout"]), 1 - into_output(out), -into_output(v1))
    y1, minus_g1 = _solve_pairs(
        (v1["v1"], v1["vinn"]), (sig["v1"], sig["vinn"]), 1 + out_of_v1(v1), out_of_v1(sig))
    return gm6, y2, y1, -minus_g1


def stage_elements(frequency, out, v1, sig, cc, cgd=0.0, cdg=0.0):
    """Small-signal elements of the Miller stage at every frequency.

    The admittances come from stage_admittances; Mz is the branch from v1 to vc
    in the v1 run:

        branch:       v1 - vc = Zz Ycc (vc - vout)                   (run v1)
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    ycc = 1j * omega * cc
    gm6, y2, y1, g1 = stage_admittances(frequency, out, v1, sig, cc, cgd, cdg)
    zz = (v1["v1"] - v1["vc"]) / (ycc * (v1["vc"] - v1["vout"]))

    return {
        "gm6": gm6.real,
        "c2": y2.imag / omega,
        "c1": y1.imag / omega,
        "g1": g1.real,
        "rz": zz.real,
    }


def zero_and_pole(gm6, rz, c1, c2, cc):
    """Compensation zero and output pole in rad/s.

    The classic expressions (Lecture 46, "RC pole-splitting compensation"):
    z = 1 / (Cc (Rz - 1/gm6)) and p2 = gm6 Cc / (C1 Cc + C1 C2 + Cc C2).
    A zero in the right half plane (Rz < 1/gm6) comes out negative, so its
    phase counts as lag.
    """
    if gm6 <= 0 or c1 <= 0 or c2 <= 0 or cc <= 0:
        raise MeasureError(f"not a Miller stage: gm6 {gm6:.3g} S, C1 {c1:.3g} F, "
                           f"C2 {c2:.3g} F, Cc {cc:.3g} F")
    delay = cc * (rz - 1 / gm6)
    zero = np.inf if delay == 0 else 1 / delay
    pole = gm6 * cc / (c1 * cc + c1 * c2 + cc * c2)
    return zero, pole


def phase_error(crossover, zero, pole):
    """Phase of the zero less the phase of p2 at the loop crossover, in degrees."""
    omega = 2 * np.pi * crossover
    lead = 0.0 if np.isinf(zero) else np.degrees(np.arctan(omega / zero))
    return lead - np.degrees(np.arctan(omega / pole))


def zero_tracking(frequency, out, v1, sig, cc, crossover):
    """Elements at the loop crossover, the zero, p2 and the phase error."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] < crossover < frequency[-1]:
        raise MeasureError("loop crossover lies outside the sweep")
    elements = stage_elements(frequency, out, v1, sig, cc)
    at = {name: float(np.interp(np.log(crossover), np.log(frequency), values))
          for name, values in elements.items()}
    zero, pole = zero_and_pole(at["gm6"], at["rz"], at["c1"], at["c2"], cc)
    at.update(zero=zero, pole=pole, error_deg=phase_error(crossover, zero, pole))
    return at
