#!/usr/bin/env python3
"""Draw the datasheet's plots from the tables of one sign-off run."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lipzero import post
from lipzero.loopgain import middlebrook, phase_margin
from lipzero.settling import input_edges, settling_time
from lipzero.spicedata import MeasureError, read_table
from lipzero.wakeup import release_time, wake_time

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
LOOP_CORNERS = ["tt", "ss_hot", "ff_hot"]
WAKE_CORNERS = ["tt", "ss_hot"]
BENCHES = ["loop", "settle", "noise", "startup"]

SIZE = (6, 3.5)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_hot": "tab:red", "ff_cold": "tab:orange"}


def run_folder(folders, bench, corner):
    folder = folders[bench] / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no {bench} run at corner {corner}")
    return folder


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def finish(figure, title, label):
    figure.suptitle(f"{title}\n{label}", fontsize=9)
    figure.tight_layout()
    return figure


def loop_gain(folder, level="0v8"):
    voltage = read_table(folder / f"loop_{level}_v.txt", ["v(vx)", "v(vy)"], complex_values=True)
    current = read_table(folder / f"loop_{level}_i.txt", ["i(vinj)"], complex_values=True)
    frequency = voltage["frequency"]
    if not np.array_equal(frequency, current["frequency"]):
        raise MeasureError(f"{folder}: loop {level} runs were swept differently")

    tv = -voltage["v(vx)"] / voltage["v(vy)"]
    load = -current["i(vinj)"]
    ti = -(load - 1) / load
    return frequency, middlebrook(tv, ti)


def loop_plot(folders, label):
    figure, (magnitude_axes, phase_axes) = new_figure(2, 1, sharex=True)
    for corner in LOOP_CORNERS:
        frequency, gain = loop_gain(run_folder(folders, "loop", corner))
        margin = phase_margin(frequency, gain)
        colour = COLOURS[corner]
        magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour,
                                label=f"{corner}, PM {margin:.1f} deg")
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour)

    magnitude_axes.axhline(0, color="grey", lw=0.6)
    magnitude_axes.set_ylabel("|T| (dB)")
    magnitude_axes.legend(fontsize=7)
    phase_axes.axhline(-180, color="grey", lw=0.6)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", lw=0.3)
    return finish(figure, "Loop gain of the -2 loop at vout = 0.8 V", label)


def settle_steps(folder):
    """Settling time of every output step, as (edge time, output step, settling time)."""
    table = read_table(folder / "settle.txt", ["v(vout)", "v(sig)"])
    time, output = table["time"], table["v(vout)"]
    edges = input_edges(time, table["v(sig)"])
    if len(edges) < 2:
        raise MeasureError(f"{folder}: the settle stimulus has fewer than two steps")
    steps = []
    for number, (edge, change) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        step = post.DRIVER_GAIN * change
        steps.append((edge, step, settling_time(time, output, edge, end, step, post.SETTLE_BAND)))
    return table, steps


def settle_plot(folders, label):
    runs = {corner: settle_steps(run_folder(folders, "settle", corner)) for corner in CORNERS}
    worst = {corner: max(settled for _, _, settled in steps) for corner, (_, steps) in runs.items()}
    slowest = max((corner for corner in CORNERS if corner != "tt"), key=worst.get)

    # show the slowest corner's worst rising and worst falling step
    _, steps = runs[slowest]
    rising = [step for step in steps if step[1] > 0]
    falling = [step for step in steps if step[1] < 0]
    if not rising or not falling:
        raise MeasureError(f"settle at {slowest}: the record needs rising and falling output steps")
    shown = [max(rising, key=lambda step: step[2]), max(falling, key=lambda step: step[2])]

    figure, axes_pair = new_figure(1, 2, sharey=True)
    for axes, (edge, step, _) in zip(axes_pair, shown):
        for corner in ["tt", slowest]:
            table, _ = runs[corner]
            time = table["time"]
            window = (time >= edge - 0.2e-6) & (time <= edge + 1.0e-6)
            axes.plot(time[window] * 1e6, table["v(vout)"][window], color=COLOURS[corner],
                      label=f"{corner}, {worst[corner] * 1e9:.0f} ns")
        axes.set_title("rising step" if step > 0 else "falling step", fontsize=8)
        axes.set_xlabel("time (us)")
        axes.grid(True, lw=0.3)
    axes_pair[0].set_ylabel("vout (V)")
    axes_pair[0].legend(fontsize=7, title="settling to 0.05 %", title_fontsize=7)
    return finish(figure, "0.5 V output steps into 10 pF", label)


def noise_plot(folders, label):
    figure, axes = new_figure()
    for corner in CORNERS:
        table = read_table(run_folder(folders, "noise", corner) / "noise_density.txt",
                           ["inoise_spectrum"])
        axes.loglog(table["frequency"], table["inoise_spectrum"] * 1e9, color=COLOURS[corner],
                    label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/sqrt(Hz))")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    return finish(figure, "Input-referred noise density", label)


def wake_plot(folders, label):
    figure, (pd_axes, output_axes) = new_figure(2, 1, sharex=True, height_ratios=[1, 2.5])
    for corner in WAKE_CORNERS:
        table = read_table(run_folder(folders, "startup", corner) / "startup.txt", ["v(vout)", "v(pd)"])
        time, output, pd = table["time"], table["v(vout)"], table["v(pd)"]
        release = release_time(time, pd, pd[0])
        wake = wake_time(time, output, release, post.WAKE_OUTPUT)
        window = (time >= release - 1e-6) & (time <= release + 4e-6)
        pd_axes.plot(time[window] * 1e6, pd[window], color=COLOURS[corner])
        output_axes.plot(time[window] * 1e6, output[window], color=COLOURS[corner],
                         label=f"{corner}, wake {wake * 1e6:.2f} us")
    pd_axes.set_ylabel("pd (V)")
    output_axes.set_ylabel("vout (V)")
    output_axes.set_xlabel("time (us)")
    output_axes.legend(fontsize=7)
    for axes in (pd_axes, output_axes):
        axes.grid(True, lw=0.3)
    return finish(figure, "Wake-up after power-down", label)


PLOTS = {"loop_gain.png": loop_plot, "step_response.png": settle_plot,
         "noise_density.png": noise_plot, "wake_up.png": wake_plot}


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Draw doc/loop_gain.png, step_response.png, noise_density.png and wake_up.png "
                    "from a sign-off run.",
        epilog="SPEC holds one folder a bench with one folder a corner below it, as "
               "build/signoff/driver/spec after 'signoff run'. A bench run on its own with "
               "'signoff sim signoff/driver.toml BENCH --corner tt,ss_hot,...' sits in "
               "build/signoff/driver.sim.BENCH/spec, which --BENCH names in place of SPEC for that "
               "bench.")
    parser.add_argument("spec", type=Path, help="spec folder of the run")
    parser.add_argument("label", help='run named on every plot, e.g. "signoff run on commit abc1234"')
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    for bench in BENCHES:
        parser.add_argument(f"--{bench}", type=Path, metavar="DIR",
                            help=f"spec folder that holds {bench}/CORNER")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    folders = {bench: getattr(options, bench) or options.spec for bench in BENCHES}
    options.output.mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS.items():
        try:
            figure = plot(folders, options.label)
        except MeasureError as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            return 1
        figure.savefig(options.output / name)
        plt.close(figure)
        print(f"wrote {options.output / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
