"""Bench figures at one gain code (python3 -m lipzero.codes BENCH [CODE_FILE])."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from .loopgain import crossover, phase_margin
from .post import THD_CYCLES, THD_PERIOD, THD_SKIP, injected_loop_gain, loop_level, switch_edges, thd_figure
from .settling import input_edges, settling_time
from .spicedata import MeasureError, read_table

SETTINGS = ["code", "gain", "g1_on", "g0_on", "vref_code", "vin_centre", "vout_centre", "vout_low", "vout_high",
            "vout_step"]

# output levels of the loop bench, as named in its file names
LOOP_LEVELS = ["low", "mid", "high"]

SETTLE_FRACTION = 0.0005

# gain change: vout at vin = 0.45 V with vref at 0.5 V
CHANGE_LEVELS = {"00": 0.55, "11": 0.90}
CHANGE_GAINS = {"00": 1, "11": 8}
# the code's gates begin to switch before the pins cross half their swing
CHANGE_GUARD = 20e-9
LEVEL_SPAN = 100e-9


def code_settings(path):
    """The .param values of one code's settings file, as floats.

    This is the file that signoff includes in the code's decks, so a deck and its
    measure read the same settings.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such settings file")
    settings = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            try:
                settings[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {name} = {value} is not a number") from None
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return settings


def loop_margins(folder):
    """Phase margin and crossover at each output level of the loop bench."""
    results = []
    for level in LOOP_LEVELS:
        frequency, gain = injected_loop_gain(folder, f"loop_{level}")
        results.append((level, phase_margin(frequency, gain), crossover(frequency, gain)))
    return results


def loop(folder, settings=None):
    for _, margin, fc in loop_margins(folder):
        print(f"pm_deg = {margin:.3f}")
        print(f"crossover_mhz = {fc / 1e6:.4f}")
    for level in LOOP_LEVELS:
        tracking = loop_level(folder, level)["tracking"]
        print(f"zero_error_deg = {abs(tracking['error_deg']):.3f}")
        print(f"rz_gm6 = {tracking['rz'] * tracking['gm6']:.3f}")


def settle_times(folder, settings):
    """Slowest rising and falling settling time of the code's output steps, in seconds.

    Each step's size is that of the ideal output from the vin and vref pins, which must
    be the code's step within 2 %; the band is 0.05 % of the code's step.
    """
    table = read_table(folder / "settle.txt", ["v(vout)", "v(sig)", "ideal"])
    time, output, ideal = table["time"], table["v(vout)"], table["ideal"]
    nominal = settings["vout_step"]
    edges = input_edges(time, table["v(sig)"])
    if len(edges) < 2:
        raise MeasureError("settle: the stimulus has fewer than two steps")
    rises, falls = [], []
    for number, (edge, _) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        before = ideal[np.searchsorted(time, edge) - 1]
        after = np.mean(ideal[(time >= end - 0.5e-6) & (time <= end)])
        step = after - before
        if abs(abs(step) - nominal) > 0.02 * nominal:
            raise MeasureError(f"settle: the stimulus asks for a {step:.4f} V output step, not {nominal} V")
        settled = settling_time(time, output, edge, end, step, SETTLE_FRACTION * nominal)
        (rises if step > 0 else falls).append(settled)
    if not rises or not falls:
        raise MeasureError("settle: the record needs rising and falling output steps")
    return max(rises), max(falls)


def settle(folder, settings):
    rise, fall = settle_times(folder, settings)
    print(f"rise_ns = {rise * 1e9:.2f}")
    print(f"fall_ns = {fall * 1e9:.2f}")


def transfer_error(vout, vin, vref, gain):
    """Peak error of vout against the ideal inverting transfer from the vin and vref pins."""
    ideal = (1 + gain) * np.asarray(vref) - gain * np.asarray(vin)
    return float(np.max(np.abs(np.asarray(vout) - ideal)))


def swing_figures(folder, settings):
    """Transfer error, swing and THD of the full-swing sine, over the THD window."""
    table = read_table(folder / "swing.txt", ["v(vout)", "v(vin)", "v(vref)"])
    time = table["time"]
    window = (time >= THD_SKIP * THD_PERIOD) & (time < (THD_SKIP + THD_CYCLES) * THD_PERIOD)
    if np.count_nonzero(window) < 100:
        raise MeasureError("swing: the record does not reach the measured periods")
    error = transfer_error(table["v(vout)"][window], table["v(vin)"][window], table["v(vref)"][window],
                           settings["gain"])
    swing = float(np.ptp(table["v(vout)"][window]))
    return error, swing, thd_figure(folder, "swing.txt")


def swing(folder, settings):
    error, span, distortion = swing_figures(folder, settings)
    print(f"error_mv = {error * 1e3:.3f}")
    print(f"swing_v = {span:.4f}")
    print(f"thd_dbc = {distortion:.2f}")


def change_record(folder):
    """The gain-change record, the one change to 11 and the one back, in that order, and each
    code's ideal level over the last 100 ns before the next change.

    The source's resistance drops more at code 11, whose input resistance is lowest, so the
    levels are taken at the pins: (1 + G) vref - G vin, whose step must be the codes' step
    within 2 %. The string's own level, (1 + G) inn - G vin with inn the op-amp's inverting
    input, leaves out the op-amp's offset, which moves with the code's tail, and its gain.
    """
    table = read_table(folder / "gain_change.txt", ["v(vout)", "v(g0)", "v(vin)", "v(vref)", "v(xdut.inn)"])
    time, output = table["time"], table["v(vout)"]
    rises, falls = switch_edges(time, table["v(g0)"])
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"gain change: {len(rises)} changes to 11 and {len(falls)} back, where one each "
                           "was expected in that order")
    spans, ideal, string = {}, {}, {}
    for code, end in (("11", falls[0] - CHANGE_GUARD), ("00", time[-1])):
        span = (time >= end - LEVEL_SPAN) & (time <= end)
        if np.count_nonzero(span) < 10:
            raise MeasureError(f"gain change: too few points before {end * 1e6:.3f} us to read the level")
        gain = CHANGE_GAINS[code]
        spans[code] = span
        ideal[code] = float(np.mean((1 + gain) * table["v(vref)"][span] - gain * table["v(vin)"][span]))
        string[code] = float(np.mean((1 + gain) * table["v(xdut.inn)"][span] - gain * table["v(vin)"][span]))
    nominal = CHANGE_LEVELS["11"] - CHANGE_LEVELS["00"]
    if abs(ideal["11"] - ideal["00"] - nominal) > 0.02 * nominal:
        raise MeasureError(f"gain change: the pins ask for a {ideal['11'] - ideal['00']:.4f} V step, "
                           f"not {nominal:.2f} V")
    return time, output, rises, falls, spans, ideal, string


