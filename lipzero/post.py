"""Bench figures from the tables in $SIGNOFF_DIR (python3 -m lipzero.post BENCH)."""
import os
import sys
from pathlib import Path

import numpy as np

from .loopgain import crossover, middlebrook, phase_margin
from .settling import input_edges, settling_time
from .spicedata import MeasureError, read_table
from .thd import thd_dbc, uniform_window
from .tracking import zero_tracking
from .wakeup import release_time, wake_time

# output levels of the loop bench, as named in its file names
LOOP_LEVELS = ["0v3", "0v8", "1v3"]

DRIVER_GAIN = -2.0
SETTLE_STEP = 0.5
SETTLE_BAND = 0.0005 * SETTLE_STEP

THD_PERIOD = 100e-6
THD_SKIP = 2
THD_CYCLES = 2
THD_POINTS_PER_CYCLE = 10000

WAKE_OUTPUT = 0.8

# load-range bench: capacitance on vout, as the deck names its tables
LOAD_RANGE = ["0.5p", "2p", "5p", "10p", "20p", "50p"]

# sampling bench: vout before each acquisition and the level the capacitor was reset to
SAMPLE_LEVELS = [(1.3, 0.3), (0.3, 1.3)]
SAMPLE_LEVEL_ERROR = 0.02
SAMPLE_OPENING = 20e-9


def stage_nets(table):
    return {"vout": table["v(vx)"], "v1": table["v(n_v1)"], "vc": table["v(n_vc)"], "vinn": table.get("v(inn)")}


def loop_level(folder, level):
    """Loop gain, phase margin and the Miller stage at one output level of the loop bench."""
    files = {run: folder / f"loop_{level}_{run}.txt" for run in "vins"}
    voltage = read_table(files["v"], ["v(vx)", "v(vy)"], complex_values=True)
    current = read_table(files["i"], ["i(vinj)", "v(vx)", "v(n_v1)", "v(n_vc)"], complex_values=True)
    into_v1 = read_table(files["n"], ["v(vx)", "v(inn)", "v(n_v1)", "v(n_vc)", "i(vcc)"],
                         complex_values=True)
    signal = read_table(files["s"], ["v(vx)", "v(inn)", "v(n_v1)", "v(n_vc)"], complex_values=True)
    frequency = voltage["frequency"]
    for table in (current, into_v1, signal):
        if not np.array_equal(frequency, table["frequency"]):
            raise MeasureError(f"loop {level}: the runs were swept differently")

    tv = -voltage["v(vx)"] / voltage["v(vy)"]
    load = -current["i(vinj)"]
    ti = -(load - 1) / load
    gain = middlebrook(tv, ti)
    margin = phase_margin(frequency, gain)
    fc = crossover(frequency, gain)

    cc = float(np.interp(np.log(fc), np.log(frequency),
                         np.abs(into_v1["i(vcc)"].imag) / (2 * np.pi * frequency)))
    nets = {"out": stage_nets(current), "v1": stage_nets(into_v1), "sig": stage_nets(signal)}
    tracking = zero_tracking(frequency, nets["out"], nets["v1"], nets["sig"], cc, fc)
    return {"frequency": frequency, "pm_deg": margin, "crossover": fc, "cc": cc,
            "tracking": tracking, "nets": nets, "load": load}


def loop(folder):
    for level in LOOP_LEVELS:
        result = loop_level(folder, level)
        tracking = result["tracking"]
        print(f"pm_deg = {result['pm_deg']:.3f}")
        print(f"crossover_mhz = {result['crossover'] / 1e6:.4f}")
        print(f"zero_error_deg = {abs(tracking['error_deg']):.3f}")
        if np.isfinite(tracking["zero"]):
            print(f"zero_mhz = {tracking['zero'] / (2 * np.pi * 1e6):.3f}")
        print(f"p2_mhz = {tracking['pole'] / (2 * np.pi * 1e6):.3f}")
        print(f"rz_gm6 = {tracking['rz'] * tracking['gm6']:.3f}")


def settle_times(folder):
    """Slowest rising and slowest falling settling time of the settle bench, in seconds."""
    table = read_table(folder / "settle.txt", ["v(vout)", "v(sig)"])
    time, output, stimulus = table["time"], table["v(vout)"], table["v(sig)"]
    edges = input_edges(time, stimulus)
    if len(edges) < 2:
        raise MeasureError("settle: the stimulus has fewer than two steps")
    rises, falls = [], []
    for number, (edge, change) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        step = DRIVER_GAIN * change
        if abs(abs(step) - SETTLE_STEP) > 1e-3:
            raise MeasureError(f"settle: the stimulus asks for a {step:.3f} V output step, not {SETTLE_STEP} V")
        settled = settling_time(time, output, edge, end, step, SETTLE_BAND)
        (rises if step > 0 else falls).append(settled)
    if not rises or not falls:
        raise MeasureError("settle: the record needs rising and falling output steps")
    return max(rises), max(falls)


