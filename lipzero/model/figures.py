"""The model's figures: small-signal responses, steps, THD and noise."""
import math

import numpy as np

from ..loopgain import crossover, phase_margin as loop_phase_margin
from ..settling import settling_time
from ..spicedata import MeasureError
from ..thd import thd_dbc as spectrum_thd_dbc
from .driver import INN, VBP, VOUT, Driver, output_law
from .parameters import ModelError, selected_tap

# settle bench: vout steps up from its centre, back, down and back, 4 us a level, 5 ns edges
SETTLE_DWELL = 4e-6
EDGE = 5e-9
# the band is 0.05 % of the step
SETTLE_SHARE = 0.0005

# thd bench: two periods to settle, two measured, 10000 points a period
THD_SKIP = 2
THD_CYCLES = 2
THD_POINTS = 10000


# Small signal

def _solve(conductance, capacitance, frequency, excitation):
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    result = np.empty((omega.size, conductance.shape[0]), dtype=complex)
    for index, w in enumerate(omega):
        result[index] = np.linalg.solve(conductance + 1j * w * capacitance, excitation)
    return result


def open_loop(params, frequency):
    """vout / (-vid) of the op-amp loaded as in the open-loop bench.

    The pair's gate is driven; vout sees 10 pF and the gain network, whose far
    end is the source resistance to ground and whose inn is left to its switch.
    """
    conductance, capacitance, excitation = Driver(params).small_signal("open")
    return -_solve(conductance, capacitance, frequency, excitation)[:, VOUT]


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


def loop_gain(params, frequency):
    """Return ratio of the first stage's transconductance with the gain network closed."""
    conductance, capacitance, excitation = Driver(params).small_signal("loop")
    return -_solve(conductance, capacitance, frequency, excitation)[:, INN]


def closed_loop(params, frequency):
    """vout / vin of the driver, small signal at the quiescent point."""
    conductance, capacitance, excitation = Driver(params).small_signal("closed")
    return _solve(conductance, capacitance, frequency, excitation)[:, VOUT]


def bias_line(params, frequency):
    """vbp / vout of the driver, small signal: the output's kick on the bias line."""
    conductance, capacitance, excitation = Driver(params).small_signal("closed")
    states = _solve(conductance, capacitance, frequency, excitation)
    return states[:, VBP] / states[:, VOUT]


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


def _input_for(params, vout, scale=1.0):
    """Input level at which the ideal -G transfer gives this output, as the benches set it.

    scale stretches the input's departure from its centre, so that a source can make up
    the drop in its own resistance.
    """
    n = params["network"]
    ideal = n["vref"] - (vout - n["vref"]) / n["gain"]
    return n["vin_q"] + (ideal - n["vin_q"]) * scale


def settle_levels(params):
    """The settle bench's output levels at the code's step."""
    centre, step = params["network"]["vout_q"], params["network"]["vout_step"]
    return [centre, centre + step, centre, centre - step, centre]


def step_response(params, levels, dwell, step=1e-9, rtol=1e-9, scale=1.0):
    """vout for input steps between the inputs of the given output levels.

    The input moves in 5 ns ramps every `dwell`, starting at the first level's DC point.
    """
    driver = Driver(params)
    inputs = [_input_for(params, level, scale) for level in levels]
    points = [(0.0, inputs[0])]
    for number, value in enumerate(inputs[1:], start=1):
        points += [(number * dwell, inputs[number - 1]), (number * dwell + EDGE, value)]
    end = len(levels) * dwell
    points.append((end, inputs[-1]))
    source, breakpoints = _pwl(points)
    time = np.minimum(np.arange(0.0, end + step / 2, step), end)
    y = driver.simulate(source, (0.0, end), driver.quiescent(inputs[0]), time, breakpoints, rtol=rtol)
    stimulus = np.array([source(t) for t in time])
    return time, y[VOUT], stimulus


def settling(params, band=None, scale=1.0):
    """0.05 % settling of the settle bench's steps, worst of each edge, in ns.

    scale stretches the input steps, as in step_response.
    """
    levels = settle_levels(params)
    if band is None:
        band = SETTLE_SHARE * params["network"]["vout_step"]
    time, vout, _ = step_response(params, levels, SETTLE_DWELL, scale=scale)
    rises, falls = [], []
    for number in range(1, len(levels)):
        edge = number * SETTLE_DWELL
        change = levels[number] - levels[number - 1]
        try:
            settled = settling_time(time, vout, edge, edge + SETTLE_DWELL, change, band)
        except MeasureError as error:
            raise ModelError(f"model step at {edge * 1e6:.0f} us: {error}") from None
        (rises if change > 0 else falls).append(settled)
    return {"rise_ns": max(rises) * 1e9, "fall_ns": max(falls) * 1e9}