def change_times(folder):
    """Settling of vout after the code steps from 00 to 11 and after it steps back, in seconds.

    The code pins rise at the change to 11 and fall at the change back. Each figure is
    refused unless vout moves within 2 % of the step between the string's two levels and
    ends inside 0.05 % of its new level.
    """
    time, output, rises, falls, _, _, string = change_record(folder)
    high, low = string["11"], string["00"]
    up = settling_time(time, output, rises[0], falls[0] - CHANGE_GUARD, high - low, SETTLE_FRACTION * high)
    down = settling_time(time, output, falls[0], time[-1], low - high, SETTLE_FRACTION * low)
    return up, down


def gain_change(folder, settings=None):
    up, down = change_times(folder)
    print(f"to_11_ns = {up * 1e9:.2f}")
    print(f"to_00_ns = {down * 1e9:.2f}")


def change_levels(folder):
    """Distance of vout from each code's ideal level over the last 100 ns before the next change.

    Unlike the settling figures these are read however far vout moved, so a code that
    sets the wrong gain shows as a level error rather than as a refused step.
    """
    _, output, _, _, spans, ideal, _ = change_record(folder)
    errors = {code: abs(float(np.mean(output[spans[code]])) - ideal[code]) for code in ("11", "00")}
    return errors["11"], errors["00"]


def gain_levels(folder, settings=None):
    at_11, at_00 = change_levels(folder)
    print(f"level_11_error_mv = {at_11 * 1e3:.3f}")
    print(f"level_00_error_mv = {at_00 * 1e3:.3f}")


COMMANDS = {"loop": loop, "settle": settle, "swing": swing, "gain_change": gain_change,
            "gain_levels": gain_levels}
NEEDS_SETTINGS = {"settle", "swing"}


def main(argv):
    if not argv or argv[0] not in COMMANDS or len(argv) != (2 if argv[0] in NEEDS_SETTINGS else 1):
        print(f"usage: python3 -m lipzero.codes {'|'.join(sorted(NEEDS_SETTINGS))} CODE_FILE, "
              "or python3 -m lipzero.codes gain_change|gain_levels", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        settings = code_settings(argv[1]) if argv[0] in NEEDS_SETTINGS else None
        COMMANDS[argv[0]](Path(folder), settings)
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