def settle(folder):
    rise, fall = settle_times(folder)
    print(f"rise_ns = {rise * 1e9:.2f}")
    print(f"fall_ns = {fall * 1e9:.2f}")


def thd_figure(folder, name="thd.txt", period=THD_PERIOD):
    """THD in dBc of a THD record: two periods to settle, then two measured."""
    table = read_table(folder / name, ["v(vout)"])
    samples = uniform_window(table["time"], table["v(vout)"], THD_SKIP * period, period,
                             THD_CYCLES, THD_POINTS_PER_CYCLE)
    return thd_dbc(samples, THD_CYCLES)


def thd(folder):
    print(f"thd_dbc = {thd_figure(folder):.2f}")


def startup(folder):
    table = read_table(folder / "startup.txt", ["v(vout)", "v(pd)"])
    time, output, pd = table["time"], table["v(vout)"], table["v(pd)"]
    release = release_time(time, pd, pd[0])
    print(f"wake_us = {wake_time(time, output, release, WAKE_OUTPUT) * 1e6:.3f}")


def injected_loop_gain(folder, stem):
    """Frequency and loop gain from a pair of injection runs, STEM_v.txt and STEM_i.txt."""
    voltage = read_table(folder / f"{stem}_v.txt", ["v(vx)", "v(vy)"], complex_values=True)
    current = read_table(folder / f"{stem}_i.txt", ["i(vinj)"], complex_values=True)
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"{stem}: the runs were swept differently")
    into_load = -current["i(vinj)"]
    gain = middlebrook(-voltage["v(vx)"] / voltage["v(vy)"], -(into_load - 1) / into_load)
    return voltage["frequency"], gain


def load_margins(folder):
    """Phase margin of the loop at each capacitance of the load-range bench, in pF order."""
    margins = []
    for load in LOAD_RANGE:
        frequency, gain = injected_loop_gain(folder, f"loadrange_{load}")
        margins.append((load, phase_margin(frequency, gain)))
    return margins


def loadrange(folder):
    for load, margin in load_margins(folder):
        print(f"pm_{load.replace('.', 'p')}f_deg = {margin:.3f}")


def switch_edges(time, drive):
    """Times at which a switch's drive rises through, then falls back through, half its swing."""
    middle = (np.max(drive) + np.min(drive)) / 2
    high = drive > middle
    rises = time[1:][high[1:] & ~high[:-1]]
    falls = time[1:][~high[1:] & high[:-1]]
    return rises, falls


def sample_times(folder):
    """Settling of the sampling capacitor onto vout, and vout's kick, for each acquisition."""
    table = read_table(folder / "sampling.txt", ["v(vout)", "v(cs)", "v(sample)"])
    time, vout, held = table["time"], table["v(vout)"], table["v(cs)"]
    rises, falls = switch_edges(time, table["v(sample)"])
    if len(rises) != len(SAMPLE_LEVELS):
        raise MeasureError(f"{len(rises)} acquisitions where {len(SAMPLE_LEVELS)} were expected")
    results = []
    for edge, (output, reset) in zip(rises, SAMPLE_LEVELS):
        later = falls[falls > edge]
        if later.size == 0:
            raise MeasureError("the switch never opens after an acquisition")
        before = np.searchsorted(time, edge) - 1
        # a dead driver or a stuck reset would still let the capacitor follow vout
        if abs(vout[before] - output) > SAMPLE_LEVEL_ERROR or abs(held[before] - reset) > SAMPLE_LEVEL_ERROR:
            raise MeasureError(f"vout {vout[before]:.3f} V and capacitor {held[before]:.3f} V "
                               f"before the switch closes, not {output} and {reset} V")
        # stop short of the opening edge, whose charge injection would count as unsettled
        end = later[0] - SAMPLE_OPENING
        settled = settling_time(time, held, edge, end, output - reset, SETTLE_BAND)
        window = (time >= edge) & (time <= end)
        kick = np.max(np.abs(vout[window] - vout[before]))
        results.append((output - reset, settled, kick))
    return results


def sampling(folder):
    for step, settled, kick in sample_times(folder):
        edge = "rise" if step > 0 else "fall"
        print(f"sample_{edge}_ns = {settled * 1e9:.2f}")
        print(f"sample_{edge}_kick_mv = {kick * 1e3:.1f}")


COMMANDS = {"loop": loop, "settle": settle, "thd": thd, "startup": startup, "sampling": sampling,
            "loadrange": loadrange}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m lipzero.post {'|'.join(COMMANDS)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](Path(folder))
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