def slew_rates(params, low=None, high=None, dwell=1e-6):
    """Peak dv/dt of vout on the rising and the falling edge, V/s, across the code's swing by default."""
    n = params["network"]
    low = n["vout_low"] if low is None else low
    high = n["vout_high"] if high is None else high
    time, vout, _ = step_response(params, [low, high, low], dwell, step=0.5e-9)
    slope = np.diff(vout) / np.diff(time)
    middle = time[:-1]
    rising = slope[(middle >= dwell) & (middle < 2 * dwell)]
    falling = slope[middle >= 2 * dwell]
    return float(np.max(rising)), float(-np.min(falling))


def quiescent_output(params):
    """vout with the input at its centre."""
    return float(Driver(params).quiescent(params["network"]["vin_q"])[VOUT])


def thd_dbc(params, amplitude_vpp=None, frequency_hz=10e3):
    """THD of vout for a coherent input sine that asks for amplitude_vpp at the output.

    The code's full swing unless an amplitude is given.
    """
    n = params["network"]
    if amplitude_vpp is None:
        amplitude_vpp = n["vout_high"] - n["vout_low"]
    swing = amplitude_vpp / 2
    centre = quiescent_output(params)
    driver = Driver(params, output_law(params, centre - swing, centre + swing))
    amplitude = amplitude_vpp / (2 * n["gain"])
    period = 1 / frequency_hz
    omega = 2 * np.pi * frequency_hz

    def source(t):
        return n["vin_q"] + amplitude * math.sin(omega * t)

    start = THD_SKIP * period
    time = start + period / THD_POINTS * np.arange(THD_CYCLES * THD_POINTS)
    y = driver.simulate(source, (0.0, start + THD_CYCLES * period), driver.quiescent(n["vin_q"]),
                        time, rtol=1e-11, atol=1e-15, max_step=period / 400)
    try:
        return float(spectrum_thd_dbc(y[VOUT], THD_CYCLES))
    except MeasureError as error:
        raise ModelError(f"model THD: {error}") from None


# Noise

def string_resistances(params):
    """The string's resistance either side of the code's tap: (Rs + Rin, Rf)."""
    n = params["network"]
    tap = selected_tap(n)
    return n["rs"] + sum(n["segments"][:tap + 1]), sum(n["segments"][tap + 1:])


def noise_gain(params):
    """Input-referred gain of a voltage at the pair's input: (Rs + Rin + Rf) / Rf."""
    source, feedback = string_resistances(params)
    return (source + feedback) / feedback


def noise_density(params, frequency):
    """Input-referred noise density of the driver in V^2/Hz.

    The op-amp's own density, the vref resistor's 4kTR and the switch's 4kT Ron
    sit at the pair's input and reach the driver's input through the noise gain;
    Rs and the string up to the tap add their 4kTR there directly, and the
    string beyond the tap its 4kTR scaled by ((Rs + Rin) / Rf)^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    return _white(params) + _flicker(params) / frequency ** params["noise"]["slope"]


def _white(params):
    n, noise = params["network"], params["noise"]
    source, feedback = string_resistances(params)
    thermal = 4 * noise["kt"] * (source + source ** 2 / feedback)
    at_pair = noise["white"] + 4 * noise["kt"] * (n["r_vref"] + n["ron"])
    return noise_gain(params) ** 2 * at_pair + thermal


def _flicker(params):
    return noise_gain(params) ** 2 * params["noise"]["flicker"]


def input_noise_uvrms(params, low_hz=10.0, high_hz=1e6):
    slope = params["noise"]["slope"]
    if abs(slope - 1) < 1e-9:
        per_band = math.log(high_hz / low_hz)
    else:
        per_band = (high_hz ** (1 - slope) - low_hz ** (1 - slope)) / (1 - slope)
    power = _white(params) * (high_hz - low_hz) + _flicker(params) * per_band
    return math.sqrt(power) * 1e6
